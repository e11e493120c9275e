"""BIASGEN loop gain."""

import argparse
import concurrent.futures
import math
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from censusgate import corners, netlist, rules as kit_rules

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "blocks" / "biasgen" / "BIASGEN.cdl"
TEMPLATE = ROOT / "benches" / "biasgen" / "loop_gain.sp"
RATED_LOAD = ROOT / "benches" / "biasgen" / "rated_load.lib"
GATES = ("MAJ3_1", "INV_1")
EXTRACTED = ROOT / "build" / "extracted"
RUN_ROOT = ROOT / "build" / "biasgen" / "loop"
LOOP_FILE = ROOT / "doc" / "biasgen_loop.txt"
COMMAND = "python -m censusgate.biasgen"

SUPPLIES = (1.08, 1.32)
LOADS = (0, 1)
LOOPS = ("vdd", "r")
LOOP_NAMES = {"vdd": "VDD", "r": "R"}
CLOSED_VALUES = ("vdd_closed", "q_closed", "r_closed")
STAGE_VALUES = ("inner_real", "sense_conductance", "q_conductance", "pass_transconductance", "vdd_resistance")

# Hold the least phase margin of each loop over every corner, supply and load to this
PHASE_MARGIN_LEAST = 60.0

# Size the decoupling study's capacitors by the kit's cmim area capacitance, 1.5 fF/um2 at cap_typ, in F/m2
CMIM_AREA_CAPACITANCE = 1.5e-15 / 1e-12

# Draw at most 5625 um2 a cmim device, as MIM.g allows
CMIM_AREA_MOST = 5625.0
DECOUPLING_DEVICES = 6
DECOUPLING_FILE = ROOT / "doc" / "biasgen_compensation.txt"
DECOUPLING_SUPPLY = 1.08


NODE_LINE = re.compile(r"^\.ic v\(([\w.#]+)\) = ([-+0-9.eE]+)\s*$")


class LoopError(RuntimeError):
    """A loop-gain run or file that gave no trustworthy figure."""


@dataclass(frozen=True)
class LoopFigures:
    """One return ratio's figures from its AC response."""
    dc_gain_db: float
    unity_hz: float
    phase_margin: float
    margin_hz: float


@dataclass(frozen=True)
class RunFigures:
    """One run's return ratios at VDD and at R, and the inner loop's stage gains where asked."""
    vdd: LoopFigures
    r: LoopFigures
    stages: dict | None = None

    def loop(self, name):
        """Return the figures of the loop opened at VDD or at R, by its name in LOOPS."""
        return {"vdd": self.vdd, "r": self.r}[name]

    @property
    def hand_gain(self):
        """Multiply the inner loop's stage gains: VDD to Q's current, Q's own resistance, Q to the pass device's
        current, and VDD's resistance with that current held."""
        if self.stages is None:
            raise LoopError("this run took no stage gains")
        stages = self.stages
        return (stages["sense_conductance"] / stages["q_conductance"] * stages["pass_transconductance"]
                * stages["vdd_resistance"])


def pass_device(top):
    """Find BIASGEN's pass device: the one pMOS from VDDX to VDD."""
    found = [device for device in top.devices if device.kind == "p" and device.source == "VDDX" and device.drain == "VDD"]
    if len(found) != 1:
        raise LoopError(f"{top.name}: {len(found)} pMOS from VDDX to VDD, expected one pass device")
    return found[0]


def common_gate(top, gate):
    """Find the inner loop's common gate: the one nMOS from the pass device's gate to VDD, its gate on R."""
    found = [device for device in top.devices if device.kind == "n" and device.drain == gate and device.source == "VDD"]
    if len(found) != 1:
        raise LoopError(f"{top.name}: {len(found)} nMOS from {gate} to VDD, expected one common gate")
    device = found[0]

    # Refuse a gate net that no array of the outer loop drives
    if not any(device.gate in instance.nets for instance in top.instances):
        raise LoopError(f"{top.name}: no array of the outer loop drives {device.gate}, the gate of {device.name}")
    return device


def cmim_side(total_pf, count):
    """Return the side in um of each of count equal square cmim devices that give a total in pF, on the 5 nm grid."""
    area = total_pf * 1e-12 / count / CMIM_AREA_CAPACITANCE
    return round(math.sqrt(area) * 1e6 / 0.005) * 0.005


