import re
from pathlib import Path

import pytest

from hitmr.characterise import arcs, spice
from hitmr.studies import comparison as page_command, kitcompare as kc
from hitmr import circuits
from hitmr.views import liberty
from hitmr.studies import votecompare as vc

LIBRARY = Path("tests/cases/liberty_library.lib")
BUFFER = Path("tests/cases/kitcompare_buffer.spice")

# a straight ramp from 0 to 1.2 V between 1 ns and 2 ns, sampled every 0.1 ns, held after
TIMES = [0.1e-9 * step for step in range(31)]
RAMP = [min(max((time - 1e-9) / 1e-9, 0.0), 1.0) * 1.2 for time in TIMES]
LATE = [min(max((time - 1.5e-9) / 1e-9, 0.0), 1.0) * 1.2 for time in TIMES]
# 1 nA of leakage throughout, and 0.1 mA more from 1.5 ns to 2.5 ns with 0.1 ns edges
SUPPLY = [-1e-9 - (1e-4 if 1.45e-9 < time < 2.55e-9 else 0.0) for time in TIMES]


def falling(values):
    return [1.2 - value for value in values]


def test_liberty_check_catches_a_factor_of_two_and_a_swapped_edge():
    def check(simulated, cell="case_buf_1"):
        return kc.liberty_check(LIBRARY.read_text(), simulated, LIBRARY, cell, "rise", 0.2, 0.05)
    # at (0.2 ns, 0.05 pF) cell_rise is 0.25 ns and cell_fall 0.19 ns, and the tolerance is 7%
    assert check(0.25).passed and check(0.25).error == 0
    assert check(0.26).passed
    assert not check(0.5).passed
    assert not check(0.125).passed
    assert not check(0.19).passed
    with pytest.raises(kc.CompareError, match="cannot tell the edges apart"):
        check(0.25, cell="case_close_1")
    # near the table value but as near to the other edge's value
    assert not kc.Check("cell_rise", "cell_fall", 0.2, 0.05, 0.25, 0.24, 0.245).passed


def test_area_from_lef_text():
    text = ("MACRO case_a\n  SIZE 5.28 BY 7.56 ;\nEND case_a\n"
            "MACRO case_b\n  CLASS CORE ;\nEND case_b\nMACRO case_c\n  SIZE 1.92 BY 3.78 ;\nEND case_c\n")
    assert kc.area(text, "case_a", "case.lef") == 39.9168
    assert kc.area(text, "case_c", "case.lef") == 7.2576
    with pytest.raises(kc.CompareError, match="case_b has no SIZE"):
        kc.area(text, "case_b", "case.lef")
    with pytest.raises(kc.CompareError, match="no macro case_d"):
        kc.area(text, "case_d", "case.lef")


def test_output_widths_add_the_fingers():
    text = BUFFER.read_text().replace("X2 X n1 VSS VSS sg13_lv_nmos w=0.6u",
                                      "X2 X n1 VSS VSS sg13_lv_nmos w=0.3u\nX4 VSS n1 X VSS sg13_lv_nmos w=300n")
    assert kc.output_widths(text, "case_buf_1", BUFFER) == {"nmos": 0.6, "pmos": 0.9}
    with pytest.raises(kc.CompareError, match="no subcircuit case_none_1"):
        kc.output_widths(text, "case_none_1", BUFFER)
    with pytest.raises(kc.CompareError, match="not driven by both"):
        kc.output_widths(text.replace("X3 X n1", "X3 n2 n1"), "case_buf_1", BUFFER)


def test_edge_figures_of_known_ramps():
    # 0.5 ns from input to output at half swing, 0.6 ns from 20% to 80%
    # energy: 0.1 mA for 1.1 ns at 1.2 V is 132 fJ, less 0.01 pF x 1.44 V2 = 14.4 fJ on a rising output
    delay, transition, energy = kc.edge_figures(TIMES, RAMP, LATE, SUPPLY, 1.2, 0.01, "rise")
    assert (delay, transition, energy) == pytest.approx((0.5, 0.6, 117.6))
    delay, transition, energy = kc.edge_figures(TIMES, falling(RAMP), falling(LATE), SUPPLY, 1.2, 0.01, "fall")
    assert (delay, transition, energy) == pytest.approx((0.5, 0.6, 132.0))


def test_edge_figures_with_a_given_leakage():
    # the run's own 1 nA over 3 ns at 1.2 V is 0.0036 fJ, and a given 1 uA is 3.6 fJ
    args = (TIMES, falling(RAMP), falling(LATE), SUPPLY, 1.2, 0.01, "fall")
    assert kc.edge_figures(*args, leakage=0.0)[2] == pytest.approx(132.0036)
    assert kc.edge_figures(*args, leakage=-1e-6)[2] == pytest.approx(128.4036)


def test_recovery_figures_need_the_saved_window():
    # the window starts at the first sample, within one time step of the gap
    late = [time + 1e-9 for time in TIMES]
    args = (falling(RAMP), falling(LATE), SUPPLY, 1.2)
    assert kc.recovery_figures(late, *args, 1.0, -1e-9) == pytest.approx((0.5, 132.0))
    assert kc.recovery_figures(late, *args, 1.0009, -1e-9) == pytest.approx((0.5, 132.0))
    with pytest.raises(arcs.MeasureError, match="saved from 1 ns, not from 1.0011 ns"):
        kc.recovery_figures(late, *args, 1.0011, -1e-9)
    with pytest.raises(arcs.MeasureError, match="saved from 0 ns"):
        kc.recovery_figures(TIMES, *args, 1.0, -1e-9)
    with pytest.raises(arcs.MeasureError, match="short of its fall"):
        kc.recovery_figures(late, falling(RAMP), LATE, SUPPLY, 1.2, 1.0, -1e-9)


