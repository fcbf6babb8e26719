import math
import random
import re

import klayout.db as db
import pytest

from hitmr import cli
from hitmr.layout import checks, separation, tech

CELL = "hitmr_tmrdfpq_1"
SIDE = 600
CONTACT = tech.rule("Cnt.a")
PAD = CONTACT + 2 * tech.rule("M1.c1")
GATE = tech.GATE_LENGTH
FAR = 20000
# a line that signoff reads as a figure
FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+]?[0-9.]+([eE][-+]?[0-9]+)?\s*$")


class Sketch:
    """A flat top cell drawn with Activ, GatPoly, Cont, metal and labels."""

    def __init__(self, name=CELL):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*tech.LAYERS[layer])).insert(db.Box(left, bottom, right, top))

    def label(self, text, x, y, layer="Metal1.text"):
        self.cell.shapes(self.layout.layer(*tech.LAYERS[layer])).insert(db.Text(text, db.Trans(x, y)))

    def contact(self, x, y, net):
        self.box("Cont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
        self.box("Metal1", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
        if net is not None:
            self.label(net, x, y)

    def island(self, left, bottom, net, width=SIDE, height=SIDE):
        """One contacted diffusion on one net, labelled unless net is None."""
        self.box("Activ", left, bottom, left + width, bottom + height)
        self.contact(left + width // 2, bottom + height // 2, net)

    def device(self, left, bottom, first, second):
        """A transistor: one island, a gate across its middle, a contacted source and drain."""
        width = 2 * SIDE + GATE
        self.box("Activ", left, bottom, left + width, bottom + SIDE)
        self.box("GatPoly", left + SIDE, bottom - 200, left + SIDE + GATE, bottom + SIDE + 200)
        self.contact(left + SIDE // 2, bottom + SIDE // 2, first)
        self.contact(left + width - SIDE // 2, bottom + SIDE // 2, second)

    def write(self, path):
        self.layout.write(str(path))
        return path


def row(tmp_path, gaps, copies=("a", "b", "c")):
    """One island of each copy from left to right, with the given gaps between them."""
    sketch = Sketch()
    left = 0
    for index, copy in enumerate(copies):
        sketch.island(left, 0, f"master_{copy}")
        left += SIDE + (gaps[index] if index < len(gaps) else 0)
    return sketch.write(tmp_path / "row.gds")


@pytest.mark.parametrize("gap", [1995, 2005])
def test_distance_at_the_limit(tmp_path, gap):
    found = separation.measure(row(tmp_path, [gap, FAR]))
    assert abs(found.least_um - gap / 1000) <= 0.005
    assert (found.least_um >= 2.0) == (gap > 2000)
    assert (found.first.copy, found.second.copy) == ("a", "b")


@pytest.mark.parametrize("ab, bc, pair, nets", [
    (2500, 2100, ("b", "c"), (("master_b",), ("master_c",))),
    (2100, 2500, ("a", "b"), (("master_a",), ("master_b",))),
])
def test_least_of_two_pairs(tmp_path, ab, bc, pair, nets):
    found = separation.measure(row(tmp_path, [ab, bc]))
    assert found.least_um == min(ab, bc) / 1000
    assert (found.first.copy, found.second.copy) == pair
    assert (found.first.nets, found.second.nets) == nets
    lefts = {"a": 0, "b": SIDE + ab, "c": 2 * SIDE + ab + bc}
    for island in (found.first, found.second):
        left = lefts[island.copy] / 1000
        assert island.box_um == pytest.approx((left, 0, left + SIDE / 1000, SIDE / 1000))


def test_diagonal_distance_rounds_down(tmp_path):
    sketch = Sketch()
    sketch.island(0, 0, "master_a")
    sketch.island(SIDE + 1414, SIDE + 1414, "master_b")
    sketch.island(FAR, 0, "master_c")
    found = separation.measure(sketch.write(tmp_path / "diagonal.gds"))
    # 1.999698 um must not read as 2.000
    assert found.least_um == 1.999
    assert found.lines()[0] == "least_um = 1.999"


def test_ties_and_voter_between_copies_are_no_copy(tmp_path):
    sketch = Sketch()
    sketch.island(0, 0, "master_a")
    sketch.island(SIDE + 300, 0, "VSS")
    sketch.device(SIDE + 300, 2 * SIDE, "Q", None)
    sketch.island(2 * SIDE + 600, 0, "master_b")
    sketch.island(FAR, 0, "master_c")
    found = separation.measure(sketch.write(tmp_path / "ties.gds"))
    assert found.least_um == 1.2
    assert (found.first.copy, found.second.copy) == ("a", "b")
    assert (found.ties, found.others) == (1, 1)


def test_islands_of_one_copy_close_together_do_not_count(tmp_path):
    sketch = Sketch()
    sketch.island(0, 0, "master_a")
    sketch.island(SIDE + 210, 0, "slave_a")
    sketch.island(2 * SIDE + 210 + 3000, 0, "master_b")
    sketch.island(FAR, 0, "master_c")
    found = separation.measure(sketch.write(tmp_path / "close.gds"))
    assert found.least_um == 3.0
    assert found.first.nets == ("slave_a",)
    assert dict(found.islands) == {"a": 2, "b": 1, "c": 1}


def test_gate_splits_source_from_drain(tmp_path):
    sketch = Sketch()
    sketch.device(0, 0, "master_a", "VSS")
    sketch.device(2 * SIDE + GATE + 2500, 0, "VDD", "clkn_b")
    sketch.island(FAR, 0, "Q_c")
    found = separation.measure(sketch.write(tmp_path / "devices.gds"))
    assert found.least_um == 2.5
    assert (found.first.nets, found.second.nets) == (("master_a",), ("clkn_b",))


def test_nets_reach_their_labels_through_metal3(tmp_path):
    sketch = Sketch()
    sketch.island(0, 0, None)
    sketch.island(SIDE + 2400, 0, "master_b")
    sketch.island(FAR, 0, "master_c")
    centre = SIDE // 2
    for x in (centre, centre + 5000):
        sketch.box("Via1", x - 95, centre - 95, x + 95, centre + 95)
        sketch.box("Metal2", x - 150, centre - 150, x + 150, centre + 150)
        sketch.box("Via2", x - 95, centre - 95, x + 95, centre + 95)
    sketch.box("Metal3", centre - 150, centre - 150, centre + 5150, centre + 150)
    sketch.box("Metal1", centre + 5000 - 150, centre - 150, centre + 5150, centre + 150)
    sketch.label("master_a", centre + 5000, centre)
    found = separation.measure(sketch.write(tmp_path / "stack.gds"))
    assert found.least_um == 2.4
    assert found.first.nets == ("master_a",)


def test_pin_labels_name_nets(tmp_path):
    sketch = Sketch()
    sketch.island(0, 0, "Q_a")
    sketch.island(SIDE + 2200, 0, "master_b")
    sketch.island(FAR, 0, "master_c")
    sketch.island(0, 2000, None)
    sketch.box("Metal1.pin", SIDE // 2 - 50, 2000 + SIDE // 2 - 50, SIDE // 2 + 50, 2000 + SIDE // 2 + 50)
    sketch.label("VSS", SIDE // 2, 2000 + SIDE // 2, "Metal1.pin")
    found = separation.measure(sketch.write(tmp_path / "pins.gds"))
    assert (found.least_um, found.ties) == (2.2, 1)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(separation.SeparationError, match="no layout"):
        separation.measure(tmp_path / "none.gds")


@pytest.mark.parametrize("content", [b"", b"not a layout\x00\x01\x02" * 40])
def test_garbled_layout_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(separation.SeparationError):
        separation.measure(path)


def test_two_top_cells_fail(tmp_path):
    sketch = Sketch()
    sketch.island(0, 0, "master_a")
    sketch.layout.create_cell("stray")
    with pytest.raises(separation.SeparationError, match="one top cell"):
        separation.measure(sketch.write(tmp_path / "two.gds"))


def test_separation_error_is_a_check_error():
    assert issubclass(separation.SeparationError, checks.CheckError)


def test_missing_copy_fails(tmp_path):
    with pytest.raises(separation.SeparationError, match="copy c has no diffusion island"):
        separation.measure(row(tmp_path, [3000], copies=("a", "b")))


def test_copy_without_labels_fails(tmp_path):
    sketch = Sketch()
    sketch.island(0, 0, "master_a")
    sketch.island(SIDE + 3000, 0, "master_b")
    sketch.island(2 * SIDE + 6000, 0, None)
    with pytest.raises(separation.SeparationError, match="no labelled net"):
        separation.measure(sketch.write(tmp_path / "unlabelled.gds"))


def test_copy_without_labels_beside_a_supply_fails(tmp_path):
    # the islands of copy c read as the voter's, so copy c has none
    sketch = Sketch()
    sketch.island(0, 0, "master_a")
    sketch.island(SIDE + 3000, 0, "master_b")
    sketch.device(2 * SIDE + 6000, 0, None, "VSS")
    with pytest.raises(separation.SeparationError, match="copy c has no diffusion island.*no label ends in _c"):
        separation.measure(sketch.write(tmp_path / "unlabelled.gds"))


def test_labels_on_gates_only_fail(tmp_path):
    sketch = Sketch()
    sketch.island(0, 0, "master_a")
    sketch.island(SIDE + 3000, 0, "master_b")
    sketch.device(2 * SIDE + 6000, 0, "Q", "VSS")
    sketch.box("GatPoly", 2 * SIDE + 6000 + SIDE, 1000, 2 * SIDE + 6000 + SIDE + GATE, 1500)
    sketch.contact(2 * SIDE + 6000 + SIDE + GATE // 2, 1300, "clkn_c")
    with pytest.raises(separation.SeparationError, match=r"copy c .*labels \(clkn_c\) lie on no source or drain"):
        separation.measure(sketch.write(tmp_path / "gates.gds"))


def test_shared_diffusion_fails(tmp_path):
    sketch = Sketch()
    sketch.device(0, 0, "master_a", "master_b")
    sketch.island(FAR, 0, "master_c")
    with pytest.raises(separation.SeparationError, match="shared diffusion.*master_a of copy a and master_b of copy b"):
        separation.measure(sketch.write(tmp_path / "shared.gds"))


def test_net_of_two_copies_fails(tmp_path):
    sketch = Sketch()
    sketch.island(0, 0, "master_a")
    sketch.island(SIDE + 3000, 0, "master_b")
    sketch.island(FAR, 0, "master_c")
    sketch.box("Metal1", 0, 3000, 2000, 3200)
    sketch.label("Q_a", 100, 3100)
    sketch.label("Q_b", 1900, 3100)
    with pytest.raises(separation.SeparationError, match="copies a and b"):
        separation.measure(sketch.write(tmp_path / "short.gds"))


def test_label_off_metal_fails(tmp_path):
    sketch = Sketch()
    sketch.island(0, 0, "master_a")
    sketch.island(SIDE + 3000, 0, "master_b")
    sketch.island(FAR, 0, "master_c")
    sketch.label("slave_a", 5000, 5000)
    with pytest.raises(separation.SeparationError, match="slave_a .* lies on no Metal1"):
        separation.measure(sketch.write(tmp_path / "stray.gds"))


@pytest.mark.parametrize("copies", [("a",), ("a", "a"), ("a", "b_a")])
def test_copies_that_cannot_be_told_apart_fail(tmp_path, copies):
    with pytest.raises(separation.SeparationError, match="copies"):
        separation.measure(row(tmp_path, [3000, 3000]), copies)


def brute_force(first, second):
    """Least distance between two sets of polygons, from every vertex to every edge, in floats."""
    def to_edge(point, edge):
        (ax, ay), (bx, by) = (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)
        dx, dy = bx - ax, by - ay
        t = max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / (dx * dx + dy * dy)))
        return math.hypot(point.x - ax - t * dx, point.y - ay - t * dy)
    least = math.inf
    for one, other in ((first, second), (second, first)):
        for polygon in one:
            for corner in polygon.each_edge():
                for target in other:
                    least = min(least, min(to_edge(corner.p1, edge) for edge in target.each_edge()))
    return least


def random_shapes(generator):
    """Boxes, slivers, concave polygons and rings, merged."""
    region = db.Region()
    for _ in range(generator.randint(1, 4)):
        x, y = generator.randrange(0, 6000, 5), generator.randrange(0, 6000, 5)
        kind = generator.random()
        if kind < 0.4:
            points = [db.Point(x + generator.randrange(-900, 900, 5), y + generator.randrange(-900, 900, 5))
                      for _ in range(generator.randint(3, 6))]
            region.insert(db.Polygon(points))
        elif kind < 0.5:
            region.insert(db.Region(db.Box(x, y, x + 2000, y + 2000)) - db.Region(db.Box(x + 400, y + 400, x + 1600,
                                                                                           y + 1600)))
        else:
            region.insert(db.Box(x, y, x + generator.randrange(150, 1500, 5), y + generator.randrange(150, 1500, 5)))
    return list(region.merged().each())


def test_least_distance_matches_brute_force():
    generator = random.Random(7)
    island = separation.Island("x", (0, 0, 0, 0), ())
    checked = 0
    while checked < 300:
        first, second = random_shapes(generator), random_shapes(generator)
        if not db.Region(first).interacting(db.Region(second)).is_empty():
            continue
        squared, _, _ = separation.closest([(polygon, island) for polygon in first],
                                           [(polygon, island) for polygon in second])
        assert math.sqrt(squared) == pytest.approx(brute_force(first, second), abs=1e-6)
        checked += 1


def test_sharp_corner_sets_the_distance(tmp_path):
    # with the check's default angle limit of 90 degrees this pair reports no edge pair at all
    sketch = Sketch()
    activ = sketch.cell.shapes(sketch.layout.layer(*tech.LAYERS["Activ"]))
    activ.insert(db.Polygon([db.Point(6405, 810), db.Point(5700, 2580), db.Point(5310, 3750)]))
    sketch.contact(5700, 2580, "master_a")
    activ.insert(db.Polygon([db.Point(3495, 5370), db.Point(1710, 5805), db.Point(2040, 6225)]))
    sketch.contact(2415, 5800, "master_b")
    sketch.island(FAR, 0, "master_c")
    found = separation.measure(sketch.write(tmp_path / "sliver.gds"))
    # 2.432822 um, from the sliver's end at 5.310 3.750 um to the far triangle's edge
    assert found.least_um == 2.432
    assert (found.first.copy, found.second.copy) == ("a", "b")


def netlist(tmp_path, body, cell=CELL):
    path = tmp_path / "cells.spice"
    path.write_text(f"* cells\n.subckt {cell} Q CLK D VDD VSS\n{body}\n.ends\n")
    return path


def test_netlist_holds_the_measured_nets(tmp_path):
    found = separation.measure(row(tmp_path, [3000, 3000]))
    assert found.nets == ("master_a", "master_b", "master_c")
    separation.check_netlist(found, netlist(tmp_path, "XM1 MASTER_A CLK master_b VSS sg13_lv_nmos w=1u\n"
                                                      "XM2 master_c CLK VSS VSS sg13_lv_nmos w=1u"))


@pytest.mark.parametrize("body, cell, message", [
    ("XM1 master_a CLK master_b VSS sg13_lv_nmos w=1u", CELL, "no net master_c"),
    ("XM1 master_a master_c master_b VSS sg13_lv_nmos w=1u", "hitmr_maj3_1", "no subcircuit"),
])
def test_netlist_of_another_circuit_fails(tmp_path, body, cell, message):
    found = separation.measure(row(tmp_path, [3000, 3000]))
    with pytest.raises(separation.SeparationError, match=message):
        separation.check_netlist(found, netlist(tmp_path, body, cell))


def test_missing_netlist_fails(tmp_path):
    found = separation.measure(row(tmp_path, [3000, 3000]))
    with pytest.raises(separation.SeparationError, match="no readable netlist"):
        separation.check_netlist(found, tmp_path / "none.spice")


def test_bench_reads_the_netlist(tmp_path, capsys):
    path = row(tmp_path, [3000, 3000])
    cells = netlist(tmp_path, "XM1 master_a CLK master_b VSS sg13_lv_nmos w=1u")
    assert cli.main(["separation", CELL, "--gds", str(path), "--netlist", str(cells)]) == 1
    assert "no net master_c" in capsys.readouterr().err


def test_bench_prints_one_figure(tmp_path, capsys):
    path = row(tmp_path, [2005, FAR])
    assert cli.main(["separation", CELL, "--gds", str(path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line for line in printed if FIGURE.match(line)] == ["least_um = 2.005"]
    assert len(printed) > 1 and "copy a" in printed[1] and "copy b" in printed[1]


@pytest.mark.parametrize("name, gds, message", [
    (CELL, "none.gds", "no layout"),
    ("hitmr_maj3_1", "row.gds", "places no copies"),
])
def test_bench_fails_without_a_figure(tmp_path, capsys, name, gds, message):
    row(tmp_path, [3000, 3000])
    assert cli.main(["separation", name, "--gds", str(tmp_path / gds)]) == 1
    printed = capsys.readouterr()
    assert not printed.out and message in printed.err


def test_bench_fails_on_another_cell(tmp_path, capsys):
    sketch = Sketch("hitmr_other")
    sketch.island(0, 0, "master_a")
    sketch.island(SIDE + 3000, 0, "master_b")
    sketch.island(FAR, 0, "master_c")
    assert cli.main(["separation", CELL, "--gds", str(sketch.write(tmp_path / "other.gds"))]) == 1
    assert "not hitmr_tmrdfpq_1" in capsys.readouterr().err
