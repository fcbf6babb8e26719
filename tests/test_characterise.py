from pathlib import Path

import pytest

from hitmr.characterise import arcs as ch
from hitmr import circuits
from hitmr.views import liberty

CASE_CELL = """
cell = "case_buf_1"
kit = "ihp-sg13g2"
inputs = ["A"]
outputs = ["X"]
nets = []
function = { X = "A" }
[sizes]
n = 0.5
[[device]]
name = "MN"
type = "sg13_lv_nmos"
gate = "A"
drain = "X"
source = "VSS"
width = "n"
"""

CASES = Path(__file__).parent / "cases"

# a straight ramp from 0 to 1.2 V between 1 ns and 2 ns, sampled every 0.1 ns, held after
TIMES = [0.1e-9 * k for k in range(31)]
RAMP = [min(max((t - 1e-9) / 1e-9, 0.0), 1.0) * 1.2 for t in TIMES]
FALL = [1.2 - v for v in RAMP]


def test_crossing_on_each_edge():
    # half of VDD is passed 1.5 ns into the rise, and 1.5 ns into the fall
    assert ch.crossing(TIMES, RAMP, 0.6, "rise") == pytest.approx(1.5e-9)
    assert ch.crossing(TIMES, FALL, 0.6, "fall") == pytest.approx(1.5e-9)


def test_crossing_edge_is_not_swapped():
    with pytest.raises(ch.MeasureError, match="no fall crossing"):
        ch.crossing(TIMES, RAMP, 0.6, "fall")
    with pytest.raises(ch.MeasureError, match="no rise crossing"):
        ch.crossing(TIMES, FALL, 0.6, "rise")


def test_crossing_picks_the_edge_asked_for():
    # a pulse rises at 1.5 ns and falls at 2.5 ns through 0.6 V
    pulse = [1.2 if 1.5e-9 <= t <= 2.5e-9 else 0.0 for t in TIMES]
    rise = ch.crossing(TIMES, pulse, 0.6, "rise")
    fall = ch.crossing(TIMES, pulse, 0.6, "fall")
    assert 1.4e-9 < rise <= 1.5e-9 < 2.5e-9 < fall <= 2.6e-9


def test_crossing_just_past_the_end():
    # clipped at 1.19 V: 1.18 V lies between the samples 1.08 V (1.9 ns) and 1.19 V (2.0 ns)
    short = [min(v, 1.19) for v in RAMP]
    assert ch.crossing(TIMES, short, 1.18, "rise") == pytest.approx(1.9e-9 + 0.1e-9 * 0.10 / 0.11)
    with pytest.raises(ch.MeasureError):
        ch.crossing(TIMES, short, 1.2, "rise")


def test_transition_of_a_known_ramp():
    # 20% to 80% of a 1 ns full ramp is 0.6 ns, on either edge
    assert ch.transition(TIMES, RAMP, 1.2, "rise") == pytest.approx(0.6e-9)
    assert ch.transition(TIMES, FALL, 1.2, "fall") == pytest.approx(0.6e-9)


def test_integral_of_a_known_current():
    assert ch.integrate(TIMES, [2.0] * len(TIMES)) == pytest.approx(6e-9)


def test_leakage_picks_the_state_asked_for():
    states = [("low", 158.3), ("high", 76.7)]
    assert ch.pick_leakage(states, "low") == 158.3
    assert ch.pick_leakage(list(reversed(states)), "low") == 158.3
    assert ch.pick_leakage(states, "high") == 76.7
    with pytest.raises(ch.MeasureError):
        ch.pick_leakage(states, "other")


def write(path, text):
    path.write_text(text)
    return path


def test_waveform_files(tmp_path):
    good = write(tmp_path / "good.txt", "0 0 0 1\n1e-9 1 1e-9 0\n")
    times, (first, second) = ch.read_wrdata(good, 2)
    assert times == [0.0, 1e-9] and first == [0.0, 1.0] and second == [1.0, 0.0]
    with pytest.raises(ch.MeasureError, match="no waveform"):
        ch.read_wrdata(tmp_path / "missing.txt", 2)
    with pytest.raises(ch.MeasureError, match="truncated"):
        ch.read_wrdata(write(tmp_path / "short.txt", "0 0 0 1\n"), 2)
    with pytest.raises(ch.MeasureError, match="fields"):
        ch.read_wrdata(write(tmp_path / "cut.txt", "0 0 0 1\n1e-9 1 1e-9\n"), 2)
    with pytest.raises(ch.MeasureError, match="not a number"):
        ch.read_wrdata(write(tmp_path / "garbled.txt", "0 0 0 1\n1e-9 x 1e-9 0\n"), 2)
    with pytest.raises(ch.MeasureError, match="NaN"):
        ch.read_wrdata(write(tmp_path / "nan.txt", "0 0 0 1\n1e-9 nan 1e-9 0\n"), 2)