def test_liberty_energy_in_fj():
    found = kc.liberty_energy(LIBRARY.read_text(), "case_buf_1", LIBRARY, 0.2, (0.05, 0.01))
    assert found == pytest.approx({("rise", 0.05): 1250.0, ("fall", 0.05): 2250.0,
                                   ("rise", 0.01): 1210.0, ("fall", 0.01): 2210.0})
    text = LIBRARY.read_text()
    with pytest.raises(liberty.LibertyError, match="load unit is not 1 pF"):
        kc.liberty_energy(text.replace("(1,pf)", "(1,ff)"), "case_buf_1", LIBRARY, 0.2, (0.05,))
    with pytest.raises(liberty.LibertyError, match="voltage unit is not 1 V"):
        kc.liberty_energy(text.replace('"1V"', '"1mV"'), "case_buf_1", LIBRARY, 0.2, (0.05,))
    with pytest.raises(liberty.LibertyError, match="no voltage_unit"):
        kc.liberty_energy(text.replace('voltage_unit : "1V";', ""), "case_buf_1", LIBRARY, 0.2, (0.05,))
    with pytest.raises(liberty.LibertyError, match="0 internal_power groups"):
        kc.liberty_energy(text, "case_close_1", LIBRARY, 0.2, (0.05,))


def figures_of(cell, rise=5.0, fall=5.0, late=(0.1, 5.0)):
    return kc.CellFigures(cell, 1.0, {"nmos": 0.74, "pmos": 1.12},
                          {(edge, load): 0.1 for edge in kc.EDGES for load in kc.LOADS},
                          {(edge, load): 0.1 for edge in kc.EDGES for load in kc.LOADS},
                          {(edge, load): rise if edge == "rise" else fall for edge in kc.EDGES for load in kc.LOADS},
                          {"low": 100.0, "high": 90.0}, {"rise": 2.0, "fall": 2.0},
                          {gap: late for gap in kc.GAPS})


def test_cycle_errors_least_and_greatest():
    figures = figures_of("case_buf_1", 4.0, 8.0)
    rising = {(edge, load): 6.0 * (1 + 0.01 * place) for edge in kc.EDGES for place, load in enumerate(kc.LOADS)}
    falling_values = {(edge, load): 6.0 * (1 + 0.01 * (2 - place))
                      for edge in kc.EDGES for place, load in enumerate(kc.LOADS)}
    for stated in (rising, falling_values):
        least, greatest = kc.cycle_errors(figures, stated)
        assert (least, greatest) == pytest.approx((12 / 12.24 - 1, 0.0))


def test_differences_round_to_the_printed_figure():
    assert kc.differs((-0.0004, 0.0004)) == "less than 0.1%"
    assert kc.differs((-0.0004, 0.0006)) == "-0.0% to +0.1%"
    assert kc.differs((0.004, 0.051)) == "+0.4% to +5.1%"


def test_recovery_changes_and_their_sign():
    # a fall 1.9% slower and 4.1% dearer than the settled 0.1 ns and 5 fJ, and one that is faster
    slow = figures_of(kc.HITMR, late=(0.1019, 5.205))
    assert kc.fall_changes(slow, kc.GAPS[0]) == pytest.approx((0.019, 0.041))
    fast = figures_of(kc.KIT, late=(0.0995, 5.0))
    assert kc.fall_changes(fast, kc.GAPS[0]) == pytest.approx((-0.005, 0.0))
    assert kc.recovery_finding(slow, fast).startswith(
        f"1 ns after a rise the fall delay of {kc.HITMR} is 1.9% above and its energy 4.1% above")
    assert f"{kc.KIT} changes by at most 0.5% in delay" in kc.recovery_finding(slow, fast)
    assert f"{kc.KIT} changes by less than 0.1% in delay" in kc.recovery_finding(slow, figures_of(kc.KIT))
    assert "0.5% below and its energy 0.0% above" in kc.recovery_finding(fast, fast)


def test_edge_figures_refuse_the_wrong_edge():
    with pytest.raises(arcs.MeasureError, match="short of its rise"):
        kc.edge_figures(TIMES, RAMP, falling(LATE), SUPPLY, 1.2, 0.01, "rise")
    with pytest.raises(arcs.MeasureError, match="no rise crossing"):
        kc.edge_figures(TIMES, falling(RAMP), LATE, SUPPLY, 1.2, 0.01, "rise")
    with pytest.raises(arcs.MeasureError, match="no fall crossing"):
        kc.edge_figures(TIMES, falling(RAMP), [0.0] * len(TIMES), SUPPLY, 1.2, 0.01, "fall")


def test_input_capacitance_of_a_known_charge():
    # 1 uA for 1.1 ns is 1.1 fC, over 1.2 V
    current = [-1e-6 if 1.45e-9 < time < 2.55e-9 else 0.0 for time in TIMES]
    assert kc.input_capacitance(TIMES, current, 1.2, "rise") == pytest.approx(1.1 / 1.2)
    assert kc.input_capacitance(TIMES, [-amps for amps in current], 1.2, "fall") == pytest.approx(1.1 / 1.2)
    with pytest.raises(arcs.MeasureError, match="wrong sign for a fall"):
        kc.input_capacitance(TIMES, current, 1.2, "fall")


def test_span_prints_one_figure_when_both_print_alike():
    assert kc.span(0.0741, 0.0744) == "0.074"
    assert kc.span(0.0741, 0.0746) == "0.074 to 0.075"
    assert kc.span(0.1, 0.2) == "0.100 to 0.200"


def test_spread_and_ratio():
    assert kc.spread([0.09, 0.087, 0.091]) == (0.087, 0.091)
    assert kc.spread([0.091, 0.087, 0.09]) == (0.087, 0.091)
    with pytest.raises(kc.CompareError):
        kc.spread([])
    assert kc.ratio(5.28, 1.32) == pytest.approx(4.0)
    with pytest.raises(kc.CompareError, match="zero"):
        kc.ratio(1.0, 0.0)


def test_missing_netlist(tmp_path):
    corner = spice.corners()[kc.CORNER]
    with pytest.raises(arcs.MeasureError, match="no extracted netlist"):
        kc.simulate("case_buf_1", tmp_path / "case_buf_1.spice", corner, runs=tmp_path)


def test_wrong_kit_stops_the_command(tmp_path, monkeypatch, capsys):
    page = tmp_path / "page.rst"
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert page_command.main(["--doc", str(page)]) == 1
    assert "nokit" in capsys.readouterr().err and not page.exists()


