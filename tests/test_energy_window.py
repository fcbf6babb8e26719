from pathlib import Path

import pytest

from hitmr import circuits
from hitmr.characterise import arcs as ch
from hitmr.characterise import spice

ROOT = Path(__file__).resolve().parents[1]
CELL = "hitmr_nmaj3_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
TOLERANCE = 0.05

# C falls with A high and B low, the side state that the rise_power table of Y keeps here.
# Y rises through two PMOS in series, the slowest output of the library.
RISE = ch.Arc("C", "Y", "fall", "rise", (("A", True), ("B", False)))
RISE_CORNER = "slow_1p08V_125C"
RISE_POINTS = [(0, 3), (0, 6)]

# B rises with A low and C high, the side state that the fall_power table of Y keeps here
FALL = ch.Arc("B", "Y", "rise", "fall", (("A", False), ("C", True)))
FALL_CORNER = "typ_1p20V_25C"
FALL_POINTS = [(3, 0)]

# the reference runs far past the point where Y has settled, and must end within this share of VDD
REFERENCE_STOP = 60.0
REFERENCE_SETTLED = 1e-5


def reference_deck(order, corner, arc, slew, load):
    """The same point run for a fixed long time, with its energy integrated by ngspice."""
    ramp = slew / (ch.SLEW_HIGH - ch.SLEW_LOW)
    start = ch.EDGE_START
    low, high = ("0", "{vdd}") if arc.input_edge == "rise" else ("{vdd}", "0")
    related = arc.related.lower()
    lines = [f"{CELL} {arc.name}, run until {arc.output} has settled", spice.header(corner),
             f".include {NETLIST}", "vdd vdd 0 {vdd}", "vss vss 0 0",
             f"v{related} {related} 0 pwl(0 {low} {start}n {low} {start + ramp:.6g}n {high})"]
    lines += [f"v{name.lower()} {name.lower()} 0 {'{vdd}' if value else 0}" for name, value in arc.side]
    lines += [
        f"cl {arc.output.lower()} 0 {load}p",
        f"xdut {' '.join(p.lower() for p in order)} {CELL}",
        f".tran 1p {REFERENCE_STOP}n 0 2p",
        f".meas tran edge_charge integ i(vdd) from=0 to={REFERENCE_STOP}n",
        f".meas tran rest_current avg i(vdd) from=0 to={start}n",
        f".meas tran end_level find v({arc.output.lower()}) at={REFERENCE_STOP}n",
        # restated alone, since ngspice prints from, to and at after the values above
        ".meas tran charge param='edge_charge'",
        ".meas tran rest param='rest_current'",
        ".meas tran level param='end_level'",
        ".end",
        "",
    ]
    return "\n".join(lines)


def reference_energy(folder, order, corner, arc, slew, load):
    """Energy in pJ from VDD, less the leakage before the edge and, on a rise, the load's C VDD^2."""
    found = spice.figures(spice.run(reference_deck(order, corner, arc, slew, load), folder))
    missing = [name for name in ("charge", "rest", "level") if name not in found]
    if missing:
        pytest.fail(f"no {', '.join(missing)} in {folder / 'run.out'}")
    vdd = corner["vdd"]
    rail = vdd if arc.output_edge == "rise" else 0.0
    assert abs(found["level"] - rail) <= REFERENCE_SETTLED * vdd, f"the reference ends with {arc.output} at {found['level']} V"
    charge = found["charge"] - found["rest"] * REFERENCE_STOP * 1e-9
    load_energy = load * 1e-12 * vdd ** 2 if arc.output_edge == "rise" else 0.0
    return (-vdd * charge - load_energy) * 1e12


def compare(tmp_path, arc, corner_name, points):
    """Misses of the characteriser's energy against the long reference run, one line each."""
    # CI runs the tests after make library, so a missing netlist is a failure, not a skip
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make library before the tests")
    circuit = circuits.load(CELL)
    corner = spice.corners()[corner_name]
    order = ch.ports(NETLIST, CELL)
    folder = tmp_path / "characteriser"
    spice.run(ch.arc_deck(CELL, NETLIST, order, corner, arc, circuit.inputs, points), folder)
    _, _, energy = ch.measure_arc(folder, arc, corner["vdd"], points)
    misses = []
    for i, j in points:
        slew, load = ch.SLEWS[i], ch.LOADS[j]
        settled = reference_energy(tmp_path / f"reference_{i}_{j}", order, corner, arc, slew, load)
        if energy[(i, j)] != pytest.approx(settled, rel=TOLERANCE):
            misses.append(f"{slew} ns, {load} pF: the characteriser gives {energy[(i, j)] * 1e3:.3f} fJ, "
                          f"the long run {settled * 1e3:.3f} fJ")
    return misses


def test_rise_energy_is_integrated_until_the_output_settles(tmp_path):
    misses = compare(tmp_path, RISE, RISE_CORNER, RISE_POINTS)
    assert not misses, "; ".join(misses)


@pytest.mark.xfail(strict=True, reason="listed miss, signoff/pending characterise:fall_energy_tail: the inner "
                   "nodes of the PMOS network go on drawing charge from VDD after Y has settled")
def test_fall_energy_includes_the_inner_nodes(tmp_path):
    misses = compare(tmp_path, FALL, FALL_CORNER, FALL_POINTS)
    assert not misses, "; ".join(misses)
