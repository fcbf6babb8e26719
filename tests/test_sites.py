import math

import klayout.db as db
import pytest

from hitmr.layout import checks
from hitmr.layout import sites, tech

GRID = tech.rule("grid")
PITCH = tech.M2_PITCH
HALF = tech.rule("V1.a") // 2
WIDE = HALF + tech.rule("V1.c1")
NARROW = HALF + tech.rule("V1.c")
LANDING = HALF + tech.rule("M2.c1")
RUN = math.ceil(tech.rule("M2.d") / tech.rule("M2.a") / GRID) * GRID
MIDDLE = tech.ROW // 2
RAIL = tech.RAIL_WIDTH // 2


def make(width, shapes, labels):
    """A cell with rails, boundary, the given (layer, box) shapes and (text, x, y) labels."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("planted")
    rails = [("Metal1", db.Box(0, y - RAIL, width, y + RAIL)) for y in (0, tech.ROW, tech.HEIGHT)]
    supplies = [("VSS", 0, 0), ("VDD", 0, tech.ROW), ("VSS", 0, tech.HEIGHT)]
    for layer, box in [("prBoundary", db.Box(0, 0, width, tech.HEIGHT))] + rails + shapes:
        cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(box)
    for text, x, y, *layer in supplies + labels:
        index = layout.layer(*tech.LAYERS[layer[0] if layer else "Metal1.text"])
        cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))
    return layout, cell


def pad(x, y):
    return ("Metal1", db.Box(x - WIDE, y - NARROW, x + WIDE, y + NARROW))


def via(x, y):
    return ("Via1", db.Box(x - HALF, y - HALF, x + HALF, y + HALF))


def one_pin(width, shapes, x=2 * PITCH, y=MIDDLE):
    return sites.count(*make(width, [pad(x, y)] + shapes, [("A", x, y)]))["A"]


def test_run_length():
    assert sites.RUN == RUN == 720


@pytest.mark.parametrize("shortened, expected", [(0, 2), (GRID, 1)])
def test_bar(shortened, expected):
    bar = ("Metal1", db.Box(PITCH - WIDE + shortened, MIDDLE - NARROW, 2 * PITCH + WIDE, MIDDLE + NARROW))
    layout, cell = make(4 * PITCH, [bar], [("A", 2 * PITCH, MIDDLE)])
    assert sites.count(layout, cell) == {"A": {"N": expected, "FN": expected}}


@pytest.mark.parametrize("closer, expected", [(0, 1), (GRID, 0)])
def test_foreign_metal2(closer, expected):
    x = 2 * PITCH
    half_width = tech.rule("M2.a") // 2
    below = MIDDLE - RUN // 2 - tech.rule("M2.b")
    above = MIDDLE + RUN // 2 + tech.rule("M2.b") - closer
    bars = [("Metal2", db.Box(x - half_width, below - 400, x + half_width, below)),
            ("Metal2", db.Box(x - half_width, above, x + half_width, above + 400))]
    assert one_pin(4 * PITCH, bars) == {"N": expected, "FN": expected}


@pytest.mark.parametrize("dx, dy, expected", [
    (0, tech.rule("V1.b"), 1),
    (0, tech.rule("V1.b") - GRID, 0),
    (130, 180, 1),
    (130, 175, 0),
])
def test_foreign_via(dx, dy, expected):
    x = 2 * PITCH
    other = via(x + 2 * HALF + dx, MIDDLE + 2 * HALF + dy) if dx else via(x, MIDDLE + 2 * HALF + dy)
    assert one_pin(4 * PITCH, [other]) == {"N": expected, "FN": expected}


@pytest.mark.parametrize("rail, side", [(0, 1), (tech.ROW, -1), (tech.ROW, 1), (tech.HEIGHT, -1)])
@pytest.mark.parametrize("closer, expected", [(0, 1), (GRID, 0)])
def test_rail_keepout(rail, side, closer, expected):
    y = rail + side * (tech.RAIL_KEEPOUT + LANDING - closer)
    assert one_pin(4 * PITCH, [], y=y) == {"N": expected, "FN": expected}


def test_own_net_does_not_block():
    x = 2 * PITCH
    own = [via(x, MIDDLE), ("Metal2", db.Box(x - 100, MIDDLE - 300, x + 100, MIDDLE + 300))]
    assert one_pin(4 * PITCH, own) == {"N": 1, "FN": 1}


def test_activ_does_not_join():
    x = 2 * PITCH
    contact = tech.rule("Cnt.a") // 2
    other_y = MIDDLE + 2 * HALF + tech.rule("V1.b") - GRID
    shapes = [
        via(x, other_y),
        ("Metal1", db.Box(x - 120, other_y - 80, x + 600, other_y + 80)),
        ("Metal1", db.Box(x + 400, MIDDLE - 80, x + 600, other_y)),
        ("Activ", db.Box(x - 100, MIDDLE - 150, x + 700, MIDDLE + 150)),
        ("Cont", db.Box(x - contact, MIDDLE - contact, x + contact, MIDDLE + contact)),
        ("Cont", db.Box(x + 500 - contact, MIDDLE - contact, x + 500 + contact, MIDDLE + contact)),
    ]
    assert one_pin(5 * PITCH, shapes) == {"N": 0, "FN": 0}


def test_poly_joins():
    contact = tech.rule("Cnt.a") // 2
    far = 4 * PITCH
    shapes = [
        pad(far, MIDDLE),
        ("GatPoly", db.Box(2 * PITCH, MIDDLE - 100, far, MIDDLE + 100)),
        ("Cont", db.Box(2 * PITCH - contact, MIDDLE - contact, 2 * PITCH + contact, MIDDLE + contact)),
        ("Cont", db.Box(far - contact, MIDDLE - contact, far + contact, MIDDLE + contact)),
    ]
    assert one_pin(6 * PITCH, shapes) == {"N": 2, "FN": 2}


@pytest.mark.parametrize("swap", [False, True])
def test_two_pins_either_order(swap):
    bar_left = 3 * PITCH if swap else PITCH
    pad_x = PITCH if swap else 4 * PITCH
    bar = ("Metal1", db.Box(bar_left - WIDE, MIDDLE - NARROW, bar_left + PITCH + WIDE, MIDDLE + NARROW))
    pins = [[bar, ("A", bar_left, MIDDLE)], [pad(pad_x, MIDDLE), ("B", pad_x, MIDDLE)]]
    if swap:
        pins.reverse()
    layout, cell = make(6 * PITCH, [shape for shape, _ in pins], [label for _, label in pins])
    assert sites.count(layout, cell) == {"A": {"N": 2, "FN": 2}, "B": {"N": 1, "FN": 1}}


def bar_cell(width, mirrored=False):
    """A bar over three columns, the first blocked by a foreign via."""
    flip = db.Trans(db.Trans.M90, width, 0) if mirrored else db.Trans()
    bar = db.Box(PITCH - WIDE, MIDDLE - NARROW, 3 * PITCH + WIDE, MIDDLE + NARROW)
    other = via(PITCH, MIDDLE + 2 * HALF + 100)[1]
    label = flip * db.Point(2 * PITCH, MIDDLE)
    shapes = [("Metal1", bar.transformed(flip)), ("Via1", other.transformed(flip))]
    return make(width, shapes, [("A", label.x, label.y)])


def test_mirror_on_grid():
    width = 6 * PITCH
    found = sites.columns(*bar_cell(width))["A"]
    assert found == {"N": [2 * PITCH, 3 * PITCH], "FN": [3 * PITCH, 4 * PITCH]}
    assert sites.columns(*bar_cell(width, mirrored=True))["A"] == {"N": found["FN"], "FN": found["N"]}


def test_mirror_off_grid():
    width = 6 * PITCH + PITCH // 2
    assert sites.count(*bar_cell(width)) == {"A": {"N": 2, "FN": 1}}
    assert sites.count(*bar_cell(width, mirrored=True)) == {"A": {"N": 1, "FN": 2}}


def test_pin_layer_label():
    layout, cell = make(4 * PITCH, [pad(2 * PITCH, MIDDLE)], [("A", 2 * PITCH, MIDDLE, "Metal1.pin")])
    assert sites.count(layout, cell) == {"A": {"N": 1, "FN": 1}}


def test_gds(tmp_path):
    layout, cell = bar_cell(6 * PITCH)
    path = tmp_path / "planted.gds"
    layout.write(str(path))
    assert sites.count_gds(path) == sites.count(layout, cell) == {"A": {"N": 2, "FN": 2}}


def test_missing_and_garbled(tmp_path):
    with pytest.raises(checks.CheckError, match="no layout"):
        sites.count_gds(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a stream\n" * 8)
    with pytest.raises(checks.CheckError, match="not a readable layout"):
        sites.count_gds(garbled)


def test_label_on_no_metal():
    layout, cell = make(4 * PITCH, [pad(2 * PITCH, MIDDLE)], [("A", 2 * PITCH, MIDDLE + PITCH)])
    with pytest.raises(sites.SiteError, match="on no Metal1"):
        sites.count(layout, cell)


def test_no_signal_pin():
    layout, cell = make(4 * PITCH, [pad(2 * PITCH, MIDDLE)], [])
    with pytest.raises(sites.SiteError, match="no labelled signal pin"):
        sites.count(layout, cell)


def test_no_boundary():
    layout = db.Layout()
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(*tech.LAYERS["Metal1"])).insert(pad(2 * PITCH, MIDDLE)[1])
    cell.shapes(layout.layer(*tech.LAYERS["Metal1.text"])).insert(db.Text("A", db.Trans(2 * PITCH, MIDDLE)))
    with pytest.raises(sites.SiteError, match="no prBoundary"):
        sites.count(layout, cell)


def test_labels_of_inner_nodes_are_no_pins():
    layout, cell = make(4 * PITCH, [pad(2 * PITCH, MIDDLE)], [("A", 2 * PITCH, MIDDLE), ("node", 2 * PITCH, MIDDLE)])
    assert set(sites.count(layout, cell, ["A"])) == {"A"}
    assert set(sites.count(layout, cell)) == {"A", "node"}