def decoupling_count(total_pf):
    """Return how many equal cmim squares draw a total in pF: six, or more where MIM.g's area per device needs."""
    if not (math.isfinite(total_pf) and total_pf > 0):
        raise LoopError(f"decoupling of {total_pf!r} pF: not a positive number")
    count = DECOUPLING_DEVICES
    while cmim_side(total_pf, count) ** 2 > CMIM_AREA_MOST:
        count += 1
    return count


def opened_netlist(path=SCHEMATIC, decoupling_pf=None):
    """Return BIASGEN's schematic for ngspice, opened at VDD and at R as BIASGEN_OPEN.

    BIASGEN_OPEN adds the ports VDDP, Q, R and RG, with Q and R named as in the schematic. The pass
    device's drain moves to VDDP and the common gate's gate to RG, so that a deck can close both loops
    again through injection sources. Everything else stays where it was. decoupling_pf redraws the
    capacitors from VDD to VSS as equal squares of that total, for the study that sizes them.
    """
    try:
        top = netlist.read_with_top(path, "BIASGEN")["BIASGEN"]
    except netlist.NetlistError as error:
        raise LoopError(str(error)) from None
    passing = pass_device(top)
    common = common_gate(top, passing.gate)

    # Draw the decoupling capacitors anew, when asked
    decoupling = [item.name for item in netlist.capacitors_between(top, "VDD", "VSS")]
    redrawn = []
    if decoupling_pf is not None:
        if not decoupling:
            raise LoopError(f"{path}: no decoupling capacitor from VDD to VSS")
        count = decoupling_count(decoupling_pf)
        side = cmim_side(decoupling_pf, count)
        prefix = decoupling[0].rstrip("0123456789")
        redrawn = [f"{prefix}{number} VDD VSS cap_cmim w={side:.3f}u l={side:.3f}u" for number in range(1, count + 1)]

    # Rename the top, move the pass device's drain and the common gate's gate, and place the redrawn capacitors
    lines = []
    inside = False
    for line in netlist.ngspice_text(path).splitlines():
        fields = line.split()
        if fields[:2] == [".SUBCKT", "BIASGEN"]:
            inside = True
            line = " ".join([".SUBCKT", "BIASGEN_OPEN"] + fields[2:] + ["VDDP", passing.gate, common.gate, "RG"])
        elif inside and fields[:1] == [".ENDS"]:
            inside = False
        elif inside and fields and fields[0] == "X" + passing.name:
            fields[1] = "VDDP"
            line = " ".join(fields)
        elif inside and fields and fields[0] == "X" + common.name:
            fields[2] = "RG"
            line = " ".join(fields)
        elif inside and redrawn and fields and fields[0] in decoupling:
            if fields[0] == decoupling[0]:
                lines.extend(redrawn)
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def rated_load_text():
    """Return the rated-load subcircuit of benches/biasgen/rated_load.lib, without its title line."""
    if not RATED_LOAD.is_file():
        raise LoopError(f"{RATED_LOAD}: missing")
    return RATED_LOAD.read_text().split("\n", 1)[1].strip()


def gate_netlists(folder=EXTRACTED):
    """Return the extracted netlists of the rated load's gates."""
    texts = []
    for name in GATES:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise LoopError(f"{path}: missing; run make lib first")
        texts.append(path.read_text())
    return "\n".join(texts)


def gate_schematics():
    """Return the schematics of the rated load's gates, for a run before anything is extracted."""
    return "\n".join(netlist.ngspice_text(ROOT / "cells" / f"{name}.cdl") for name in GATES)


def loop_deck(corner, vddx, load, stage_gains=False, nodesets=None):
    """Fill in the loop-gain template for one corner of the corners file, supply and load.

    Without nodesets the deck settles by a ramp and writes them; with them it takes the loop's figures.
    """
    try:
        return corners.fill(TEMPLATE, {
            "process": corner["process"], "temperature": corner["temp"], "vddx": vddx, "load": load,
            "rated_load": rated_load_text(), "stage_gains": int(stage_gains), "settle": int(nodesets is None),
            "nodeset": "\n".join(nodesets or []),
        })
    except (KeyError, TypeError) as error:
        raise LoopError(f"corner {corner.get('name')!r}: unreadable: {error!r}") from None


