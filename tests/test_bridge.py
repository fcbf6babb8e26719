import klayout.db as db
import pytest

from hitmr.layout import bridge, draw, tech

BLOCK = 5 * tech.SITE_WIDTH
RAILS = (0, tech.ROW, tech.HEIGHT)


def site_y(half, track):
    """The y of a block's Metal1 track in the cell, the upper half mirrored."""
    y = tech.track_y(track)
    return y if half == 0 else tech.HEIGHT - y


def column(k):
    return tech.M2_OFFSET + k * tech.M2_PITCH


def rails(width):
    half = tech.RAIL_WIDTH // 2
    return [("Metal1", db.Box(0, y - half, width, y + half), "VDD" if y == tech.ROW else "VSS") for y in RAILS]


def pads(terminals):
    """A Metal1 pin pad of its net under every site, as the blocks draw them."""
    shapes = []
    for net, blocks in terminals.items():
        for sites in blocks:
            for x, y in sites:
                shapes.append(("Metal1", db.Box(x - draw.PIN_PAD_HALF_X, y - draw.PIN_PAD_HALF_Y,
                                                x + draw.PIN_PAD_HALF_X, y + draw.PIN_PAD_HALF_Y), net))
    return shapes


def metal2(net, k, bottom, top):
    x = column(k)
    return ("Metal2", db.Box(x - 100, bottom, x + 100, top), net)


def two_blocks():
    """Blocks a and b side by side, joined by clkn in the lower half and q in the upper."""
    width = 2 * BLOCK
    terminals = {
        "clkn": [[(column(2), site_y(0, 2)), (column(3), site_y(0, 2))], [(column(7), site_y(0, 4))]],
        "q": [[(column(4), site_y(1, 3))], [(column(6), site_y(1, 3)), (column(8), site_y(1, 2))]],
    }
    halves = {"clkn": 0, "q": 1}
    # a_inner crowds clkn's site on column 2 and b_side q's site on column 6
    blockages = rails(width) + pads(terminals) + [
        metal2("a_inner", 2, 1550, 2600),
        metal2("b_inner", 9, 4500, 6800),
        metal2("b_side", 6, 6300, 7000),
        ("Via1", db.Box(column(6) - 95, 6400, column(6) + 95, 6590), "b_side"),
        ("Activ", db.Box(300, 600, 1000, 1400), None),
    ]
    return width, terminals, halves, blockages


def keepout_faults(shapes):
    faults = []
    for layer, box, net in shapes:
        if layer in ("Via1", "Metal2", "Via2", "Metal3"):
            for rail in RAILS:
                if box.bottom < rail + tech.RAIL_KEEPOUT and box.top > rail - tech.RAIL_KEEPOUT:
                    faults.append(f"{layer} of {net} at {box} within {tech.RAIL_KEEPOUT} nm of the rail at {rail}")
    return faults


def net_property(net, index):
    return f"unnamed {index}" if net is None else str(net)


def klayout_faults(shapes):
    """Metal2 and Metal3 spaces and overlaps between nets, and Via2 spaces, found by KLayout."""
    faults = []
    for layer, space in (("Metal2", tech.rule("M2.b")), ("Metal3", tech.rule("M3.b"))):
        region = db.Region()
        by_net = {}
        for index, (name, box, net) in enumerate(shapes):
            if name == layer:
                key = net_property(net, index)
                region.insert(db.BoxWithProperties(box, {"net": key}))
                by_net.setdefault(key, db.Region()).insert(box)
        pairs = region.space_check(space, False, db.Metrics.Euclidian, None, None, None, True,
                                   db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
                                   db.Region.DifferentPropertiesConstraint)
        faults += [f"{layer} space {pair}" for pair in pairs.each()]
        names = sorted(by_net)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                if not (by_net[a] & by_net[b]).is_empty():
                    faults.append(f"{layer} of {a} overlaps {b}")
    vias = db.Region([box for name, box, _ in shapes if name == "Via2"])
    faults += [f"Via2 space {pair}" for pair in vias.space_check(tech.rule("V2.b")).each()]
    return faults


def joined_faults(result, terminals):
    """Each terminal has one Via1 at a listed site, under a drop that reaches its net's Metal3."""
    faults = []
    for net, blocks in terminals.items():
        vias = [(b.center().x, b.center().y) for layer, b, n in result.shapes if layer == "Via1" and n == net]
        wires = [b for layer, b, n in result.shapes if layer == "Metal3" and n == net]
        if len(wires) != 1:
            faults.append(f"{net} has {len(wires)} Metal3 wires")
            continue
        for sites in blocks:
            here = [v for v in vias if v in sites]
            if len(here) != 1:
                faults.append(f"{net} has {len(here)} Via1 among {sites}")
                continue
            x, y = here[0]
            drops = [b for layer, b, n in result.shapes if layer == "Metal2" and n == net and b.center().x == x]
            track = wires[0].center().y
            if not any(b.bottom <= min(y, track) and b.top >= max(y, track) for b in drops):
                faults.append(f"{net} has no drop from ({x}, {y}) to its track")
            cuts = [b for layer, b, n in result.shapes if layer == "Via2" and n == net and b.center() == db.Point(x, track)]
            if len(cuts) != 1 or not wires[0].contains(db.Point(x, track)):
                faults.append(f"{net} has no Via2 under its wire at column {x}")
        if wires[0].center().y != result.tracks[net]:
            faults.append(f"{net} is drawn off its track")
    return faults


