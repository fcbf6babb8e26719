from pathlib import Path

import pytest

from hitmr import characterise, kitcompare as kc, liberty, spice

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
    with pytest.raises(characterise.MeasureError, match="saved from 1 ns, not from 1.0011 ns"):
        kc.recovery_figures(late, *args, 1.0011, -1e-9)
    with pytest.raises(characterise.MeasureError, match="saved from 0 ns"):
        kc.recovery_figures(TIMES, *args, 1.0, -1e-9)
    with pytest.raises(characterise.MeasureError, match="short of its fall"):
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
    with pytest.raises(characterise.MeasureError, match="short of its rise"):
        kc.edge_figures(TIMES, RAMP, falling(LATE), SUPPLY, 1.2, 0.01, "rise")
    with pytest.raises(characterise.MeasureError, match="no rise crossing"):
        kc.edge_figures(TIMES, falling(RAMP), LATE, SUPPLY, 1.2, 0.01, "rise")
    with pytest.raises(characterise.MeasureError, match="no fall crossing"):
        kc.edge_figures(TIMES, falling(RAMP), [0.0] * len(TIMES), SUPPLY, 1.2, 0.01, "fall")


def test_input_capacitance_of_a_known_charge():
    # 1 uA for 1.1 ns is 1.1 fC, over 1.2 V
    current = [-1e-6 if 1.45e-9 < time < 2.55e-9 else 0.0 for time in TIMES]
    assert kc.input_capacitance(TIMES, current, 1.2, "rise") == pytest.approx(1.1 / 1.2)
    assert kc.input_capacitance(TIMES, [-amps for amps in current], 1.2, "fall") == pytest.approx(1.1 / 1.2)
    with pytest.raises(characterise.MeasureError, match="wrong sign for a fall"):
        kc.input_capacitance(TIMES, current, 1.2, "fall")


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
    with pytest.raises(characterise.MeasureError, match="no extracted netlist"):
        kc.simulate("case_buf_1", tmp_path / "case_buf_1.spice", corner, runs=tmp_path)


def test_wrong_kit_stops_the_command(tmp_path, monkeypatch, capsys):
    page = tmp_path / "page.rst"
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert kc.main(["--doc", str(page)]) == 1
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