def read_response(path):
    """Read the return ratio that the deck wrote: frequency, gain in dB and unwrapped phase in degrees."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if len(values) != 4 or values[0] != values[2] or not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}:{number}: expected frequency, gain, frequency, phase in {line.strip()!r}")
        rows.append((values[0], values[1], values[3]))
    if len(rows) < 2:
        raise LoopError(f"{path}: fewer than two frequencies")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise LoopError(f"{path}: frequencies do not rise")
    return rows


def crossings(rows):
    """List each frequency where the gain crosses 0 dB, with the phase there, interpolated in log frequency."""
    found = []
    for (f1, gain1, phase1), (f2, gain2, phase2) in zip(rows, rows[1:]):
        if (gain1 > 0) == (gain2 > 0):
            continue
        share = gain1 / (gain1 - gain2)
        frequency = math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
        found.append((frequency, phase1 + share * (phase2 - phase1)))
    return found


def margins(rows):
    """Return the unity-gain frequency, the least phase margin over every 0 dB crossing, and where it lies."""
    if rows[0][1] <= 0:
        raise LoopError(f"the loop gain at {rows[0][0]:g} Hz is {rows[0][1]:.1f} dB, not above 0 dB")
    if rows[-1][1] >= 0:
        raise LoopError(f"the loop gain at {rows[-1][0]:g} Hz is still {rows[-1][1]:.1f} dB; sweep higher")
    found = crossings(rows)
    margin, where = min((180.0 + phase, frequency) for frequency, phase in found)
    return found[0][0], margin, where


def read_loop(folder, stage_gains=False):
    """Read one loop-gain run folder into its figures."""
    names = CLOSED_VALUES + tuple(f"loop_{loop}_real" for loop in LOOPS) + (STAGE_VALUES if stage_gains else ())
    try:
        values = corners.read_values(folder, names)
    except corners.BenchError as error:
        raise LoopError(str(error)) from None

    # Refuse an operating point that ngspice reached only by its transient fallback, which may be unsettled
    log = (Path(folder) / "ngspice.out").read_text(errors="replace")
    if "Transient op" in log:
        raise LoopError(f"{folder}: the operating point needed ngspice's transient fallback")

    # Read each return ratio, refusing one whose real part at the lowest frequency is not positive
    figures = {}
    for loop in LOOPS:
        rows = read_response(Path(folder) / f"loop_{loop}.txt")
        unity, margin, where = margins(rows)
        real = values[f"loop_{loop}_real"]
        if real <= 0:
            raise LoopError(f"{folder}: the return ratio at {LOOP_NAMES[loop]} is {real:.4g} at {rows[0][0]:g} Hz, "
                            f"so the loop feeds back positively")
        figures[loop] = LoopFigures(dc_gain_db=rows[0][1], unity_hz=unity, phase_margin=margin, margin_hz=where)

    # Refuse an inner loop that feeds back positively with R held
    stages = None
    if stage_gains:
        stages = {name: values[name] for name in STAGE_VALUES}
        if stages["inner_real"] <= 0:
            raise LoopError(f"{folder}: the inner loop's return ratio with R held is {stages['inner_real']:.4g}, "
                            f"so it feeds back positively")
    return RunFigures(vdd=figures["vdd"], r=figures["r"], stages=stages)


def read_nodesets(path):
    """Turn the node voltages that ngspice's wrnodev wrote into nodeset lines."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: missing")
    nodesets = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = NODE_LINE.match(line)
        if not match or not math.isfinite(float(match[2])):
            raise LoopError(f"{path}:{number}: unparsed line {line.strip()!r}")
        nodesets.append(f".nodeset v({match[1]})={match[2]}")
    if not nodesets:
        raise LoopError(f"{path}: no node voltage")
    return nodesets


def run_loop(corner, vddx, load, folder, gates=None, stage_gains=False, decoupling_pf=None):
    """Run the loop-gain deck in its own folder, settling first, and read its figures, with the extracted gates unless told."""
    folder = Path(folder)
    opened = opened_netlist(decoupling_pf=decoupling_pf)
    cells = {"cells.spice": opened + "\n" + (gates if gates is not None else gate_netlists())}

    # Settle by a ramp, then start the figures' run from the settled voltages
    corners.run_deck(loop_deck(corner, vddx, load, stage_gains), folder / "settle", (), files=cells)
    nodesets = read_nodesets(folder / "settle" / "nodes.txt")
    corners.run_deck(loop_deck(corner, vddx, load, stage_gains, nodesets), folder / "loop", (), files=cells)
    return read_loop(folder / "loop", stage_gains)