def test_page_names_its_run_and_a_failed_check():
    figures = {kc.HITMR: figures_of(kc.HITMR, 4.0, 7.0, (0.1019, 7.287)), kc.KIT: figures_of(kc.KIT, 4.0, 8.0)}
    stated = {kc.HITMR: {(edge, load): 5.5 for edge in kc.EDGES for load in kc.LOADS},
              kc.KIT: {(edge, load): 6.0 for edge in kc.EDGES for load in kc.LOADS}}
    check = kc.Check("cell_rise", "cell_fall", 0.0966, 0.18, 0.585, 0.492, 1.17)
    text = kc.document(kc.CORNER, spice.corners()[kc.CORNER], figures, check, stated, "make it",
                       ("abc1234", ["hitmr/kitcompare.py"]))
    assert "``make it`` at commit abc1234, with uncommitted changes to hitmr/kitcompare.py." in text
    assert "     - +100.0%\n     - 0.4920\n     - +0.6780\n     - fail" in text
    # the headline energy is the full cycle, and the split of each edge sits beside each Liberty's
    assert "   * - energy, X rise plus fall\n     - 0.0234\n     - fJ\n     - 11.000\n     - 12.000\n     - 0.92" in text
    assert "energy, X rise\n" not in text
    assert ("   * - 0.0234\n     - X fall\n     - 7.000\n     - 5.500\n     - 8.000\n     - 6.000" in text)
    assert ("   * - 0.18\n     - rise plus fall\n     - 11.000\n     - 11.000\n     - 12.000\n     - 12.000"
            in text)
    assert f"full cycle of {kc.KIT} differs from its Liberty's by less than 0.1%" in text
    assert f"and that of {kc.HITMR} from the library's by less than 0.1%" in text
    assert f"   * - {kc.HITMR}\n     - 1\n     - 0.1019\n     - +1.9%\n     - 7.287\n     - +4.1%" in text
    assert f"   * - {kc.HITMR}\n     - settled\n     - 0.1000\n     -\n     - 7.000\n     -\n" in text


def test_smoke_bench_on_a_made_up_buffer(tmp_path, monkeypatch):
    # the 100 ns gap alone takes most of the run, and two gaps still number the runs
    monkeypatch.setattr(kc, "GAPS", (1.0, 10.0))
    corner = spice.corners()[kc.CORNER]
    found = kc.simulate("case_buf_1", BUFFER, corner, runs=tmp_path)
    for edge in kc.EDGES:
        delays = [found.delay[edge, load] for load in kc.LOADS]
        assert 0 < delays[0] < delays[1] < delays[2] < 2
        assert all(found.transition[edge, load] > 0 for load in kc.LOADS)
        assert 0.5 < found.capacitance[edge] < 10
    assert all(0 < found.leakage[state] < 1e4 for state in kc.STATES)
    assert found.widths == {"nmos": 0.6, "pmos": 0.9}
    # a plain buffer has no slow node, so its fall does not depend on the time since the rise
    for gap in kc.GAPS:
        delay, energy = found.recovery[gap]
        assert delay == pytest.approx(found.delay["fall", kc.LOADS[0]], rel=1e-3)
        assert energy == pytest.approx(found.energy["fall", kc.LOADS[0]], rel=1e-3)


# voters

# Yosys output of the study's own mapping on this machine (Yosys 0.69, vc.map_function with the kit's typical
# Liberty), copied from build/kitcompare/CELL_composition/mapped.v; test_yosys_writes_the_fixtures redoes it
MAPPED = {cell: Path(f"tests/fixtures/{cell}_mapped.v") for cell in vc.VOTERS}
MAJ3 = "hitmr_maj3_1"
NMAJ3 = "hitmr_nmaj3_1"
CELLS = Path("tests/cases/kitcompare_cells.lib")


def mapped(cell=MAJ3, old=None, new=None):
    text = MAPPED[cell].read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return vc.read_mapped(text, MAPPED[cell])


@pytest.fixture(scope="module")
def kit_cells():
    source = kc.kit_file("lib", f"sg13g2_stdcell_{kc.CORNER}.lib")
    return vc.kit_cells(source.read_text(), ["sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_a21o_1", "sg13g2_a21oi_1"],
                        source)


def test_read_the_mapped_majority_gate():
    found = mapped()
    assert (found.module, found.inputs, found.outputs) == (MAJ3, ("A", "B", "C"), ("X",))
    assert found.instances == (
        vc.Instance("_2_", "sg13g2_nand2_1", (("A", "C"), ("B", "A"), ("Y", "_0_"))),
        vc.Instance("_3_", "sg13g2_o21ai_1", (("A1", "C"), ("A2", "A"), ("B1", "B"), ("Y", "_1_"))),
        vc.Instance("_4_", "sg13g2_nand2_1", (("A", "_0_"), ("B", "_1_"), ("Y", "X"))))
    assert [instance.cell for instance in mapped(NMAJ3).instances] == ["sg13g2_a21o_1", "sg13g2_o21ai_1"]


def test_yosys_writes_the_fixtures(tmp_path):
    # Compare the netlists as read, since the text holds Yosys's version line in a comment.
    liberty_path = kc.kit_file("lib", f"sg13g2_stdcell_{kc.CORNER}.lib")
    for cell in vc.VOTERS:
        written = vc.map_function(cell, liberty_path, tmp_path / cell)
        assert vc.read_mapped(written, tmp_path / cell / "mapped.v") == mapped(cell)


def test_fixtures_compare_without_the_version_line():
    text = MAPPED[MAJ3].read_text()
    version = text.splitlines()[0]
    assert version.startswith("/* Generated by Yosys ")
    upgraded = text.replace(version, "/* Generated by Yosys 0.99 (git sha1 v0.99) */")
    assert vc.read_mapped(upgraded, MAPPED[MAJ3]) == mapped()
    assert vc.read_mapped(upgraded.replace(".B1(B)", ".B1(A)"), MAPPED[MAJ3]) != mapped()


def test_kit_cells_from_liberty(kit_cells):
    assert kit_cells["sg13g2_nand2_1"] == vc.KitCell(("A", "B"), "Y", "!(A&B)")
    assert kit_cells["sg13g2_o21ai_1"] == vc.KitCell(("A1", "A2", "B1"), "Y", "!((A1|A2)&B1)")
    assert kit_cells["sg13g2_a21o_1"] == vc.KitCell(("A1", "A2", "B1"), "X", "((A1&A2)|B1)")


