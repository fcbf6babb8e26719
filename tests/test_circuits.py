import pytest

from hitmr import circuits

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
    text = circuits.write_spice([circuits.load("hitmr_stbuf_1")])
    assert text.splitlines()[0].startswith("* hitmr schematic netlists, written by hitmr.circuits")
    assert ".subckt hitmr_stbuf_1 X A VDD VSS" in text
    assert "XM7 X Y1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1" in text
    assert " m=" not in text


def test_verilog_names_its_generator():
    text = circuits.write_verilog([circuits.load("hitmr_stbuf_1")])
    assert text.splitlines()[0].startswith("// hitmr behavioural models, written by hitmr.circuits")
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
