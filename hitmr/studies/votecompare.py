import re
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from hitmr.characterise import arcs, spice
from hitmr import circuits
from hitmr.views import liberty
from hitmr.studies import kitcompare as kit

# the kit cells of each voter's composition, as the specification's area goals name them
VOTERS = {"hitmr_maj3_1": ("sg13g2_nand2_1", "sg13g2_nand2_1", "sg13g2_o21ai_1"),
          "hitmr_nmaj3_1": ("sg13g2_a21o_1", "sg13g2_o21ai_1")}
FUNCTIONS = Path(__file__).parents[1] / "compositions"
# the pin of each voter's nearest kit cell that each voter input drives, by stack position: A and B are the series
# pair of the AND term as A1 and A2 are, with A and A1 next to the output, and C gates one device a network as B1
NEAREST_PINS = {"A": "A1", "B": "A2", "C": "B1"}
SUPPLIES = ("VDD", "VSS")
# hitmr_nmaj3_1 rises in about 1.8 ns (20 to 80%) at 0.18 pF, so the delay runs last twice as long per pF
# of load as the buffer's, for the output to settle within the bench's 2% of VDD
TAIL_PER_LOAD = 40
# The check takes cell_rise from A at the largest load. The voter's own Liberty comes from the same extracted
# netlist with the same thresholds and a slightly coarser time step, hence the tolerance of 2%. There cell_fall
# differs from cell_rise by 10% (hitmr_maj3_1) and 39% (hitmr_nmaj3_1), so a swapped edge fails too.
CHECK_RELATED = "A"
CHECK_EDGE = "rise"
CHECK_LOAD = 0.18
TOLERANCE = 0.02

NAME = r"[A-Za-z_][A-Za-z0-9_$]*"
MODULE = re.compile(rf"module ({NAME}) ?\(([^()]*)\)")
DECLARATION = re.compile(rf"(input|output|wire) ({NAME})")
INSTANCE = re.compile(rf"({NAME}) ({NAME}) ?\((.*)\)")
CONNECTION = re.compile(rf" ?\.({NAME}) ?\( ?({NAME}) ?\) ?")
KIT_FUNCTION = re.compile(r"[A-Za-z0-9_!*+()\s]+")


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple


@dataclass(frozen=True)
class Mapped:
    module: str
    inputs: tuple
    outputs: tuple
    wires: tuple
    instances: tuple


@dataclass(frozen=True)
class KitCell:
    inputs: tuple
    output: str
    function: str


@dataclass(frozen=True)
class Run:
    kind: str
    name: str
    before: dict
    after: dict
    load: float = 0.0
    arc: arcs.Arc = None
    pin: str = ""
    edge: str = ""


@dataclass
class VoterFigures:
    cell: str
    area: float = 0.0
    arcs: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)


@dataclass
class Comparison:
    circuit: circuits.Circuit
    mapped: Mapped
    voter: VoterFigures
    composition: VoterFigures
    check: kit.Check


def composition_name(cell):
    return f"{cell}_composition"


# mapping

