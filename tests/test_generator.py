from pathlib import Path

import klayout.db as db
import pytest

from circuits_list import CIRCUITS
from hitmr import cli
from hitmr import circuits
from hitmr.layout import assemble, place, route, search, sites, tech, tracks

CASES = Path(__file__).parent / "cases" / "circuits"

# width in sites and solver counts of each test circuit, from the run named on the Generator page;
# a listed miss (signoff/pending, generator:NAME) is not run again, since each takes minutes to reach
# its limits
COUNTS = ("placements", "routings", "rerouted", "z3_checks", "place_branches", "route_rlimit")
RECORDED = {
    "case_aoi21_kit": {"sites": 9, "placements": 2, "routings": 4, "rerouted": 2, "z3_checks": 11, "place_branches": 95308, "route_rlimit": 81720924, "undecided": 0, "unknown": 6},
    "case_dff_copy_kit": {"sites": 18, "placements": 2, "routings": 3, "rerouted": 1, "z3_checks": 12, "place_branches": 572237, "route_rlimit": 56539898, "undecided": 0, "unknown": 6},
    "case_dff_copy_min": {"sites": 17, "placements": 2, "routings": 3, "rerouted": 1, "z3_checks": 9, "place_branches": 344739, "route_rlimit": 28666233, "undecided": 0, "unknown": 4},
    "case_inv2_kit": {"sites": 6, "placements": 1, "routings": 2, "rerouted": 1, "z3_checks": 6, "place_branches": 2007, "route_rlimit": 14148598, "undecided": 0, "unknown": 2},
    "case_inv2_min": {"sites": 4, "placements": 3, "routings": 6, "rerouted": 3, "z3_checks": 12, "place_branches": 1748, "route_rlimit": 11028616, "undecided": 0, "unknown": 2},
    "case_maj3_min": {"sites": 7, "placements": 1, "routings": 2, "rerouted": 1, "z3_checks": 6, "place_branches": 25808, "route_rlimit": 11921832, "undecided": 0, "unknown": 2},
    "case_mux2_min": {"sites": 7, "placements": 2, "routings": 4, "rerouted": 2, "z3_checks": 11, "place_branches": 68960, "route_rlimit": 47394467, "undecided": 0, "unknown": 5},
    "case_nand2_kit": {"sites": 6, "placements": 1, "routings": 2, "rerouted": 1, "z3_checks": 6, "place_branches": 2486, "route_rlimit": 10972416, "undecided": 0, "unknown": 2},
    "case_nand2_min": {"sites": 6, "placements": 5, "routings": 10, "rerouted": 5, "z3_checks": 13, "place_branches": 4129, "route_rlimit": 6328205, "undecided": 0, "unknown": 0},
    "case_nand3_kit": {"sites": 7, "placements": 1, "routings": 2, "rerouted": 1, "z3_checks": 6, "place_branches": 13884, "route_rlimit": 11482590, "undecided": 0, "unknown": 2},
    "case_nand3_min": {"sites": 7, "placements": 5, "routings": 10, "rerouted": 5, "z3_checks": 12, "place_branches": 22951, "route_rlimit": 15369532, "undecided": 0, "unknown": 2},
    "case_nmaj3_kit": {"sites": 11, "placements": 4, "routings": 6, "rerouted": 2, "z3_checks": 10, "place_branches": 1874553, "route_rlimit": 56734264, "undecided": 0, "unknown": 5},
    "case_nmaj3_min": {"sites": 7, "placements": 1, "routings": 2, "rerouted": 1, "z3_checks": 6, "place_branches": 20185, "route_rlimit": 11476996, "undecided": 0, "unknown": 2},
    "case_stbuf_kit": {"sites": 7, "placements": 14, "routings": 15, "rerouted": 1, "z3_checks": 8, "place_branches": 203266, "route_rlimit": 22998625, "undecided": 0, "unknown": 2},
    "case_stbuf_min": {"sites": 7, "placements": 3, "routings": 4, "rerouted": 1, "z3_checks": 7, "place_branches": 41413, "route_rlimit": 22889629, "undecided": 0, "unknown": 2},
}
MISSES = {
    "case_dff_core_kit": "no placement could be routed up to 29 columns (21 sites) after 40 placements (at most 40), 55 routings, 1 undecided and 45 unknown calls; failed steps: placement 1, routing 31, tracks 9",
    "case_dff_core_min": "no placement could be routed up to 29 columns (21 sites) after 37 placements (at most 40), 65 routings, 1 undecided and 59 unknown calls; failed steps: routing 34, tracks 3",
    "case_latch_reset_kit": "routes at 10 sites after 9 placements and 213 s of CPU, above the plan's 60 s a block",
    "case_latch_reset_min": "no placement could be routed up to 19 columns (14 sites) after 40 placements (at most 40), 69 routings, 0 undecided and 47 unknown calls; failed steps: routing 40",
    "case_maj3_kit": "routes at 11 sites after 7 placements and 151 s of CPU, above the plan's 60 s a block",
    "case_mux2_kit": "no placement could be routed up to 23 columns (17 sites) after 40 placements (at most 40), 69 routings, 0 undecided and 43 unknown calls; failed steps: routing 40",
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
    with pytest.raises(search.GenerationError, match="no placement could be routed"):
        search.layout(load("case_nand2_min"), widenings=1)
    with pytest.raises(search.GenerationError):
        assemble.generate("case_nand2_min", tmp_path, CASES)
    assert not any(Path(tmp_path).rglob("*.gds"))


def test_unknown_everywhere_names_cell_and_counts(tmp_path, monkeypatch):
    real_route = route.route
    monkeypatch.setattr(route, "route", lambda frame, **options: real_route(frame, rlimit=1000))
    monkeypatch.setattr(search, "MAX_WIDENING", 1)
    with pytest.raises(search.GenerationError, match=r"case_nmaj3_min: no placement .* [1-9]\d* unknown calls"):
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
    for key in COUNTS:
        assert stats[key] == expected[key], key
    assert len(stats["undecided"]) == expected["undecided"] and len(stats["unknown"]) == expected["unknown"]
    assert stats["route_rlimit"] <= route.RLIMIT * stats["z3_checks"]
    counts = sites.count_gds(tmp_path / "gds" / f"{name}.gds")
    assert all(min(count.values()) >= search.HELD_SITES for count in counts.values()), counts


INVERTERS = """
cell = "case_inverters"
kit = "ihp-sg13g2"
inputs = ["A"]
outputs = ["Y0", "Y1"]
function = { Y0 = "!A", Y1 = "!A" }
nets = []
[sizes]
n = 0.30
p = 0.30
[[device]]
name = "MN0"
type = "sg13_lv_nmos"
gate = "A"
drain = "Y0"
source = "VSS"
width = "n"
[[device]]
name = "MP0"
type = "sg13_lv_pmos"
gate = "A"
drain = "Y0"
source = "VDD"
width = "p"
[[device]]
name = "MN1"
type = "sg13_lv_nmos"
gate = "A"
drain = "Y1"
source = "VSS"
width = "n"
[[device]]
name = "MP1"
type = "sg13_lv_pmos"
gate = "A"
drain = "Y1"
source = "VDD"
width = "p"
"""


def chain(stages):
    """Inverters in series from A to Y, a block that fits one half and spreads over both."""
    nets = ["A"] + [f"y{index}" for index in range(1, stages)] + ["Y"]
    lines = ['cell = "case_chain"', 'kit = "ihp-sg13g2"', 'inputs = ["A"]', 'outputs = ["Y"]',
             'function = { Y = "%sA" }' % ("!" if stages % 2 else ""), f"nets = {nets[1:-1]!r}".replace("'", '"'),
             "[sizes]", "n = 0.30", "p = 0.30"]
    for index in range(stages):
        for kind, supply in (("n", "VSS"), ("p", "VDD")):
            lines += ["[[device]]", f'name = "M{kind.upper()}{index}"', f'type = "sg13_lv_{kind}mos"',
                      f'gate = "{nets[index]}"', f'drain = "{nets[index + 1]}"', f'source = "{supply}"', f'width = "{kind}"']
    return circuits.parse("\n".join(lines) + "\n")


def test_crossing_rides_on_a_gate_column():
    circuit = place.fold(circuits.parse(INVERTERS))
    found = place.placements(circuit, 3, count=1, port_halves={"Y0": 0, "Y1": 1})
    assert len(found) == 1
    placement = found[0]
    assert placement.columns == 3 and placement.crossings == {"A": 0}
    assert placement.lines(0, 0) == [("A", "through")] and placement.lines(1, 0) == [("A", "through")]


def forced(circuit, columns, where, port_halves):
    """The placement of a block with every device fixed to a (half, slot)."""
    found = place.placements(circuit, columns, count=1, fixed=where, port_halves=port_halves)
    assert len(found) == 1 and found[0].stats["status"] == "OPTIMAL"
    return found[0]


# the arrangement that make cases signs: both PMOS take slot 0, so Y1 can cross only at slot 1,
# where MN1 (gate A) stays under the jumper
_, JUMPER_OVER_NMOS, JUMPER_HALVES = cli.ARRANGED_CASES["case_jumper_over_nmos"]


def test_jumper_leaves_the_nmos_rows_free():
    circuit = place.fold(load("case_inv2_min"))
    placement = forced(circuit, 5, JUMPER_OVER_NMOS, JUMPER_HALVES)
    assert placement.crossings == {"Y1": 1}
    assert placement.lines(0, 1) == [("A", "gate"), ("Y1", "jumper")]
    assert placement.at(0, 1, "nmos").unit.device == "MN1"
    assert all(placement.at(h, 1, "pmos") is None for h in (0, 1))


def test_fixed_slot_outside_the_block_has_no_placement():
    circuit = place.fold(load("case_inv2_min"))
    assert place.placements(circuit, 3, fixed=JUMPER_OVER_NMOS) == []


def test_jumper_over_an_nmos_is_drawn_above_its_gate_contact():
    circuit = place.fold(load("case_inv2_min"))
    placement = forced(circuit, 5, JUMPER_OVER_NMOS, JUMPER_HALVES)
    frame, routing, drawing = search.attempt(circuit, placement, search.new_stats())
    pads = {net: track for (h, column, track), net, _ in routing.pads if h == 0 and column == 3}
    assert set(pads) == {"A", "Y1"} and pads["Y1"] >= pads["A"] + 2
    poly = drawing.region("GatPoly")
    x = tech.x_of(3)
    lines = (poly & db.Region(db.Box(x - 1, 0, x + 1, tech.ROW))).merged()
    assert lines.count() == 2


def test_jumper_clearance_from_the_rules():
    # half a gate, GatPoly to Activ, Activ around Cont and half a contact
    assert tech.JUMPER_CLEARANCE == 65 + 70 + 70 + 80 == 285
    assert tech.STEP >= tech.JUMPER_CLEARANCE


def test_site_runs_stay_inside_the_keepout():
    assert [direction for direction, _ in tracks.site_runs(tech.pin_tracks()[0])] == [1]
    assert [direction for direction, _ in tracks.site_runs(tech.pin_tracks()[-1])] == [-1]
    for track in tech.pin_tracks():
        for direction, run in tracks.site_runs(track):
            # the landing's own track and the two beyond it in the run's direction
            assert {track, track + direction} <= set(run) and len(run) <= 4


def test_block_spreads_over_both_halves():
    folded, frame, routing, drawing, stats = search.layout(chain(3))
    halves = {p.half for p in frame.placement.placed}
    assert halves == {0, 1}
    assert stats["columns"] == 5 < 2 * 3 + 1


def test_no_good_takes_finger_orders_as_one():
    circuit = place.fold(load("case_inv2_kit"))
    found = place.placements(circuit, 7, count=5)
    assert len(found) > 1
    assert len({p.signature for p in found}) == len(found)
    for placement in found:
        # the same layout with the two fingers of MP1 exchanged, each turned to keep its junctions
        first, second = [p for p in placement.placed if p.unit.device == "MP1"]
        exchanged = [place.Placed(second.unit, first.half, first.slot, not first.flipped),
                     place.Placed(first.unit, second.half, second.slot, not second.flipped)]
        assert [p.terminals for p in exchanged] == [first.terminals, second.terminals]
        rest = [p for p in placement.placed if p.unit.device != "MP1"]
        assert place.Placement(circuit.name, 7, rest + exchanged, {}).signature == placement.signature


def test_undecided_width_is_recorded_and_widened(monkeypatch):
    real = place.each_placement
    first = search.first_columns(place.fold(load("case_inv2_min")))

    def placements(circuit, columns, **options):
        if columns == first:
            options["limit"] = 0.0
        return real(circuit, columns, **options)

    monkeypatch.setattr(place, "each_placement", placements)
    *_, stats = search.layout(load("case_inv2_min"))
    assert [call["columns"] for call in stats["undecided"]] == [first]
    assert stats["undecided"][0]["status"] == "UNKNOWN"
    assert stats["columns"] == first + 2


def test_unknown_routing_fails_only_its_placement(monkeypatch):
    real = route.route
    calls = []

    def first_unknown(frame, **options):
        # every routing of the first placement, with one site held and then two, ends unknown
        calls.append(frame.placement.signature)
        if frame.placement.signature == calls[0]:
            options["rlimit"] = 1000
        return real(frame, **options)

    monkeypatch.setattr(route, "route", first_unknown)
    *_, stats = search.layout(load("case_nmaj3_min"))
    assert [(call["step"], call["held"], call["rlimit"]) for call in stats["unknown"][:2]] == [
        ("routing", 1, 1000), ("routing", 2, 1000)]
    assert stats["attempts"][0][2] == "failed" and stats["attempts"][-1][2] == "routed"


def test_far_row_supplies_leave_the_tracks_open():
    folded, frame, routing, drawing, stats = search.layout(circuits.load("hitmr_stbuf_1"))
    placement = frame.placement
    for device, supply in (("M3", "VDD"), ("M6", "VSS")):
        p = next(p for p in placement.placed if p.unit.device == device)
        column = 2 * p.slot + (0 if p.terminals[0] == supply else 2)
        stripe = next(s for s in frame.stripes if s.column == column and s.half == p.half and s.net == supply)
        metal = drawing.region("Metal1", supply)
        x = tech.x_of(column)
        held = [t for t in range(tech.TRACKS) if tracks.wire_gap(t, stripe.low, stripe.high) < tech.rule("M1.b")]
        rail_side = tech.pin_tracks()[-1] if supply == "VDD" else tech.pin_tracks()[0]
        between = range(max(held) + 1, rail_side) if supply == "VDD" else range(rail_side + 1, min(held))
        assert len(between) >= 3, device
        for track in between:
            y = tech.track_y(track) if p.half == 0 else tech.HEIGHT - tech.track_y(track)
            band = db.Box(x - 1, y - tech.rule("M1.a") // 2, x + 1, y + tech.rule("M1.a") // 2)
            assert (metal & db.Region(band)).is_empty(), (device, track)


def mirrored(placement):
    return place.Placement(placement.cell, placement.columns,
                           [place.Placed(p.unit, 1 - p.half, p.slot, p.flipped) for p in placement.placed],
                           dict(placement.crossings))


def test_tied_pin_is_drawn_in_the_freer_half():
    circuit = place.fold(load("case_nand3_kit"))
    placement = place.placements(circuit, tech.columns_for(7), count=1)[0]
    chosen = []
    for arrangement in (placement, mirrored(placement)):
        frame = tracks.build_frame(circuit, arrangement)
        for net in frame.ports:
            counts = [len(tracks.terminal_columns(frame, net, h)) for h in (0, 1)]
            crowding = [tracks.crowded_nodes(frame, net, h) for h in (0, 1)]
            if counts[0] != counts[1]:
                assert frame.pin_half[net] == counts.index(max(counts)), net
            elif crowding[0] != crowding[1]:
                assert frame.pin_half[net] == crowding.index(min(crowding)), net
                chosen.append((net, frame.pin_half[net]))
    # the mirrored placement puts each tied pin in the other half
    assert len(chosen) >= 2 and {half for _, half in chosen} == {0, 1}


def test_block_that_cannot_route_stops_at_the_cap(monkeypatch):
    monkeypatch.setattr(search, "attempt", lambda folded, placement, stats: search.failed(stats, "routing"))
    monkeypatch.setattr(search, "MAX_WIDENING", 20)
    with pytest.raises(search.GenerationError) as caught:
        search.layout(load("case_nand3_min"))
    message = str(caught.value)
    # four placements at the first width that places, then five a width up to the cap
    assert message.startswith("case_nand3_min: no placement could be routed up to 23 columns")
    assert "after 40 placements (at most 40)" in message and "failed steps: routing 40" in message


def test_first_width_takes_twenty_placements_and_wider_ones_five(monkeypatch):
    seen = []

    def attempt(folded, placement, stats):
        seen.append(placement.columns)
        return search.failed(stats, "routing")

    monkeypatch.setattr(search, "attempt", attempt)
    with pytest.raises(search.GenerationError):
        search.layout(load("case_nand3_kit"))
    widths = sorted(set(seen))
    assert [seen.count(columns) for columns in widths] == [20, 5, 5, 5, 5]
    assert all(b - a == 2 for a, b in zip(widths, widths[1:]))


def test_placements_are_solved_as_they_are_asked_for():
    calls = []
    series = place.each_placement(place.fold(load("case_nand3_min")), tech.columns_for(7), calls=calls)
    next(series)
    next(series)
    assert len(calls) == 2


def inverter_status(tracks, pmos_flipped):
    """CP-SAT status of one inverter in slot 0 of the lower half, its PMOS turned or not, with no
    line through the rail that could take the contact of A to the upper half."""
    circuit = place.fold(chain(1))
    model = place.Model(circuit, 3, tracks, None)
    for u, unit in enumerate(model.units):
        model.model.Add(model.x[(u, 0, 0)] == 1)
        model.model.Add(model.flip[u] == (pmos_flipped and unit.kind == "pmos"))
    for crossing in model.cross.values():
        model.model.Add(crossing == 0)
    _, status = model.solve(place.PLACE_LIMIT)
    return status


def test_gate_column_leaves_a_track_for_its_contact():
    # with the PMOS turned, Y joins both ends of the gate column and passes over it, so the column
    # needs a track for Y and one for the contact of A
    from ortools.sat.python import cp_model
    assert inverter_status(1, pmos_flipped=False) == cp_model.OPTIMAL
    assert inverter_status(1, pmos_flipped=True) == cp_model.INFEASIBLE
    assert inverter_status(2, pmos_flipped=True) == cp_model.OPTIMAL


def test_gate_contact_tracks_beside_kit_sized_devices():
    # a 0.74 um NMOS and a 1.12 um PMOS on one gate leave two tracks for its contact, against the
    # five that a contacted diffusion column between such rows leaves free
    nmos = place.Unit("MN1", 0, "nmos", "A", "VSS", "Y", 740)
    pmos = place.Unit("MP1", 0, "pmos", "A", "VDD", "Y", 1120)
    placement = place.Placement("pair", 3, [place.Placed(nmos, 0, 0, False), place.Placed(pmos, 0, 0, False)], {})
    assert tracks.pad_tracks(placement, 0, 0) == [3, 4]
    assert place.default_tracks(load("case_aoi21_kit")) == 5
