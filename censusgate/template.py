# Row template

from dataclasses import dataclass

from censusgate.rules import half

# Fixed numbers of the template, in nm
SITE_NAME = "censusgate_site"
SITE_WIDTH = 480
TRACK_PITCH = 420
TRACK_COUNT = 14
HEIGHT = TRACK_PITCH * TRACK_COUNT
RAIL_WIDTH = 280
METAL2_PITCH = 480
METAL2_OFFSET = 240
VGG_TRACK = 1
VBB_TRACK = TRACK_COUNT - 1
BIAS_WIDTH = 200
WIRE_WIDTH = 160

# Hold in one row an nMOS unit in an isolated PWell, as MAJ3B_1 will draw it, up to this finger width.
# MAJ3_1's unit fingers are 0.3 um wide; the spare width is for units that grow, and a change regenerates the library.
ISOLATED_UNIT_WIDTH = 500


class TemplateError(Exception):
    """The rule table and the template do not fit together."""


def track_y(track):
    """Return the centre of a Metal1 track."""
    return track * TRACK_PITCH


def metal2_x(column):
    """Return the centre of a vertical Metal2 track."""
    return METAL2_OFFSET + column * METAL2_PITCH


@dataclass(frozen=True)
class Template:
    """Tracks and keep-outs of the row template, derived from the rules."""

    rules: object

    @property
    def rail_edge(self):
        """Return the inner edge of a rail, from the cell edge."""
        return RAIL_WIDTH // 2

    @property
    def access_pad(self):
        """Return the long and short sides of a Via1 landing on Metal1."""
        rules = self.rules
        return rules.V1_a + 2 * rules.V1_c1, rules.V1_a + 2 * rules.V1_c

    @property
    def metal2_pad(self):
        """Return the long and short sides of a Via1 landing on Metal2."""
        rules = self.rules
        return rules.V1_a + 2 * rules.Mn_c1, max(rules.Mn_a, rules.V1_a + 2 * rules.Mn_c)

    def metal1_tracks(self):
        """Return the tracks where a minimum wire keeps its space to both rails."""
        tracks = []
        for track in range(1, TRACK_COUNT):
            low = track_y(track) - half(self.rules.M1_a)
            high = track_y(track) + half(self.rules.M1_a)
            if low - self.rail_edge >= self.rules.M1_b and HEIGHT - self.rail_edge - high >= self.rules.M1_b:
                tracks.append(track)
        if not tracks:
            raise TemplateError("no Metal1 track keeps its space to the rails")
        return tracks

    def bias_span(self, track):
        """Return the low and high edge of the VGG or VBB Metal2 line."""
        return track_y(track) - BIAS_WIDTH // 2, track_y(track) + BIAS_WIDTH // 2

    def pad_clear(self, track, half_height):
        """Tell whether a Metal2 pad on a track keeps its space to VGG and VBB."""
        centre = track_y(track)
        for bias in (VGG_TRACK, VBB_TRACK):
            low, high = self.bias_span(bias)
            if centre + half_height + self.rules.Mn_b > low and centre - half_height - self.rules.Mn_b < high:
                return False
        return True

    def via_tracks(self):
        """Return the tracks where a Via1 fits with its Metal2 pad along the row."""
        _, short = self.metal2_pad
        return [track for track in self.metal1_tracks()
                if track not in (VGG_TRACK, VBB_TRACK) and self.pad_clear(track, half(short))]

    def pin_tracks(self):
        """Return the tracks where the router may land a Via1 in either orientation."""
        long, _ = self.metal2_pad
        landing, _ = self.access_pad
        tracks = []
        for track in self.via_tracks():
            clear_of_rails = (track_y(track) - half(landing) - self.rail_edge >= self.rules.M1_b and
                              HEIGHT - self.rail_edge - track_y(track) - half(landing) >= self.rules.M1_b)
            if clear_of_rails and self.pad_clear(track, half(long)):
                tracks.append(track)
        if not tracks:
            raise TemplateError("no track can hold a router pin")
        return tracks

    def check(self):
        """Stop when the template's fixed numbers break the rules."""
        rules = self.rules
        if RAIL_WIDTH >= rules.M1_e_w:
            raise TemplateError(f"rails of {RAIL_WIDTH} nm reach the wide-line rule at {rules.M1_e_w} nm")
        if BIAS_WIDTH < rules.Mn_a:
            raise TemplateError(f"VGG and VBB lines of {BIAS_WIDTH} nm are under the Metal2 width {rules.Mn_a} nm")
        if WIRE_WIDTH < rules.M1_a:
            raise TemplateError(f"wires of {WIRE_WIDTH} nm are under the Metal1 width {rules.M1_a} nm")
        if METAL2_PITCH - BIAS_WIDTH < rules.Mn_b:
            raise TemplateError("vertical Metal2 tracks are closer than the Metal2 space")
        self.pin_tracks()
        return self
