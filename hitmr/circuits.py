import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from hitmr.layout import tech

CELL_FOLDER = Path(__file__).parent / "cells"
# circuits that a cell places more than once, such as the flip-flop copy of the TMR cells
PART_FOLDER = CELL_FOLDER / "parts"
SUPPLIES = ("VDD", "VSS")
DEVICE_TYPES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
BODY = {"nmos": "VSS", "pmos": "VDD"}
KEYS = {"cell", "kit", "kit_cell", "inputs", "outputs", "function", "sequential", "clock", "nets", "sizes", "device",
        "block", "joins", "halves", "reserve", "copy", "copies", "copy_pins", "order", "ties"}
DEVICE_KEYS = {"name", "type", "gate", "drain", "source", "width", "fingers", "copy"}
BLOCK_KEYS = {"name", "devices"}
OPERATORS = ("&", "|", "^")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class CircuitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    gate: str
    drain: str
    source: str
    width: int
    fingers: int = 1
    copy: str = ""

    @property
    def kind(self):
        return DEVICE_TYPES[self.model]

    @property
    def body(self):
        return BODY[self.kind]

    @property
    def finger_width(self):
        return self.width // self.fingers


@dataclass(frozen=True)
class Block:
    name: str
    devices: tuple


@dataclass(frozen=True)
class Copies:
    """A part placed as several copies: its description, the copies' names, the cell net of each of
    its pins ({copy} stands for the copy's name), the layout order from left to right of the
    copies, the cell's own blocks and the tie strip, and the tie strip's width in sites."""
    part: object
    names: tuple
    pins: dict
    order: tuple
    ties: int

    def net(self, copy, net):
        if net in SUPPLIES:
            return net
        if net in self.pins:
            return self.pins[net].replace("{copy}", copy)
        return f"{net}_{copy}"


@dataclass
class Circuit:
    name: str
    kit_cell: str
    inputs: list
    outputs: list
    function: dict
    nets: list
    sizes: dict
    devices: list = field(default_factory=list)
    # a flip-flop names its clock, and each output's function is then its next state
    clock: str = ""
    # blocks of the layout, each the names of its devices in order; none for a cell of one block
    blocks: list = field(default_factory=list)
    # the half (0 lower, 1 upper) of a net between blocks or of a pin, where the description fixes it
    halves: dict = field(default_factory=dict)
    # ports of a block that are not pins of the cell, reached by the assembly on one Via1 site
    inner: list = field(default_factory=list)
    # Metal3 tracks a half that the nets between blocks leave free for nets of the level above
    reserve: int = 0
    # the copies of a part that the cell places, for the TMR cells
    copies: Copies | None = None

    @property
    def sequential(self):
        return bool(self.clock)

    @property
    def ports(self):
        return self.outputs + self.inputs + list(SUPPLIES)

    @property
    def all_nets(self):
        return self.ports + self.nets

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


def cell_names():
    return sorted(path.stem for path in CELL_FOLDER.glob("*.toml"))


def load(name, folder=None):
    path = Path(folder or CELL_FOLDER) / f"{name}.toml"
    if not path.is_file():
        raise CircuitError(f"{name}: no circuit description at {path}")
    circuit = parse(path.read_text(), str(path))
    if circuit.name != name:
        raise CircuitError(f"{path}: describes {circuit.name}, not {name}")
    return circuit