def map_function(cell, kit_liberty, folder):
    """Map the voter's function onto the kit's cells with Yosys and ABC; returns the mapped Verilog's text."""
    source = FUNCTIONS / f"{cell}.v"
    if not source.is_file():
        raise kit.CompareError(f"no function of {cell} at {source}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    mapped = folder / "mapped.v"
    mapped.unlink(missing_ok=True)
    script = (f"read_verilog {source.resolve()}; synth -top {cell}; abc -liberty {Path(kit_liberty).resolve()}; "
              f"opt_clean; write_verilog -noattr {mapped.resolve()}")
    command = ["yosys", "-q", "-l", "yosys.log", "-p", script]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise kit.CompareError(f"yosys: {error}") from error
    if result.returncode != 0:
        raise kit.CompareError(f"yosys failed on {source} (exit {result.returncode}): {spice.last_error(result)}")
    if not mapped.is_file():
        raise kit.CompareError(f"yosys wrote no {mapped}")
    return mapped.read_text()


def yosys_version():
    try:
        result = subprocess.run(["yosys", "-V"], capture_output=True, text=True)
    except OSError as error:
        raise kit.CompareError(f"yosys: {error}") from error
    if result.returncode != 0 or not result.stdout.strip():
        raise kit.CompareError(f"yosys -V failed (exit {result.returncode})")
    return result.stdout.split("(")[0].strip()


def read_mapped(text, source):
    """The one module of a netlist that Yosys wrote; any statement that is not read is an error."""
    text = re.sub(r"//[^\n]*", " ", re.sub(r"/\*.*?\*/", " ", text, flags=re.S))
    body, found, rest = text.rpartition("endmodule")
    if not found:
        raise kit.CompareError(f"{source}: no endmodule")
    if rest.strip():
        raise kit.CompareError(f"{source}: '{' '.join(rest.split())}' after endmodule")
    statements = [" ".join(statement.split()) for statement in body.split(";")]
    if statements[-1]:
        raise kit.CompareError(f"{source}: '{statements[-1]}' is not ended by a semicolon")
    header = MODULE.fullmatch(statements[0])
    if header is None:
        raise kit.CompareError(f"{source}: '{statements[0]}' is not a module header")
    declared = {"input": [], "output": [], "wire": []}
    instances = []
    for statement in statements[1:-1]:
        declaration, instance = DECLARATION.fullmatch(statement), INSTANCE.fullmatch(statement)
        if declaration:
            declared[declaration.group(1)].append(declaration.group(2))
        elif instance:
            instances.append(Instance(instance.group(2), instance.group(1),
                                      connections(instance.group(3), statement, source)))
        else:
            raise kit.CompareError(f"{source}: cannot read '{statement}'")
    ports = [port.strip() for port in header.group(2).split(",")]
    mapped = Mapped(header.group(1), tuple(declared["input"]), tuple(declared["output"]), tuple(declared["wire"]),
                    tuple(instances))
    check_declarations(mapped, ports, source)
    return mapped


def connections(text, statement, source):
    pins = []
    for part in text.split(","):
        match = CONNECTION.fullmatch(part)
        if match is None:
            raise kit.CompareError(f"{source}: cannot read the connection '{part.strip()}' of '{statement}'")
        pins.append((match.group(1), match.group(2)))
    if len({pin for pin, _ in pins}) != len(pins):
        raise kit.CompareError(f"{source}: a pin is connected twice in '{statement}'")
    return tuple(pins)


def check_declarations(mapped, ports, source):
    ports_declared = mapped.inputs + mapped.outputs
    for names, what in ((ports_declared, "port"), (mapped.wires, "wire"),
                        ([instance.name for instance in mapped.instances], "instance")):
        twice = sorted(name for name, count in Counter(names).items() if count > 1)
        if twice:
            raise kit.CompareError(f"{source}: {what} {', '.join(twice)} declared twice")
    if sorted(ports) != sorted(ports_declared):
        raise kit.CompareError(f"{source}: the header names ports {ports}, the declarations {list(ports_declared)}")
    if not mapped.instances:
        raise kit.CompareError(f"{source}: no cell instances")
    nets = set(ports_declared) | set(mapped.wires)
    for instance in mapped.instances:
        unknown = sorted({net for _, net in instance.pins} - nets)
        if unknown:
            raise kit.CompareError(f"{source}: {instance.name} uses undeclared nets {', '.join(unknown)}")


def kit_cells(text, cells, source):
    """Inputs, output and function of each kit cell from the kit's Liberty text."""
    libraries = liberty.groups(liberty.COMMENT.sub("", text), "library")
    if len(libraries) != 1:
        raise kit.CompareError(f"{source}: {len(libraries)} library groups where one was expected")
    found = {}
    for cell in sorted(set(cells)):
        where = f"{source}: cell {cell}"
        pins = liberty.groups(liberty.only(libraries[0][1], "cell", cell, source), "pin")
        directions = {name: liberty.attribute(body, "direction", f"{where}, pin {name}") for name, body in pins}
        outputs = [(name, body) for name, body in pins if directions[name] == "output"]
        if len(outputs) != 1:
            raise kit.CompareError(f"{where}: {len(outputs)} outputs where one was expected")
        output, body = outputs[0]
        function = liberty.attribute(body, "function", f"{where}, pin {output}")
        if not KIT_FUNCTION.fullmatch(function):
            raise kit.CompareError(f"{where}: cannot read the function {function!r}")
        function = function.replace("*", "&").replace("+", "|")
        inputs = tuple(name for name, _ in pins if directions[name] == "input")
        try:
            names = circuits.function_names(function, where)
        except circuits.CircuitError as error:
            raise kit.CompareError(str(error)) from error
        if not set(names) <= set(inputs):
            raise kit.CompareError(f"{where}: the function reads pins that are not inputs")
        found[cell] = KitCell(inputs, output, function)
    return found


def outputs_of(mapped, cells, state, source):
    """The netlist's outputs in one input state, each kit cell evaluated by its Liberty function."""
    values, waiting = dict(state), list(mapped.instances)
    while waiting:
        ready = [instance for instance in waiting
                 if all(dict(instance.pins).get(pin) in values for pin in cells[instance.cell].inputs)]
        if not ready:
            names = ", ".join(instance.name for instance in waiting)
            raise kit.CompareError(f"{source}: {names} have an input that no cell drives")
        for instance in ready:
            kind, pins = cells[instance.cell], dict(instance.pins)
            if pins.get(kind.output) in values:
                raise kit.CompareError(f"{source}: net {pins.get(kind.output)} has two drivers")
            inputs = {pin: values[pins[pin]] for pin in kind.inputs}
            values[pins[kind.output]] = arcs.evaluate(kind.function, inputs)
            waiting.remove(instance)
    missing = [output for output in mapped.outputs if output not in values]
    if missing:
        raise kit.CompareError(f"{source}: no cell drives {', '.join(missing)}")
    return {output: values[output] for output in mapped.outputs}


def check_composition(mapped, circuit, cells, source):
    """The mapped netlist holds exactly the voter's composition and computes its function in every input state."""
    found, expected = sorted(instance.cell for instance in mapped.instances), sorted(VOTERS[circuit.name])
    if found != expected:
        raise kit.CompareError(f"{source}: Yosys mapped {circuit.name} onto {', '.join(found)}, "
                               f"not its composition {', '.join(expected)}")
    if mapped.module != circuit.name or sorted(mapped.inputs) != sorted(circuit.inputs) \
            or list(mapped.outputs) != list(circuit.outputs):
        raise kit.CompareError(f"{source}: module {mapped.module} has inputs {list(mapped.inputs)} and outputs "
                               f"{list(mapped.outputs)}, not those of {circuit.name}")
    for instance in mapped.instances:
        pins = {pin for pin, _ in instance.pins}
        wanted = set(cells[instance.cell].inputs) | {cells[instance.cell].output}
        if pins != wanted:
            raise kit.CompareError(f"{source}: {instance.name} connects {sorted(pins)}, "
                                   f"not the pins {sorted(wanted)} of {instance.cell}")
    for state in states(circuit.inputs):
        values = outputs_of(mapped, cells, state, source)
        for output in circuit.outputs:
            if values[output] != arcs.evaluate(circuit.function[output], state):
                raise kit.CompareError(f"{source}: {output} is {int(values[output])} in state "
                                       f"{label(circuit.inputs, state)}, against the function of {circuit.name}")


def subcircuit(mapped, circuit, netlists, name=None):
    """SPICE of the composition, or of name: the kit cells' extracted netlists, wired as the mapped netlist wires
    them."""
    name = name or composition_name(circuit.name)
    lines = [f".include {Path(netlists[cell]).resolve()}" for cell in sorted(netlists)]
    lines.append(f".subckt {name} {' '.join(circuit.ports)}")
    for instance in mapped.instances:
        netlist = netlists[instance.cell]
        order = arcs.ports(netlist, instance.cell)
        pins = dict(instance.pins)
        if set(pins) & set(SUPPLIES):
            raise kit.CompareError(f"{instance.name}: Yosys connected a supply pin")
        pins.update({supply: supply for supply in SUPPLIES})
        if set(pins) != set(order):
            raise kit.CompareError(f"{netlist}: {instance.cell} has ports {order}, and {instance.name} "
                                   f"connects {sorted(pins)}")
        lines.append(f"x{instance.name} {' '.join(pins[port] for port in order)} {instance.cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# bench

def states(inputs):
    return [{name: bool(bits >> (len(inputs) - 1 - place) & 1) for place, name in enumerate(inputs)}
            for bits in range(2 ** len(inputs))]


def label(inputs, state):
    return "".join("1" if state[name] else "0" for name in inputs)


def plan(circuit):
    """Each arc from each side state at each load, the leakage in each input state, and the charge of each input
    on both edges with the first of the other inputs low and the second high, so that the output switches."""
    sides = {}
    for pin in circuit.inputs:
        first, second = [name for name in circuit.inputs if name != pin]
        sides[pin] = {first: False, second: True}
    return planned_runs(circuit, arcs.arcs(circuit), sides)


def planned_runs(circuit, chosen, sides):
    """The chosen arcs at each load, the leakage in each input state, and the charge of each input on both edges
    with the other inputs held as sides gives them for that input."""
    runs = []
    for arc in chosen:
        side = dict(arc.side)
        for number, load in enumerate(kit.LOADS):
            runs.append(Run("arc", f"{arc.name}_{number}", {**side, arc.related: arc.input_edge == "fall"},
                            {**side, arc.related: arc.input_edge == "rise"}, load, arc))
    for state in states(circuit.inputs):
        runs.append(Run("leakage", label(circuit.inputs, state), state, state))
    for pin in circuit.inputs:
        for edge in kit.EDGES:
            runs.append(Run("charge", f"charge_{pin}_{edge}", {**sides[pin], pin: edge == "fall"},
                            {**sides[pin], pin: edge == "rise"}, pin=pin, edge=edge))
    return runs


def stop_time(load, ramp):
    return arcs.EDGE_START + ramp + kit.TAIL + TAIL_PER_LOAD * load


def run_lines(run, circuit, vdd, ramp):
    lines = [f"alterparam cl={run.load:g}p"]
    for name in circuit.inputs:
        lines += [f"alterparam {name.lower()}_from={vdd if run.before[name] else 0}",
                  f"alterparam {name.lower()}_to={vdd if run.after[name] else 0}"]
    lines.append("reset")
    if run.kind == "leakage":
        # power from every source, since an input held high also feeds gate and junction leakage
        names = [name.lower() for name in circuit.inputs]
        power = " - ".join(["-i(vdd) * v(vdd)"] + [f"i(v{name}) * v({name})" for name in names])
        lines += ["op", f"let leakage = {power}", f"echo \"leakage_{run.name} = $&leakage\""]
    elif run.kind == "arc":
        lines += [f"tran {kit.STEP}n {stop_time(run.load, ramp):.6g}n 0 {kit.STEP}n",
                  f"wrdata {run.name}.txt v({run.arc.related.lower()}) v({run.arc.output.lower()}) i(vdd)"]
    else:
        lines += [f"tran {kit.STEP}n {kit.charge_time(ramp):.6g}n 0 {kit.STEP}n",
                  f"wrdata {run.name}.txt i(v{run.pin.lower()})"]
    return lines + ["destroy all"]


def deck(cell, netlist, order, circuit, corner, runs):
    vdd = corner["vdd"]
    ramp = arcs.ramp_of(kit.SLEW)
    start = arcs.EDGE_START
    names = [name.lower() for name in circuit.inputs]
    lines = [f"{cell} against its kit composition at {kit.SLEW} ns", spice.header(corner),
             f".include {Path(netlist).resolve()}",
             f".param tramp={ramp:.6g}n cl=0 " + " ".join(f"{name}_from=0 {name}_to=0" for name in names),
             "vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += [f"v{name} {name} 0 pwl(0 {{{name}_from}} {start}n {{{name}_from}} {{{start}n + tramp}} {{{name}_to}})"
              for name in names]
    lines += [f"cl {circuit.outputs[0].lower()} 0 {{cl}}", arcs.instance(cell, order), ".control"]
    for run in runs:
        lines += run_lines(run, circuit, vdd, ramp)
    lines += [f"echo \"runs = {len(runs)}\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(run, folder, found, result, vdd):
    if run.kind == "leakage":
        key = f"leakage_{run.name}"
        if key not in found:
            raise kit.CompareError(f"{folder}: no {key} in the output")
        result.leakage[run.name] = found[key] * 1e12
        return
    path = folder / f"{run.name}.txt"
    try:
        if run.kind == "arc":
            times, (vin, vout, supply) = arcs.read_wrdata(path, 3)
            figures = kit.edge_figures(times, vin, vout, supply, vdd, run.load, run.arc.output_edge,
                                       input_edge=run.arc.input_edge)
            result.arcs.setdefault((run.arc.timing, run.load), {})[run.arc.side] = figures
        else:
            times, (current,) = arcs.read_wrdata(path, 1)
            result.capacitance[run.pin, run.edge] = kit.input_capacitance(times, current, vdd, run.edge)
    except arcs.MeasureError as error:
        raise arcs.MeasureError(f"{path}: {error}") from error


def simulate(cell, netlist, circuit, corner, runs=kit.RUNS, planned=None):
    """One ngspice run of every arc, input state and input charge of a voter, its composition or its nearest kit
    cell, all of plan(circuit) unless planned is given."""
    order = arcs.ports(netlist, cell)
    if sorted(order) != sorted(circuit.ports):
        raise kit.CompareError(f"{netlist}: {cell} has ports {order}, not {', '.join(circuit.ports)}")
    folder = Path(runs) / cell
    planned = plan(circuit) if planned is None else planned
    found = spice.figures(spice.run(deck(cell, netlist, order, circuit, corner, planned), folder))
    if found.get("runs") != len(planned):
        raise kit.CompareError(f"{folder}: the deck did not finish its {len(planned)} runs")
    result = VoterFigures(cell)
    for run in planned:
        measure(run, folder, found, result, corner["vdd"])
    return result


# figures

def worst(values, figure=lambda value: value):
    """The key whose figure is greatest, the first in sorted order on a tie, and its value."""
    if not values:
        raise kit.CompareError("no values to pick the worst from")
    key = max(sorted(values), key=lambda name: figure(values[name]))
    return key, values[key]


def slowest(by_side):
    """The side state whose delay is greatest, and its delay, transition and energy."""
    return worst(by_side, lambda figures: figures[0])


def timings(figures):
    found = []
    for timing, _ in figures.arcs:
        if timing not in found:
            found.append(timing)
    return found


def energy(figures, pin, load):
    """Energy of a rise and a fall of the output from one input, each the mean over the side states."""
    # the mean, since the slower side state can change from one load to the next while the two states'
    # energies differ by a factor of 2 or more in the compositions
    edges = {}
    for timing in timings(figures):
        if timing.related == pin:
            by_side = figures.arcs[timing, load]
            edges[timing.output_edge] = sum(each[2] for each in by_side.values()) / len(by_side)
    if sorted(edges) != sorted(kit.EDGES):
        raise kit.CompareError(f"{figures.cell}: {pin} has no rise and fall of the output")
    return sum(edges.values())


def slowest_arc(figures, load):
    """The arc whose slower side state has the greatest delay at one load, and that delay."""
    return max(((timing, slowest(figures.arcs[timing, load])[1][0]) for timing in timings(figures)),
               key=lambda pair: pair[1])


def capacitance(figures, pin):
    return sum(figures.capacitance[pin, edge] for edge in kit.EDGES) / len(kit.EDGES)


def printed(value, digits):
    return float(f"{value:.{digits}f}")


def liberty_check(text, figures, circuit, source):
    timing = [timing for timing in timings(figures)
              if timing.related == CHECK_RELATED and timing.output_edge == CHECK_EDGE]
    if len(timing) != 1:
        raise kit.CompareError(f"{figures.cell}: {len(timing)} arcs from {CHECK_RELATED} to a {CHECK_EDGE} output")
    simulated = slowest(figures.arcs[timing[0], CHECK_LOAD])[1][0]
    return kit.liberty_check(text, simulated, source, figures.cell, CHECK_EDGE, kit.SLEW, CHECK_LOAD,
                             pin=circuit.outputs[0], related=CHECK_RELATED, tolerance=TOLERANCE)


# study

def compare(cell, corner, kit_liberty, kit_lef, voter_liberty, runs=kit.RUNS):
    """A voter and its composition through the bench, with areas and the check against the voter's Liberty."""
    circuit = circuits.load(cell)
    name = composition_name(cell)
    source = Path(runs) / name / "mapped.v"
    mapped = read_mapped(map_function(cell, kit_liberty, Path(runs) / name), source)
    kit_text = Path(kit_liberty).read_text()
    check_composition(mapped, circuit, kit_cells(kit_text, VOTERS[cell], kit_liberty), source)
    netlists = {cell: kit.extract(cell) for cell in sorted({instance.cell for instance in mapped.instances})}
    composition_netlist = Path(runs) / name / f"{name}.spice"
    composition_netlist.write_text(subcircuit(mapped, circuit, netlists))
    voter = simulate(cell, kit.extract(cell), circuit, corner, runs)
    voter.area = kit.area(kit.HITMR_LEF.read_text(), cell, kit.HITMR_LEF)
    composition = simulate(name, composition_netlist, circuit, corner, runs)
    lef_text = Path(kit_lef).read_text()
    composition.area = round(sum(kit.area(lef_text, instance.cell, kit_lef) for instance in mapped.instances), 6)
    check = liberty_check(Path(voter_liberty).read_text(), voter, circuit, voter_liberty)
    return Comparison(circuit, mapped, voter, composition, check)


# page

def arc_label(timing):
    return f"{timing.related} {timing.input_edge} to {timing.output} {timing.output_edge}"


def side_label(side):
    return " ".join(f"{name}={int(value)}" for name, value in side)


def state_label(inputs, key):
    return " ".join(f"{name}={value}" for name, value in zip(inputs, key))


def timing_rows(voter, composition):
    rows = []
    for place, name in enumerate(("delay", "transition")):
        for timing in timings(voter):
            for load in kit.LOADS:
                (ours_side, ours), (theirs_side, theirs) = (slowest(figures.arcs[timing, load])
                                                            for figures in (voter, composition))
                rows.append([f"{name}, {arc_label(timing)}", f"{load:g}", "ns", f"{ours[place]:.4f}",
                             f"{theirs[place]:.4f}", side_label(ours_side), side_label(theirs_side)])
    return rows


def result_rows(comparison):
    return cost_rows(comparison.voter, comparison.composition, comparison.circuit.inputs)


def cost_rows(voter, reference, inputs):
    """The voter's figures beside those of another circuit on its pins, with the ratio and the states."""
    rows = [["area", "", "um2", f"{voter.area:.4f}", f"{reference.area:.4f}", "", ""]]
    rows += timing_rows(voter, reference)
    for pin in inputs:
        for load in kit.LOADS:
            rows.append([f"energy, {pin}, output rise plus fall", f"{load:g}", "fJ",
                         f"{energy(voter, pin, load):.3f}", f"{energy(reference, pin, load):.3f}", "", ""])
    for key in voter.leakage:
        rows.append([f"leakage, {state_label(inputs, key)}", "", "pW", f"{voter.leakage[key]:.2f}",
                     f"{reference.leakage[key]:.2f}", "", ""])
    rows.append(["leakage, mean", "", "pW", f"{kit.mean(voter.leakage):.2f}", f"{kit.mean(reference.leakage):.2f}",
                 "", ""])
    (ours_key, ours), (theirs_key, theirs) = worst(voter.leakage), worst(reference.leakage)
    rows.append(["leakage, worst", "", "pW", f"{ours:.2f}", f"{theirs:.2f}", state_label(inputs, ours_key),
                 state_label(inputs, theirs_key)])
    for pin in inputs:
        rows.append([f"input capacitance, {pin}", "", "fF", f"{capacitance(voter, pin):.3f}",
                     f"{capacitance(reference, pin):.3f}", "", ""])
    # the ratio is taken from the printed figures, so that the page agrees with itself
    return [row[:5] + [f"{kit.ratio(float(row[3]), float(row[4])):.2f}"] + row[5:] for row in rows]


def wiring_rows(comparisons):
    rows = []
    for comparison in comparisons:
        for instance in comparison.mapped.instances:
            rows.append([comparison.circuit.name, instance.name, instance.cell,
                         ", ".join(f"{pin} to {net}" for pin, net in instance.pins)])
    return rows


def finding(comparison):
    return cost_finding(comparison.circuit, comparison.voter, comparison.composition)


def cost_finding(circuit, voter, reference, name="its composition", whose="the composition's", compared="every arc"):
    """The findings on the voter against another circuit; name and whose name it, compared the arcs compared."""
    cell, load = circuit.name, kit.LOADS[1]
    (ours_arc, ours), (theirs_arc, theirs) = slowest_arc(voter, load), slowest_arc(reference, load)
    delays = {edge: kit.spread(kit.ratio(printed(slowest(voter.arcs[key])[1][0], 4),
                                         printed(slowest(reference.arcs[key])[1][0], 4))
                               for key in voter.arcs if key[0].output_edge == edge) for edge in kit.EDGES}
    output = circuit.outputs[0]
    energies = kit.spread(kit.ratio(printed(energy(voter, pin, each), 3), printed(energy(reference, pin, each), 3))
                          for pin in circuit.inputs for each in kit.LOADS)
    loads = [kit.spread(printed(capacitance(figures, pin), 3) for pin in circuit.inputs)
             for figures in (voter, reference)]
    leakage = kit.ratio(printed(kit.mean(voter.leakage), 2), printed(kit.mean(reference.leakage), 2))
    return (f"{cell} takes {voter.area:.2f} um2, {kit.ratio(voter.area, reference.area):.2f} times the "
            f"{reference.area:.2f} um2 of {name}. At {load:g} pF its slowest arc, {arc_label(ours_arc)}, "
            f"takes {ours:.4f} ns, and {whose} slowest, {arc_label(theirs_arc)}, {theirs:.4f} ns. "
            f"Over {compared} and load its delay is {delays['rise'][0]:.2f} to {delays['rise'][1]:.2f} times "
            f"{whose} on a rising {output} and {delays['fall'][0]:.2f} to {delays['fall'][1]:.2f} times on a "
            f"falling {output}, its energy per input {energies[0]:.2f} to {energies[1]:.2f} times and its mean "
            f"leakage {leakage:.2f} times. "
            f"The input capacitance of its pins lies between {loads[0][0]:.3f} and {loads[0][1]:.3f} fF, and that "
            f"of {whose} pins between {loads[1][0]:.3f} and {loads[1][1]:.3f} fF.")


def check_rows(comparisons):
    rows = []
    for comparison in comparisons:
        check = comparison.check
        rows.append([comparison.circuit.name, check.table, CHECK_RELATED, f"{check.slew:g}", f"{check.load:g}",
                     f"{check.expected:.4f}", f"{check.simulated:.4f}", f"{100 * check.error:+.1f}%",
                     f"{check.other:.4f}", f"{check.simulated - check.other:+.4f}",
                     "pass" if check.passed else "fail"])
    return rows


def section(comparisons, corner_name, yosys):
    """The page's part on the voters, as lines of reStructuredText."""
    voters = " and ".join(f"{c.circuit.name} ({c.circuit.outputs[0]} = {c.circuit.function[c.circuit.outputs[0]]}, "
                          f"{len(c.circuit.devices)} transistors)" for c in comparisons)
    lines = ["Voters", "------", "",
             f"{voters} are the library's voters, the mirror majority gate with and without an output inverter. "
             "This part sets each voter beside its kit composition, the kit cells that Yosys and ABC map the same "
             "function onto, in the bench of the buffer above.", "",
             f"The command maps the function of each voter, held in {FUNCTIONS.parent.name}/{FUNCTIONS.name}/CELL.v, "
             f"with {yosys} (synth, then abc with the kit's Liberty at {corner_name}, then write_verilog). It stops "
             "unless the mapped netlist holds exactly the kit cells of the voter's area goal in the specification and "
             "gives the voter's function in all eight input states, with each kit cell taken at its Liberty "
             "function. It then writes a SPICE subcircuit that wires the kit cells' netlists, extracted by "
             "``signoff extract`` from the kit's layouts, as the mapped netlist wires them, and simulates it as one "
             "cell. The nets between the kit cells are ideal, so the composition's figures leave out the wiring "
             "that placing and routing its cells would add, while the voter's include its own. The table gives "
             "each instance with the net on each pin, under the names that Yosys gave them.", ""]
    lines += kit.table(["voter", "instance", "kit cell", "pins"], wiring_rows(comparisons))
    lines += [f"The bench is that of the buffer, with the same corner, models, slew, loads, time steps and "
              f"measurements, except that each delay run lasts {TAIL_PER_LOAD:g} ns per pF of load after the ramp "
              f"instead of {kit.TAIL_PER_LOAD:g}, so that the slowest output settles. Each input switches both ways "
              "from both side states in which it decides the output (the other two inputs unequal), at each load. "
              "Each delay row gives the slower of the two side states, named in the last two columns by the levels "
              "of the other inputs, and its transition row gives the transition of that same state, as the "
              "library's Liberty keeps them. Each voter and each composition has one ngspice run, kept in "
              f"{kit.RUNS}/NAME with NAME the voter or CELL_composition. The other figures are as follows.", ""]
    lines += kit.table(["figure", "definition"], [
        ["area", "the voter's macro in the library's LEF, and for the composition the sum of its kit cells' macros "
                 "in the kit's LEF"],
        ["energy", "for each input, the energy of the output's rise and of its fall from that input, each as "
                   "defined for the buffer and the mean over the two side states, and their sum"],
        ["leakage", "power from every source in each of the eight input states, their mean, and the worst state"],
        ["input capacitance", "input charge over the swing as for the buffer, with the first of the other two inputs "
                              "low and the second high so that the output switches, the mean of a rising and a "
                              "falling input"],
    ])
    for comparison in comparisons:
        cell = comparison.circuit.name
        lines += [cell, "~" * len(cell), "",
                  f"The ratio is the {cell} figure over the composition's. The last two columns give the side state "
                  "of each delay and transition row and the input state of the worst leakage.", ""]
        lines += kit.table(["figure", "load (pF)", "unit", cell, "composition", "ratio", f"{cell} state",
                            "composition state"], result_rows(comparison))
    lines += check_section(comparisons, corner_name)
    lines += ["Findings on the voters", "~~~~~~~~~~~~~~~~~~~~~~", ""]
    for comparison in comparisons:
        lines += [finding(comparison), ""]
    return lines


def check_section(comparisons, corner_name):
    first = comparisons[0].check
    apart = " and ".join(f"{abs(c.check.other - c.check.expected) / c.check.expected:.0%} for {c.circuit.name}"
                         for c in comparisons)
    lines = ["Liberty check of the voters", "~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
             f"The simulated {first.table} of each voter from {CHECK_RELATED}, from its slower side state, is compared "
             f"with the library's Liberty at {corner_name}, whose tables keep the slowest side state at each point, "
             f"at the grid point of {first.slew:g} ns and {first.load:g} pF. The Liberty is characterised from the "
             "same extracted netlist with the same thresholds, so the check passes when the simulated value lies "
             f"within {TOLERANCE:.0%} of the table value and further than that from {first.other_table} at the "
             f"same point. There {first.other_table} differs from {first.table} by {apart}, more than twice the "
             "tolerance, so a swapped edge fails the check as well as a factor of 2.", ""]
    lines += kit.table(["voter", "table", "related pin", "slew (ns)", "load (pF)", "Liberty (ns)", "simulated (ns)",
                        "error", f"{first.other_table} (ns)", f"simulated less {first.other_table} (ns)", "result"],
                       check_rows(comparisons))
    return lines


# nearest kit cell

def nearest_name(cell):
    return f"{cell}_nearest"


@dataclass
class Nearest:
    circuit: circuits.Circuit
    kit_cell: str
    function: KitCell
    pins: dict
    shared: tuple
    voter: VoterFigures
    nearest: VoterFigures


def shared_arcs(circuit, function, pins):
    """The voter's arcs from the side states in which the kit cell, each of its inputs driven by the voter input
    that pins pairs with it, moves its output the same way from the same input."""
    if len(circuit.outputs) != 1 or sorted(pins) != sorted(circuit.inputs) \
            or sorted(pins.values()) != sorted(function.inputs):
        raise kit.CompareError(f"{circuit.name}: the pins {pins} do not pair the inputs {list(circuit.inputs)} "
                               f"one to one with the kit cell's {list(function.inputs)}")
    shared = []
    for arc in arcs.arcs(circuit):
        levels = []
        for high in (arc.input_edge == "fall", arc.input_edge == "rise"):
            state = {**dict(arc.side), arc.related: high}
            levels.append(arcs.evaluate(function.function, {pins[name]: state[name] for name in state}))
        if levels == [arc.output_edge == "fall", arc.output_edge == "rise"]:
            shared.append(arc)
    missing = [name for name in circuit.inputs if not any(arc.related == name for arc in shared)]
    if missing:
        raise kit.CompareError(f"{circuit.name}: the kit cell shares no arc from {', '.join(missing)} "
                               f"with the pins {pins}")
    return tuple(shared)


def nearest_plan(circuit, shared):
    """The shared arcs, the leakage in each input state, and the charge of each input from its first shared side
    state, where both outputs switch."""
    sides = {pin: dict(min(arc.side for arc in shared if arc.related == pin)) for pin in circuit.inputs}
    return planned_runs(circuit, shared, sides)


def wrapper(cell, circuit, function, pins, netlist):
    """SPICE of the kit cell on the voter's ports, each kit pin on the voter net that pins pairs with it."""
    wiring = tuple((pins[name], name) for name in circuit.inputs) + ((function.output, circuit.outputs[0]),)
    mapped = Mapped(circuit.name, circuit.inputs, circuit.outputs, (), (Instance("nearest", cell, wiring),))
    return subcircuit(mapped, circuit, {cell: netlist}, nearest_name(circuit.name))


def compare_nearest(cell, corner, kit_liberty, kit_lef, runs=kit.RUNS):
    """A voter and its nearest kit cell through the bench of the compositions, over the arcs they share."""
    circuit = circuits.load(cell)
    if not circuit.kit_cell:
        raise kit.CompareError(f"{cell}: the description names no kit cell")
    function = kit_cells(Path(kit_liberty).read_text(), [circuit.kit_cell], kit_liberty)[circuit.kit_cell]
    shared = shared_arcs(circuit, function, NEAREST_PINS)
    folder = Path(runs) / "nearest"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{nearest_name(cell)}.spice"
    netlist.write_text(wrapper(circuit.kit_cell, circuit, function, NEAREST_PINS, kit.extract(circuit.kit_cell)))
    planned = nearest_plan(circuit, shared)
    voter = simulate(cell, kit.extract(cell), circuit, corner, folder, planned)
    voter.area = kit.area(kit.HITMR_LEF.read_text(), cell, kit.HITMR_LEF)
    nearest = simulate(nearest_name(cell), netlist, circuit, corner, folder, planned)
    nearest.area = kit.area(Path(kit_lef).read_text(), circuit.kit_cell, kit_lef)
    return Nearest(circuit, circuit.kit_cell, function, dict(NEAREST_PINS), shared, voter, nearest)


def pin_rows(nearest):
    """Each voter pin, the kit pin it faces, and the voter's side states compared and left out."""
    rows = []
    every = arcs.arcs(nearest.circuit)
    for pin in nearest.circuit.inputs:
        compared = sorted({arc.side for arc in nearest.shared if arc.related == pin})
        left = sorted({arc.side for arc in every if arc.related == pin} - set(compared))
        rows.append([pin, nearest.pins[pin], ", ".join(side_label(side) for side in compared),
                     ", ".join(side_label(side) for side in left) or "none"])
    rows.append([nearest.circuit.outputs[0], nearest.function.output, "", ""])
    return rows


def nearest_section(nearests, corner_name):
    """The page's part on the voters beside their nearest kit cells, as lines of reStructuredText."""
    named = " and ".join(f"{n.kit_cell} ({n.function.output} = {n.function.function}) for {n.circuit.name}"
                         for n in nearests)
    lines = ["Voters beside their nearest kit cells", "-------------------------------------", "",
             "Each voter's cell description names its nearest kit cell, the kit cell whose device widths the "
             f"voter takes. These are {named}. A majority gate and an AND-OR gate are different functions, and "
             "neither kit cell can vote. This part compares cost only, the area, delay, transition, energy, "
             "leakage and input capacitance of the two cells, at the arcs where both compute the same thing from "
             "the same input.", "",
             "Each kit pin is driven by the voter input that the table of each voter names. In both cells the first "
             "two inputs (A and B, A1 and A2) form the series pair of the AND term in the pull-down network of the "
             "stage that they drive, with the first (A, A1) next to that stage's output node. The third input "
             "(C, B1) gates one device in each network of that stage, while in the voter A and B gate two each. "
             "With these pins both cells pass the switching input to the output in the same sense in the compared "
             "side states of the table, so each compared arc runs through the same stack position in both cells. "
             "In the side states that the table leaves out, B1 is high and holds the kit cell's output. The kit "
             "cell's own side state with A1 and A2 both low, for an arc from B1, is left out as well, since there "
             "the voter's output holds.", "",
             f"The bench is that of the compositions at {corner_name}, with the same slew, loads, time steps, run "
             "lengths and measurements. The kit cell, extracted by ``signoff extract`` from the kit's layout, is "
             "wired to the voter's ports by ideal nets in a subcircuit CELL_nearest. The voter and that subcircuit "
             f"each have one ngspice run of the compared arcs, kept in {kit.RUNS}/nearest/NAME. Each delay and "
             "transition row gives the slower of the compared side states, and each energy the mean over them. "
             "The input capacitance of each input is taken in its first compared side state, so that both outputs "
             "switch. The leakage is taken in the eight states of the voter's inputs, with each kit pin at the "
             "level of the voter input that drives it. The area of the kit cell is its macro in the kit's LEF.", ""]
    for nearest in nearests:
        cell, other = nearest.circuit.name, nearest.kit_cell
        lines += [f"{cell} and {other}", "~" * len(f"{cell} and {other}"), ""]
        lines += kit.table([f"{cell} pin", f"{other} pin", "side states compared", "side states left out"],
                           pin_rows(nearest))
        lines += [f"The ratio is the {cell} figure over the {other} figure. The last two columns give the side "
                  "state of each delay and transition row and the input state of the worst leakage, by the levels "
                  f"of the {cell} pins.", ""]
        lines += kit.table(["figure", "load (pF)", "unit", cell, other, "ratio", f"{cell} state", f"{other} state"],
                           cost_rows(nearest.voter, nearest.nearest, nearest.circuit.inputs))
        lines += [cost_finding(nearest.circuit, nearest.voter, nearest.nearest, other, f"{other}'s",
                               "every compared arc"), ""]
    return lines
