import collections
import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from circuits_list import CIRCUITS

from hitmr import circuits

from hitmr.views import netlists, verilog

PLAN_TABLE = {
    # device: (type, gate, drain, source), from the plan's table of hitmr_stbuf_1
    "M1": ("sg13_lv_nmos", "A", "n1", "VSS"),
    "M2": ("sg13_lv_nmos", "A", "Y1", "n1"),
    "M3": ("sg13_lv_nmos", "Y1", "VDD", "n1"),
    "M4": ("sg13_lv_pmos", "A", "p1", "VDD"),
    "M5": ("sg13_lv_pmos", "A", "Y1", "p1"),
    "M6": ("sg13_lv_pmos", "Y1", "VSS", "p1"),
    "M7": ("sg13_lv_nmos", "Y1", "X", "VSS"),
    "M8": ("sg13_lv_pmos", "Y1", "X", "VDD"),
}

GOOD = """
cell = "case_inv"
kit = "ihp-sg13g2"
inputs = ["A"]
outputs = ["Y"]
nets = []
function = { Y = "!A" }
[sizes]
n = 0.50
[[device]]
name = "MN"
type = "sg13_lv_nmos"
gate = "A"
drain = "Y"
source = "VSS"
width = "n"
[[device]]
name = "MP"
type = "sg13_lv_pmos"
gate = "A"
drain = "Y"
source = "VDD"
width = 0.70
"""


def test_stbuf_1_matches_the_plan():
    circuit = circuits.load("hitmr_stbuf_1")
    assert [d.name for d in circuit.devices] == list(PLAN_TABLE)
    for device in circuit.devices:
        assert (device.model, device.gate, device.drain, device.source) == PLAN_TABLE[device.name]
    assert circuit.ports == ["X", "A", "VDD", "VSS"]


def test_schematic_names_its_generator():
    text = netlists.write_spice([circuits.load("hitmr_stbuf_1")])
    assert text.splitlines()[0].startswith("* hitmr schematic netlists, written by hitmr.views.netlists")
    assert ".subckt hitmr_stbuf_1 X A VDD VSS" in text
    assert "XM7 X Y1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1" in text
    assert " m=" not in text


def test_verilog_names_its_generator():
    text = verilog.write_verilog([circuits.load("hitmr_stbuf_1")])
    assert text.splitlines()[0].startswith("// hitmr behavioural models, written by hitmr.views.verilog")
    assert "assign X = A;" in text


def test_good_case_parses():
    circuit = circuits.parse(GOOD)
    assert circuit.device("MP").width == 700


