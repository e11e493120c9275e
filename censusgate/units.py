# Library unit devices

from dataclasses import dataclass


@dataclass(frozen=True)
class Unit:
    """A unit device of the library, in nm: its finger, its finger count and how its fingers are drawn."""

    kind: str
    finger_width: int
    length: int
    fingers: int
    stacked: bool

    @property
    def width(self):
        return self.finger_width * self.fingers

    def has_finger(self, kind, finger_width, length):
        """Tell whether a device's finger is this unit's finger."""
        return (kind, finger_width, length) == (self.kind, self.finger_width, self.length)


# Copy these units, chosen by the MAJ3_1 sizing study, into every gate and every BIASGEN array.
# The nMOS unit's two fingers are stacked across the row under one straight poly, as MAJ3_1 draws them.
PMOS = Unit(kind="p", finger_width=300, length=2295, fingers=1, stacked=False)
NMOS = Unit(kind="n", finger_width=300, length=6360, fingers=2, stacked=True)
UNITS = (PMOS, NMOS)


def unit_of(kind, finger_width, length):
    """Return the unit whose finger a device's finger is, or None."""
    for unit in UNITS:
        if unit.has_finger(kind, finger_width, length):
            return unit
    return None
