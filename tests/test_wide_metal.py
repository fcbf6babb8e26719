import copy
import dataclasses
import functools
from pathlib import Path

import klayout.db as db
import pytest

from hitmr import circuits, cli
from hitmr.layout import draw, search, tech

CASES = Path(__file__).parent / "cases" / "circuits"
WIRE = tech.rule("M1.a")
SPACE = tech.rule("M1.e")
WIDTH = tech.rule("M1.e.width")
RUN = tech.rule("M1.e.run")
GRID = tech.rule("grid")
# a wide piece this long, and two neighbouring columns of the 0.34 um grid merged into one
LONG = 2000
MERGED = 2 * WIRE + tech.rule("M1.b")
# a wire with one free column or track between it and a piece is this far from it
REACH = 2 * tech.STEP - WIRE


def drawn(*shapes):
    drawing = draw.Drawing(4800)
    for net, box in shapes:
        drawing.add("Metal1", *box, net)
    return drawing


def beside(gap, width=MERGED, bottom=0, top=LONG):
    """A wide piece of A, and a wire of B to its right over bottom to top."""
    return drawn(("A", (0, 0, width, LONG)), ("B", (width + gap, bottom, width + gap + WIRE, top)))


def test_rule_from_the_table():
    assert (SPACE, WIDTH, RUN) == (220, 300, 1000)
    for name in ("M1.e", "M1.e.width", "M1.e.run"):
        assert tech.RULES[name].source == "SG13G2 Layout Rules, section 5.16 Metal1"


def test_gap_just_inside_the_rule_fails():
    conflicts = draw.wide_metal_conflicts(beside(SPACE - GRID))
    assert [(c.gap, c.nets, c.wide_nets) for c in conflicts] == [(SPACE - GRID, ("B",), ("A",))]
    with pytest.raises(draw.DrawError, match=r"M1.e: Metal1 of B is 215 nm from a piece of A .* "
                                             r"at \(0.500, 0.000\) to \(0.715, 2.000\) um$"):
        draw.check_wide_metal(beside(SPACE - GRID))


def test_gap_at_the_rule_passes():
    assert draw.wide_metal_conflicts(beside(SPACE)) == []
    draw.check_wide_metal(beside(SPACE))


def test_run_of_the_rule_length_passes():
    assert draw.wide_metal_conflicts(beside(tech.rule("M1.b"), bottom=500, top=500 + RUN)) == []


def test_run_just_longer_fails():
    conflicts = draw.wide_metal_conflicts(beside(tech.rule("M1.b"), bottom=500, top=500 + RUN + GRID))
    assert [(c.gap, c.nets) for c in conflicts] == [(tech.rule("M1.b"), ("B",))]


def test_run_past_the_end_of_the_piece_counts_only_alongside():
    assert draw.wide_metal_conflicts(beside(tech.rule("M1.b"), bottom=LONG - RUN, top=2 * LONG)) == []
    assert len(draw.wide_metal_conflicts(beside(tech.rule("M1.b"), bottom=LONG - RUN - GRID, top=2 * LONG))) == 1


@pytest.mark.parametrize("left, right", [(180, 200), (200, 180)])
def test_worse_side_is_reported(left, right):
    drawing = drawn(("L", (-left - WIRE, 0, -left, LONG)), ("A", (0, 0, MERGED, LONG)),
                    ("R", (MERGED + right, 0, MERGED + right + WIRE, LONG)))
    conflicts = draw.wide_metal_conflicts(drawing)
    worse = "L" if left < right else "R"
    assert [(c.gap, c.nets) for c in conflicts][0] == (180, (worse,))
    assert sorted(c.gap for c in conflicts) == [180, 200]
    with pytest.raises(draw.DrawError, match=f"Metal1 of {worse} is 180 nm .*, and 1 more$"):
        draw.check_wide_metal(drawing)


def test_piece_of_the_rule_width_is_not_wide():
    assert draw.wide_metal_conflicts(beside(tech.rule("M1.b"), width=WIDTH)) == []


def test_piece_just_wider_is_wide():
    conflicts = draw.wide_metal_conflicts(beside(tech.rule("M1.b"), width=WIDTH + GRID))
    assert [(c.gap, c.wide_nets) for c in conflicts] == [(tech.rule("M1.b"), ("A",))]


def test_merged_columns_of_one_net_are_wide():
    # two wires of A one column apart, joined as draw.fill_notches joins them
    drawing = drawn(("A", (0, 0, WIRE, LONG)), ("A", (MERGED - WIRE, 0, MERGED, LONG)),
                    ("A", (WIRE, 0, MERGED - WIRE, LONG)), ("B", (MERGED + 180, 0, MERGED + 180 + WIRE, LONG)))
    assert [c.wide_nets for c in draw.wide_metal_conflicts(drawing)] == [("A",)]


def test_gap_within_one_net_counts_as_the_deck_counts_it():
    # the kit's deck measures Metal1 without nets, so a wide piece 0.20 um from its own net fails
    drawing = drawn(("A", (0, 0, MERGED, LONG)), ("A", (MERGED + 200, 0, MERGED + 200 + WIRE, LONG)))
    assert [(c.gap, c.nets, c.wide_nets) for c in draw.wide_metal_conflicts(drawing)] == [(200, ("A",), ("A",))]