@pytest.mark.parametrize("old, new, error, message", [
    ('"!(A*B)"', '"!(A^B)"', kc.CompareError, "cannot read the function"),
    ('"!(A*B)"', '"!(A*)"', kc.CompareError, r"unexpected '\)'"),
    ('"!(A*B)"', '"!(A*B"', kc.CompareError, "is incomplete"),
    ('"!(A*B)"', '"!(A*D)"', kc.CompareError, "reads pins that are not inputs"),
    ('pin (B) {\n      direction : "input"', 'pin (B) {\n      direction : "output"', kc.CompareError,
     "2 outputs where one was expected"),
    ('function : "!(A*B)";', "", liberty.LibertyError, "no function"),
    ("case_nand2_1", "case_nand3_1", liberty.LibertyError, "no cell case_nand2_1"),
])
def test_kit_cells_refuse_what_they_cannot_read(old, new, error, message):
    text = CELLS.read_text()
    assert old in text
    with pytest.raises(error, match=message):
        vc.kit_cells(text.replace(old, new), ["case_nand2_1"], CELLS)
    assert vc.kit_cells(text, ["case_nand2_1"], CELLS) == {"case_nand2_1": vc.KitCell(("A", "B"), "Y", "!(A&B)")}


def test_each_composition_holds_its_cells_and_function(kit_cells):
    for cell in vc.VOTERS:
        vc.check_composition(mapped(cell), circuits.load(cell), kit_cells, MAPPED[cell])


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_o21ai_1 _3_", "sg13g2_nand2_1 _3_", "onto sg13g2_nand2_1, sg13g2_nand2_1, sg13g2_nand2_1, not"),
    ("sg13g2_o21ai_1 _3_", "sg13g2_a21oi_1 _3_", "onto sg13g2_a21oi_1, sg13g2_nand2_1, sg13g2_nand2_1, not"),
    ("endmodule", "  wire _5_;\n  sg13g2_nand2_1 _5_x (\n    .A(A),\n    .B(B),\n    .Y(_5_)\n  );\nendmodule",
     "onto sg13g2_nand2_1, sg13g2_nand2_1, sg13g2_nand2_1, sg13g2_o21ai_1, not"),
    ("  sg13g2_nand2_1 _2_ (\n    .A(C),\n    .B(A),\n    .Y(_0_)\n  );\n", "",
     "onto sg13g2_nand2_1, sg13g2_o21ai_1, not"),
    (".B1(B)", ".B1(A)", "X is 0 in state 011, against the function of hitmr_maj3_1"),
    (".A(_0_)", ".A(_1_)", "against the function"),
    ("    .A2(A),\n", "", r"connects \['A1', 'B1', 'Y'\], not the pins \['A1', 'A2', 'B1', 'Y'\]"),
    (".Y(X)", ".Y(_1_)", "net _1_ has two drivers"),
    (".A(_0_)", ".A(X)", "have an input that no cell drives"),
])
def test_a_wrong_composition_fails(kit_cells, old, new, message):
    with pytest.raises(kc.CompareError, match=message):
        vc.check_composition(mapped(MAJ3, old, new), circuits.load(MAJ3), kit_cells, MAPPED[MAJ3])


def test_a_composition_of_another_function_fails(kit_cells):
    with pytest.raises(kc.CompareError, match="module hitmr_maj3_2 has inputs"):
        vc.check_composition(mapped(MAJ3, "module hitmr_maj3_1(", "module hitmr_maj3_2("), circuits.load(MAJ3),
                             kit_cells, MAPPED[MAJ3])
    with pytest.raises(kc.CompareError, match="not its composition"):
        vc.check_composition(mapped(NMAJ3), circuits.load(MAJ3), kit_cells, MAPPED[NMAJ3])


@pytest.mark.parametrize("old, new, message", [
    ("endmodule", "", "no endmodule"),
    ("endmodule", "endmodule\nmodule other();", "after endmodule"),
    ("wire _1_;", "assign X = _1_;", "cannot read 'assign X = _1_'"),
    (".A(C)", ".A(1'h0)", r"cannot read the connection '\.A\(1'h0\)' of 'sg13g2_nand2_1 _2_"),
    (".A(C)", ".A(C[0])", "cannot read the connection"),
    ("wire _1_;", "wire [1:0] _1_;", "cannot read 'wire"),
    ("  );\nendmodule", "  )\nendmodule", "is not ended by a semicolon"),
    ("module hitmr_maj3_1(A, B, C, X);", "module hitmr_maj3_1 A B C X;", "is not a module header"),
    ("module hitmr_maj3_1(A, B, C, X);", "module hitmr_maj3_1(A, B, X);", r"the header names ports \['A', 'B', 'X'\]"),
    ("wire _1_;", "wire _0_;", "wire _0_ declared twice"),
    ("wire _1_;", "", "_3_ uses undeclared nets _1_"),
    (".B(A),", ".B(A),\n    .A(C),", "a pin is connected twice"),
    ("sg13g2_nand2_1 _4_", "sg13g2_nand2_1 _2_", "instance _2_ declared twice"),
])
def test_a_garbled_netlist_fails(old, new, message):
    with pytest.raises(kc.CompareError, match=message):
        mapped(MAJ3, old, new)


def test_an_empty_module_fails():
    with pytest.raises(kc.CompareError, match="no cell instances"):
        vc.read_mapped("module m(A, X);\n  input A;\n  output X;\nendmodule\n", "case.v")


def test_a_missing_or_garbled_function_fails(tmp_path, monkeypatch):
    liberty_path = kc.kit_file("lib", f"sg13g2_stdcell_{kc.CORNER}.lib")
    monkeypatch.setattr(vc, "FUNCTIONS", tmp_path)
    with pytest.raises(kc.CompareError, match="no function of hitmr_maj3_1 at"):
        vc.map_function(MAJ3, liberty_path, tmp_path / "run")
    (tmp_path / f"{MAJ3}.v").write_text("module hitmr_maj3_1 (A, B, C, X);\n  assign X = A &;\nendmodule\n")
    with pytest.raises(kc.CompareError, match=r"yosys failed on .*\.v \(exit 1\): .*syntax error"):
        vc.map_function(MAJ3, liberty_path, tmp_path / "run")
    assert not (tmp_path / "run" / "mapped.v").exists()
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(kc.CompareError, match="yosys: .*No such file"):
        vc.map_function(MAJ3, liberty_path, tmp_path / "run")