def parse(text, where="<text>"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CircuitError(f"{where}: not readable: {error}") from error
    for key in ("cell", "kit", "inputs", "outputs", "nets", "sizes", "device", "function"):
        if key not in data:
            raise CircuitError(f"{where}: missing key '{key}'")
    for key in data:
        if key not in KEYS:
            raise CircuitError(f"{where}: unknown key '{key}'")
    check_types(data, where)
    try:
        tech.check_kit(data["kit"])
    except tech.TechError as error:
        raise CircuitError(f"{where}: {error}") from error
    name = data["cell"]
    sizes = {}
    for role, value in data["sizes"].items():
        sizes[role] = to_nm(value, f"{name}: size {role}")
    circuit = Circuit(
        name=name,
        kit_cell=data.get("kit_cell", ""),
        inputs=list(data["inputs"]),
        outputs=list(data["outputs"]),
        function=dict(data["function"]),
        nets=list(data["nets"]),
        sizes=sizes,
        clock=clock_of(data, where),
    )
    for entry in data["device"]:
        circuit.devices.append(make_device(circuit, entry))
    read_copies(circuit, data, where)
    validate(circuit)
    read_blocks(circuit, data, where)
    return circuit


def read_copies(circuit, data, where):
    keys = ("copy", "copies", "copy_pins", "order", "ties")
    if "copy" not in data:
        for key in keys[1:]:
            if key in data:
                raise CircuitError(f"{where}: '{key}' is given but the cell places no copies")
        return
    for key in keys:
        if key not in data:
            raise CircuitError(f"{where}: a cell of copies must give '{key}'")
    part = load(data["copy"], PART_FOLDER)
    names, pins, order, ties = data["copies"], data["copy_pins"], data["order"], data["ties"]
    if not (isinstance(names, list) and names and all(isinstance(n, str) and NAME.fullmatch(n) for n in names)
            and len(set(names)) == len(names)):
        raise CircuitError(f"{where}: 'copies' must list distinct names")
    if not isinstance(pins, dict) or sorted(pins) != sorted(part.inputs + part.outputs):
        raise CircuitError(f"{where}: 'copy_pins' must give a cell net for each pin of {part.name}")
    if isinstance(ties, bool) or not isinstance(ties, int) or ties < 1:
        raise CircuitError(f"{where}: 'ties' must be a whole number of sites")
    copies = Copies(part, tuple(names), dict(pins), tuple(order) if isinstance(order, list) else (), ties)
    for name in names:
        circuit.nets += [copies.net(name, net) for net in part.nets]
        for device in part.devices:
            circuit.devices.append(Device(f"{device.name}_{name}", device.model, copies.net(name, device.gate),
                                          copies.net(name, device.drain), copies.net(name, device.source),
                                          device.width, device.fingers, name))
    circuit.copies = copies


def read_blocks(circuit, data, where):
    entries = data.get("block", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CircuitError(f"{where}: 'block' must be an array of tables ([[block]])")
    if not entries:
        for key in ("joins", "halves", "reserve"):
            if key in data:
                raise CircuitError(f"{where}: '{key}' is given but the cell states no blocks")
        return
    placed = {}
    for entry in entries:
        for key in entry:
            if key not in BLOCK_KEYS:
                raise CircuitError(f"{where}: block {entry.get('name', '?')}: unknown key '{key}'")
        name, devices = entry.get("name"), entry.get("devices")
        if not (isinstance(name, str) and NAME.fullmatch(name)):
            raise CircuitError(f"{where}: a block must have a name")
        if any(block.name == name for block in circuit.blocks):
            raise CircuitError(f"{where}: block {name} is stated twice")
        if not (isinstance(devices, list) and devices and all(isinstance(d, str) for d in devices)):
            raise CircuitError(f"{where}: block {name} must list its devices")
        for device in devices:
            try:
                circuit.device(device)
            except KeyError:
                raise CircuitError(f"{where}: block {name}: no device {device}") from None
            if device in placed:
                raise CircuitError(f"{where}: device {device} is in blocks {placed[device]} and {name}")
            placed[device] = name
        circuit.blocks.append(Block(name, tuple(devices)))
    missing = [device.name for device in circuit.devices if device.name not in placed and not device.copy]
    if missing:
        raise CircuitError(f"{where}: devices {', '.join(missing)} are in no block")
    stated = data.get("joins")
    if stated is not None and (not isinstance(stated, list) or sorted(stated) != joins(circuit)):
        raise CircuitError(f"{where}: 'joins' names {stated}, but the blocks are joined by {joins(circuit)}")
    halves = data.get("halves", {})
    if not isinstance(halves, dict):
        raise CircuitError(f"{where}: 'halves' must be a table of nets")
    for net, half in halves.items():
        if net not in joins(circuit) + circuit.inputs + circuit.outputs + circuit.nets:
            raise CircuitError(f"{where}: half of {net}, which is no net of the cell")
        if half not in (0, 1) or isinstance(half, bool):
            raise CircuitError(f"{where}: half of {net} must be 0 (lower) or 1 (upper)")
    circuit.halves = dict(halves)
    reserve = data.get("reserve", 0)
    if isinstance(reserve, bool) or not isinstance(reserve, int) or reserve < 0:
        raise CircuitError(f"{where}: 'reserve' must be a whole number of Metal3 tracks")
    circuit.reserve = reserve
    if circuit.copies is not None:
        parts = list(circuit.copies.names) + [block.name for block in circuit.blocks] + ["ties"]
        if sorted(circuit.copies.order) != sorted(parts):
            raise CircuitError(f"{where}: 'order' must name each of {', '.join(parts)} once")


def nets_of(devices):
    return {net for device in devices for net in (device.gate, device.drain, device.source)}


def joins(circuit):
    """Signal nets that reach devices in more than one block or copy, sorted."""
    seen = {}
    parts = [(block.name, [circuit.device(name) for name in block.devices]) for block in circuit.blocks]
    if circuit.copies is not None:
        parts += [(name, [d for d in circuit.devices if d.copy == name]) for name in circuit.copies.names]
    for part, devices in parts:
        for net in nets_of(devices):
            seen.setdefault(net, set()).add(part)
    return sorted(net for net, blocks in seen.items() if len(blocks) > 1 and net not in SUPPLIES)


def block_circuit(circuit, block):
    """One block as a circuit of its own: its ports are the cell's pins that it reaches and the nets
    between blocks, which are inner ports."""
    devices = [circuit.device(name) for name in block.devices]
    reached = nets_of(devices)
    inner = [net for net in joins(circuit) if net in reached]
    inputs = [net for net in circuit.inputs if net in reached] + inner
    outputs = [net for net in circuit.outputs if net in reached]
    nets = [net for net in circuit.nets if net in reached and net not in inner]
    return Circuit(name=f"{circuit.name}_{block.name}", kit_cell="", inputs=inputs, outputs=outputs, function={},
                   nets=nets, sizes=dict(circuit.sizes), devices=devices, inner=inner)


def check_types(data, where):
    for key in ("cell", "kit", "kit_cell"):
        if key in data and not (isinstance(data[key], str) and data[key]):
            raise CircuitError(f"{where}: '{key}' must be a name")
    for key in ("inputs", "outputs", "nets"):
        value = data[key]
        if not isinstance(value, list) or not all(isinstance(net, str) and NAME.fullmatch(net) for net in value):
            raise CircuitError(f"{where}: '{key}' must be a list of net names")
    for key in ("function", "sizes"):
        if not isinstance(data[key], dict):
            raise CircuitError(f"{where}: '{key}' must be a table")
    for output, expression in data["function"].items():
        if not isinstance(expression, str):
            raise CircuitError(f"{where}: function of {output} must be a string")
    devices = data["device"]
    if not isinstance(devices, list) or not all(isinstance(entry, dict) for entry in devices):
        raise CircuitError(f"{where}: 'device' must be an array of tables ([[device]])")
    for entry in devices:
        for key in entry:
            if key not in DEVICE_KEYS:
                raise CircuitError(f"{where}: device {entry.get('name', '?')}: unknown key '{key}'")
        for key in ("name", "type", "gate", "drain", "source", "copy"):
            if key in entry and not isinstance(entry[key], str):
                raise CircuitError(f"{where}: device {entry.get('name', '?')}: '{key}' must be a string")


def clock_of(data, where):
    sequential = data.get("sequential", False)
    if not isinstance(sequential, bool):
        raise CircuitError(f"{where}: 'sequential' must be true or false")
    clock = data.get("clock", "")
    if sequential and not (isinstance(clock, str) and clock):
        raise CircuitError(f"{where}: a sequential cell must name its clock input")
    if clock and not sequential:
        raise CircuitError(f"{where}: 'clock' is given but 'sequential' is not true")
    return clock


def function_names(expression, label):
    """The names that a function of !, &, |, ^ and parentheses reads; a malformed function raises."""
    names = []
    depth = 0
    operand = True
    for token in re.findall(r"[A-Za-z_][A-Za-z0-9_]*|\S", expression):
        if operand and token == "!":
            continue
        if operand and token == "(":
            depth += 1
        elif operand and NAME.fullmatch(token):
            names.append(token)
            operand = False
        elif not operand and token in OPERATORS:
            operand = True
        elif not operand and token == ")" and depth:
            depth -= 1
        else:
            raise CircuitError(f"{label}: unexpected {token!r} in {expression!r}")
    if operand or depth:
        raise CircuitError(f"{label}: {expression!r} is incomplete")
    return names


def to_nm(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CircuitError(f"{what}: width {value!r} is not a number")
    nm = round(value * 1000)
    if nm <= 0:
        raise CircuitError(f"{what}: width {value} um is not positive")
    if abs(nm - value * 1000) > 1e-6 or nm % tech.WIDTH_GRID:
        raise CircuitError(f"{what}: width {value} um is off the {tech.WIDTH_GRID} nm grid")
    return nm


def make_device(circuit, entry):
    label = f"{circuit.name}: device {entry.get('name', '?')}"
    for key in ("name", "type", "gate", "drain", "source", "width"):
        if key not in entry or entry[key] in ("", None):
            raise CircuitError(f"{label}: missing terminal or field '{key}'")
    if entry["type"] not in DEVICE_TYPES:
        raise CircuitError(f"{label}: unknown device type {entry['type']!r}")
    width = entry["width"]
    if isinstance(width, str):
        if width not in circuit.sizes:
            raise CircuitError(f"{label}: unknown size role {width!r}")
        width = circuit.sizes[width]
    else:
        width = to_nm(width, label)
    fingers = entry.get("fingers", 1)
    if not isinstance(fingers, int) or fingers < 1:
        raise CircuitError(f"{label}: fingers must be a whole number of at least 1")
    return Device(
        name=entry["name"],
        model=entry["type"],
        gate=entry["gate"],
        drain=entry["drain"],
        source=entry["source"],
        width=width,
        fingers=fingers,
        copy=entry.get("copy", ""),
    )


def validate(circuit):
    known = set(circuit.all_nets)
    if len(known) != len(circuit.all_nets):
        raise CircuitError(f"{circuit.name}: a net is declared twice")
    names = set()
    used = set()
    for device in circuit.devices:
        label = f"{circuit.name}: device {device.name}"
        if device.name in names:
            raise CircuitError(f"{label}: name used twice")
        names.add(device.name)
        for terminal in ("gate", "drain", "source"):
            net = getattr(device, terminal)
            if net not in known:
                raise CircuitError(f"{label}: {terminal} on unknown net {net!r}")
            used.add(net)
        if device.width <= 0:
            raise CircuitError(f"{label}: width is not positive")
        if device.width % device.fingers or device.finger_width % tech.WIDTH_GRID:
            raise CircuitError(f"{label}: fingers of {device.width / device.fingers:g} nm are off the grid")
        if device.finger_width < tech.MIN_FINGER:
            raise CircuitError(f"{label}: finger of {device.finger_width} nm is below {tech.MIN_FINGER} nm")
    for net in circuit.inputs + circuit.outputs + circuit.nets:
        if net not in used:
            raise CircuitError(f"{circuit.name}: net {net} connects to no device")
    for output in circuit.outputs:
        if output not in circuit.function:
            raise CircuitError(f"{circuit.name}: output {output} has no function")
    if circuit.sequential and circuit.clock not in circuit.inputs:
        raise CircuitError(f"{circuit.name}: clock {circuit.clock} is not an input")
    readable = set(circuit.inputs) - {circuit.clock}
    for output, expression in circuit.function.items():
        label = f"{circuit.name}: function of {output}"
        if output not in circuit.outputs:
            raise CircuitError(f"{label}: {output} is not an output")
        for name in function_names(expression, label):
            if name not in readable:
                raise CircuitError(f"{label}: {name} is not a data input")
    if not circuit.devices:
        raise CircuitError(f"{circuit.name}: no devices")