def test_two_blocks_joined_by_two_nets():
    width, terminals, halves, blockages = two_blocks()
    result = bridge.route("two_blocks", width, terminals, halves, blockages)
    assert result.stats["answer"] == "sat"
    assert set(result.tracks) == {"clkn", "q"}
    assert tech.RAIL_KEEPOUT < result.tracks["clkn"] < tech.ROW - tech.RAIL_KEEPOUT
    assert tech.ROW + tech.RAIL_KEEPOUT < result.tracks["q"] < tech.HEIGHT - tech.RAIL_KEEPOUT
    assert all(result.tracks[net] % bridge.METAL3_PITCH == 0 for net in result.tracks)
    assert joined_faults(result, terminals) == []
    assert keepout_faults(result.shapes) == []
    assert klayout_faults(result.shapes + blockages) == []
    grid = tech.rule("grid")
    assert all(v % grid == 0 for _, b, _ in result.shapes for v in (b.left, b.bottom, b.right, b.top))
    for layer, box, net in result.shapes:
        if layer in ("Metal2", "Metal3"):
            assert box.area() >= tech.rule("M2.d" if layer == "Metal2" else "M3.d")
    vias = {(n, b.center().x) for layer, b, n in result.shapes if layer == "Via1"}
    assert vias == {("clkn", column(3)), ("clkn", column(7)), ("q", column(4)), ("q", column(8))}
    drawing = draw.Drawing(width)
    for layer, box, net in result.shapes:
        drawing.add(layer, box.left, box.bottom, box.right, box.top, net)
    layout = draw.to_layout(drawing, "two_blocks")
    for layer in ("Via2", "Metal3"):
        index = layout.find_layer(*tech.LAYERS[layer])
        assert index is not None and not layout.top_cell().shapes(index).is_empty()


def test_same_input_gives_same_shapes():
    width, terminals, halves, blockages = two_blocks()
    first = bridge.route("two_blocks", width, terminals, halves, blockages)
    second = bridge.route("two_blocks", width, terminals, halves, blockages)
    assert first.shapes == second.shapes
    assert first.tracks == second.tracks
    assert [c["count"] for c in first.stats["calls"]] == [c["count"] for c in second.stats["calls"]]


def test_reserved_tracks_stay_free_over_the_whole_width():
    width, terminals, halves, blockages = two_blocks()
    # a placed sub-assembly's wire, drop and Via2 on the lower half's third track
    track = bridge.metal3_tracks(0)[2]
    placed = [("Metal3", db.Box(300, track - 100, 2000, track + 100), "copy_clkn"),
              ("Via2", db.Box(column(1) - 95, track - 95, column(1) + 95, track + 95), "copy_clkn"),
              ("Metal2", db.Box(column(1) - 100, track - 145, column(1) + 100, track + 575), "copy_clkn")]
    blockages = blockages + placed
    for reserve in (2, 4):
        result = bridge.route("reserve", width, terminals, halves, blockages, reserve=reserve)
        metal3 = db.Region([box for layer, box, _ in result.shapes + blockages if layer == "Metal3"])
        for half in (0, 1):
            assert len(result.free[half]) >= reserve
            assert track not in result.free[0]
            for y in result.free[half]:
                lane = db.Region(db.Box(0, y - 100, width, y + 100))
                assert (lane & metal3).is_empty()
                assert lane.separation_check(metal3, tech.rule("M3.b")).is_empty()
        assert joined_faults(result, terminals) == []
        assert klayout_faults(result.shapes + blockages) == []
        assert keepout_faults(result.shapes) == []


def test_reserve_larger_than_the_free_tracks_fails():
    width, terminals, halves, blockages = two_blocks()
    with pytest.raises(bridge.BridgeError, match="reserved|kept free"):
        bridge.route("full", width, terminals, halves, blockages, reserve=6)


