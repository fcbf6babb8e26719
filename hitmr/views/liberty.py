import math
import re
from dataclasses import dataclass
from pathlib import Path

from hitmr.characterise import arcs
from hitmr.layout import checks
from hitmr.layout import tech

HEADER = "/* hitmr Liberty, written by hitmr.views.liberty from ngspice runs of the extracted netlists */"
DELAY_TEMPLATE = "hitmr_delay_7x7"
POWER_TEMPLATE = "hitmr_power_7x7"
TABLES = {"rise": ("cell_rise", "rise_transition", "rise_power"), "fall": ("cell_fall", "fall_transition", "fall_power")}
TOKEN = re.compile(r'([A-Za-z_]\w*)\s*\(\s*"?([^"(){}]*?)"?\s*\)\s*\{|[{}]')
COMMENT = re.compile(r"/\*.*?\*/", re.S)
# group, template group and input variable of the tables that are read
READING = {"timing": ("timing", "lu_table_template", "input_net_transition"),
           "power": ("internal_power", "power_lut_template", "input_transition_time")}


class LibertyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    rows: tuple


def number(value):
    return f"{value:.6g}"


def index(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def table(name, template, values, indent):
    rows = [", ".join(number(values[(i, j)]) for j in range(len(arcs.LOADS)))
            for i in range(len(arcs.SLEWS))]
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f"{pad}  index_1 ({index(arcs.SLEWS)});",
             f"{pad}  index_2 ({index(arcs.LOADS)});",
             f"{pad}  values ( \\"]
    lines += [f'{pad}    "{row}"' + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def drawn_area(gds, cell):
    """Width times height of the cell's prBoundary in its GDS, in um2."""
    path = Path(gds)
    try:
        layout, _ = checks.read(path)
    except checks.CheckError as error:
        raise LibertyError(str(error)) from error
    top = layout.cell(cell)
    if top is None:
        raise LibertyError(f"{path}: no cell {cell}")
    layer = layout.find_layer(*tech.LAYERS["prBoundary"])
    shapes = [] if layer is None else list(top.shapes(layer).each())
    if len(shapes) != 1:
        raise LibertyError(f"{path}: {cell} has {len(shapes)} prBoundary shapes where one was expected")
    if not shapes[0].is_box():
        raise LibertyError(f"{path}: the prBoundary of {cell} is not a rectangle")
    box = shapes[0].box
    return round(box.width() * box.height() * layout.dbu * layout.dbu, 6)


def when(state):
    return "&".join(name if high else f"!{name}" for name, high in state)


def cell_group(circuit, result, area):
    if not arcs.characterised(circuit):
        raise LibertyError(f"{circuit.name}: a flip-flop, which this library writer has no group for")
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
                  f"      max_capacitance : {number(arcs.LOADS[-1])};"]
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
                  f"      max_transition : {number(arcs.SLEWS[-1])};", "    }"]
    lines.append("  }")
    return lines


def library(name, corner, cells, areas_um2):
    """cells: (circuit, CellResult) pairs at one corner."""
    lines = [HEADER, f"library ({name}) {{", "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";', '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
             "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0.006;", "  default_input_pin_cap : 0.006;",
             "  default_output_pin_cap : 0;", f"  default_max_transition : {number(arcs.SLEWS[-1])};",
             "  in_place_swap_mode : match_footprint;"]
    for direction in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{direction} : {number(100 * arcs.DELAY_LEVEL)};",
                  f"  output_threshold_pct_{direction} : {number(100 * arcs.DELAY_LEVEL)};",
                  f"  slew_lower_threshold_pct_{direction} : {number(100 * arcs.SLEW_LOW)};",
                  f"  slew_upper_threshold_pct_{direction} : {number(100 * arcs.SLEW_HIGH)};"]
    lines += ["  slew_derate_from_library : 1;", "  nom_process : 1;",
              f"  nom_temperature : {number(corner['temp'])};", f"  nom_voltage : {number(corner['vdd'])};",
              f"  operating_conditions ({name}) {{", "    process : 1;",
              f"    temperature : {number(corner['temp'])};", f"    voltage : {number(corner['vdd'])};", "  }",
              f"  default_operating_conditions : {name};",
              f"  lu_table_template ({DELAY_TEMPLATE}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 ({index(arcs.SLEWS)});", f"    index_2 ({index(arcs.LOADS)});", "  }",
              f"  power_lut_template ({POWER_TEMPLATE}) {{", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 ({index(arcs.SLEWS)});", f"    index_2 ({index(arcs.LOADS)});", "  }"]
    for circuit, result in cells:
        if circuit.name not in areas_um2:
            raise LibertyError(f"{circuit.name} has no drawn area")
        lines += cell_group(circuit, result, areas_um2[circuit.name])
    lines.append("}")
    return "\n".join(lines) + "\n"


# the Verilog model's specify delays: the typical table at this grid point
SPECIFY_POINT = (1, 1)


