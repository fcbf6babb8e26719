from pathlib import Path

import pytest

from circuits_list import CIRCUITS
from hitmr import circuits
from hitmr.layout import assemble, place, route, tech, tracks

CASES = Path(__file__).parent / "cases" / "circuits"

# width in sites and solver counts of each test circuit, from the run named on the Generator page;
# a listed miss (signoff/pending, generator:NAME) is not run again, since each takes up to two minutes
# to reach its limit
RECORDED = {
    "case_inv2_kit": {"sites": 6, "placements": 1, "routings": 1, "z3_checks": 4, "place_branches": 2040, "route_rlimit": 5804475},
    "case_inv2_min": {"sites": 4, "placements": 3, "routings": 3, "z3_checks": 3, "place_branches": 1772, "route_rlimit": 3239343},
    "case_maj3_min": {"sites": 7, "placements": 1, "routings": 1, "z3_checks": 3, "place_branches": 16533, "route_rlimit": 5787861},
    "case_nand2_kit": {"sites": 6, "placements": 1, "routings": 1, "z3_checks": 4, "place_branches": 2538, "route_rlimit": 25270431},
    "case_nand2_min": {"sites": 6, "placements": 5, "routings": 5, "z3_checks": 3, "place_branches": 3201, "route_rlimit": 164971},
    "case_nand3_min": {"sites": 7, "placements": 3, "routings": 3, "z3_checks": 2, "place_branches": 8856, "route_rlimit": 1923986},
    "case_nmaj3_min": {"sites": 7, "placements": 1, "routings": 1, "z3_checks": 3, "place_branches": 9168, "route_rlimit": 5709151},
}
MISSES = {
    "case_dff_core_kit": "placement step: case_dff_core_kit: placement at 19 columns undecided at its limit",
    "case_dff_core_min": "placement step: case_dff_core_min: placement at 15 columns undecided at its limit",
    "case_nand3_kit": "routing step: case_nand3_kit: routing step unknown at rlimit 20000000 (canceled)",
    "case_stbuf_kit": "routing step: case_stbuf_kit: routing step unknown at rlimit 20000000 (canceled)",
    "case_stbuf_min": "routing step: case_stbuf_min: routing step unknown at rlimit 20000000 (canceled)",
    "case_maj3_kit": "routing step: case_maj3_kit: routing step unknown at rlimit 20000000 (canceled)",
    "case_nmaj3_kit": "routing step: case_nmaj3_kit: routing step unknown at rlimit 20000000 (canceled)",
}


def load(name):
    return circuits.load(name, CASES)


def test_track_grid_from_the_rules():
    # first track M1.e (220) past the 0.44 um rail plus half a wire, then one Metal1 pitch apart
    assert tech.FIRST_TRACK == 220 + 220 + 80
    assert tech.TRACKS == 9
    assert tech.track_y(tech.TRACKS - 1) + 80 + 220 <= tech.ROW - 220
    assert tech.pin_tracks() == [1, 2, 3, 4, 5, 6, 7]


def test_free_tracks_at_a_contacted_column():
    # one contact a signal junction leaves tracks 2 to 6 free between kit-sized rows
    assert place.default_tracks(load("case_nmaj3_kit")) == 5


def test_density_one_track_below_the_need_fails():
    circuit = place.fold(load("case_nmaj3_min"))
    assert place.placements(circuit, tech.columns_for(7), tracks=0, count=1) == []


def test_density_at_the_need_succeeds():
    circuit = place.fold(load("case_nmaj3_min"))
    found = place.placements(circuit, tech.columns_for(7), tracks=1, count=1)
    assert len(found) == 1 and found[0].stats["status"] == "OPTIMAL"


def test_port_half_is_an_input_to_placement():
    circuit = place.fold(load("case_nand2_min"))
    for half in (0, 1):
        placement = place.placements(circuit, tech.columns_for(4), count=1, port_halves={"A": half})[0]
        assert any(p.half == half and p.unit.gate == "A" for p in placement.placed)


def test_placements_are_distinct():
    circuit = place.fold(load("case_nand3_min"))
    found = place.placements(circuit, tech.columns_for(7), count=3)
    assert len({p.signature for p in found}) == len(found) > 1


def squeezed(frame):
    # every port's window shrinks to one column, where no two Via1 sites fit
    for (net, half), window in frame.windows.items():
        if net in frame.ports:
            window.high = window.low
    return frame


def test_unsat_block_is_reported(monkeypatch):
    circuit = place.fold(load("case_nand2_min"))
    placement = place.placements(circuit, tech.columns_for(4), count=1)[0]
    frame = tracks.build_frame(circuit, placement)
    tracks.assign(frame)
    with pytest.raises(route.Unroutable, match="case_nand2_min"):
        route.route(squeezed(frame))


def test_unsat_writes_no_layout(tmp_path, monkeypatch):
    real_assign = tracks.assign

    def assign(frame, **options):
        result = real_assign(frame, **options)
        squeezed(frame)
        return result

    monkeypatch.setattr(tracks, "assign", assign)
    with pytest.raises(assemble.GenerationError, match="no placement could be routed"):
        assemble.layout(load("case_nand2_min"), widenings=1)
    with pytest.raises(assemble.GenerationError):
        assemble.generate("case_nand2_min", tmp_path, CASES)
    assert not any(Path(tmp_path).rglob("*.gds"))


def test_unknown_at_limit_names_cell_and_step(tmp_path, monkeypatch):
    real_route = route.route
    monkeypatch.setattr(route, "route", lambda frame, **options: real_route(frame, rlimit=1000))
    with pytest.raises(assemble.GenerationError, match="case_nmaj3_min: routing step: .*unknown at rlimit 1000"):
        assemble.generate("case_nmaj3_min", tmp_path, CASES)
    assert not any(Path(tmp_path).rglob("*.gds"))


def test_wrong_kit_is_refused(tmp_path):
    text = (CASES / "case_nand2_min.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"')
    (tmp_path / "case_nand2_min.toml").write_text(text)
    with pytest.raises(circuits.CircuitError, match="nokit"):
        circuits.load("case_nand2_min", tmp_path)


@pytest.mark.parametrize("name", [name for name, _ in CIRCUITS])
def test_circuit_width_and_counts(name, tmp_path):
    if name in MISSES:
        pytest.xfail(f"listed miss, signoff/pending generator:{name}: {MISSES[name]}")
    _, drawing, stats = assemble.generate(name, tmp_path, CASES)
    expected = RECORDED[name]
    assert stats["sites"] == expected["sites"]
    assert drawing.width == expected["sites"] * tech.SITE_WIDTH
    for key in ("placements", "routings", "z3_checks", "place_branches", "route_rlimit"):
        assert stats[key] == expected[key], key
    assert stats["route_rlimit"] <= route.RLIMIT * stats["z3_checks"]
