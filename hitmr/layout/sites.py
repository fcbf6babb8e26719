import math

import klayout.db as db

from hitmr.layout import checks
from hitmr.circuits import SUPPLIES
from hitmr.layout import tech

GRID = tech.rule("grid")
VIA_HALF = tech.rule("V1.a") // 2
VIA_SPACE = tech.rule("V1.b")
# Metal1 landing half sizes (x, y) in its two orientations
LANDINGS = (
    (VIA_HALF + tech.rule("V1.c1"), VIA_HALF + tech.rule("V1.c")),
    (VIA_HALF + tech.rule("V1.c"), VIA_HALF + tech.rule("V1.c1")),
)
RUN_HALF_WIDTH = tech.rule("M2.a") // 2
RUN_SPACE = tech.rule("M2.b")
LANDING_HALF_HEIGHT = VIA_HALF + tech.rule("M2.c1")
# the shortest run of minimum width that meets the minimum area, on the grid
AREA_LENGTH = -(-tech.rule("M2.d") // tech.rule("M2.a"))
RUN = -(-AREA_LENGTH // GRID) * GRID
# The via sits on the track centre only because its Metal2 landing is no wider than the run.
assert VIA_HALF + tech.rule("M2.c") <= RUN_HALF_WIDTH
HALVES = (
    (tech.RAIL_KEEPOUT, tech.ROW - tech.RAIL_KEEPOUT),
    (tech.ROW + tech.RAIL_KEEPOUT, tech.HEIGHT - tech.RAIL_KEEPOUT),
)
CONDUCTORS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
JOINS = (("GatPoly", "Cont", "Metal1"), ("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"))
LABEL_LAYERS = ("Metal1.text", "Metal1.pin")


class SiteError(checks.CheckError):
    pass


def count(layout, cell, names=None):
    """Via1 access sites of every signal pin, as {pin: {"N": sites, "FN": sites}}; names, where given,
    are the pins, and other labels mark inner nodes."""
    found = columns(layout, cell, names)
    return {pin: {frame: len(tracks) for frame, tracks in found[pin].items()} for pin in found}


def count_gds(path, names=None):
    layout, cell = checks.read(path)
    return count(layout, cell, names)


def columns(layout, cell, names=None):
    """Site columns of every signal pin, as {pin: {"N": [x], "FN": [x]}} in each frame's own x."""
    extraction, regions = extract(layout, cell)
    frames = {"N": db.Trans(), "FN": db.Trans(db.Trans.M90, sum(span(layout, cell)), 0)}
    found = {}
    for pin, net in pins(layout, cell, extraction, regions, names).items():
        own = {name: extraction.shapes_of_net(net, regions[name], True) for name in ("Metal1", "Via1", "Metal2")}
        metal1 = own["Metal1"]
        vias = regions["Via1"] - own["Via1"]
        metal2 = regions["Metal2"] - own["Metal2"]
        found[pin] = {frame: frame_columns(metal1.transformed(trans), vias.transformed(trans),
                                           metal2.transformed(trans)) for frame, trans in frames.items()}
    return found


def flat(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def extract(layout, cell):
    """Nets of the conductors, flattened."""
    extraction = db.LayoutToNetlist(cell.name, layout.dbu)
    regions = {name: flat(layout, cell, name) for name in CONDUCTORS}
    for name, region in regions.items():
        extraction.register(region, name)
        extraction.connect(region)
    for low, via, high in JOINS:
        extraction.connect(regions[low], regions[via])
        extraction.connect(regions[via], regions[high])
    extraction.extract_netlist()
    return extraction, regions


def span(layout, cell):
    boundary = flat(layout, cell, "prBoundary")
    if boundary.is_empty():
        raise SiteError(f"{cell.name} has no prBoundary to mirror about")
    box = boundary.bbox()
    return box.left, box.right


def pins(layout, cell, extraction, regions, names=None):
    """Net of every signal pin label, found on the Metal1 under the label's point."""
    nets = {}
    for name in LABEL_LAYERS:
        index = layout.find_layer(*tech.LAYERS[name])
        if index is None:
            continue
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            net = extraction.probe_net(regions["Metal1"], db.Point(text.x, text.y))
            if net is None:
                raise SiteError(f"{cell.name}: label {text.string} at {text.x},{text.y} lies on no Metal1")
            if text.string in SUPPLIES or (names is not None and text.string not in names):
                continue
            known = nets.setdefault(text.string, net)
            if known.cluster_id != net.cluster_id:
                raise SiteError(f"{cell.name}: label {text.string} marks two nets")
    if not nets:
        raise SiteError(f"{cell.name} has no labelled signal pin")
    return dict(sorted(nets.items()))


def boxes(region):
    """Rectangles of a region, or the boxes around its trapezoids where edges slant."""
    return [piece.bbox() for piece in region.decompose_trapezoids_to_region().each()]


def frame_columns(metal1, vias, metal2):
    """Tracks where a via and its run fit, with the pin's metal in this frame."""
    area = metal1.bbox()
    first = -((tech.M2_OFFSET - area.left) // tech.M2_PITCH)
    last = (area.right - tech.M2_OFFSET) // tech.M2_PITCH
    via_boxes, metal2_boxes = boxes(vias), boxes(metal2)
    found = []
    for track in range(first, last + 1):
        x = tech.M2_OFFSET + track * tech.M2_PITCH
        if is_site(x, metal1, via_boxes, metal2_boxes):
            found.append(x)
    return found


def is_site(x, metal1, via_boxes, metal2_boxes):
    via = cleared(x, VIA_HALF, VIA_HALF, VIA_HALF, VIA_SPACE, via_boxes)
    landings = [free(contained(x, half_x, half_y, metal1), via) for half_x, half_y in LANDINGS]
    for low, high in HALVES:
        # the run is placed by its bottom edge
        bottoms = free([(low, high - RUN)], cleared(x, RUN_HALF_WIDTH, 0, RUN, RUN_SPACE, metal2_boxes))
        run = [(first + LANDING_HALF_HEIGHT, last + RUN - LANDING_HALF_HEIGHT) for first, last in snap(bottoms)]
        if any(snap(intersect(run, landing)) for landing in landings):
            return True
    return False


def reach(dx, space):
    """Least y gap that keeps space at this x gap, as the rules measure distance (Euclidean)."""
    if dx >= space:
        return 0
    return math.isqrt(space * space - dx * dx - 1) + 1


def cleared(x, half_x, below, above, space, others):
    """Open intervals of y where a shape from y - below to y + above comes closer than space to another."""
    blocked = []
    for box in others:
        dx = max(0, box.left - (x + half_x), (x - half_x) - box.right)
        gap = reach(dx, space)
        if gap:
            blocked.append((box.bottom - gap - above, box.top + gap + below))
    return blocked


def contained(x, half_x, half_y, metal1):
    """Centres, in closed intervals, where the landing lies inside the metal."""
    area = metal1.bbox()
    strip = db.Region(db.Box(x - half_x, area.bottom - half_y, x + half_x, area.top + half_y))
    outside = [piece.bbox() for piece in (strip - metal1).each()]
    blocked = [(piece.bottom - half_y, piece.top + half_y) for piece in outside]
    return free([(area.bottom + half_y, area.top - half_y)], blocked)


def free(allowed, blocked):
    """Closed intervals of allowed less the open blocked intervals."""
    result = [(low, high) for low, high in allowed if low <= high]
    for cut_low, cut_high in blocked:
        kept = []
        for low, high in result:
            if cut_high <= low or cut_low >= high:
                kept.append((low, high))
                continue
            if low <= cut_low:
                kept.append((low, cut_low))
            if cut_high <= high:
                kept.append((cut_high, high))
        result = kept
    return result


def intersect(first, second):
    pairs = [(max(a_low, b_low), min(a_high, b_high)) for a_low, a_high in first for b_low, b_high in second]
    return [(low, high) for low, high in pairs if low <= high]


def snap(spans):
    """Spans on the manufacturing grid, empty ones dropped."""
    result = []
    for low, high in spans:
        low, high = -(-low // GRID) * GRID, high // GRID * GRID
        if low <= high:
            result.append((low, high))
    return result
