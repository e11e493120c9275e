"""Liberty writer."""

import statistics
from dataclasses import dataclass

from censusgate.char.benches import MIDDLE, SLEW_LOWER, SLEW_UPPER
from censusgate.char.cells import liberty_text, split_pairs

LIBRARY = "censusgate"
NANOSECOND = 1e-9
FEMTOFARAD = 1e-15
FEMTOJOULE = 1e-15
PICOWATT = 1e-12

# Give VGG, a gate bias for which Liberty has no pg_type, the type of a supply, and VBB, the body of the
# isolated PWell of MAJ3B_1, the type pwell, as the LEF gives them the uses power and ground
# VSS names no related_bias_pin, because the nMOS of the release-1 cells sit in the substrate, which TAP ties
# to VSS, and none sits in VBB's well.
PG_PINS = (("VDD", "primary_power"), ("VSS", "primary_ground"), ("VGG", "primary_power"), ("VBB", "pwell"))


@dataclass(frozen=True)
class CellResult:
    """What the benches gave for one cell at one corner; tables pairs each arc with its tables."""
    cell: object
    leakage: tuple
    tables: tuple


def number(value):
    return f"{value:.6g}"


def row(values, scale):
    return ", ".join(number(value / scale) for value in values)


def values_lines(grid, scale, indent):
    """Write a table's values, one quoted row a line."""
    rows = [f'"{row(values, scale)}"' for values in grid]
    return f"{indent}values ( \\\n" + ", \\\n".join(f"{indent}  {text}" for text in rows) + f" \\\n{indent});"


def table_group(kind, template, grid, scale, indent):
    return [f"{indent}{kind} ({template}) {{", values_lines(grid, scale, indent + "  "), f"{indent}}}"]


def state_text(levels):
    return " & ".join(pin if level else f"!{pin}" for pin, level in levels.items())


def template_names(cell):
    return f"{cell.name}_delay", f"{cell.name}_energy"


def templates(result):
    """Write a cell's table templates, over its own slews and loads."""
    if not result.tables:
        return []
    _, tables = result.tables[0]
    delay, energy = template_names(result.cell)
    lines = []
    for kind, name in (("lu_table_template", delay), ("power_lut_template", energy)):
        lines += [
            f"  {kind} ({name}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{row(tables.slews, NANOSECOND)}");',
            f'    index_2 ("{row(tables.loads, FEMTOFARAD)}");',
            "  }",
        ]
    return lines


def library_slew(results):
    """Return the slowest input slew that any table of the library accepts, or None when no cell has tables."""
    return max((tables.slews[-1] for result in results for _, tables in result.tables), default=None)


