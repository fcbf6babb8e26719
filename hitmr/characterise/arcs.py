import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from hitmr.characterise import spice
from hitmr import circuits

# the kit's 7 x 7 grid: input transition in ns, output load in pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
DELAY_LEVEL = 0.5
EDGE_START = 0.1
GRID = tuple((i, j) for i in range(len(SLEWS)) for j in range(len(LOADS)))
# a point runs past its least window until the output is this share of VDD from its rail, so
# that the supply has delivered the load's charge before C VDD^2 is taken off
SETTLE = 1e-4
# ns past the least window, after which a point that has not settled fails
SETTLE_LIMIT = 100
# the capacitance runs use this grid point, a typical gate's input slew into a small load
CAPACITANCE_POINT = (1, 0)

EXTRACTED = Path("build/extracted")
RUNS = Path("build/characterise")


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    input_edge: str
    output_edge: str
    side: tuple = ()

    @property
    def name(self):
        base = f"{self.related}_{self.input_edge}_{self.output}_{self.output_edge}"
        return "_".join([base] + [f"{name}{int(value)}" for name, value in self.side])

    @property
    def timing(self):
        """The arc as one Liberty timing table holds it, for every side state."""
        return Arc(self.related, self.output, self.input_edge, self.output_edge)


@dataclass
class CellResult:
    cell: str
    corner: str
    vdd: float
    tables: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)


# waveform measurements

def read_wrdata(path, signals):
    """Columns of an ngspice wrdata file: the time and one value column for each signal."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    times, columns = [], [[] for _ in range(signals)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * signals:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where {2 * signals} were expected")
        try:
            values = [float(f) for f in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({error})") from error
        if any(math.isnan(v) for v in values):
            raise MeasureError(f"{path}:{number}: NaN in the waveform")
        times.append(values[0])
        for index in range(signals):
            columns[index].append(values[2 * index + 1])
    if len(times) < 2:
        raise MeasureError(f"{path}: a waveform of {len(times)} points is truncated")
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return times, columns


def crossing(times, values, level, edge, after=None):
    """First time after `after` at which the waveform passes `level` going up (rise) or down (fall)."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge {edge!r} is neither rise nor fall")
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform of unequal or too few samples")
    for index in range(1, len(times)):
        if after is not None and times[index] < after:
            continue
        v0, v1 = values[index - 1], values[index]
        passed = v0 < level <= v1 if edge == "rise" else v0 > level >= v1
        if passed:
            t0, t1 = times[index - 1], times[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise MeasureError(f"no {edge} crossing of {level:g}")


def transition(times, values, vdd, edge):
    """20 to 80% transition time of one edge."""
    low = crossing(times, values, SLEW_LOW * vdd, edge)
    high = crossing(times, values, SLEW_HIGH * vdd, edge)
    return high - low if edge == "rise" else low - high


def integrate(times, values):
    return sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))


def pick_leakage(states, state):
    """Leakage of the input state asked for, from (state, watts) pairs."""
    found = [watts for name, watts in states if name == state]
    if len(found) != 1:
        raise MeasureError(f"leakage state {state!r} found {len(found)} times")
    return found[0]


# circuit helpers

def characterised(circuit):
    """Whether this characteriser measures the cell, and so whether the library's Liberty holds it."""
    # Leave the flip-flops out, because the TMR flip-flops' Liberty comes with their own
    # characterisation. This one measures combinational arcs only.
    return not circuit.sequential


def evaluate(expression, values):
    """A Liberty-style function (!, &, |, ^, parentheses) at one input vector."""
    text = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda m: f"v[{m.group(0)!r}]", expression)
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    return bool(eval(text, {"__builtins__": {}}, {"v": values}))


def arcs(circuit):
    """Each input edge of each input to each output, once for every side vector that lets the input decide the output."""
    result = []
    for output in circuit.outputs:
        function = circuit.function[output]
        for related in circuit.inputs:
            others = [i for i in circuit.inputs if i != related]
            for bits in range(2 ** len(others)):
                side = {name: bool(bits >> k & 1) for k, name in enumerate(others)}
                low = evaluate(function, {**side, related: False})
                high = evaluate(function, {**side, related: True})
                if low == high:
                    continue
                rising = "rise" if high else "fall"
                falling = "fall" if high else "rise"
                sides = tuple(sorted(side.items()))
                result.append(Arc(related, output, "rise", rising, sides))
                result.append(Arc(related, output, "fall", falling, sides))
    return result


def slowest(measured, sides):
    """One arc's tables from its side states, at each grid point those of the slowest state."""
    missing = [side for side in sides if side not in measured]
    if missing or not sides:
        raise MeasureError(f"no tables for side states {missing or 'of any kind'}")
    delay, slew, energy = {}, {}, {}
    for point in GRID:
        i, j = point
        worst = None
        for side in sides:
            if any(point not in table for table in measured[side]):
                raise MeasureError(f"side state {side} has no figures at slew {SLEWS[i]} ns, load {LOADS[j]} pF")
            if worst is None or measured[side][0][point] > measured[worst][0][point]:
                worst = side
        # take the slew and energy of the state whose delay is kept, since the arcs check
        # simulates that slowest state and compares its slew too
        delay[point], slew[point], energy[point] = (table[point] for table in measured[worst])
    return delay, slew, energy


def ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"no extracted netlist {path}; run signoff extract first")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise MeasureError(f"{path}: no subcircuit {cell}")


def instance(cell, order):
    return f"xdut {' '.join(p.lower() for p in order)} {cell}"


def stop_time(ramp, load):
    """The least window of a point, in ns."""
    return EDGE_START + ramp + 0.5 + 20 * load


def settle_level(vdd, edge):
    """The output level past which a rising or falling output has settled, to 9 digits as ngspice prints it."""
    level = vdd * (1 - SETTLE) if edge == "rise" else vdd * SETTLE
    return float(f"{level:.9g}")


def settled(level, edge, value):
    return value >= level if edge == "rise" else value <= level


def ramp_of(slew):
    """Full swing time of a straight ramp whose 20 to 80% time is the table's slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


# decks

def arc_deck(cell, netlist, order, corner, arc, inputs, points=GRID):
    vdd = corner["vdd"]
    start, end = (0, vdd) if arc.input_edge == "rise" else (vdd, 0)
    lines = [f"{cell} arc {arc.name}", spice.header(corner), f".include {Path(netlist).resolve()}",
             ".param tramp=0.1n cl=0.001p", "vdd vdd 0 {vdd}", "vss vss 0 0",
             f"v{arc.related.lower()} {arc.related.lower()} 0 pwl(0 {start} {EDGE_START}n {start} "
             f"{{{EDGE_START}n + tramp}} {end})"]
    side = dict(arc.side)
    for name in inputs:
        if name != arc.related:
            lines.append(f"v{name.lower()} {name.lower()} 0 {vdd if side[name] else 0}")
    lines += [f"cl {arc.output.lower()} 0 {{cl}}", instance(cell, order), ".control"]
    output = arc.output.lower()
    relation = ">" if arc.output_edge == "rise" else "<"
    level = settle_level(vdd, arc.output_edge)
    for i, j in points:
        ramp = ramp_of(SLEWS[i])
        load = LOADS[j]
        stop = stop_time(ramp, load)
        step = max(1e-3, min(ramp, 0.02 + 4 * load) / 100)
        # the breakpoint ends the run at the first step past the least window where the output
        # has settled, and delete clears it before the next point
        lines += [f"alterparam tramp={ramp:.6g}n", f"alterparam cl={load:g}p", "reset",
                  f"stop when time > {stop:.6g}n when v({output}) {relation} {level:.9g}",
                  f"tran {step:.4g}n {stop + SETTLE_LIMIT:.6g}n 0 {step:.4g}n",
                  f"wrdata point_{i}_{j}.txt v({arc.related.lower()}) v({output}) i(vdd)",
                  "delete all", "destroy all"]
    lines += [f"echo \"points = {len(points)}\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def static_deck(cell, netlist, order, corner, inputs):
    """Leakage in every input state, and the input charge of each pin on both edges."""
    vdd = corner["vdd"]
    lines = [f"{cell} leakage and capacitance", spice.header(corner), f".include {Path(netlist).resolve()}",
             ".param tramp=0.1n", "vdd vdd 0 {vdd}", "vss vss 0 0"]
    for name in inputs:
        lines.append(f"v{name.lower()} {name.lower()} 0 {{v_{name.lower()}}}")
    lines.insert(3, ".param " + " ".join(f"v_{n.lower()}=0" for n in inputs))
    lines += [instance(cell, order), ".control"]
    for bits in range(2 ** len(inputs)):
        state = {name: bool(bits >> k & 1) for k, name in enumerate(inputs)}
        label = "".join("1" if state[n] else "0" for n in inputs)
        lines += [f"alterparam v_{n.lower()}={vdd if state[n] else 0}" for n in inputs]
        # power from every source, since an input held high also feeds the cell's gate and junction leakage
        power = " + ".join([f"-i(vdd) * {vdd}"] + [f"-i(v{n.lower()}) * {vdd}" for n in inputs if state[n]])
        lines += ["reset", "op", f"let leak = {power}", f"echo \"leakage_{label} = $&leak\"", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(cell, netlist, order, corner, inputs, pin, edge):
    vdd = corner["vdd"]
    start, end = (0, vdd) if edge == "rise" else (vdd, 0)
    slew = SLEWS[CAPACITANCE_POINT[0]]
    ramp = ramp_of(slew)
    stop = EDGE_START + 3 * ramp + 0.5
    lines = [f"{cell} capacitance of {pin} {edge}", spice.header(corner), f".include {Path(netlist).resolve()}",
             "vdd vdd 0 {vdd}", "vss vss 0 0",
             f"v{pin.lower()} {pin.lower()} 0 pwl(0 {start} {EDGE_START}n {start} {EDGE_START + ramp:.6g}n {end})"]
    for name in inputs:
        if name != pin:
            lines.append(f"v{name.lower()} {name.lower()} 0 0")
    lines += [instance(cell, order), ".control", f"tran 1p {stop:.6g}n 0 1p",
              f"wrdata charge.txt i(v{pin.lower()})", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# one arc at one corner

def measure_arc(folder, arc, vdd, points=GRID):
    delay, slew, energy = {}, {}, {}
    level = settle_level(vdd, arc.output_edge)
    for i, j in points:
        load = LOADS[j]
        path = Path(folder) / f"point_{i}_{j}.txt"
        times, (vin, vout, current) = read_wrdata(path, 3)
        if not settled(level, arc.output_edge, vout[-1]):
            raise MeasureError(f"{path}: {arc.output} ends at {vout[-1]:.9g} V at {times[-1] * 1e9:.6g} ns, "
                               f"short of its settled level {level:.9g} V")
        t_in = crossing(times, vin, DELAY_LEVEL * vdd, arc.input_edge)
        t_out = crossing(times, vout, DELAY_LEVEL * vdd, arc.output_edge, after=EDGE_START * 1e-9)
        delay[(i, j)] = (t_out - t_in) * 1e9
        slew[(i, j)] = transition(times, vout, vdd, arc.output_edge) * 1e9
        drawn = -vdd * integrate(times, current)
        leak = -vdd * current[0] * (times[-1] - times[0])
        load_energy = load * 1e-12 * vdd * vdd if arc.output_edge == "rise" else 0.0
        energy[(i, j)] = (drawn - leak - load_energy) * 1e12
    return delay, slew, energy


def characterise_cell(circuit, corner_name, corner, netlist=None, runs=RUNS, workers=None):
    if not characterised(circuit):
        raise MeasureError(f"{circuit.name} is a flip-flop, whose arcs this characteriser does not measure")
    netlist = Path(netlist or EXTRACTED / f"{circuit.name}.spice")
    order = ports(netlist, circuit.name)
    missing = set(circuit.ports) - set(order)
    if missing:
        raise MeasureError(f"{netlist}: ports {sorted(missing)} of {circuit.name} are missing")
    base = Path(runs) / circuit.name / corner_name
    jobs = []
    for arc in arcs(circuit):
        jobs.append(("arc", arc, arc_deck(circuit.name, netlist, order, corner, arc, circuit.inputs)))
    jobs.append(("static", None, static_deck(circuit.name, netlist, order, corner, circuit.inputs)))
    for pin in circuit.inputs:
        for edge in ("rise", "fall"):
            jobs.append((("capacitance", pin, edge), None,
                         capacitance_deck(circuit.name, netlist, order, corner, circuit.inputs, pin, edge)))

    def work(job):
        kind, arc, deck = job
        folder = base / (arc.name if arc else ("static" if kind == "static" else f"cap_{kind[1]}_{kind[2]}"))
        output = spice.run(deck, folder)
        return job, folder, output

    # the cores this process may use, so that taskset and CI limits hold
    count = workers or min(len(os.sched_getaffinity(0)), len(jobs))
    with ThreadPoolExecutor(max_workers=count) as pool:
        done = list(pool.map(work, jobs))

    result = CellResult(circuit.name, corner_name, corner["vdd"])
    vdd = corner["vdd"]
    measured, sides = {}, {}
    for kind, arc, _ in jobs:
        if kind == "arc":
            sides.setdefault(arc.timing, []).append(arc.side)
    for (kind, arc, _), folder, output in done:
        if kind == "arc":
            if spice.figures(output).get("points") != len(GRID):
                raise MeasureError(f"{folder}: the run did not finish its {len(GRID)} points")
            measured.setdefault(arc.timing, {})[arc.side] = measure_arc(folder, arc, vdd)
        elif kind == "static":
            found = spice.figures(output)
            for bits in range(2 ** len(circuit.inputs)):
                label = "".join("1" if bits >> k & 1 else "0" for k in range(len(circuit.inputs)))
                key = f"leakage_{label}"
                if key not in found:
                    raise MeasureError(f"{folder}: no {key} in the output")
                state = {name: label[k] == "1" for k, name in enumerate(circuit.inputs)}
                result.leakage[tuple(sorted(state.items()))] = found[key] * 1e12
        else:
            _, pin, edge = kind
            times, (current,) = read_wrdata(folder / "charge.txt", 1)
            charge = -integrate(times, current)
            result.capacitance[(pin, edge)] = abs(charge) / vdd * 1e12
    for timing, states in sides.items():
        result.tables[timing] = slowest(measured.get(timing, {}), states)
    return result


def characterise(names, corner_names=None, runs=RUNS):
    corners = spice.corners()
    chosen = corner_names or list(corners)
    results = {}
    for corner_name in chosen:
        for name in names:
            circuit = circuits.load(name)
            results[(name, corner_name)] = characterise_cell(circuit, corner_name, corners[corner_name], runs=runs)
    return results