def test_the_subcircuit_follows_each_cells_port_order(tmp_path):
    netlists = {"sg13g2_nand2_1": tmp_path / "nand2.spice", "sg13g2_o21ai_1": tmp_path / "o21ai.spice"}
    netlists["sg13g2_nand2_1"].write_text(".subckt sg13g2_nand2_1 VSS B Y VDD A\n.ends\n")
    netlists["sg13g2_o21ai_1"].write_text(".subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS\n.ends\n")
    text = vc.subcircuit(mapped(), circuits.load(MAJ3), netlists)
    assert text.splitlines()[2:] == [
        ".subckt hitmr_maj3_1_composition X A B C VDD VSS",
        "x_2_ VSS A _0_ VDD C sg13g2_nand2_1",
        "x_3_ _1_ C A B VDD VSS sg13g2_o21ai_1",
        "x_4_ VSS _1_ X VDD _0_ sg13g2_nand2_1",
        ".ends hitmr_maj3_1_composition"]
    netlists["sg13g2_o21ai_1"].write_text(".subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS VNW\n.ends\n")
    with pytest.raises(kc.CompareError, match="sg13g2_o21ai_1 has ports"):
        vc.subcircuit(mapped(), circuits.load(MAJ3), netlists)
    with pytest.raises(kc.CompareError, match="a supply pin"):
        vc.subcircuit(mapped(MAJ3, ".Y(_0_)", ".VDD(_0_)"), circuits.load(MAJ3), netlists)


def test_composition_area_is_the_sum_of_the_kit_macros():
    # LEF arithmetic: sg13g2_nand2_1 is 1.92 by 3.78 um and sg13g2_o21ai_1 2.4 by 3.78 um
    text = kc.kit_file("lef", "sg13g2_stdcell.lef").read_text()
    cells = [instance.cell for instance in mapped().instances]
    assert sum(kc.area(text, cell, "the kit's LEF") for cell in cells) == pytest.approx(2 * 1.92 * 3.78 + 2.4 * 3.78)
    assert 2 * 1.92 * 3.78 + 2.4 * 3.78 == pytest.approx(23.5872)


def test_slowest_side_and_worst_state_in_both_orders():
    first, second = (("B", False), ("C", True)), (("B", True), ("C", False))
    assert vc.slowest({first: (0.2, 0.1, 5.0), second: (0.3, 0.2, 4.0)}) == (second, (0.3, 0.2, 4.0))
    assert vc.slowest({second: (0.3, 0.2, 4.0), first: (0.2, 0.1, 5.0)}) == (second, (0.3, 0.2, 4.0))
    assert vc.slowest({first: (0.4, 0.1, 5.0), second: (0.3, 0.2, 4.0)}) == (first, (0.4, 0.1, 5.0))
    assert vc.slowest({second: (0.3, 0.2, 4.0), first: (0.4, 0.1, 5.0)}) == (first, (0.4, 0.1, 5.0))
    # a tie keeps the first state in sorted order, whatever the order given
    assert vc.slowest({second: (0.3, 0.2, 4.0), first: (0.3, 0.1, 5.0)})[0] == first
    assert vc.worst({"000": 80.0, "101": 190.0, "011": 170.0}) == ("101", 190.0)
    assert vc.worst({"011": 170.0, "000": 80.0, "101": 160.0}) == ("011", 170.0)
    assert vc.worst({"011": 170.0, "001": 170.0}) == ("001", 170.0)
    with pytest.raises(kc.CompareError):
        vc.slowest({})
    with pytest.raises(kc.CompareError):
        vc.worst({})


def voter_figures(cell, scale=1.0, leakage=None):
    """Made-up figures: delay grows with the load and is 10% more from the side state whose first input is high."""
    figures = vc.VoterFigures(cell, 20.0 * scale)
    for arc in arcs.arcs(circuits.load(MAJ3 if "nmaj3" not in cell else NMAJ3)):
        for place, load in enumerate(kc.LOADS):
            slow = 1.1 if arc.side[0][1] else 1.0
            figures.arcs.setdefault((arc.timing, load), {})[arc.side] = (
                scale * slow * 0.1 * (place + 1), scale * slow * 0.05 * (place + 1),
                scale * (3.0 if arc.output_edge == "rise" else 1.0) * slow)
    figures.leakage = leakage or {vc.label("ABC", state): 100.0 + 10 * sum(state.values())
                                  for state in vc.states("ABC")}
    figures.capacitance = {(pin, edge): scale * (2.0 if pin == "C" else 4.0) + (0.1 if edge == "rise" else 0.0)
                           for pin in "ABC" for edge in kc.EDGES}
    return figures


def test_energy_takes_each_output_edge_as_the_mean_over_the_side_states():
    figures = voter_figures(MAJ3)
    assert vc.energy(figures, "A", kc.LOADS[0]) == pytest.approx((3.3 + 3.0) / 2 + (1.1 + 1.0) / 2)
    del figures.arcs[arcs.Arc("A", "X", "fall", "fall"), kc.LOADS[0]]
    with pytest.raises(KeyError):
        vc.energy(figures, "A", kc.LOADS[0])


def test_bench_of_a_three_input_cell():
    circuit = circuits.load(MAJ3)
    runs = vc.plan(circuit)
    assert [sum(run.kind == kind for run in runs) for kind in ("arc", "leakage", "charge")] == [36, 8, 6]
    corner = spice.corners()[kc.CORNER]
    text = vc.deck(MAJ3, "case.spice", ["X", "A", "B", "C", "VDD", "VSS"], circuit, corner, runs)
    lines = text.splitlines()
    assert "va a 0 pwl(0 {a_from} 0.1n {a_from} {0.1n + tramp} {a_to})" in lines
    assert "vc c 0 pwl(0 {c_from} 0.1n {c_from} {0.1n + tramp} {c_to})" in lines
    assert ".param tramp=0.161n cl=0 a_from=0 a_to=0 b_from=0 b_to=0 c_from=0 c_to=0" in lines
    assert "cl x 0 {cl}" in lines and "xdut x a b c vdd vss hitmr_maj3_1" in lines
    # A rises with B low and C high into the middle load, and the run lasts 0.5 ns plus 40 ns per pF after the ramp
    at = lines.index("wrdata A_rise_X_rise_B0_C1_1.txt v(a) v(x) i(vdd)")
    assert lines[at - 9:at] == ["alterparam cl=0.0648p", "alterparam a_from=0", "alterparam a_to=1.2",
                                "alterparam b_from=0", "alterparam b_to=0", "alterparam c_from=1.2",
                                "alterparam c_to=1.2", "reset", "tran 0.001n 3.353n 0 0.001n"]
    at = lines.index("wrdata B_fall_X_fall_A1_C0_2.txt v(b) v(x) i(vdd)")
    assert lines[at - 8:at - 2] == ["alterparam a_from=1.2", "alterparam a_to=1.2", "alterparam b_from=1.2",
                                    "alterparam b_to=0", "alterparam c_from=0", "alterparam c_to=0"]
    echoes = [line for line in lines if line.startswith('echo "leakage_')]
    assert echoes == [f'echo "leakage_{bits:03b} = $&leakage"' for bits in range(8)]
    assert "let leakage = -i(vdd) * v(vdd) - i(va) * v(a) - i(vb) * v(b) - i(vc) * v(c)" in lines
    # C's charge with A low and B high, unloaded, so that X switches
    at = lines.index("wrdata charge_C_fall.txt i(vc)")
    assert lines[at - 9:at] == ["alterparam cl=0p", "alterparam a_from=0", "alterparam a_to=0",
                                "alterparam b_from=1.2", "alterparam b_to=1.2", "alterparam c_from=1.2",
                                "alterparam c_to=0", "reset", "tran 0.001n 1.083n 0 0.001n"]
    assert lines[-3:] == ['echo "runs = 50"', ".endc", ".end"]
    assert text.count("destroy all") == 50


