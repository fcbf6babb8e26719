import math

import pytest

from hitmr.characterise import spice
from hitmr.studies import schmitt
from hitmr import circuits

TYPICAL = {"process": "tt", "vdd": 1.2, "temp": 25}


# VIH = (VDD + r VTN) / (1 + r) with r = sqrt(b1/b3) and VTN = 0.35 V:
#   b1 = b3,     r = 1:   (1.2 + 0.35) / 2     = 0.775
#   b1 = 4 b3,   r = 2:   (1.2 + 0.70) / 3     = 0.63333
#   b3 = 4 b1,   r = 0.5: (1.2 + 0.175) / 1.5  = 0.91667
@pytest.mark.parametrize("b1, b3, expected", [
    (1.0, 1.0, 0.775),
    (4.0, 1.0, 1.9 / 3),
    (1.0, 4.0, 1.375 / 1.5),
])
def test_vih_square_arithmetic(b1, b3, expected):
    assert schmitt.vih_square(1.2, 0.35, b1, b3) == pytest.approx(expected, abs=1e-12)


# VIL = r (VDD - |VTP|) / (1 + r) with r = sqrt(b4/b6) and |VTP| = 0.35 V:
#   b4 = b6,     r = 1:   0.85 / 2          = 0.425
#   b4 = 4 b6,   r = 2:   2 * 0.85 / 3      = 0.56667
#   b6 = 4 b4,   r = 0.5: 0.5 * 0.85 / 1.5  = 0.28333
@pytest.mark.parametrize("b4, b6, expected", [
    (1.0, 1.0, 0.425),
    (4.0, 1.0, 1.7 / 3),
    (1.0, 4.0, 0.425 / 1.5),
])
def test_vil_square_arithmetic(b4, b6, expected):
    assert schmitt.vil_square(1.2, 0.35, b4, b6) == pytest.approx(expected, abs=1e-12)


def test_exchanged_betas_give_different_thresholds():
    assert schmitt.vih_square(1.2, 0.35, 4.0, 1.0) < 0.775 < schmitt.vih_square(1.2, 0.35, 1.0, 4.0)
    assert schmitt.vil_square(1.2, 0.35, 1.0, 4.0) < 0.425 < schmitt.vil_square(1.2, 0.35, 4.0, 1.0)


@pytest.mark.parametrize("strong, weak", [(1.0, 1.0), (4.0, 1.0), (1.0, 4.0), (0.9, 1.1)])
def test_body_form_without_body_effect_is_the_square_law(strong, weak):
    assert schmitt.vih_body(1.2, 0.35, 0.0, 0.8, strong, weak) == pytest.approx(
        schmitt.vih_square(1.2, 0.35, strong, weak), abs=1e-9)
    assert schmitt.vil_body(1.2, 0.35, 0.0, 0.8, strong, weak) == pytest.approx(
        schmitt.vil_square(1.2, 0.35, strong, weak), abs=1e-9)


def test_body_effect_widens_the_hysteresis():
    # the threshold rise of M2 leaves M1 in its linear region with less current, so VIH rises
    vih = [schmitt.vih_body(1.2, 0.35, gamma, 0.8, 1.0, 1.0) for gamma in (0.0, 0.2, 0.4)]
    vil = [schmitt.vil_body(1.2, 0.35, gamma, 0.8, 1.0, 1.0) for gamma in (0.0, 0.2, 0.4)]
    assert vih[0] < vih[1] < vih[2]
    assert vil[0] > vil[1] > vil[2]


def test_body_form_meets_its_equation():
    vdd, vt0, gamma, two_phi = 1.2, 0.35, 0.3, 0.8
    vih = schmitt.vih_body(vdd, vt0, gamma, two_phi, 2.0, 1.0)
    # u + vt(u) = VIH, found by bisection on u
    low, high = 0.0, vih
    for _ in range(100):
        middle = (low + high) / 2
        if middle + schmitt.threshold(vt0, gamma, two_phi, middle) < vih:
            low = middle
        else:
            high = middle
    u = low
    rise = schmitt.threshold(vt0, gamma, two_phi, u) - vt0
    assert 2.0 * u * (u + 2 * rise) == pytest.approx((vdd - u - vt0 - rise) ** 2, rel=1e-9)


def test_body_fit_recovers_its_parameters():
    bias = [0.0, 0.15, 0.3, 0.45, 0.6]
    thresholds = [schmitt.threshold(0.4, 0.25, 0.8, vsb) for vsb in bias]
    gamma, two_phi, misfit = schmitt.fit_body(bias, thresholds)
    assert gamma == pytest.approx(0.25, abs=1e-3)
    assert two_phi == pytest.approx(0.8, abs=2e-3)
    assert misfit < 1e-5


