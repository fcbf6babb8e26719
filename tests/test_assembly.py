import klayout.db as db
import pytest

from hitmr import circuits
from hitmr.layout import assemble, bridge, checks, search, separation, sites, tech

CASES = "tests/cases/circuits"
COPIES = ("case_dff_copy_min", "case_dff_copy_kit")


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    build = tmp_path_factory.mktemp("copies")
    made = {}
    for name in COPIES:
        circuit, drawing, stats = assemble.generate(name, build, CASES)
        made[name] = (build / "gds" / f"{name}.gds", circuit, drawing, stats)
    return made


def half_of(box):
    return 0 if box.top <= tech.ROW else 1 if box.bottom >= tech.ROW else None


def test_description_states_two_blocks_joined_by_four_nets():
    circuit = circuits.load("case_dff_copy_kit", CASES)
    assert [block.name for block in circuit.blocks] == ["master", "slave"]
    assert circuits.joins(circuit) == ["clkn", "clkp", "master_out", "slave_out"]
    assert [len(block.devices) for block in circuit.blocks] == [16, 8]
    slave = circuits.block_circuit(circuit, circuit.blocks[1])
    assert slave.inner == ["clkn", "clkp", "master_out", "slave_out"] and slave.outputs == []


def test_no_metal_above_metal1_near_a_rail(copies):
    for name, (path, _, drawing, _) in copies.items():
        assert drawing.region("Metal3").count() > 0, name
        assert checks.rail_clearance(path) == [], name


def test_nets_between_blocks_keep_one_half(copies):
    for name, (_, circuit, drawing, stats) in copies.items():
        halves = stats["assembly"]["halves"]
        for net in circuits.joins(circuit):
            for block in stats["blocks"].values():
                if net in block["pin_half"]:
                    assert block["pin_half"][net] == halves[net], (name, net)
            for layer in ("Via1", "Metal2", "Via2", "Metal3"):
                for box in drawing.region(layer, net).each():
                    assert half_of(box.bbox()) == halves[net], (name, net, layer)


def test_inner_ports_hold_one_site_and_pins_two(copies):
    for name, (path, circuit, _, stats) in copies.items():
        inner = set(circuits.joins(circuit))
        for block in stats["blocks"].values():
            for net, held in block["held_sites"].items():
                assert held == (1 if net in inner else search.HELD_SITES), (name, net)
        counts = sites.count_gds(path)
        assert set(counts) == set(circuit.inputs + circuit.outputs)
        assert all(min(count.values()) >= search.HELD_SITES for count in counts.values()), counts