def test_missing_netlist(tmp_path):
    with pytest.raises(ch.MeasureError, match="no extracted netlist"):
        ch.ports(tmp_path / "hitmr_stbuf_1.spice", "hitmr_stbuf_1")
    other = write(tmp_path / "other.spice", ".subckt other X A VDD VSS\n.ends\n")
    with pytest.raises(ch.MeasureError, match="no subcircuit"):
        ch.ports(other, "hitmr_stbuf_1")


def test_unfinished_run_fails(tmp_path):
    arc = ch.Arc("A", "X", "rise", "rise")
    with pytest.raises(ch.MeasureError, match="no waveform"):
        ch.measure_arc(tmp_path, arc, 1.2)


def point_file(folder, edge, end):
    """One grid point's waveform: the input ramps at 1 ns, the output crosses at 2 ns and ends at `end`."""
    rise = edge == "rise"
    rows = []
    for step in range(41):
        t = step * 0.1e-9
        vin = 1.2 * min(max(t - 1e-9, 0.0) / 1e-9, 1.0)
        vin = 1.2 - vin if rise else vin
        vout = min(max(t - 1.5e-9, 0.0) / 1e-9, 1.0)
        vout = vout * end if rise else 1.2 - vout * (1.2 - end)
        rows.append(f"{t:.9e} {vin:.9e} {t:.9e} {vout:.9e} {t:.9e} -1.0e-6")
    write(folder / "point_0_0.txt", "\n".join(rows) + "\n")


def test_settle_level_of_each_edge():
    assert ch.settle_level(1.08, "rise") == pytest.approx(1.08 - 1.08e-4)
    assert ch.settle_level(1.08, "fall") == pytest.approx(1.08e-4)
    assert ch.settled(1.0, "rise", 1.0) and not ch.settled(1.0, "rise", 0.99)
    assert ch.settled(0.1, "fall", 0.1) and not ch.settled(0.1, "fall", 0.11)


def test_a_point_must_end_settled(tmp_path):
    rising = ch.Arc("A", "X", "fall", "rise")
    falling = ch.Arc("A", "X", "rise", "fall")
    for arc in (rising, falling):
        level = ch.settle_level(1.2, arc.output_edge)
        short = level - 1e-6 if arc.output_edge == "rise" else level + 1e-6
        point_file(tmp_path, arc.output_edge, level)
        delay, _, _ = ch.measure_arc(tmp_path, arc, 1.2, [(0, 0)])
        assert delay[(0, 0)] == pytest.approx(0.5, abs=0.01)
        point_file(tmp_path, arc.output_edge, short)
        with pytest.raises(ch.MeasureError, match="short of its settled level"):
            ch.measure_arc(tmp_path, arc, 1.2, [(0, 0)])


def test_deck_stops_each_point_once_settled():
    corner = {"process": "tt", "vdd": 1.2, "temp": 25}
    for edge, line in (("rise", "when v(x) > 1.19988"), ("fall", "when v(x) < 0.00012")):
        arc = ch.Arc("A", "X", "rise", edge)
        deck = ch.arc_deck("case_buf_1", "case.spice", ["X", "A", "VDD", "VSS"], corner, arc, ["A"], [(0, 6)])
        least = ch.stop_time(ch.ramp_of(ch.SLEWS[0]), ch.LOADS[6])
        assert f"stop when time > {least:.6g}n {line}" in deck
        assert f" {least + ch.SETTLE_LIMIT:.6g}n 0 " in deck
        assert deck.index("stop when") < deck.index("tran ") < deck.index("delete all") < deck.index("destroy all")
        assert 'echo "points = 1"' in deck


def test_arcs_follow_the_function():
    arcs = ch.arcs(circuits.load("hitmr_stbuf_1"))
    assert {(a.input_edge, a.output_edge) for a in arcs} == {("rise", "rise"), ("fall", "fall")}
    inverter = circuits.load("hitmr_stbuf_1")
    inverter.function = {"X": "!A"}
    assert {(a.input_edge, a.output_edge) for a in ch.arcs(inverter)} == {("rise", "fall"), ("fall", "rise")}


def test_each_side_state_of_a_voter_is_an_arc():
    voter = ch.arcs(circuits.load("hitmr_nmaj3_1"))
    assert len(voter) == 12
    assert {a.side for a in voter if a.related == "A"} == {(("B", False), ("C", True)), (("B", True), ("C", False))}
    assert len({a.name for a in voter}) == 12
    assert len({a.timing for a in voter}) == 6
    buffer = ch.arcs(circuits.load("hitmr_stbuf_1"))
    assert {a.name for a in buffer} == {"A_rise_X_rise", "A_fall_X_fall"}