def test_body_fit_needs_the_zero_bias_point():
    with pytest.raises(schmitt.SchmittError, match="zero source bias"):
        schmitt.fit_body([0.1, 0.2, 0.3], [0.41, 0.42, 0.43])


STEPS = [0.0, 1.0, 2.0, 3.0, 4.0]
RAMP = [0.0, 0.1, 0.2, 0.3, 0.4]


def test_crossing_inside_the_last_step_is_found():
    assert schmitt.crossing(STEPS, RAMP, 0.35, "rise") == pytest.approx(3.5)
    assert schmitt.crossing(STEPS, RAMP[::-1], 0.05, "fall") == pytest.approx(3.5)


def test_curve_one_step_short_of_the_level_raises():
    with pytest.raises(schmitt.SchmittError, match="never crosses"):
        schmitt.crossing(STEPS, RAMP, 0.5, "rise")
    with pytest.raises(schmitt.SchmittError, match="never crosses"):
        schmitt.crossing(STEPS, RAMP[::-1], -0.1, "fall")


# the input up and down, the output switching at 0.625 going up and 0.375 going down
LOOP_IN = [0.0, 0.25, 0.5, 0.75, 1.0, 0.75, 0.5, 0.25, 0.0]
BUFFER = [0.0, 0.0, 0.0, 1.0, 1.0, 1.0, 1.0, 0.0, 0.0]
INVERTER = [1.0 - v for v in BUFFER]


def test_crossing_picks_the_edge_asked_for():
    assert schmitt.crossing(LOOP_IN, BUFFER, 0.5, "rise") == pytest.approx(0.625)
    assert schmitt.crossing(LOOP_IN, BUFFER, 0.5, "fall") == pytest.approx(0.375)
    assert schmitt.crossing(LOOP_IN, INVERTER, 0.5, "fall") == pytest.approx(0.625)
    assert schmitt.crossing(LOOP_IN, INVERTER, 0.5, "rise") == pytest.approx(0.375)


@pytest.mark.parametrize("inputs, outputs, message", [
    ([], [], "empty"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "2 output samples"),
    ([0.0, math.nan, 2.0], [0.0, 1.0, 2.0], "finite"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 2.0], "finite"),
])
def test_garbled_sweep_raises(inputs, outputs, message):
    with pytest.raises(schmitt.SchmittError, match=message):
        schmitt.crossing(inputs, outputs, 0.5, "rise")


def test_unknown_edge_raises():
    with pytest.raises(ValueError, match="edge"):
        schmitt.crossing(STEPS, RAMP, 0.2, "up")


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(schmitt.SchmittError, match="no extracted netlist"):
        schmitt.sweep(TYPICAL, tmp_path / "hitmr_stbuf_1.spice", tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_netlist_with_other_ports_raises(tmp_path):
    netlist = tmp_path / "hitmr_stbuf_1.spice"
    netlist.write_text(".subckt hitmr_stbuf_1 A X VDD VSS\n.ends\n")
    with pytest.raises(schmitt.SchmittError, match="has ports A X VDD VSS"):
        schmitt.sweep(TYPICAL, netlist, tmp_path / "run")


def test_unparsable_data_raises(tmp_path):
    data = tmp_path / "ramp"
    data.write_text(" time v(a) v(x)\n 0 0 0\n 1e-9 0.1 garbage\n")
    with pytest.raises(schmitt.SchmittError, match="line 3"):
        schmitt.read_table(data)
    with pytest.raises(schmitt.SchmittError, match="no data file"):
        schmitt.read_table(tmp_path / "none")


def test_single_devices_at_typical(tmp_path):
    # smoke test of one ngspice run, about a second
    circuit = circuits.load("hitmr_stbuf_1")
    devices = schmitt.measure_devices(spice.corners()["typ_1p20V_25C"], circuit, tmp_path)
    assert 0.3 < devices.vtn < 0.5 and 0.3 < devices.vtp < 0.5
    assert 0 < devices.gamma_n < 1 and 0 < devices.gamma_p < 1
    assert devices.beta["M1"] / devices.beta["M3"] == pytest.approx(0.50 / 0.55, rel=0.05)
    assert devices.beta["M4"] / devices.beta["M6"] == pytest.approx(0.70 / 0.90, rel=0.05)