def read_corners_file(path=corners.CORNERS_FILE):
    """Read the gating corners of the corners file, in its order."""
    try:
        return list(tomllib.loads(Path(path).read_text())["corner"])
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise LoopError(f"{path}: unreadable: {error!r}") from None


def worst(results, loop):
    """Return the key of the least phase margin of one loop, "vdd" or "r", among results by their keys."""
    if not results:
        raise LoopError("no result to take a worst of")
    return min(results, key=lambda key: results[key].loop(loop).phase_margin)


def least_margin_misses(results):
    """List each loop whose least phase margin over results lies below PHASE_MARGIN_LEAST, with where it lies."""
    misses = []
    for loop in LOOPS:
        key = worst(results, loop)
        margin = results[key].loop(loop).phase_margin
        if margin < PHASE_MARGIN_LEAST:
            name, vddx, load = key
            misses.append(f"phase margin at {LOOP_NAMES[loop]} {margin:.1f} degrees at {name}, VDDX {vddx:.2f} V, "
                          f"{load_name(load)}, below {PHASE_MARGIN_LEAST:.0f}")
    return misses


def load_name(load):
    """Name a load as the tables do."""
    return "rated load" if load else "no rail load"


def loop_text(results, commit):
    """Tabulate both return ratios of every run, one block of rows each, and name each least phase margin."""
    lines = [
        f"Written by {COMMAND} at commit {commit}, on BIASGEN's schematic with the rated load's gates extracted.",
        "",
        "Return ratios of BIASGEN's loops by Middlebrook's voltage and current injections. At VDD the",
        "pass device's drain is opened, which gives the loop of both loops. At R the common gate's gate",
        "is opened, which gives the outer loop with the inner loop closed.",
        "DC gain: at 0.1 Hz. Unity: the first 0 dB crossing.",
        "Phase margin: 180 degrees plus the phase, the least over every 0 dB crossing, and where it lies.",
    ]
    for loop in LOOPS:
        lines += [
            "",
            f"Opened at {LOOP_NAMES[loop]}",
            "",
            f"{'corner':8} {'VDDX':>5} {'load':>5}  {'DC gain':>8}  {'unity':>9}  {'margin':>7} {'at':>9}",
            f"{'':8} {'V':>5} {'':>5}  {'dB':>8}  {'kHz':>9}  {'deg':>7} {'kHz':>9}",
        ]
        for (name, vddx, load), run in results.items():
            figures = run.loop(loop)
            lines.append(
                f"{name:8} {vddx:5.2f} {'rated' if load else 'none':>5}  {figures.dc_gain_db:8.1f}  "
                f"{figures.unity_hz / 1e3:9.1f}  {figures.phase_margin:7.1f} {figures.margin_hz / 1e3:9.1f}"
            )
    lines.append("")
    for loop in LOOPS:
        below = sum(run.loop(loop).phase_margin < PHASE_MARGIN_LEAST for run in results.values())
        if below:
            lines.append(f"Below {PHASE_MARGIN_LEAST:.0f} degrees at {LOOP_NAMES[loop]}: {below} of {len(results)} runs.")
    for loop in LOOPS:
        name, vddx, load = worst(results, loop)
        lines.append(f"Least phase margin at {LOOP_NAMES[loop]}: {results[(name, vddx, load)].loop(loop).phase_margin:.1f} "
                     f"degrees at {name}, VDDX {vddx:.2f} V, {load_name(load)} (at least {PHASE_MARGIN_LEAST:.0f}).")
    return "\n".join(lines) + "\n"