SIDE_ONE = (("B", False), ("C", True))
SIDE_TWO = (("B", True), ("C", False))
GRID = [(i, j) for i in range(len(ch.SLEWS)) for j in range(len(ch.LOADS))]


def tables(delay, slew, energy, **points):
    """Grid tables of one value everywhere, but for the delays given at named points like p0_1."""
    delays = {point: delay for point in GRID}
    for key, value in points.items():
        delays[tuple(int(n) for n in key[1:].split("_"))] = value
    return delays, {point: slew for point in GRID}, {point: energy for point in GRID}


def test_slowest_side_state_at_each_point_in_either_order():
    # state one is slower at (0, 0) by 1 fs, state two everywhere else
    one = tables(0.100, 0.050, 0.003, p0_0=0.200001)
    two = tables(0.150, 0.070, 0.004, p0_0=0.200000)
    for sides in ([SIDE_ONE, SIDE_TWO], [SIDE_TWO, SIDE_ONE]):
        delay, slew, energy = ch.slowest({SIDE_ONE: one, SIDE_TWO: two}, sides)
        assert (delay[(0, 0)], slew[(0, 0)], energy[(0, 0)]) == (0.200001, 0.050, 0.003)
        assert (delay[(6, 6)], slew[(6, 6)], energy[(6, 6)]) == (0.150, 0.070, 0.004)
        assert (delay[(0, 1)], slew[(0, 1)]) == (0.150, 0.070)


def test_one_side_state_is_kept_as_it_is():
    one = tables(0.100, 0.050, 0.003, p2_3=0.300)
    assert ch.slowest({SIDE_ONE: one}, [SIDE_ONE]) == one


def test_missing_side_state_fails():
    one = tables(0.100, 0.050, 0.003)
    with pytest.raises(ch.MeasureError, match="no tables"):
        ch.slowest({SIDE_ONE: one}, [SIDE_ONE, SIDE_TWO])
    with pytest.raises(ch.MeasureError, match="no tables"):
        ch.slowest({}, [])
    cut = tables(0.150, 0.070, 0.004)
    del cut[1][(6, 6)]
    with pytest.raises(ch.MeasureError, match="no figures"):
        ch.slowest({SIDE_ONE: one, SIDE_TWO: cut}, [SIDE_ONE, SIDE_TWO])


def test_specify_delays_read_back():
    # the made-up case_buf_1: row 1 and column 1 of its tables, related to A only
    text = (CASES / "liberty_library.lib").read_text()
    cell = circuits.parse(CASE_CELL)
    assert liberty.specify_delays(text, [cell]) == {("case_buf_1", "A", "X"): (0.22, 0.17)}
    with pytest.raises(liberty.LibertyError, match="values"):
        liberty.specify_delays(text.replace('"0.21, 0.22, 0.25, 0.30"', '"0.21"'), [cell])
    with pytest.raises(liberty.LibertyError, match="cell_fall"):
        liberty.specify_delays(text.replace("cell_fall (delay_3x4)", "cell_other (delay_3x4)"), [cell])


def test_flip_flops_are_left_out():
    for name in circuits.cell_names():
        circuit = circuits.load(name)
        assert ch.characterised(circuit) is (not circuit.sequential), name
    flop = circuits.load("hitmr_tmrdfpq_1")
    assert not ch.characterised(flop)
    with pytest.raises(ch.MeasureError, match="hitmr_tmrdfpq_1 is a flip-flop"):
        ch.characterise_cell(flop, "typ_1p20V_25C", {"vdd": 1.2, "temp": 25}, netlist="none.spice")
    with pytest.raises(liberty.LibertyError, match="hitmr_tmrdfpq_1: a flip-flop"):
        liberty.cell_group(flop, ch.CellResult("hitmr_tmrdfpq_1", "typ_1p20V_25C", 1.2), 100.0)


def test_specify_delays_of_a_cell_not_in_the_liberty():
    # a flip-flop that the Liberty does not hold has no delays yet, and a missing gate fails
    text = (CASES / "liberty_library.lib").read_text()
    flop = circuits.load("case_dff_core_kit", CASES / "circuits")
    cell = circuits.parse(CASE_CELL)
    assert liberty.specify_delays(text, [cell, flop]) == {("case_buf_1", "A", "X"): (0.22, 0.17),
                                                          ("case_dff_core_kit", "CLK", "Q"): None}
    gone = circuits.parse(CASE_CELL.replace("case_buf_1", "case_gone_1"))
    with pytest.raises(liberty.LibertyError, match="no cell case_gone_1"):
        liberty.specify_delays(text, [gone])
    assert liberty.cell_names(text, "case") == ["case_buf_1", "case_close_1", "case_bare_1", "case_swapped_1"]