def test_bench_refuses_a_cell_with_other_ports(tmp_path):
    netlist = tmp_path / "case.spice"
    netlist.write_text(".subckt hitmr_maj3_1 X A B VDD VSS\n.ends\n")
    with pytest.raises(kc.CompareError, match="has ports"):
        vc.simulate(MAJ3, netlist, circuits.load(MAJ3), spice.corners()[kc.CORNER], runs=tmp_path)


def test_edge_figures_of_an_inverting_arc():
    delay, transition, _ = kc.edge_figures(TIMES, falling(RAMP), LATE, SUPPLY, 1.2, 0.01, "rise", input_edge="fall")
    assert (delay, transition) == pytest.approx((0.5, 0.6))
    with pytest.raises(arcs.MeasureError, match="no rise crossing"):
        kc.edge_figures(TIMES, falling(RAMP), LATE, SUPPLY, 1.2, 0.01, "rise")


def test_voter_liberty_check_has_a_tighter_tolerance():
    def check(simulated):
        return kc.liberty_check(LIBRARY.read_text(), simulated, LIBRARY, "case_buf_1", "rise", 0.2, 0.05,
                                pin="X", related="A", tolerance=vc.TOLERANCE)
    assert check(0.25).passed and check(0.2549).passed
    assert not check(0.26).passed and not check(0.19).passed and not check(0.5).passed
    assert check(0.25).margin == pytest.approx(0.005)
    # the related pin is read as given: B's timing group has no cell_fall, and C has none
    with pytest.raises(liberty.LibertyError, match="related to B: 0 tables cell_fall"):
        kc.liberty_check(LIBRARY.read_text(), 0.25, LIBRARY, "case_buf_1", "rise", 0.2, 0.05, related="B")
    with pytest.raises(liberty.LibertyError, match="0 timing groups related to C"):
        kc.liberty_check(LIBRARY.read_text(), 0.25, LIBRARY, "case_buf_1", "rise", 0.2, 0.05, related="C")


def comparison(cell, leakage=None):
    circuit = circuits.load(cell)
    check = kc.Check("cell_rise", "cell_fall", 0.0966, 0.18, 0.62, 0.56, 0.621, vc.TOLERANCE)
    return vc.Comparison(circuit, mapped(cell), voter_figures(cell, 1.5), voter_figures(f"{cell}_composition"),
                         check)


def test_voter_rows_and_finding():
    rows = vc.result_rows(comparison(MAJ3))
    assert rows[0] == ["area", "", "um2", "30.0000", "20.0000", "1.50", "", ""]
    assert ["delay, A rise to X rise", "0.0648", "ns", "0.3300", "0.2200", "1.50", "B=1 C=0", "B=1 C=0"] in rows
    assert ["transition, C fall to X fall", "0.18", "ns", "0.2475", "0.1650", "1.50", "A=1 B=0", "A=1 B=0"] in rows
    assert ["energy, B, output rise plus fall", "0.0234", "fJ", "6.300", "4.200", "1.50", "", ""] in rows
    assert ["leakage, A=1 B=0 C=1", "", "pW", "120.00", "120.00", "1.00", "", ""] in rows
    assert ["leakage, mean", "", "pW", "115.00", "115.00", "1.00", "", ""] in rows
    assert ["leakage, worst", "", "pW", "130.00", "130.00", "1.00", "A=1 B=1 C=1", "A=1 B=1 C=1"] in rows
    assert ["input capacitance, C", "", "fF", "3.050", "2.050", "1.49", "", ""] in rows
    assert len(rows) == 1 + 2 * 18 + 9 + 10 + 3
    text = vc.finding(comparison(MAJ3))
    assert text.startswith("hitmr_maj3_1 takes 30.00 um2, 1.50 times the 20.00 um2 of its composition. "
                           "At 0.0648 pF its slowest arc, A rise to X rise, takes 0.3300 ns")
    assert "the composition's slowest, A rise to X rise, 0.2200 ns" in text
    assert "its delay is 1.50 to 1.50 times the composition's on a rising X and 1.50 to 1.50 times on a falling X" in text
    assert "between 3.050 and 6.050 fF, and that of the composition's pins between 2.050 and 4.050 fF" in text