@pytest.mark.parametrize("old, new, message", [
    ('gate = "A"\ndrain = "Y"\nsource = "VSS"', 'drain = "Y"\nsource = "VSS"', "missing terminal"),
    ('source = "VSS"', 'source = "nowhere"', "unknown net"),
    ('n = 0.50', 'n = 0.0', "not positive"),
    ('width = 0.70', 'width = -0.70', "not positive"),
    ('width = 0.70', 'width = 0.705', "off the 10 nm grid"),
    ('width = 0.70', 'width = "big"', "unknown size role"),
    ('type = "sg13_lv_nmos"', 'type = "nokit_nmos"', "unknown device type"),
    ('cell = "case_inv"', '', "missing key 'cell'"),
    ('[sizes]', '[sizes', "not readable"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit 'nokit' is not supported"),
    ('kit = "ihp-sg13g2"', '', "missing key 'kit'"),
])
def test_garbled_descriptions_fail(old, new, message):
    assert old in GOOD
    with pytest.raises(circuits.CircuitError, match=message):
        circuits.parse(GOOD.replace(old, new, 1))


def test_missing_description_fails(tmp_path):
    with pytest.raises(circuits.CircuitError, match="no circuit description"):
        circuits.load("hitmr_none", tmp_path)


# cases and voters

CASES = Path(__file__).parent / "cases" / "circuits"
N = "sg13_lv_nmos"
P = "sg13_lv_pmos"
# the generator's row holds fingers up to these widths, in nm
ROW_LIMIT = {"nmos": 760, "pmos": 940}

# device: (type, gate, drain, source, width in nm of the kit device that it stands for)
INVERTER_PAIR = {
    "MN1": (N, "A", "Y1", "VSS", 740), "MP1": (P, "A", "Y1", "VDD", 1120),
    "MN2": (N, "Y1", "Y", "VSS", 740), "MP2": (P, "Y1", "Y", "VDD", 1120),
}
NAND2 = {
    "MN1": (N, "A", "Y", "n1", 740), "MN2": (N, "B", "n1", "VSS", 740),
    "MP1": (P, "A", "Y", "VDD", 1120), "MP2": (P, "B", "Y", "VDD", 1120),
}
AOI21 = {
    "MN1": (N, "A1", "Y", "n1", 740), "MN2": (N, "A2", "n1", "VSS", 740), "MN3": (N, "B1", "Y", "VSS", 740),
    "MP1": (P, "A1", "p1", "VDD", 1120), "MP2": (P, "A2", "p1", "VDD", 1120), "MP3": (P, "B1", "Y", "p1", 1120),
}
NAND3 = {
    "MN1": (N, "A", "Y", "n1", 740), "MN2": (N, "B", "n1", "n2", 740), "MN3": (N, "C", "n2", "VSS", 740),
    "MP1": (P, "A", "Y", "VDD", 1120), "MP2": (P, "B", "Y", "VDD", 1120), "MP3": (P, "C", "Y", "VDD", 1120),
}
# sg13g2_a21oi_1 widths
INVERTED_MAJORITY = {
    "MN1": (N, "A", "Y", "n1", 740), "MN2": (N, "B", "n1", "VSS", 740),
    "MN3": (N, "C", "Y", "n2", 740), "MN4": (N, "A", "n2", "VSS", 740), "MN5": (N, "B", "n2", "VSS", 740),
    "MP1": (P, "A", "Y", "p1", 1120), "MP2": (P, "B", "p1", "VDD", 1120),
    "MP3": (P, "C", "Y", "p2", 1120), "MP4": (P, "A", "p2", "VDD", 1120), "MP5": (P, "B", "p2", "VDD", 1120),
}
# sg13g2_a21o_1 widths
MAJORITY = {
    "MN1": (N, "A", "Y1", "n1", 640), "MN2": (N, "B", "n1", "VSS", 640),
    "MN3": (N, "C", "Y1", "n2", 640), "MN4": (N, "A", "n2", "VSS", 640), "MN5": (N, "B", "n2", "VSS", 640),
    "MP1": (P, "A", "Y1", "p1", 1000), "MP2": (P, "B", "p1", "VDD", 1000),
    "MP3": (P, "C", "Y1", "p2", 1000), "MP4": (P, "A", "p2", "VDD", 1000), "MP5": (P, "B", "p2", "VDD", 1000),
    "MN6": (N, "Y1", "X", "VSS", 740), "MP6": (P, "Y1", "X", "VDD", 1120),
}
# the committed widths of hitmr_stbuf_1
STBUF_WIDTHS = (500, 500, 550, 700, 700, 900, 740, 1120)
SCHMITT = {name: row + (width,) for (name, row), width in zip(PLAN_TABLE.items(), STBUF_WIDTHS)}
# sg13g2_dfrbpq_1 widths, its device named in each comment
FLIPFLOP = {
    "MN1": (N, "CLK", "clkn", "VSS", 740),  # MN2
    "MP1": (P, "CLK", "clkn", "VDD", 1120),  # MP2
    "MN2": (N, "clkn", "clkp", "VSS", 740),  # MN3
    "MP2": (P, "clkn", "clkp", "VDD", 1120),  # MP3
    "MN3": (N, "D", "dn", "VSS", 420),  # MN0
    "MP3": (P, "D", "dn", "VDD", 420),  # MP1
    "MN4": (N, "clkn", "dn", "master", 420),  # MN4
    "MP4": (P, "clkp", "dn", "master", 420),  # MP4
    "MN5": (N, "master", "master_out", "VSS", 740),  # MN8
    "MP5": (P, "master", "master_out", "VDD", 1000),  # MP8
    "MN6": (N, "clkp", "master", "n1", 420),  # MN5
    "MN7": (N, "master_out", "n1", "VSS", 420),  # MN6
    "MP6": (P, "clkn", "master", "p1", 420),  # MP6
    "MP7": (P, "master_out", "p1", "VDD", 420),  # MP5
    "MN8": (N, "clkp", "master_out", "slave", 740),  # MN9
    "MP8": (P, "clkn", "master_out", "slave", 1000),  # MP9
    "MN9": (N, "slave", "slave_out", "VSS", 420),  # MN12
    "MP9": (P, "slave", "slave_out", "VDD", 420),  # MP12
    "MN10": (N, "clkn", "slave", "n2", 420),  # MN10
    "MN11": (N, "slave_out", "n2", "VSS", 420),  # MN11
    "MP10": (P, "clkp", "slave", "p2", 420),  # MP11
    "MP11": (P, "slave_out", "p2", "VDD", 420),  # MP10
    "MN12": (N, "slave_out", "Q", "VSS", 740),  # MN15
    "MP12": (P, "slave_out", "Q", "VDD", 1120),  # MP15
}
# sg13g2_mux2_1 widths, its device named in each comment
MUX2 = {
    "MN1": (N, "S", "select_n", "VSS", 550),  # MN0
    "MP1": (P, "S", "select_n", "VDD", 840),  # MP0
    "MN2": (N, "A0", "mux_n", "n1", 740),  # MN1
    "MN3": (N, "select_n", "n1", "VSS", 740),  # MN2
    "MP2": (P, "A0", "mux_n", "p1", 1000),  # MP2
    "MP3": (P, "S", "p1", "VDD", 1000),  # MP1
    "MN4": (N, "A1", "mux_n", "n2", 740),  # MN3
    "MN5": (N, "S", "n2", "VSS", 740),  # MN4
    "MP4": (P, "A1", "mux_n", "p2", 1000),  # MP4
    "MP5": (P, "select_n", "p2", "VDD", 1000),  # MP3
    "MN6": (N, "mux_n", "X", "VSS", 740),  # MN5
    "MP6": (P, "mux_n", "X", "VDD", 1120),  # MP5
}
# the master of sg13g2_dfrbpq_1 and its widths, its device named in each comment
RESET_LATCH = {
    "MN1": (N, "D", "dn", "n1", 420),  # MN0
    "MN2": (N, "RESET_B", "n1", "VSS", 420),  # MN1
    "MP1": (P, "D", "dn", "VDD", 420),  # MP1
    "MP2": (P, "RESET_B", "dn", "VDD", 420),  # MP0
    "MN3": (N, "clkn", "dn", "master", 420),  # MN4
    "MP3": (P, "clkp", "dn", "master", 420),  # MP4
    "MN4": (N, "master", "master_out", "VSS", 740),  # MN8
    "MP4": (P, "master", "master_out", "VDD", 1000),  # MP8
    "MN5": (N, "clkp", "master", "n2", 420),  # MN5
    "MN6": (N, "master_out", "n2", "n3", 420),  # MN6
    "MN7": (N, "RESET_B", "n3", "VSS", 420),  # MN7
    "MP5": (P, "clkn", "master", "p1", 420),  # MP6
    "MP6": (P, "master_out", "p1", "VDD", 420),  # MP5
    "MP7": (P, "RESET_B", "master", "VDD", 420),  # MP7
}
TMR = "hitmr_tmrdfpq_1"


def voted_copies(copy_table, voter_table):
    """A TMR flip-flop: the copy as copies a, b and c, whose own nets take the copy's name, and the voter
    of hitmr_maj3_1 on their outputs."""
    shared = {"CLK", "D", "VDD", "VSS"}
    table = {}
    for copy in "abc":
        for device, (model, *nets, width) in copy_table.items():
            table[f"{device}_{copy}"] = (model, *(net if net in shared else f"{net}_{copy}" for net in nets), width)
    voter_nets = {"A": "Q_a", "B": "Q_b", "C": "Q_c", "X": "Q"}
    for device, (model, *nets, width) in voter_table.items():
        table[device] = (model, *(voter_nets.get(net, net) for net in nets), width)
    return table


TABLES = {"inv2": INVERTER_PAIR, "nand2": NAND2, "nand3": NAND3, "nmaj3": INVERTED_MAJORITY, "maj3": MAJORITY,
          "stbuf": SCHMITT, "dff_core": FLIPFLOP, "dff_copy": FLIPFLOP, "mux2": MUX2, "latch_reset": RESET_LATCH,
          "aoi21": AOI21}
SEQUENTIAL = {"dff_core", "dff_copy", "latch_reset"}
CELL_TABLES = {"hitmr_nmaj3_1": INVERTED_MAJORITY, "hitmr_maj3_1": MAJORITY, "hitmr_stbuf_1": SCHMITT,
               TMR: voted_copies(FLIPFLOP, MAJORITY)}
NEW_CELLS = ["hitmr_nmaj3_1", "hitmr_maj3_1", TMR]
# flip-flops have no combinational function to settle at every input vector, and are checked edge by edge
COMBINATIONAL_CELLS = [name for name in CELL_TABLES if not circuits.load(name).sequential]


def case_names():
    return [stem for stem, _ in CIRCUITS]


def kind_of(name):
    return name.removeprefix("case_").rsplit("_", 1)[0]


def table_of(name):
    if name in CELL_TABLES:
        return CELL_TABLES[name]
    return TABLES[kind_of(name)]


def load_any(name):
    return circuits.load(name) if name.startswith("hitmr_") else circuits.load(name, CASES)


def subcircuit_devices(circuit):
    """Ports and devices of the cell as write_spice puts them: name -> (type, gate, drain, source, body, parameters)."""
    text = netlists.write_spice([circuit])
    body = text.split(f".subckt {circuit.name} ")[1].split("\n.ends")[0].splitlines()
    devices = {}
    for line in body[1:]:
        name, drain, gate, source, bulk, model, *parameters = line.split()
        devices[name.removeprefix("X")] = (model, gate, drain, source, bulk, dict(p.split("=") for p in parameters))
    return body[0].split(), devices


def conducting(devices, values):
    """Nets joined through the devices that conduct at these gate values, each mapped to its group's root."""
    root = {}

    def find(net):
        while root.setdefault(net, net) != net:
            net = root[net]
        return net

    for model, gate, drain, source, *_ in devices.values():
        if values[gate] == (model == N):
            root[find(drain)] = find(source)
    return find


def settle(devices, inputs, keep=None):
    """Every steady state at these inputs, found by guessing each internal gate net and keeping the guesses
    that the networks drive back; keep names net values that a state must match, as a latch holds."""
    fixed = {"VDD": True, "VSS": False, **inputs}
    guessed = sorted({row[1] for row in devices.values()} - set(fixed))
    nets = {net for row in devices.values() for net in row[1:4]}
    states = []
    for bits in itertools.product((False, True), repeat=len(guessed)):
        values = {**fixed, **dict(zip(guessed, bits))}
        if any(values[net] != value for net, value in (keep or {}).items()):
            continue
        find = conducting(devices, values)
        levels = {}
        for net, value in fixed.items():
            if levels.setdefault(find(net), value) != value:
                break
        else:
            state = {net: levels.get(find(net)) for net in nets}
            if all(state[net] == values[net] for net in guessed):
                states.append(state)
    return states


def verilog_function(text, output):
    """The assign expression of one output, as a function of a dict of input values (~ & ^ | and parentheses)."""
    expression = re.search(rf"assign {output} = (.*);", text).group(1)
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|\S", expression)

    def evaluate(values):
        position = 0

        def binary(level):
            nonlocal position
            operators = ("|", "^", "&")
            if level == len(operators):
                return unary()
            value = binary(level + 1)
            while position < len(tokens) and tokens[position] == operators[level]:
                position += 1
                right = binary(level + 1)
                value = {"|": value | right, "^": value ^ right, "&": value & right}[operators[level]]
            return value

        def unary():
            nonlocal position
            token = tokens[position]
            position += 1
            if token == "~":
                return not unary()
            if token == "(":
                value = binary(0)
                assert tokens[position] == ")"
                position += 1
                return value
            return values[token]

        result = binary(0)
        assert position == len(tokens), expression
        return bool(result)

    return evaluate


def vectors(names):
    for bits in itertools.product((False, True), repeat=len(names)):
        yield dict(zip(names, bits))


def majority(values):
    return sum(values.values()) >= 2


def test_case_list_matches_the_folder():
    assert sorted(case_names()) == sorted(path.stem for path in CASES.glob("*.toml"))
    for stem, description in CIRCUITS:
        assert description
        assert stem.endswith(("_min", "_kit"))
        assert kind_of(stem) in TABLES


@pytest.mark.parametrize("name", case_names() + list(CELL_TABLES))
def test_devices_and_connections(name):
    circuit = load_any(name)
    ports, devices = subcircuit_devices(circuit)
    table = table_of(name)
    assert ports == circuit.outputs + circuit.inputs + ["VDD", "VSS"]
    assert len(devices) == len(circuit.devices) == len(table)
    assert {device: row[:4] for device, row in devices.items()} == {device: row[:4] for device, row in table.items()}
    for model, _, _, _, bulk, parameters in devices.values():
        assert bulk == ("VSS" if model == N else "VDD")
        assert parameters["l"] == "0.13u"
        assert "m" not in parameters


@pytest.mark.parametrize("name", case_names() + NEW_CELLS)
def test_fingers_fit_the_row(name):
    for device in load_any(name).devices:
        limit = ROW_LIMIT[device.kind]
        assert 300 <= device.finger_width <= limit, device.name
        assert device.fingers == -(-device.width // limit), f"{device.name} is folded more than it needs"


@pytest.mark.parametrize("name", case_names())
def test_case_sizes(name):
    circuit = circuits.load(name, CASES)
    table = table_of(name)
    for device in circuit.devices:
        expected = 300 if name.endswith("_min") else table[device.name][4]
        assert device.width == expected, device.name


@pytest.mark.parametrize("name", [n for n in case_names() if kind_of(n) not in SEQUENTIAL] + COMBINATIONAL_CELLS)
def test_netlist_computes_the_verilog_function(name):
    circuit = load_any(name)
    _, devices = subcircuit_devices(circuit)
    text = verilog.write_verilog([circuit])
    for output in circuit.outputs:
        function = verilog_function(text, output)
        for values in vectors(circuit.inputs):
            states = settle(devices, values)
            assert len(states) == 1, (values, states)
            assert states[0][output] is function(values), values


@pytest.mark.parametrize("name, output, inverted", [
    ("hitmr_nmaj3_1", "Y", True), ("hitmr_maj3_1", "X", False),
    ("case_nmaj3_min", "Y", True), ("case_nmaj3_kit", "Y", True),
    ("case_maj3_min", "X", False), ("case_maj3_kit", "X", False),
])
def test_voters_vote(name, output, inverted):
    circuit = load_any(name)
    assert circuit.inputs == ["A", "B", "C"] and circuit.outputs == [output]
    function = verilog_function(verilog.write_verilog([circuit]), output)
    for values in vectors("ABC"):
        assert function(values) is (majority(values) != inverted), values


def test_voter_inputs_load_as_stated():
    # A and B each drive two NMOS and two PMOS, C one of each
    for name in ("hitmr_nmaj3_1", "hitmr_maj3_1"):
        gates = collections.Counter((device.gate, device.kind) for device in circuits.load(name).devices)
        assert [gates[(pin, "nmos")] for pin in "ABC"] == [2, 2, 1]
        assert [gates[(pin, "pmos")] for pin in "ABC"] == [2, 2, 1]


def test_voters_are_in_the_library():
    assert {"hitmr_nmaj3_1", "hitmr_maj3_1"} <= set(circuits.cell_names())
    assert circuits.load("hitmr_nmaj3_1").kit_cell == "sg13g2_a21oi_1"
    assert circuits.load("hitmr_maj3_1").kit_cell == "sg13g2_a21o_1"
    assert "Y" not in circuits.load("hitmr_maj3_1").ports


@pytest.mark.parametrize("name", ["case_dff_core_min", "case_dff_core_kit", "case_dff_copy_min", "case_dff_copy_kit"])
def test_flip_flop_takes_d_at_the_rising_edge(name):
    circuit = circuits.load(name, CASES)
    assert circuit.sequential and circuit.clock == "CLK"
    _, devices = subcircuit_devices(circuit)
    for data in (False, True):
        # CLK low: the master follows D and the slave holds either value
        states = settle(devices, {"CLK": False, "D": data})
        assert {state["master_out"] for state in states} == {data}
        assert {state["Q"] for state in states} == {False, True}
        master = states[0]["master"]

        # CLK rises: the master holds and the slave takes its value
        states = settle(devices, {"CLK": True, "D": data}, keep={"master": master})
        assert [state["Q"] for state in states] == [data]

        # D changes while CLK is high, then CLK falls: Q holds
        states = settle(devices, {"CLK": True, "D": not data}, keep={"master": master})
        assert [state["Q"] for state in states] == [data]
        states = settle(devices, {"CLK": False, "D": not data}, keep={"slave": states[0]["slave"]})
        assert [state["Q"] for state in states] == [data]


@pytest.mark.parametrize("name", ["case_latch_reset_min", "case_latch_reset_kit"])
def test_reset_latch_is_open_while_clkp_is_low(name):
    circuit = circuits.load(name, CASES)
    assert circuit.sequential and circuit.clock == "clkp"
    _, devices = subcircuit_devices(circuit)
    open_phase = {"clkn": True, "clkp": False}
    hold_phase = {"clkn": False, "clkp": True}
    for data in (False, True):
        # clkp low: master_out follows D
        states = settle(devices, {**open_phase, "D": data, "RESET_B": True})
        assert [state["master_out"] for state in states] == [data]
        master = states[0]["master"]

        # clkp high: master_out holds while D changes
        for later in (data, not data):
            states = settle(devices, {**hold_phase, "D": later, "RESET_B": True}, keep={"master": master})
            assert [state["master_out"] for state in states] == [data]
        states = settle(devices, {**hold_phase, "D": data, "RESET_B": True})
        assert {state["master_out"] for state in states} == {False, True}

        # RESET_B low clears master_out in either phase
        for phase in (open_phase, hold_phase):
            states = settle(devices, {**phase, "D": data, "RESET_B": False})
            assert [state["master_out"] for state in states] == [False]
            # check the pull-up before master_out falls, as settle sees only the state after it
            values = {**phase, "D": data, "RESET_B": False, "master": False, "master_out": True}
            find = conducting(devices, {"VDD": True, "VSS": False, **values})
            assert find("master") == find("VDD")


def test_flip_flop_model():
    circuit = circuits.load("case_dff_core_kit", CASES)
    text = verilog.write_verilog([circuit], {("case_dff_core_kit", "CLK", "Q"): (0.31, 0.29)})
    assert "module case_dff_core_kit (Q, CLK, D);" in text
    assert "  reg Q;\n\n  always @(posedge CLK) begin\n    Q <= D;\n  end\n" in text
    assert "    (posedge CLK => (Q : D)) = (0.310, 0.290);" in text
    assert "assign" not in text
    assert ".subckt case_dff_core_kit Q CLK D VDD VSS" in netlists.write_spice([circuit])


def test_verilog_compiles(tmp_path):
    if not shutil.which("iverilog"):
        pytest.skip("iverilog is not installed")
    loaded = [load_any(name) for name in case_names() + list(CELL_TABLES)]
    source = tmp_path / "models.v"
    source.write_text(verilog.write_verilog(loaded))
    result = subprocess.run(["iverilog", "-o", str(tmp_path / "models"), str(source)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# the TMR flip-flop

def module_text(text, name):
    return text.split(f"module {name} (")[1].split("endmodule")[0]


def test_tmr_description():
    circuit = circuits.load(TMR)
    assert circuit.sequential and circuit.clock == "CLK" and circuit.function == {"Q": "D"}
    assert circuit.copies.names == ("a", "b", "c") and circuit.copies.part.name == "dff_copy"
    assert circuit.copies.pins == {"CLK": "CLK", "D": "D", "Q": "Q_{copy}"}


def test_tmr_schematic():
    circuit = circuits.load(TMR)
    text = netlists.write_spice([circuit])
    ports, devices = subcircuit_devices(circuit)
    assert ports == ["Q", "CLK", "D", "VDD", "VSS"]
    assert len(devices) == 84
    assert " m=" not in text
    assert text.count(".subckt ") == 1


def test_tmr_model_votes_three_registers():
    module = module_text(verilog.write_verilog([circuits.load(TMR)]), TMR)
    registers = re.search(r"^  reg (.*);$", module, re.M).group(1).split(", ")
    assert registers == ["q_a", "q_b", "q_c"]
    assert module.count("always") == 1
    loads = re.search(r"always @\(posedge CLK\) begin\n(.*?)\n  end\n", module, re.S).group(1)
    assert loads.splitlines() == [f"    {register} <= D;" for register in registers]
    vote = verilog_function(module, "Q")
    for values in vectors(registers):
        assert vote(values) is majority(values), values

    # the copies power up in any state, so nothing may set the registers
    assert not re.search(r"\binitial\b|negedge|reset", module, re.I)
    assert not re.search(r"\b(q_a|q_b|q_c)\s*=[^=]", module)


def test_tmr_model_is_unknown_until_the_first_edge(tmp_path):
    if not shutil.which("iverilog"):
        pytest.skip("iverilog is not installed")
    bench = """
module bench;
  reg CLK = 0, D = 1;
  wire Q;
  hitmr_tmrdfpq_1 dut (.Q(Q), .CLK(CLK), .D(D));
  initial begin
    #1 $display("%b", Q);
    CLK = 1; #1 $display("%b", Q);
    CLK = 0; D = 0; #1 $display("%b", Q);
    CLK = 1; #1 $display("%b", Q);
    dut.q_a = 1; #1 $display("%b", Q);
    CLK = 0; #1 CLK = 1; #1 $display("%b %b", Q, dut.q_a);
    $finish;
  end
endmodule
"""
    source = tmp_path / "bench.v"
    source.write_text(verilog.write_verilog([circuits.load(TMR)]) + bench)
    compiled = subprocess.run(["iverilog", "-o", str(tmp_path / "bench"), str(source)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench")], capture_output=True, text=True)
    # x before the first edge, then D; one register set wrong is outvoted and rewritten at the next edge
    assert run.stdout.split("\n")[:6] == ["x", "1", "1", "0", "0", "0 0"], run.stdout


def test_model_without_liberty_delays_says_so():
    loaded = [circuits.load("hitmr_stbuf_1"), circuits.load(TMR)]
    delays = {("hitmr_stbuf_1", "A", "X"): (0.2, 0.25), (TMR, "CLK", "Q"): None}
    text = verilog.write_verilog(loaded, delays)
    assert "// specify delays: the typical Liberty" in text
    assert f"// {TMR}: specify delays zero, as the typical Liberty does not hold the cell yet\n`celldefine\n" \
           f"module {TMR} (" in text
    assert "    (posedge CLK => (Q : D)) = (0.000, 0.000);" in text
    assert "    (A => X) = (0.200, 0.250);" in text
    assert "hitmr_stbuf_1: specify delays zero" not in text
    with pytest.raises(ValueError, match=f"{TMR}: no delay from CLK to Q"):
        verilog.write_verilog(loaded, {("hitmr_stbuf_1", "A", "X"): (0.2, 0.25)})


def copy_parts(circuit, devices):
    """The netlist's devices of each copy and of the voter, by the copy that the description gives each."""
    parts = {name: {} for name in circuit.copies.names + ("voter",)}
    for device, row in devices.items():
        parts[circuit.device(device).copy or "voter"][device] = row
    return parts


def test_tmr_copies_capture_and_the_voter_masks_one():
    circuit = circuits.load(TMR)
    _, devices = subcircuit_devices(circuit)
    parts = copy_parts(circuit, devices)
    names = circuit.copies.names
    assert [len(parts[name]) for name in names + ("voter",)] == [24, 24, 24, 12]

    # Settle each copy and the voter on their own, because all 84 devices at once would guess 25 gate
    # nets. That is exact only while they share no net but the inputs, the rails and each copy's
    # output, and that output reaches the voter's gates alone.
    nets = {part: {net for row in rows.values() for net in row[1:4]} for part, rows in parts.items()}
    for first, second in itertools.combinations(names, 2):
        assert nets[first] & nets[second] == {"CLK", "D", "VDD", "VSS"}
    for name in names:
        assert nets[name] & nets["voter"] == {f"Q_{name}", "VDD", "VSS"}
        assert not [row for row in parts["voter"].values() if f"Q_{name}" in row[2:4]]

    def vote(outputs):
        states = settle(parts["voter"], {f"Q_{name}": level for name, level in outputs.items()})
        assert len(states) == 1, outputs
        return states[0]["Q"]

    def holding(name, slave):
        """A copy's output while CLK is low and its slave node holds a level."""
        states = settle(parts[name], {"CLK": False, "D": False}, keep={f"slave_{name}": slave})
        assert len({state[f"Q_{name}"] for state in states}) == 1
        return states[0][f"Q_{name}"]

    # every state of the copies, so every single wrong copy among them
    for slaves in vectors(names):
        outputs = {name: holding(name, slave) for name, slave in slaves.items()}
        assert vote(outputs) is majority(outputs), slaves

    for data in (False, True):
        # CLK low: each master follows D; CLK rises: each copy's output takes it
        masters, slaves = {}, {}
        for name in names:
            states = settle(parts[name], {"CLK": False, "D": data})
            assert {state[f"master_out_{name}"] for state in states} == {data}
            masters[name] = states[0][f"master_{name}"]
            states = settle(parts[name], {"CLK": True, "D": data}, keep={f"master_{name}": masters[name]})
            assert [state[f"Q_{name}"] for state in states] == [data]
            slaves[name] = states[0][f"slave_{name}"]
        assert vote({name: data for name in names}) is data

        # CLK falls and copy b's slave is upset: Q holds, and the next rising edge rewrites copy b
        slaves["b"] = not slaves["b"]
        outputs = {}
        for name in names:
            states = settle(parts[name], {"CLK": False, "D": data}, keep={f"slave_{name}": slaves[name]})
            assert len(states) == 1
            outputs[name] = states[0][f"Q_{name}"]
            masters[name] = states[0][f"master_{name}"]
        assert outputs == {"a": data, "b": not data, "c": data}
        assert vote(outputs) is data
        states = settle(parts["b"], {"CLK": True, "D": data}, keep={"master_b": masters["b"]})
        assert [state["Q_b"] for state in states] == [data]


FLOP = (CASES / "case_dff_core_min.toml").read_text()
VOTER = (CASES / "case_maj3_min.toml").read_text()


@pytest.mark.parametrize("text, old, new, message", [
    (VOTER, 'function = { X = "A&B | B&C | C&A" }', 'function = { X = "A&B | B&" }', "incomplete"),
    (VOTER, 'function = { X = "A&B | B&C | C&A" }', 'function = { X = "A&&B | C" }', "unexpected '&'"),
    (VOTER, 'function = { X = "A&B | B&C | C&A" }', 'function = { X = "(A&B | C" }', "incomplete"),
    (VOTER, 'function = { X = "A&B | B&C | C&A" }', 'function = { X = "A&B) | C" }', "unexpected '\\)'"),
    (VOTER, 'function = { X = "A&B | B&C | C&A" }', 'function = { X = "A&B | B&D" }', "D is not a data input"),
    (VOTER, 'function = { X = "A&B | B&C | C&A" }', 'function = { X = "A&B | B&C | C&A", Y1 = "A" }', "not an output"),
    (VOTER, 'function = { X = "A&B | B&C | C&A" }', 'function = { X = 1 }', "must be a string"),
    (VOTER, 'inputs = ["A", "B", "C"]', 'inputs = "ABC"', "list of net names"),
    (VOTER, 'nets = ["Y1"', 'nets = ["Y 1"', "list of net names"),
    (VOTER, 'kit_cell = "sg13g2_a21o_1"', 'kit_cel = "sg13g2_a21o_1"', "unknown key 'kit_cel'"),
    (VOTER, 'width = "output_p"', 'width = "output_p"\nfinger = 2', "unknown key 'finger'"),
    (VOTER, 'gate = "Y1"', 'gate = 1', "'gate' must be a string"),
    (FLOP, 'sequential = true', 'sequential = "yes"', "true or false"),
    (FLOP, 'sequential = true', '', "'sequential' is not true"),
    (FLOP, 'clock = "CLK"', '', "must name its clock"),
    (FLOP, 'clock = "CLK"', 'clock = "D"', "D is not a data input"),
    (FLOP, 'clock = "CLK"', 'clock = "clkn"', "clkn is not an input"),
])
def test_garbled_circuits_fail(text, old, new, message):
    assert old in text
    with pytest.raises(circuits.CircuitError, match=message):
        circuits.parse(text.replace(old, new, 1))


def test_cell_must_match_its_file(tmp_path):
    (tmp_path / "case_other.toml").write_text(VOTER)
    with pytest.raises(circuits.CircuitError, match="describes case_maj3_min, not case_other"):
        circuits.load("case_other", tmp_path)