def test_copy_leaves_its_pass_through_tracks_free(copies):
    for name, (_, circuit, drawing, stats) in copies.items():
        free = stats["assembly"]["free"]
        metal3 = drawing.region("Metal3")
        for half in (0, 1):
            tracks = free[half] if half in free else free[str(half)]
            assert len(tracks) >= circuit.reserve == 3, (name, half)
            for y in tracks:
                band = db.Region(db.Box(0, y - tech.rule("M3.a") // 2, drawing.width, y + tech.rule("M3.a") // 2))
                assert (metal3 & band).is_empty(), (name, y)


def test_copies_are_two_blocks_wide(copies):
    for name, (_, _, drawing, stats) in copies.items():
        widths = [round(block["sites"]) for block in stats["blocks"].values()]
        assert stats["sites"] == sum(widths) == drawing.width // tech.SITE_WIDTH, name


def test_assembly_that_cannot_route_names_the_net_and_draws_nothing(tmp_path, monkeypatch):
    real = bridge.route

    def walled(name, width, terminals, halves, blockages, **options):
        # a foreign Metal2 run over the whole half on the column of every site of clkn
        extra = []
        for sites_of_block in terminals["clkn"]:
            for x, y in sites_of_block:
                low = halves["clkn"] * tech.ROW + tech.RAIL_KEEPOUT
                extra.append(("Metal2", db.Box(x - 100, low, x + 100, low + tech.ROW - 2 * tech.RAIL_KEEPOUT), "wall"))
        return real(name, width, terminals, halves, blockages + extra, **options)

    monkeypatch.setattr(bridge, "route", walled)
    with pytest.raises(assemble.AssemblyError, match="clkn"):
        assemble.generate("case_dff_copy_min", tmp_path, CASES)
    assert not list(tmp_path.rglob("*.gds"))


def test_a_block_that_fails_names_the_block(tmp_path, monkeypatch):
    def failing(circuit, **options):
        raise search.GenerationError(f"{circuit.name}: no placement could be routed")

    monkeypatch.setattr(search, "layout", failing)
    with pytest.raises(assemble.AssemblyError, match="block master failed"):
        assemble.generate("case_dff_copy_min", tmp_path, CASES)


def test_blocks_garbled_in_the_description_fail(tmp_path):
    text = open(f"{CASES}/case_dff_copy_min.toml").read()
    cases = {
        "in no block": text.replace('"MN12", "MP12"]', '"MN12"]'),
        "in blocks master and slave": text.replace('devices = ["MN8",', 'devices = ["MN1", "MN8",'),
        "'joins' names": text.replace('joins = ["clkn", "clkp", "master_out", "slave_out"]', 'joins = ["clkn"]'),
        "no device MX1": text.replace('devices = ["MN8",', 'devices = ["MX1", "MN8",'),
    }
    for message, garbled in cases.items():
        assert garbled != text, message
        (tmp_path / "case_dff_copy_min.toml").write_text(garbled)
        with pytest.raises(circuits.CircuitError, match=message):
            circuits.load("case_dff_copy_min", tmp_path)


@pytest.fixture(scope="module")
def tmr(tmp_path_factory):
    build = tmp_path_factory.mktemp("tmr")
    circuit, drawing, stats = assemble.generate("hitmr_tmrdfpq_1", build)
    return build / "gds" / "hitmr_tmrdfpq_1.gds", circuit, drawing, stats


def test_tmr_parts_in_order_and_copies_apart(tmr):
    path, circuit, drawing, stats = tmr
    assert [part["name"] for part in stats["parts"]] == ["a", "voter", "b", "ties", "c"]
    assert drawing.width == stats["sites"] * tech.SITE_WIDTH == sum(p["sites"] for p in stats["parts"]) * tech.SITE_WIDTH
    measured = separation.measure(path, circuit.copies.names, cell=circuit.name)
    assert measured.least_um >= 2.0
    assert {measured.first.copy, measured.second.copy} <= set("abc")


def test_tmr_copies_are_equal_up_to_translation(tmr):
    _, circuit, drawing, stats = tmr
    offsets = {p["name"]: round(p["offset_um"] * 1000) for p in stats["parts"] if p["kind"] == "copy"}
    width = next(p["sites"] for p in stats["parts"] if p["kind"] == "copy") * tech.SITE_WIDTH
    layers = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
    seen = {}
    for name, offset in offsets.items():
        window = db.Region(db.Box(offset, 0, offset + width, tech.HEIGHT))
        shapes = {}
        for layer in layers:
            inside = db.Region()
            for kind, box, net in drawing.shapes:
                # the copy's own shapes, with its nets named as in the part
                if kind == layer and window.interacting(db.Region(box)).count() and box.left >= offset \
                        and box.right <= offset + width and (net is None or not net.startswith(("CLK", "D", "Q_"))):
                    inside.insert(box.moved(-offset, 0))
            shapes[layer] = inside.merged()
        seen[name] = shapes
    for layer in layers:
        assert (seen["a"][layer] ^ seen["b"][layer]).is_empty(), layer
        assert (seen["a"][layer] ^ seen["c"][layer]).is_empty(), layer


def test_tmr_nets_between_parts_keep_one_half(tmr):
    _, circuit, drawing, stats = tmr
    halves = stats["assembly"]["halves"]
    assert set(halves) == {"CLK", "D", "Q_a", "Q_b", "Q_c"}
    for net, half in halves.items():
        for layer in ("Via2", "Metal3"):
            for box in drawing.region(layer, net).each():
                assert half_of(box.bbox()) == half, (net, layer)
    assert stats["blocks"]["voter"]["pin_half"]["Q_a"] == halves["Q_a"]
    assert stats["copy"]["blocks"]["master"]["pin_half"]["Q"] == halves["Q_a"]


def test_tmr_storage_nodes_are_labelled_but_no_pins(tmr):
    path, circuit, drawing, stats = tmr
    labels = {text for text, _, _ in drawing.labels}
    for copy in circuit.copies.names:
        for node in ("master", "slave", "master_out", "slave_out"):
            assert f"{node}_{copy}" in labels
    pins = {net for layer, _, net in drawing.shapes if layer == "Metal1.pin"}
    assert pins == {"CLK", "D", "Q", "VDD", "VSS"}
    assert checks.rail_clearance(path) == []
