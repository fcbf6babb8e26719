from pathlib import Path

import pytest

from hitmr import circuits
from hitmr.characterise import arcs as ch
from hitmr.characterise import spice

ROOT = Path(__file__).resolve().parents[1]
CELL = "hitmr_nmaj3_1"
CORNER = "slow_1p08V_125C"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"

# C falls with A high and B low, the side state that the rise_power table of Y keeps here.
# Y rises through two PMOS in series, the slowest output of the library.
ARC = ch.Arc("C", "Y", "fall", "rise", (("A", True), ("B", False)))
POINTS = [(0, 3), (0, 6)]
TOLERANCE = 0.05

# the reference runs far past the point where Y has settled, and must end within this share of VDD
REFERENCE_STOP = 60.0
REFERENCE_SETTLED = 1e-5


def reference_deck(order, corner, slew, load):
    """The same point run for a fixed long time, with its energy integrated by ngspice."""
    ramp = slew / (ch.SLEW_HIGH - ch.SLEW_LOW)
    start = ch.EDGE_START
    return "\n".join([
        f"{CELL} C fall into Y rise, run until Y has settled",
        spice.header(corner),
        f".include {NETLIST}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vc c 0 pwl(0 {{vdd}} {start}n {{vdd}} {start + ramp:.6g}n 0)",
        "va a 0 {vdd}",
        "vb b 0 0",
        f"cl y 0 {load}p",
        f"xdut {' '.join(p.lower() for p in order)} {CELL}",
        f".tran 1p {REFERENCE_STOP}n 0 2p",
        f".meas tran edge_charge integ i(vdd) from=0 to={REFERENCE_STOP}n",
        f".meas tran rest_current avg i(vdd) from=0 to={start}n",
        f".meas tran end_level find v(y) at={REFERENCE_STOP}n",
        # restated alone, since ngspice prints from, to and at after the values above
        ".meas tran charge param='edge_charge'",
        ".meas tran rest param='rest_current'",
        ".meas tran level param='end_level'",
        ".end",
        "",
    ])


def reference_energy(folder, order, corner, slew, load):
    """Energy in pJ from VDD, less the leakage before the edge and the load's C VDD^2."""
    found = spice.figures(spice.run(reference_deck(order, corner, slew, load), folder))
    missing = [name for name in ("charge", "rest", "level") if name not in found]
    if missing:
        pytest.fail(f"no {', '.join(missing)} in {folder / 'run.out'}")
    vdd = corner["vdd"]
    assert vdd - found["level"] <= REFERENCE_SETTLED * vdd, f"the reference ends with Y at {found['level']} V"
    charge = found["charge"] - found["rest"] * REFERENCE_STOP * 1e-9
    return (-vdd * charge - load * 1e-12 * vdd ** 2) * 1e12


def test_rise_energy_is_integrated_until_the_output_settles(tmp_path):
    # CI runs the tests after make library, so a missing netlist is a failure, not a skip
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make library before the tests")
    circuit = circuits.load(CELL)
    corner = spice.corners()[CORNER]
    order = ch.ports(NETLIST, CELL)
    folder = tmp_path / "characteriser"
    spice.run(ch.arc_deck(CELL, NETLIST, order, corner, ARC, circuit.inputs, POINTS), folder)
    _, _, energy = ch.measure_arc(folder, ARC, corner["vdd"], POINTS)
    misses = []
    for i, j in POINTS:
        slew, load = ch.SLEWS[i], ch.LOADS[j]
        settled = reference_energy(tmp_path / f"reference_{i}_{j}", order, corner, slew, load)
        if energy[(i, j)] != pytest.approx(settled, rel=TOLERANCE):
            misses.append(f"{slew} ns, {load} pF: the characteriser gives {energy[(i, j)] * 1e3:.3f} fJ, "
                          f"the settled run {settled * 1e3:.3f} fJ")
    assert not misses, "; ".join(misses)
