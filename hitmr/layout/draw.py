from dataclasses import dataclass, field

import klayout.db as db

from hitmr.layout import tech, tracks

HALF_WIRE = tech.rule("M1.a") // 2
CONTACT = tech.rule("Cnt.a")
ACTIV_OVER_CONTACT = tech.rule("Cnt.c")
METAL_END = tech.rule("M1.c1")
POLY_PAD = tech.POLY_PAD
GATE_HALF = tech.GATE_LENGTH // 2
ENDCAP = tech.rule("Gat.c")
# the shortest poly line that meets the minimum poly area (Gat.e)
POLY_LENGTH = -(-tech.rule("Gat.e") // (tech.GATE_LENGTH * 10)) * 10
PIN_PAD_HALF_X = tech.rule("V1.a") // 2 + tech.rule("V1.c1")
PIN_PAD_HALF_Y = tech.rule("V1.a") // 2 + tech.rule("V1.c")
RAIL_NETS = {"VSS": 0, "VDD": tech.ROW}
VIA = tech.rule("V1.a")
METAL2_HALF = tech.rule("M2.a") // 2
WIDE_HALF = tech.rule("M1.e.width") // 2
# the kit's deck flags a parallel run from one nm past M1.e.run, as its projection_limits do
WIDE_RUN = tech.rule("M1.e.run") + 1


class DrawError(RuntimeError):
    pass


@dataclass
class Drawing:
    """Shapes by layer, with the net of every metal shape, for the GDS and the abstract."""
    width: int
    height: int = tech.HEIGHT
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, left, bottom, right, top, net=None):
        if right <= left or top <= bottom:
            raise DrawError(f"empty {layer} box {left},{bottom},{right},{top}")
        self.shapes.append((layer, db.Box(left, bottom, right, top), net))

    def region(self, layer, net=None):
        region = db.Region()
        for name, box, owner in self.shapes:
            if name == layer and (net is None or owner == net):
                region.insert(box)
        return region.merged()

    def nets(self, layer):
        return sorted({owner for name, _, owner in self.shapes if name == layer and owner})


class Half:
    """Adds shapes in a half's own y, measured from its VSS rail; the upper half is mirrored."""

    def __init__(self, drawing, half):
        self.drawing = drawing
        self.upper = half == 1

    def y(self, value):
        return tech.HEIGHT - value if self.upper else value

    def add(self, layer, left, bottom, right, top, net=None):
        b, t = self.y(bottom), self.y(top)
        self.drawing.add(layer, left, min(b, t), right, max(b, t), net)

    def label(self, text, x, y):
        self.drawing.labels.append((text, x, self.y(y)))


def cell_width(columns):
    return tech.sites_for(columns) * tech.SITE_WIDTH


def draw(frame, routing):
    placement = frame.placement
    width = cell_width(placement.columns)
    drawing = Drawing(width)
    drawing.add("prBoundary", 0, 0, width, tech.HEIGHT)
    draw_template(drawing, placement)
    for h in (0, 1):
        half = Half(drawing, h)
        draw_devices(half, placement, h, routing)
    for stripe in frame.stripes:
        draw_stripe(Half(drawing, stripe.half), stripe)
    draw_routing(drawing, frame, routing)
    fill_notches(drawing)
    check_metal_area(drawing)
    check_wide_metal(drawing)
    return drawing


