import re
from pathlib import Path

from hitmr import characterise, kitcompare

HEADER = "/* hitmr Liberty, written by hitmr.liberty from ngspice runs of the extracted netlists */"
DELAY_TEMPLATE = "hitmr_delay_7x7"
POWER_TEMPLATE = "hitmr_power_7x7"
TABLES = {"rise": ("cell_rise", "rise_transition", "rise_power"), "fall": ("cell_fall", "fall_transition", "fall_power")}
SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;")


class LibertyError(RuntimeError):
    pass


def number(value):
    return f"{value:.6g}"


def index(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def table(name, template, values, indent):
    rows = [", ".join(number(values[(i, j)]) for j in range(len(characterise.LOADS)))
            for i in range(len(characterise.SLEWS))]
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f"{pad}  index_1 ({index(characterise.SLEWS)});",
             f"{pad}  index_2 ({index(characterise.LOADS)});",
             f"{pad}  values ( \\"]
    lines += [f'{pad}    "{row}"' + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def areas(lef):
    """Cell areas in um2 from the SIZE lines of the library's LEF."""
    path = Path(lef)
    if not path.is_file():
        raise LibertyError(f"no LEF at {path}")
    found, cell = {}, None
    for line in path.read_text().splitlines():
        if line.startswith("MACRO "):
            cell = line.split()[1]
        match = SIZE.match(line)
        if match and cell:
            found[cell] = round(float(match.group(1)) * float(match.group(2)), 6)
            cell = None
    return found


def when(state):
    return "&".join(name if high else f"!{name}" for name, high in state)


def cell_group(circuit, result, area):
    lines = [f"  cell ({circuit.name}) {{", f"    area : {number(area)};",
             f'    cell_footprint : "{circuit.name}";']
    leakage = sorted(result.leakage.items())
    if not leakage:
        raise LibertyError(f"{circuit.name}: no leakage states")
    lines.append(f"    cell_leakage_power : {number(sum(w for _, w in leakage) / len(leakage))};")
    for state, watts in leakage:
        lines += ["    leakage_power () {", f"      value : {number(watts)};", f'      when : "{when(state)}";', "    }"]
    for output in circuit.outputs:
        lines += [f"    pin ({output}) {{", '      direction : "output";',
                  f'      function : "{circuit.function[output]}";',
                  f"      max_capacitance : {number(characterise.LOADS[-1])};"]
        for related in circuit.inputs:
            found = {arc: result.tables[arc] for arc in result.tables
                     if arc.output == output and arc.related == related}
            if not found:
                continue
            senses = {(arc.input_edge == arc.output_edge) for arc in found}
            sense = "positive_unate" if senses == {True} else "negative_unate" if senses == {False} else "non_unate"
            lines += ["      timing () {", f'        related_pin : "{related}";',
                      f"        timing_sense : {sense};", "        timing_type : combinational;"]
            for arc in sorted(found, key=lambda a: a.output_edge, reverse=True):
                delay, slew, _ = found[arc]
                delay_name, slew_name, _ = TABLES[arc.output_edge]
                lines += table(delay_name, DELAY_TEMPLATE, delay, 8)
                lines += table(slew_name, DELAY_TEMPLATE, slew, 8)
            lines.append("      }")
            lines += ["      internal_power () {", f'        related_pin : "{related}";']
            for arc in sorted(found, key=lambda a: a.output_edge, reverse=True):
                _, _, energy = found[arc]
                lines += table(TABLES[arc.output_edge][2], POWER_TEMPLATE, energy, 8)
            lines.append("      }")
        lines.append("    }")
    for pin in circuit.inputs:
        rise = result.capacitance[(pin, "rise")]
        fall = result.capacitance[(pin, "fall")]
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};",
                  f"      max_transition : {number(characterise.SLEWS[-1])};", "    }"]
    lines.append("  }")
    return lines


def library(name, corner, cells, areas_um2):
    """cells: (circuit, CellResult) pairs at one corner."""
    lines = [HEADER, f"library ({name}) {{", "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";', '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
             "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0.006;", "  default_input_pin_cap : 0.006;",
             "  default_output_pin_cap : 0;", f"  default_max_transition : {number(characterise.SLEWS[-1])};",
             "  in_place_swap_mode : match_footprint;"]
    for direction in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{direction} : {number(100 * characterise.DELAY_LEVEL)};",
                  f"  output_threshold_pct_{direction} : {number(100 * characterise.DELAY_LEVEL)};",
                  f"  slew_lower_threshold_pct_{direction} : {number(100 * characterise.SLEW_LOW)};",
                  f"  slew_upper_threshold_pct_{direction} : {number(100 * characterise.SLEW_HIGH)};"]
    lines += ["  slew_derate_from_library : 1;", "  nom_process : 1;",
              f"  nom_temperature : {number(corner['temp'])};", f"  nom_voltage : {number(corner['vdd'])};",
              f"  operating_conditions ({name}) {{", "    process : 1;",
              f"    temperature : {number(corner['temp'])};", f"    voltage : {number(corner['vdd'])};", "  }",
              f"  default_operating_conditions : {name};",
              f"  lu_table_template ({DELAY_TEMPLATE}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 ({index(characterise.SLEWS)});", f"    index_2 ({index(characterise.LOADS)});", "  }",
              f"  power_lut_template ({POWER_TEMPLATE}) {{", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 ({index(characterise.SLEWS)});", f"    index_2 ({index(characterise.LOADS)});", "  }"]
    for circuit, result in cells:
        if circuit.name not in areas_um2:
            raise LibertyError(f"{circuit.name} has no macro in the LEF")
        lines += cell_group(circuit, result, areas_um2[circuit.name])
    lines.append("}")
    return "\n".join(lines) + "\n"


# the Verilog model's specify delays: the typical table at this grid point
SPECIFY_POINT = (1, 1)


def specify_delays(text, cells, source="the typical Liberty"):
    """(cell, input, output) -> (rise, fall) delay in ns at SPECIFY_POINT, read back from Liberty text."""
    i, j = SPECIFY_POINT
    delays = {}
    for circuit in cells:
        for output in circuit.outputs:
            for related in circuit.inputs:
                values = []
                for name in ("cell_rise", "cell_fall"):
                    table = kitcompare.liberty_table(text, circuit.name, output, related, name, source)
                    if i >= len(table.index_1) or j >= len(table.index_2):
                        raise LibertyError(f"{source}: {circuit.name} {name} has no point {SPECIFY_POINT}")
                    values.append(table.rows[i][j])
                delays[(circuit.name, related, output)] = tuple(values)
    return delays