def test_voter_section_names_the_wiring_and_the_check():
    lines = vc.section([comparison(MAJ3), comparison(NMAJ3)], kc.CORNER, "Yosys 0.69+post")
    text = "\n".join(lines)
    assert text.startswith("Voters\n------\n\nhitmr_maj3_1 (X = A&B | B&C | C&A, 12 transistors) and "
                           "hitmr_nmaj3_1 (Y = !(A&B | B&C | C&A), 10 transistors) are")
    assert "   * - hitmr_maj3_1\n     - _3_\n     - sg13g2_o21ai_1\n     - A1 to C, A2 to A, B1 to B, Y to _1_" in text
    assert "   * - hitmr_nmaj3_1\n     - _2_\n     - sg13g2_o21ai_1\n     - A1 to C, A2 to A, B1 to _0_, Y to Y" in text
    assert "hitmr_nmaj3_1\n~~~~~~~~~~~~~\n" in text
    assert "     - cell_rise\n     - A\n     - 0.0966\n     - 0.18\n     - 0.6200\n     - 0.6210\n     - +0.2%" in text
    assert "There cell_fall differs from cell_rise by 10% for hitmr_maj3_1 and 10% for hitmr_nmaj3_1" in text
    page = kc.document(kc.CORNER, spice.corners()[kc.CORNER],
                       {kc.HITMR: figures_of(kc.HITMR), kc.KIT: figures_of(kc.KIT)},
                       kc.Check("cell_rise", "cell_fall", 0.0966, 0.18, 0.585, 0.492, 0.58),
                       {cell: {(edge, load): 5.0 for edge in kc.EDGES for load in kc.LOADS} for cell in kc.CELLS},
                       "make it", ("abc1234", []), lines)
    assert page.index("\nFindings\n") < page.index("\nVoters\n") < page.index("\nRun\n")


def page_row(cell, figure, load):
    """The voter's and the composition's figures and side states in one row of the page's table for cell."""
    text = Path(kc.PAGE).read_text()
    heading = f"\n{cell}\n{'~' * len(cell)}\n"
    start = text.index(heading) + len(heading)
    part = text[start:text.index("~~~\n", start)]
    match = re.search(rf"   \* - {re.escape(figure)}\n     - {load:g}\n     - ns\n     - ([0-9.]+)\n"
                      r"     - ([0-9.]+)\n     - [0-9.]+\n     - (.*)\n     - (.*)\n", part)
    assert match, f"no row '{figure}' at {load:g} pF for {cell} on {kc.PAGE}"
    return float(match.group(1)), float(match.group(2)), match.group(3), match.group(4)


def test_composition_delay_against_a_deck_written_by_hand(tmp_path):
    # The three kit cells of hitmr_maj3_1's composition as Yosys wires them, once for each side state of A, written
    # out here rather than by the study's deck builder: A falls as in the bench and each X drives 0.0648 pF.
    for cell in ("sg13g2_nand2_1", "sg13g2_o21ai_1"):
        assert arcs.ports(kc.extract(cell), cell) == \
            {"sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"], "sg13g2_o21ai_1": ["Y", "A1", "A2", "B1", "VDD", "VSS"]}[cell]
    deck = "\n".join([
        "maj3 composition by hand", spice.header(spice.corners()[kc.CORNER]),
        f".include {Path('build/extracted/sg13g2_nand2_1.spice').resolve()}",
        f".include {Path('build/extracted/sg13g2_o21ai_1.spice').resolve()}",
        "vdd vdd 0 1.2", "vss vss 0 0", "va a 0 pwl(0 1.2 0.1n 1.2 0.261n 0)",
        "vhigh high 0 1.2", "vlow low 0 0",
        "* B high, C low",
        "xinner1 n1 low a vdd vss sg13g2_nand2_1", "xside1 m1 low a high vdd vss sg13g2_o21ai_1",
        "xout1 x1 n1 m1 vdd vss sg13g2_nand2_1", "c1 x1 0 0.0648p",
        "* B low, C high",
        "xinner2 n2 high a vdd vss sg13g2_nand2_1", "xside2 m2 high a low vdd vss sg13g2_o21ai_1",
        "xout2 x2 n2 m2 vdd vss sg13g2_nand2_1", "c2 x2 0 0.0648p",
        ".control", "tran 1p 3.353n 0 1p",
        "meas tran b_high trig v(a) val=0.6 fall=1 targ v(x1) val=0.6 fall=1",
        "meas tran c_high trig v(a) val=0.6 fall=1 targ v(x2) val=0.6 fall=1",
        'echo "b_high_ns = $&b_high"', 'echo "c_high_ns = $&c_high"', ".endc", ".end", ""])
    found = spice.figures(spice.run(deck, tmp_path))
    by_hand = {"B=1 C=0": found["b_high_ns"] * 1e9, "B=0 C=1": found["c_high_ns"] * 1e9}
    _, reported, _, side = page_row(MAJ3, "delay, A fall to X fall", 0.0648)
    _, other_edge, _, _ = page_row(MAJ3, "delay, A rise to X rise", 0.0648)
    # within 1%, and the rising edge's delay further than twice that, so that a swapped edge fails too
    assert side == max(by_hand, key=by_hand.get)
    assert reported == pytest.approx(by_hand[side], rel=0.01)
    assert abs(other_edge - reported) > 0.02 * reported


# nearest kit cells

def test_voters_share_the_arcs_that_both_cells_switch(kit_cells):
    shared = vc.shared_arcs(circuits.load(MAJ3), kit_cells["sg13g2_a21o_1"], vc.NEAREST_PINS)
    assert sorted({(arc.related, vc.side_label(arc.side)) for arc in shared}) == [
        ("A", "B=1 C=0"), ("B", "A=1 C=0"), ("C", "A=0 B=1"), ("C", "A=1 B=0")]
    assert len(shared) == 8
    inverting = vc.shared_arcs(circuits.load(NMAJ3), kit_cells["sg13g2_a21oi_1"], vc.NEAREST_PINS)
    assert [arc.name for arc in inverting if arc.related == "A"] == ["A_rise_Y_fall_B1_C0", "A_fall_Y_rise_B1_C0"]
    # the kit cell of the other sense shares no arc, since its output moves the other way
    with pytest.raises(kc.CompareError, match="shares no arc from A, B, C"):
        vc.shared_arcs(circuits.load(MAJ3), kit_cells["sg13g2_a21oi_1"], vc.NEAREST_PINS)


@pytest.mark.parametrize("pins, function, message", [
    ({"A": "A1", "B": "A2"}, None, "do not pair the inputs"),
    ({"A": "A1", "B": "A1", "C": "B1"}, None, "do not pair the inputs"),
    ({"A": "A1", "B": "A2", "C": "D"}, None, "do not pair the inputs"),
    (vc.NEAREST_PINS, vc.KitCell(("A1", "A2", "B1"), "X", "(A1&A2)"), "shares no arc from C with"),
])
def test_a_garbled_pairing_fails(kit_cells, pins, function, message):
    with pytest.raises(kc.CompareError, match=message):
        vc.shared_arcs(circuits.load(MAJ3), function or kit_cells["sg13g2_a21o_1"], pins)