def test_port_walled_off_on_its_column_fails_and_draws_nothing():
    width = 2 * BLOCK
    y = site_y(0, 4)
    terminals = {
        "walled": [[(column(3), y)], [(column(7), y)]],
        "clear": [[(column(2), site_y(1, 3))], [(column(8), site_y(1, 3))]],
    }
    halves = {"walled": 0, "clear": 1}
    # foreign Metal2 on the port's column below and above it, between the site and every track
    blockages = rails(width) + pads(terminals) + [metal2("other", 3, 500, 1500), metal2("other", 3, 2300, 3300)]
    before = list(blockages)
    with pytest.raises(bridge.BridgeError) as failure:
        bridge.route("cell", width, terminals, halves, blockages)
    message = str(failure.value)
    assert "net walled" in message
    assert "no Metal2 column free from the site to any Metal3 track" in message
    assert "clear" not in message
    assert blockages == before
    # without the wall both nets route
    result = bridge.route("cell", width, terminals, halves, rails(width) + pads(terminals))
    assert set(result.tracks) == {"walled", "clear"}


def test_sites_in_the_wrong_half_fail():
    width, terminals, halves, blockages = two_blocks()
    halves = dict(halves, clkn=1)
    with pytest.raises(bridge.BridgeError, match="net clkn is not in the upper half|of net clkn is not in the upper"):
        bridge.route("wrong_half", width, terminals, halves, blockages)


def test_small_rlimit_is_undecided():
    width, terminals, halves, blockages = two_blocks()
    with pytest.raises(bridge.BridgeUndecided) as undecided:
        bridge.route("tight", width, terminals, halves, blockages, rlimit=1)
    assert undecided.value.rlimit == 1
    assert undecided.value.count >= 0
    assert "rlimit 1" in str(undecided.value)


def three_blocks(right_sites):
    width = 3 * BLOCK
    low = site_y(0, 2)
    terminals = {
        "left": [[(column(2), low)], [(column(6), low)]],
        "right": [[(column(k), site_y(0, 4)) for k in right_sites], [(column(12), low)]],
    }
    halves = {"left": 0, "right": 0}
    return width, terminals, halves, rails(width) + pads(terminals)


def test_nets_on_one_track_keep_the_end_space():
    # one track left in the lower half: the right net must take its farther site
    width, terminals, halves, blockages = three_blocks([7, 8])
    result = bridge.route("shared", width, terminals, halves, blockages, reserve=5)
    assert result.tracks["left"] == result.tracks["right"]
    wires = {net: box for layer, box, net in result.shapes if layer == "Metal3"}
    assert wires["right"].left - wires["left"].right >= tech.rule("M3.b")
    vias = {b.center().x for layer, b, n in result.shapes if layer == "Via1" and n == "right"}
    assert column(8) in vias
    assert joined_faults(result, terminals) == []
    assert klayout_faults(result.shapes + blockages) == []
    # with all six tracks the nets may share a track or not, and keep the space either way
    result = bridge.route("shared", width, terminals, halves, blockages)
    wires = {net: box for layer, box, net in result.shapes if layer == "Metal3"}
    if result.tracks["left"] == result.tracks["right"]:
        assert wires["right"].left - wires["left"].right >= tech.rule("M3.b")
    assert klayout_faults(result.shapes + blockages) == []


def test_nets_that_cannot_keep_the_end_space_fail():
    width, terminals, halves, blockages = three_blocks([7])
    with pytest.raises(bridge.BridgeError) as failure:
        bridge.route("shared", width, terminals, halves, blockages, reserve=5)
    message = str(failure.value)
    assert "left" in message and "right" in message
    assert "5 Metal3 tracks a half kept free" in message


@pytest.mark.parametrize("change, words", [
    (lambda t, h, b: (t, h, b + [("Metal9", db.Box(0, 0, 100, 100), None)]), "unknown layer"),
    (lambda t, h, b: (dict(t, clkn=[]), h, b), "at least two"),
    (lambda t, h, b: (dict(t, clkn=[[], t["clkn"][1]]), h, b), "lists no Via1 site"),
    (lambda t, h, b: (t, {"clkn": 0}, b), "halves name nets"),
    (lambda t, h, b: (dict(t, clkn=[[(column(2) + 100, site_y(0, 2))], t["clkn"][1]]), h, b), "Metal2 column"),
    (lambda t, h, b: (dict(t, clkn=[[(column(1), site_y(0, 6))], t["clkn"][1]]), h, b), "no Metal1 landing"),
])
def test_garbled_input_fails(change, words):
    width, terminals, halves, blockages = two_blocks()
    terminals, halves, blockages = change(terminals, halves, blockages)
    with pytest.raises(bridge.BridgeError, match=words):
        bridge.route("garbled", width, terminals, halves, blockages)


def test_verify_catches_a_broken_bridge():
    width, terminals, halves, blockages = two_blocks()
    result = bridge.route("two_blocks", width, terminals, halves, blockages)
    broken = result.shapes + [("Metal3", db.Box(300, 300, 1200, 500), "clkn"),
                              ("Metal2", db.Box(column(2) - 100, 2800, column(2) + 100, 3300), "clkn")]
    with pytest.raises(bridge.BridgeError) as failure:
        bridge.verify("two_blocks", width, broken, blockages, halves)
    message = str(failure.value)
    assert "rail keep-out" in message
    assert "Metal2 space between net clkn and another net" in message