def specify_delays(text, cells, source="the typical Liberty"):
    """(cell, input, output) -> (rise, fall) delay in ns at SPECIFY_POINT, read back from Liberty text,
    for the arcs that the Verilog model states. A cell that the characteriser leaves out maps to None
    while the Liberty does not hold it, and any other missing cell fails."""
    i, j = SPECIFY_POINT
    held = cell_names(text, source)
    delays = {}
    for circuit in cells:
        related_pins = [circuit.clock] if circuit.sequential else circuit.inputs
        absent = circuit.name not in held and not arcs.characterised(circuit)
        for output in circuit.outputs:
            for related in related_pins:
                if absent:
                    delays[(circuit.name, related, output)] = None
                    continue
                values = []
                for name in ("cell_rise", "cell_fall"):
                    table = read_table(text, circuit.name, output, related, name, source)
                    if i >= len(table.index_1) or j >= len(table.index_2):
                        raise LibertyError(f"{source}: {circuit.name} {name} has no point {SPECIFY_POINT}")
                    values.append(table.rows[i][j])
                delays[(circuit.name, related, output)] = tuple(values)
    return delays


# reading

def groups(text, name):
    """The groups `name (argument) { ... }` directly inside text, as (argument, body) pairs."""
    found, depth, opened = [], 0, None
    for match in TOKEN.finditer(text):
        if match.group(0) == "}":
            depth -= 1
            if depth < 0:
                raise LibertyError("a closing brace without its group")
            if depth == 0 and opened:
                found.append((opened[0], text[opened[1]:match.start()]))
                opened = None
        else:
            if depth == 0 and match.group(1) == name:
                opened = (match.group(2).strip(), match.end())
            depth += 1
    if depth:
        raise LibertyError("a group is never closed")
    return found


def library_body(text, source):
    libraries = groups(COMMENT.sub("", text), "library")
    if len(libraries) != 1:
        raise LibertyError(f"{source}: {len(libraries)} library groups where one was expected")
    return libraries[0][1]


def cell_names(text, source):
    """The names of the cells that the Liberty text holds."""
    return [name for name, _ in groups(library_body(text, source), "cell")]


def only(text, name, argument, where):
    found = [body for found_argument, body in groups(text, name) if found_argument == argument]
    if not found:
        raise LibertyError(f"{where}: no {name} {argument}")
    if len(found) > 1:
        raise LibertyError(f"{where}: {len(found)} groups {name} ({argument}) where one was expected")
    return found[0]


def attribute(text, name, where):
    match = re.search(rf"\b{name}\s*:\s*\"?([^\";]*?)\"?\s*;", text)
    if match is None:
        raise LibertyError(f"{where}: no {name}")
    return match.group(1).strip()


def numbers(text, name, where):
    match = re.search(rf"\b{name}\s*\(\s*\"([^\"]*)\"\s*\)", text)
    if match is None:
        raise LibertyError(f"{where}: no {name}")
    try:
        return tuple(float(value) for value in match.group(1).split(","))
    except ValueError as error:
        raise LibertyError(f"{where}: {name} is not a list of numbers ({error})") from error


def read_table(text, cell, pin, related, name, source):
    """One timing or internal power table of a cell's pin for one related pin, checked against its template."""
    kind, template_kind, variable = READING["power" if name.endswith("_power") else "timing"]
    library = library_body(text, source)
    where = f"{source}: cell {cell}"
    pin_body = only(only(library, "cell", cell, source), "pin", pin, where)
    where += f", pin {pin}"
    found = [body for _, body in groups(pin_body, kind) if attribute(body, "related_pin", where) == related]
    if len(found) != 1:
        raise LibertyError(f"{where}: {len(found)} {kind} groups related to {related} where one was expected")
    where += f", related to {related}"
    tables = groups(found[0], name)
    if len(tables) != 1:
        raise LibertyError(f"{where}: {len(tables)} tables {name} where one was expected")
    template, body = tables[0]
    layout = only(library, template_kind, template, source)
    variables = (attribute(layout, "variable_1", template), attribute(layout, "variable_2", template))
    if variables != (variable, "total_output_net_capacitance"):
        raise LibertyError(f"{source}: template {template} has variables {variables}, "
                           "not input transition by output load")
    where += f", {name}"
    index_1, index_2 = numbers(body, "index_1", where), numbers(body, "index_2", where)
    match = re.search(r"\bvalues\s*\(([^)]*)\)", body)
    if match is None:
        raise LibertyError(f"{where}: no values")
    try:
        rows = tuple(tuple(float(value) for value in row.split(","))
                     for row in re.findall(r'"([^"]*)"', match.group(1)))
    except ValueError as error:
        raise LibertyError(f"{where}: values that are not numbers ({error})") from error
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{where}: values are not {len(index_1)} rows of {len(index_2)}")
    return Table(index_1, index_2, rows)


def lookup(table, slew, load, where):
    """The table's value at one grid point, found by its index values."""
    def position(points, value, name):
        for place, point in enumerate(points):
            if math.isclose(point, value, rel_tol=1e-6):
                return place
        raise LibertyError(f"{where}: {value:g} is not a point of {name} {points}")
    return table.rows[position(table.index_1, slew, "index_1")][position(table.index_2, load, "index_2")]