def draw_template(drawing, placement):
    w = drawing.width
    rail = tech.RAIL_WIDTH // 2
    for net, y in (("VSS", 0), ("VDD", tech.ROW), ("VSS", tech.HEIGHT)):
        drawing.add("Metal1", 0, y - rail, w, y + rail, net)
        drawing.add("Metal1.pin", 0, y - rail, w, y + rail, net)
        drawing.labels.append((net, w // 2, y))
    past = tech.IMPLANT_OVERHANG
    implant = tech.TIE_HEIGHT // 2 + tech.rule("pSD.c1")
    for y in (0, tech.HEIGHT):
        draw_tie(drawing, y, [])
        drawing.add("pSD", -past, y - implant, w + past, y + implant)
    crossings = [tech.x_of(2 * slot + 1) for slot in sorted(placement.crossings.values())]
    draw_tie(drawing, tech.ROW, crossings)
    drawing.add("NWell", -tech.NWELL_OVERHANG, tech.NWELL_BOTTOM, w + tech.NWELL_OVERHANG,
                tech.HEIGHT - tech.NWELL_BOTTOM)
    well_tie = tech.ROW - tech.TIE_HEIGHT // 2 - tech.rule("pSD.d1")
    for h in (0, 1):
        Half(drawing, h).add("pSD", -past, tech.PMOS_IMPLANT_BOTTOM, w + past, well_tie)


def draw_tie(drawing, y, cuts):
    w = drawing.width
    tie = tech.TIE_HEIGHT // 2
    keep = GATE_HALF + tech.rule("Gat.d")
    pieces = []
    start = 0
    for x in cuts:
        pieces.append((start, x - keep))
        start = x + keep
    pieces.append((start, w))
    for left, right in pieces:
        if right <= left or (right - left) * tech.TIE_HEIGHT < tech.rule("Act.d"):
            continue
        contacts = [c for c in range(tech.SITE_WIDTH // 2, w, tech.TIE_PITCH)
                    if c - CONTACT // 2 - ACTIV_OVER_CONTACT >= left and c + CONTACT // 2 + ACTIV_OVER_CONTACT <= right]
        if not contacts:
            continue
        drawing.add("Activ", left, y - tie, right, y + tie)
        for c in contacts:
            drawing.add("Cont", c - CONTACT // 2, y - CONTACT // 2, c + CONTACT // 2, y + CONTACT // 2)


def draw_devices(half, placement, h, routing):
    for p in placement.placed:
        if p.half != h:
            continue
        low, high = tech.row_span(p.unit.kind, p.unit.width)
        half.add("Activ", tech.x_of(2 * p.slot) - tech.CONTACT_REACH, low,
                 tech.x_of(2 * p.slot + 2) + tech.CONTACT_REACH, high)
    pads = {}
    for (ph, j, t), net, _ in routing.pads:
        if ph == h:
            pads.setdefault((j, net), []).append(tech.track_y(t))
    for slot in range(placement.slots):
        x = tech.x_of(2 * slot + 1)
        for net, role in placement.lines(h, slot):
            ends = []
            if role != "jumper":
                for kind in ("nmos", "pmos"):
                    p = placement.at(h, slot, kind)
                    if p is not None:
                        low, high = tech.row_span(kind, p.unit.width)
                        ends += [low - ENDCAP, high + ENDCAP]
            for y in pads.get((2 * slot + 1, net), []):
                ends += [y - POLY_PAD // 2, y + POLY_PAD // 2]
                half.add("GatPoly", x - POLY_PAD // 2, y - POLY_PAD // 2, x + POLY_PAD // 2, y + POLY_PAD // 2)
                half.add("Cont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
            if role != "gate":
                ends.append(tech.ROW)
            if not ends:
                raise DrawError(f"{placement.cell}: poly line of {net} in half {h} has nothing to reach")
            bottom, top = min(ends), max(ends)
            if top - bottom < POLY_LENGTH:
                if role != "gate":
                    bottom = top - POLY_LENGTH
                else:
                    top = bottom + POLY_LENGTH
            half.add("GatPoly", x - GATE_HALF, bottom, x + GATE_HALF, top)


def draw_stripe(half, stripe):
    x = tech.x_of(stripe.column)
    for y in stripe.rows:
        half.add("Cont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
    half.add("Metal1", x - HALF_WIRE, stripe.low, x + HALF_WIRE, stripe.high, stripe.net)


def draw_routing(drawing, frame, routing):
    for (h, j, t), net in routing.nodes.items():
        x, y = tech.x_of(j), tech.track_y(t)
        Half(drawing, h).add("Metal1", x - HALF_WIRE, y - HALF_WIRE, x + HALF_WIRE, y + HALF_WIRE, net)
    for (h, j, t), (_, k, u), net in routing.edges:
        Half(drawing, h).add("Metal1", tech.x_of(j) - HALF_WIRE, tech.track_y(t) - HALF_WIRE,
                             tech.x_of(k) + HALF_WIRE, tech.track_y(u) + HALF_WIRE, net)
    for stripe in frame.stripes:
        for t in range(tech.TRACKS):
            node = (stripe.half, stripe.column, t)
            if routing.nodes.get(node) != stripe.net or node in frame.fixed:
                continue
            if tracks.wire_gap(t, stripe.low, stripe.high) >= tech.rule("M1.b"):
                continue
            y = tech.track_y(t)
            x = tech.x_of(stripe.column)
            Half(drawing, stripe.half).add("Metal1", x - HALF_WIRE, min(y - HALF_WIRE, stripe.low),
                                           x + HALF_WIRE, max(y + HALF_WIRE, stripe.high), stripe.net)
    for (h, j, t), net, orientation in routing.pads:
        x, y = tech.x_of(j), tech.track_y(t)
        reach = CONTACT // 2 + METAL_END
        if orientation == "vertical":
            Half(drawing, h).add("Metal1", x - HALF_WIRE, y - reach, x + HALF_WIRE, y + reach, net)
        else:
            Half(drawing, h).add("Metal1", x - reach, y - HALF_WIRE, x + reach, y + HALF_WIRE, net)
    for (h, j, t), net in routing.stubs:
        x, y = tech.x_of(j), tech.track_y(t)
        rail = RAIL_NETS[net]
        Half(drawing, h).add("Metal1", x - HALF_WIRE, min(y, rail), x + HALF_WIRE, max(y, rail), net)
    for (h, k, t), net, _ in routing.vias:
        x, y = tech.M2_OFFSET + k * tech.M2_PITCH, tech.track_y(t)
        half = Half(drawing, h)
        half.add("Metal1", x - PIN_PAD_HALF_X, y - PIN_PAD_HALF_Y, x + PIN_PAD_HALF_X, y + PIN_PAD_HALF_Y, net)
        half.add("Via1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2, net)
    draw_metal2(drawing, routing)
    for net, sites in sorted(routing.pins.items()):
        half = Half(drawing, frame.pin_half[net])
        for j, t, k in sites:
            x, y = tech.M2_OFFSET + k * tech.M2_PITCH, tech.track_y(t)
            half.add("Metal1", x - PIN_PAD_HALF_X, y - PIN_PAD_HALF_Y, x + PIN_PAD_HALF_X, y + PIN_PAD_HALF_Y, net)
            half.add("Metal1.pin", x - PIN_PAD_HALF_X, y - PIN_PAD_HALF_Y, x + PIN_PAD_HALF_X, y + PIN_PAD_HALF_Y, net)
        j, t, k = sites[0]
        half.label(net, tech.M2_OFFSET + k * tech.M2_PITCH, tech.track_y(t))


def draw_metal2(drawing, routing):
    linked = {(a, b) for a, b, _ in routing.metal2_edges}
    for (h, k, t), net in sorted(routing.metal2.items()):
        if ((h, k, t - 1), (h, k, t)) in linked:
            continue
        run = [t]
        while ((h, k, run[-1]), (h, k, run[-1] + 1)) in linked:
            run.append(run[-1] + 1)
        x = tech.M2_OFFSET + k * tech.M2_PITCH
        bottom, top = tech.metal2_ends(tech.track_y(run[0]) - tech.VIA_REACH, tech.track_y(run[-1]) + tech.VIA_REACH)
        Half(drawing, h).add("Metal2", x - METAL2_HALF, bottom, x + METAL2_HALF, top, net)


def fill_notches(drawing, passes=4):
    """Close the gaps below the metal space rule between shapes of one net."""
    for layer, space in (("Metal1", tech.rule("M1.b")), ("Metal2", tech.rule("M2.b"))):
        for net in drawing.nets(layer):
            for step in range(passes):
                metric = db.Metrics.Projection if step % 2 == 0 else db.Metrics.Euclidian
                pairs = drawing.region(layer, net).space_check(space, False, metric)
                boxes = sorted({snap_out(p.bbox()) for p in pairs.each()})
                boxes = [b for b in boxes if b[2] > b[0] and b[3] > b[1]]
                if not boxes:
                    break
                for box in boxes:
                    drawing.add(layer, *box, net)
            else:
                if not drawing.region(layer, net).space_check(space).is_empty():
                    raise DrawError(f"{layer} of {net} keeps a gap below {space} nm")
            # a hole enclosed by one net's wires can leave a ring narrower than the width rule
            for hole in drawing.region(layer, net).holes().each():
                for piece in hole.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    drawing.add(layer, *snap_out(piece.bbox()), net)


def snap_out(box, grid=tech.rule("grid")):
    return (box.left // grid * grid, box.bottom // grid * grid,
            -(-box.right // grid) * grid, -(-box.top // grid) * grid)


def check_metal_area(drawing):
    for net in drawing.nets("Metal1"):
        for polygon in drawing.region("Metal1", net).each():
            if polygon.area() < tech.rule("M1.d"):
                raise DrawError(f"Metal1 of {net} at {polygon.bbox()} is below the minimum area")


@dataclass(order=True, frozen=True)
class WideConflict:
    gap: int
    nets: tuple
    wide_nets: tuple
    box: tuple

    def describe(self):
        left, bottom, right, top = (value / 1000 for value in self.box)
        return (f"Metal1 of {', '.join(self.nets)} is {self.gap} nm from a piece of {', '.join(self.wide_nets)} "
                f"wider than {tech.rule('M1.e.width')} nm over more than {tech.rule('M1.e.run')} nm, "
                f"at ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um")


def wide_metal_conflicts(drawing):
    """Places where Metal1 is closer than M1.e to Metal1 wider than M1.e.width over a parallel run
    longer than M1.e.run, measured as the kit's deck does, the narrowest gap first."""
    unowned = [box for layer, box, net in drawing.shapes if layer == "Metal1" and not net]
    if unowned:
        raise DrawError(f"Metal1 at {unowned[0]} has no net, so M1.e cannot be checked")
    metal = drawing.region("Metal1")
    if metal.is_empty():
        raise DrawError("no Metal1 to check for M1.e")
    # shrinking and growing back by half the width leaves only the pieces wider than it, as in the deck
    wide = metal.sized(-WIDE_HALF).sized(WIDE_HALF)
    # The check runs unshielded. The deck's shielded check does not see two wide pieces that face each
    # other, because each lies in both of its inputs, and the rule covers them.
    pairs = metal.separation_check(wide, tech.rule("M1.e"), False, db.Metrics.Euclidian, None, WIDE_RUN, None,
                                   False)
    by_net = {net: drawing.region("Metal1", net) for net in drawing.nets("Metal1")}
    found = set()
    for pair in pairs.each():
        box = pair.bbox()
        found.add(WideConflict(pair.distance(), nets_at(by_net, pair.first), nets_at(by_net, pair.second),
                               (box.left, box.bottom, box.right, box.top)))
    return sorted(found)


def nets_at(by_net, edge):
    touched = db.Edges([edge])
    nets = tuple(net for net, region in by_net.items() if not region.interacting(touched).is_empty())
    if not nets:
        raise DrawError(f"Metal1 edge {edge} belongs to no net")
    return nets


def check_wide_metal(drawing):
    conflicts = wide_metal_conflicts(drawing)
    if conflicts:
        more = f", and {len(conflicts) - 1} more" if len(conflicts) > 1 else ""
        raise DrawError(f"M1.e: {conflicts[0].describe()}{more}")


def to_layout(drawing, name):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(name)
    for layer in sorted({s[0] for s in drawing.shapes} | {"Metal1.text"}):
        number, datatype = tech.LAYERS[layer]
        index = layout.layer(number, datatype)
        top.shapes(index).insert(drawing.region(layer))
    text = layout.layer(*tech.LAYERS["Metal1.text"])
    for label, x, y in sorted(drawing.labels):
        top.shapes(text).insert(db.Text(label, db.Trans(x, y)))
    return layout


def write_gds(drawing, name, path):
    layout = to_layout(drawing, name)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
