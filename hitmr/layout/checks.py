from pathlib import Path

import klayout.db as db

from hitmr.layout import tech

ABOVE_METAL1 = ("Via1", "Metal2", "Via2", "Metal3")
RAIL_CENTRES = (0, tech.ROW, tech.HEIGHT)


class CheckError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def rail_clearance(path, keepout=tech.RAIL_KEEPOUT):
    """Shapes above Metal1 closer than keepout to a rail centre, as (layer, box, rail y) rows."""
    layout, top = read(path)
    found = []
    for name in ABOVE_METAL1:
        index = layout.find_layer(*tech.LAYERS[name])
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            box = shapes.shape().bbox().transformed(shapes.trans())
            shapes.next()
            for y in RAIL_CENTRES:
                distance = max(box.bottom - y, y - box.top, 0)
                if distance < keepout:
                    found.append((name, box, y))
    return found


def halves_in_poly(drawing):
    """Metal shapes of nets other than VDD that overlap the VDD rail's band."""
    half = tech.RAIL_WIDTH // 2
    band = db.Box(-10 ** 6, tech.ROW - half, 10 ** 6, tech.ROW + half)
    return [(layer, box, net) for layer, box, net in drawing.shapes
            if layer in ("Metal1", "Metal2") and net != "VDD" and box.overlaps(band)]