def cell_group(result, slowest):
    """Write one cell's group, with slowest the library's slowest table slew."""
    cell = result.cell
    delay, energy = template_names(cell)
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]

    # State the rails and the bias lines
    for name, kind in PG_PINS:
        if name in cell.ports:
            lines += [f"    pg_pin ({name}) {{", f"      voltage_name : {name};", f"      pg_type : {kind};", "    }"]

    # State the static power of every input state
    if result.leakage:
        lines.append(f"    cell_leakage_power : {number(statistics.fmean(result.leakage) / PICOWATT)};")
        if cell.inputs:
            for levels, power in zip(cell.states(), result.leakage):
                lines += [
                    "    leakage_power () {",
                    f'      when : "{state_text(levels)}";',
                    f"      value : {number(power / PICOWATT)};",
                    "      related_pg_pin : VDD;",
                    "    }",
                ]

    # Give each input the capacitance of the arcs that it drives, and its own tables' slowest slew as its limit
    # The limit flags a driver whose slew is past the end of the receiving cell's tables, where OpenSTA would
    # otherwise extrapolate without a word.
    for pin in cell.inputs:
        own = [arc_tables for arc, arc_tables in result.tables if arc.related == pin]
        found = [arc_tables.capacitance for arc_tables in own]
        rise, fall = (statistics.fmean(capacitance[edge] for capacitance in found) for edge in ("rise", "fall"))
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
            f"      capacitance : {number((rise + fall) / 2 / FEMTOFARAD)};",
            f"      rise_capacitance : {number(rise / FEMTOFARAD)};",
            f"      fall_capacitance : {number(fall / FEMTOFARAD)};",
            f"      max_transition : {number(max(tables.slews[-1] for tables in own) / NANOSECOND)};",
            "    }",
        ]

    # Time each output from every input that moves it, and limit its slew to the slowest that a table accepts
    for output in cell.outputs:
        lines += [
            f"    pin ({output}) {{",
            "      direction : output;",
            f'      function : "{liberty_text(cell.function(output))}";',
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
        ]
        if slowest is not None:
            lines.append(f"      max_transition : {number(slowest / NANOSECOND)};")
        arcs = [(arc, arc_tables) for arc, arc_tables in result.tables if arc.output == output]
        if arcs:
            lines.append(f"      max_capacitance : {number(max(t.loads[-1] for _, t in arcs) / FEMTOFARAD)};")
        for arc, arc_tables in arcs:
            lines += ["      timing () {", f'        related_pin : "{arc.related}";']
            if arc.when != "1":
                lines.append(f'        when : "{arc.when}";')
            lines += [f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
            for edge in ("rise", "fall"):
                lines += table_group(f"cell_{edge}", delay, arc_tables.delay[edge], NANOSECOND, "        ")
                lines += table_group(f"{edge}_transition", delay, arc_tables.transition[edge], NANOSECOND, "        ")
            lines.append("      }")

        # Give the energy of an arc of either sense under that arc's when, as its timing has it
        split = split_pairs(arc for arc, _ in arcs)
        for arc, arc_tables in arcs:
            lines += ["      internal_power () {", f'        related_pin : "{arc.related}";']
            if (arc.related, arc.output) in split:
                lines.append(f'        when : "{arc.when}";')
            lines.append("        related_pg_pin : VDD;")
            for edge in ("rise", "fall"):
                lines += table_group(f"{edge}_power", energy, arc_tables.energy[edge], FEMTOJOULE, "        ")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def library_text(bias, results, command, library=LIBRARY):
    """Write one corner's Liberty file, as the library named library at that corner."""
    name = f"{library}_{bias.name}"
    thresholds = {"input_threshold_pct": MIDDLE, "output_threshold_pct": MIDDLE,
                  "slew_lower_threshold_pct": SLEW_LOWER, "slew_upper_threshold_pct": SLEW_UPPER}
    lines = [
        f"/* {library} cells at {bias.name}: process {bias.process}, {number(bias.temperature)} C, "
        f"VDD {number(bias.vdd)} V, VGG {number(bias.vgg)} V, VBB {number(bias.vbb)} V */",
        f"/* Written by {command} from build/extracted; do not edit */",
        f"library ({name}) {{",
        f'  comment : "Written by {command}";',
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1pW";',
        "  capacitive_load_unit (1, ff);",
    ]
    for key, share in thresholds.items():
        lines += [f"  {key}_{edge} : {number(share * 100)};" for edge in ("rise", "fall")]
    lines += [
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(bias.temperature)};",
        f"  nom_voltage : {number(bias.vdd)};",
        f"  operating_conditions ({bias.name}) {{",
        "    process : 1;",
        f"    temperature : {number(bias.temperature)};",
        f"    voltage : {number(bias.vdd)};",
        "  }",
        f"  default_operating_conditions : {bias.name};",
        f"  voltage_map (VDD, {number(bias.vdd)});",
        "  voltage_map (VSS, 0);",
        f"  voltage_map (VGG, {number(bias.vgg)});",
        f"  voltage_map (VBB, {number(bias.vbb)});",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
    ]

    # Limit every slew to the slowest that a table of the library accepts
    slowest = library_slew(results)
    if slowest is not None:
        lines.append(f"  default_max_transition : {number(slowest / NANOSECOND)};")
    for result in results:
        lines += templates(result)
    for result in results:
        lines += cell_group(result, slowest)
    lines.append("}")
    return "\n".join(lines) + "\n"