def decoupling_text(results, commit):
    """Tabulate the least phase margin of both loops for each total of VDD's decoupling, with no rail load and the rated load."""
    lines = [
        f"Written by {COMMAND} --decoupling at commit {commit}, on BIASGEN's schematic with the rated load's gates extracted.",
        "",
        "Least phase margin over every corner of signoff/corners.toml at VDDX 1.08 V, with VDD's decoupling",
        f"redrawn as equal cmim squares of the total named, {DECOUPLING_DEVICES} devices or more where MIM.g's "
        f"{CMIM_AREA_MOST:.0f} um2 a device",
        "needs. VDD: the return ratio at VDD. R: the return ratio at R.",
        "",
        f"{'total':>6} {'devices':>7} {'side':>7}  {'no rail load':35}  rated load",
        f"{'':24}{'VDD':>6} {'':10} {'R':>6} {'':10}  {'VDD':>6} {'':10} {'R':>6}",
        f"{'pF':>6} {'':>7} {'um':>7}  " + "  ".join([f"{'deg':>6} {'at':>10} {'deg':>6} {'at':>10}"] * 2),
    ]
    for total in sorted({key[0] for key in results}):
        count = decoupling_count(total)
        cells = []
        for load in LOADS:
            chosen = {key[1:]: run for key, run in results.items() if key[0] == total and key[3] == load}
            for loop in LOOPS:
                name, vddx, _ = worst(chosen, loop)
                cells.append(f"{chosen[(name, vddx, load)].loop(loop).phase_margin:6.1f} {name:>10}")
        lines.append(f"{total:6g} {count:7d} {cmim_side(total, count):7.3f}  "
                     f"{cells[0]} {cells[1]}  {cells[2]} {cells[3]}")
    return "\n".join(lines) + "\n"


def run_all(table, runs, workers):
    """Run each (decoupling, corner, supply, load) on a pool of threads, each waiting on its own ngspice process."""
    results, failures = {}, []
    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for key in runs:
            total, name, vddx, load = key
            folder = RUN_ROOT / (f"{name}_{vddx}_{load}" if total is None else f"{total:g}pF_{name}_{vddx}_{load}")
            futures[pool.submit(run_loop, table[name], vddx, load, folder, decoupling_pf=total)] = key
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                run = future.result()
            except (LoopError, corners.BenchError) as error:
                failures.append(key)
                print(f"{key}: failed: {error}", flush=True)
                continue
            results[key] = run
            total, name, vddx, load = key
            print(f"{'' if total is None else f'{total:g} pF  '}{name:8} VDDX {vddx:.2f} load {load}  "
                  f"VDD: DC {run.vdd.dc_gain_db:.1f} dB margin {run.vdd.phase_margin:.1f} deg  "
                  f"R: DC {run.r.dc_gain_db:.1f} dB margin {run.r.phase_margin:.1f} deg  "
                  f"({time.monotonic() - started:.0f} s)", flush=True)
    if failures:
        raise LoopError(f"{len(failures)} of {len(runs)} runs failed")
    return {key: results[key] for key in runs}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at once (default: the cores this process may use)")
    parser.add_argument("--corners", nargs="+", help="corner names (default: every corner of signoff/corners.toml)")
    parser.add_argument("--decoupling", nargs="+", type=float, metavar="PF",
                        help="study these totals of VDD's decoupling instead, into doc/biasgen_compensation.txt")
    parser.add_argument("--commit", default="uncommitted", help="commit to name in the table")
    options = parser.parse_args(arguments)
    if options.workers < 1:
        parser.error("--workers must be at least 1")

    # Stop before writing anything when the kit is missing
    kit_rules.kit_root()

    try:
        # Choose the runs
        table = {corner["name"]: corner for corner in read_corners_file()}
        names = options.corners or list(table)
        unknown = sorted(set(names) - set(table))
        if unknown:
            raise LoopError(f"unknown corners {', '.join(unknown)}")

        # Study VDD's decoupling, refusing a total that cannot be drawn before any run
        if options.decoupling:
            for total in options.decoupling:
                decoupling_count(total)
            runs = [(total, name, DECOUPLING_SUPPLY, load)
                    for total in options.decoupling for name in names for load in LOADS]
            results = run_all(table, runs, options.workers)
            text, out = decoupling_text(results, options.commit), DECOUPLING_FILE

        # Take both loops' figures of the drawn schematic at every corner, supply and load
        else:
            runs = [(None, name, vddx, load) for name in names for vddx in SUPPLIES for load in LOADS]
            results = {key[1:]: run for key, run in run_all(table, runs, options.workers).items()}
            text, out = loop_text(results, options.commit), LOOP_FILE

        out.write_text(text)
        print(text, end="")
        print(f"wrote {corners.shown(out)}")

        # Hold the drawn schematic's loops to the least phase margin
        if not options.decoupling:
            misses = least_margin_misses(results)
            if misses:
                raise LoopError("; ".join(misses))
        return 0

    except LoopError as error:
        print(f"biasgen: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