def test_nearest_bench_charges_each_input_where_both_outputs_switch(kit_cells):
    circuit = circuits.load(MAJ3)
    runs = vc.nearest_plan(circuit, vc.shared_arcs(circuit, kit_cells["sg13g2_a21o_1"], vc.NEAREST_PINS))
    assert [sum(run.kind == kind for run in runs) for kind in ("arc", "leakage", "charge")] == [24, 8, 6]
    charges = {run.name: run.before for run in runs if run.kind == "charge"}
    assert charges["charge_A_rise"] == {"B": True, "C": False, "A": False}
    assert charges["charge_B_fall"] == {"A": True, "C": False, "B": True}
    assert charges["charge_C_rise"] == {"A": False, "B": True, "C": False}


def test_the_kit_cell_sits_on_the_voters_pins(tmp_path, kit_cells):
    netlist = tmp_path / "a21o.spice"
    netlist.write_text(".subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS\n.ends\n")
    text = vc.wrapper("sg13g2_a21o_1", circuits.load(MAJ3), kit_cells["sg13g2_a21o_1"], vc.NEAREST_PINS, netlist)
    assert text.splitlines()[1:] == [".subckt hitmr_maj3_1_nearest X A B C VDD VSS",
                                     "xnearest X A B C VDD VSS sg13g2_a21o_1", ".ends hitmr_maj3_1_nearest"]
    swapped = {"A": "B1", "B": "A2", "C": "A1"}
    text = vc.wrapper("sg13g2_a21o_1", circuits.load(MAJ3), kit_cells["sg13g2_a21o_1"], swapped, netlist)
    assert "xnearest X C B A VDD VSS sg13g2_a21o_1" in text.splitlines()
    netlist.write_text(".subckt sg13g2_a21o_1 X A1 A2 VDD VSS\n.ends\n")
    with pytest.raises(kc.CompareError, match="sg13g2_a21o_1 has ports"):
        vc.wrapper("sg13g2_a21o_1", circuits.load(MAJ3), kit_cells["sg13g2_a21o_1"], vc.NEAREST_PINS, netlist)


def shared_figures(cell, shared, area, slower):
    """Made-up figures of the shared arcs: 0.2 ns, and 0.3 ns from the side state in which slower is high."""
    figures = vc.VoterFigures(cell, area)
    for arc in shared:
        for load in kc.LOADS:
            delay = 0.3 if dict(arc.side).get(slower) else 0.2
            figures.arcs.setdefault((arc.timing, load), {})[arc.side] = (delay, delay / 2, 4.0)
    figures.leakage = {vc.label("ABC", state): 100.0 for state in vc.states("ABC")}
    figures.capacitance = {(pin, edge): 3.0 for pin in "ABC" for edge in kc.EDGES}
    return figures


def nearest(kit_cells, voter_slower="A", kit_slower="B"):
    circuit = circuits.load(MAJ3)
    shared = vc.shared_arcs(circuit, kit_cells["sg13g2_a21o_1"], vc.NEAREST_PINS)
    # LEF arithmetic: hitmr_maj3_1 is 4.32 by 7.56 um, sg13g2_a21o_1 3.36 by 3.78 um in the kit's LEF
    voter_area = kc.area("MACRO hitmr_maj3_1\n  SIZE 4.32 BY 7.56 ;\nEND hitmr_maj3_1\n", MAJ3, "the test")
    kit_area = kc.area(kc.kit_file("lef", "sg13g2_stdcell.lef").read_text(), "sg13g2_a21o_1", "the kit's LEF")
    return vc.Nearest(circuit, "sg13g2_a21o_1", kit_cells["sg13g2_a21o_1"], dict(vc.NEAREST_PINS), shared,
                      shared_figures(MAJ3, shared, voter_area, voter_slower),
                      shared_figures(vc.nearest_name(MAJ3), shared, kit_area, kit_slower))


def test_nearest_rows_take_the_area_ratio_and_the_slower_side(kit_cells):
    found = nearest(kit_cells)
    rows = vc.cost_rows(found.voter, found.nearest, found.circuit.inputs)
    assert 4.32 * 7.56 / (3.36 * 3.78) == pytest.approx(2.5714, abs=1e-4)
    assert rows[0] == ["area", "", "um2", "32.6592", "12.7008", "2.57", "", ""]
    # C has two compared side states, and each cell's slower one is named, in both orders
    assert ["delay, C rise to X rise", "0.0234", "ns", "0.3000", "0.3000", "1.00", "A=1 B=0", "A=0 B=1"] in rows
    swapped = nearest(kit_cells, voter_slower="B", kit_slower="A")
    rows = vc.cost_rows(swapped.voter, swapped.nearest, swapped.circuit.inputs)
    assert ["delay, C rise to X rise", "0.0234", "ns", "0.3000", "0.3000", "1.00", "A=0 B=1", "A=1 B=0"] in rows
    assert ["delay, A rise to X rise", "0.0234", "ns", "0.3000", "0.2000", "1.50", "B=1 C=0", "B=1 C=0"] in rows
    assert len(rows) == 1 + 2 * 6 * 3 + 9 + 10 + 3


def test_nearest_rows_need_both_cells_at_every_compared_arc(kit_cells):
    found = nearest(kit_cells)
    del found.nearest.arcs[arcs.Arc("C", "X", "fall", "fall"), kc.LOADS[2]]
    with pytest.raises(KeyError):
        vc.cost_rows(found.voter, found.nearest, found.circuit.inputs)


def test_nearest_section_says_what_is_compared(kit_cells):
    text = "\n".join(vc.nearest_section([nearest(kit_cells)], kc.CORNER))
    assert text.startswith("Voters beside their nearest kit cells\n-------------------------------------\n")
    assert "A majority gate and an AND-OR gate are different functions" in text
    assert "This part compares cost only" in text
    assert "   * - A\n     - A1\n     - B=1 C=0\n     - B=0 C=1\n" in text
    assert "   * - C\n     - B1\n     - A=0 B=1, A=1 B=0\n     - none\n" in text
    assert "hitmr_maj3_1 takes 32.66 um2, 2.57 times the 12.70 um2 of sg13g2_a21o_1." in text
    assert "Over every compared arc and load its delay is 0.67 to 1.50 times sg13g2_a21o_1's on a rising X" in text