def test_two_wide_pieces_facing_each_other_fail():
    # the kit's deck misses this pair, since its shielded check hides edges that lie in both of its inputs
    drawing = drawn(("A", (0, 0, MERGED, LONG)), ("B", (MERGED + 200, 0, 2 * MERGED + 200, LONG)))
    conflicts = draw.wide_metal_conflicts(drawing)
    assert [(c.gap, c.nets, c.wide_nets) for c in conflicts] == [(200, ("A",), ("B",)), (200, ("B",), ("A",))]
    assert draw.wide_metal_conflicts(drawn(("A", (0, 0, MERGED, LONG)),
                                           ("B", (MERGED + SPACE, 0, 2 * MERGED + SPACE, LONG)))) == []


def test_empty_drawing_fails():
    with pytest.raises(draw.DrawError, match="no Metal1"):
        draw.wide_metal_conflicts(draw.Drawing(4800))
    drawing = draw.Drawing(4800)
    drawing.add("Metal2", 0, 0, 200, LONG, "A")
    with pytest.raises(draw.DrawError, match="no Metal1"):
        draw.check_wide_metal(drawing)


def test_shape_without_a_net_fails():
    drawing = beside(SPACE)
    drawing.add("Metal1", 2000, 0, 2160, LONG)
    with pytest.raises(draw.DrawError, match="has no net"):
        draw.check_wide_metal(drawing)


def test_conflict_rejects_the_placement(monkeypatch):
    # the first drawing gets a wide piece of Y with a wire of A 0.18 um beside it, outside the cell
    real = draw.check_metal_area
    planted = []

    def plant(drawing):
        if not planted:
            x = drawing.width + 1000
            drawing.add("Metal1", x, 0, x + MERGED, LONG, "Y")
            drawing.add("Metal1", x + MERGED + 180, 0, x + MERGED + 180 + WIRE, LONG, "A")
            planted.append(drawing)
        return real(drawing)

    monkeypatch.setattr(draw, "check_metal_area", plant)
    *_, drawing, stats = search.layout(circuits.load("case_inv2_min", CASES))
    assert stats["drawing_failures"][0].startswith("M1.e: Metal1 of A is 180 nm from a piece of Y")
    assert stats["attempts"][0][2] == "failed" and stats["attempts"][-1][2] == "routed"
    assert drawing is not planted[0] and draw.wide_metal_conflicts(drawing) == []


def along_wide_pieces(drawing, reach=REACH):
    """(gap, nets beside, nets of the piece) for each merged Metal1 piece wider than M1.e.width and
    the Metal1 that runs along it within reach for more than M1.e.run; the rails are not merged."""
    metal = drawing.region("Metal1")
    rails = db.Region()
    for y in (0, tech.ROW, tech.HEIGHT):
        rails.insert(db.Box(0, y - tech.RAIL_WIDTH // 2, drawing.width, y + tech.RAIL_WIDTH // 2))
    wide = metal.sized(-draw.WIDE_HALF).sized(draw.WIDE_HALF).not_interacting(rails)
    for piece in wide.each():
        assert min(piece.bbox().width(), piece.bbox().height()) > WIDTH
    by_net = {net: drawing.region("Metal1", net) for net in drawing.nets("Metal1")}
    pairs = metal.separation_check(wide, reach + 1, False, db.Metrics.Euclidian, None, draw.WIDE_RUN, None)
    return sorted((pair.distance(), draw.nets_at(by_net, pair.first), draw.nets_at(by_net, pair.second))
                  for pair in pairs.each())


@functools.cache
def arranged(name):
    """The drawing of an arrangement that make cases signs, as cli.draw_cases draws it."""
    source, fixed, halves = cli.ARRANGED_CASES[name]
    circuit = dataclasses.replace(circuits.load(source, CASES), name=name)
    *_, drawing, stats = search.layout(circuit, first=cli.ARRANGED_COLUMNS[name], fixed=fixed, port_halves=halves)
    assert stats["columns"] == cli.ARRANGED_COLUMNS[name]
    return drawing


@pytest.mark.parametrize("name, expected", [
    ("case_wide_metal_beside_wire", [(REACH, ("Y",), ("A",))]),
    ("case_wide_metal_beside_rail", [(SPACE, ("VSS",), ("Y",))]),
])
def test_arrangement_keeps_the_spacing(name, expected):
    drawing = arranged(name)
    rows = along_wide_pieces(drawing)
    assert rows == expected
    assert min(gap for gap, _, _ in rows) >= SPACE
    assert draw.wide_metal_conflicts(drawing) == []


def test_rail_arrangement_one_grid_step_closer_fails():
    # the VSS rail raised by one grid step under the piece of Y, which keeps exactly M1.e from it
    drawing = copy.deepcopy(arranged("case_wide_metal_beside_rail"))
    pieces = drawing.region("Metal1", "Y").sized(-draw.WIDE_HALF).sized(draw.WIDE_HALF)
    piece = pieces.bbox()
    assert piece.bottom - tech.RAIL_WIDTH // 2 == SPACE
    drawing.add("Metal1", piece.left, tech.RAIL_WIDTH // 2, piece.right, tech.RAIL_WIDTH // 2 + GRID, "VSS")
    conflicts = draw.wide_metal_conflicts(drawing)
    assert {(c.gap, c.nets, c.wide_nets) for c in conflicts} == {(SPACE - GRID, ("VSS",), ("Y",)),
                                                                 (SPACE - GRID, ("Y",), ("VSS",))}
