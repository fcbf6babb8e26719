from dataclasses import dataclass, field

import klayout.db as db

from hitmr import channel, tech
from hitmr.circuits import SUPPLIES

RAIL_Y = {"VSS": 0, "VDD": tech.ROW}
HALF_WIRE = tech.rule("M1.a") // 2
CONTACT = tech.rule("Cnt.a")
CONTACT_PITCH = tech.rule("Cnt.a") + tech.rule("Cnt.b")
ACTIV_OVER_CONTACT = tech.rule("Cnt.c")
METAL_END = tech.rule("M1.c1")
VIA = tech.rule("V1.a")
VIA_SIDE = tech.rule("V1.c")
VIA_END = tech.rule("V1.c1")
METAL2_HALF = tech.rule("M2.a") // 2
POLY_PAD = tech.rule("Cnt.a") + 2 * tech.rule("Cnt.d")
GATE_PAD_HALF = tech.rule("Cnt.a") // 2 + tech.rule("M1.c1")
ACTIV_MIN_AREA = tech.rule("Act.d")
# a contact stripe that meets nothing else gets a square pad, for Metal1's minimum area (M1.d)
AREA_PAD = 310
assert AREA_PAD * AREA_PAD >= tech.rule("M1.d")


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


class Mirror:
    """Adds shapes of one half, mirrored about the cell's middle for the upper half."""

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


def cell_width(positions):
    right = channel.x_of(positions) + tech.EDGE
    return -(-right // tech.SITE_WIDTH) * tech.SITE_WIDTH


# on the channel side the contacts stay far enough inside the diffusion that their stripe's
# end keeps M1.b from a wire on the first track
CHANNEL_ENCLOSURE = max(ACTIV_OVER_CONTACT, HALF_WIRE + tech.rule("M1.b") + METAL_END - tech.channel_margin())


def contact_rows(width, kind):
    """Contact centres across a finger of this width, as offsets from the diffusion's lower edge."""
    rail_side, channel_side = ACTIV_OVER_CONTACT, CHANNEL_ENCLOSURE
    count = (width - rail_side - channel_side - CONTACT) // CONTACT_PITCH + 1
    if count < 1:
        raise DrawError(f"finger of {width} nm holds no contact")
    span = (count - 1) * CONTACT_PITCH + CONTACT
    room = width - rail_side - channel_side - span
    low_side = channel_side if kind == "pmos" else rail_side
    first = low_side + room // 2 + CONTACT // 2
    return [first + i * CONTACT_PITCH for i in range(count)]


class HalfGeometry:
    def __init__(self, half):
        self.half = half
        self.nmos_bottom = tech.nmos_bottom()
        self.pmos_top = tech.pmos_top()
        self.nmos_width = half.nmos_width
        self.pmos_width = half.pmos_width

    def track(self, k):
        return tech.track_y(self.nmos_width, k)

    def row_span(self, kind, width):
        if kind == "nmos":
            return self.nmos_bottom, self.nmos_bottom + width
        return self.pmos_top - width, self.pmos_top

    def via_y(self, kind, width):
        """Centre of a Via1 on a contact stripe: inside the row and clear of the rail's keep-out."""
        low, high = self.row_span(kind, width)
        reach = VIA // 2 + VIA_END
        # the pad keeps M1.b from a gate contact's pad on the first track, in the next column
        room = GATE_PAD_HALF + tech.rule("M1.b") + AREA_PAD // 2
        centre = (low + high) // 2
        if kind == "nmos":
            y = min(centre, self.track(0) - room)
            if y < tech.RAIL_KEEPOUT + reach:
                raise DrawError(f"no room for a Via1 on a {width} nm NMOS contact")
        else:
            y = max(centre, self.track(self.half.tracks - 1) + room)
            if y > tech.ROW - tech.RAIL_KEEPOUT - reach:
                raise DrawError(f"no room for a Via1 on a {width} nm PMOS contact")
        return y

    def level_y(self, kind_or_track, width=None):
        if kind_or_track == -1:
            return self.via_y("nmos", width)
        if kind_or_track == self.half.tracks:
            return self.via_y("pmos", width)
        return self.track(kind_or_track)


def draw(circuit, placement, halves, routes):
    width = cell_width(placement.positions)
    drawing = Drawing(width)
    drawing.add("prBoundary", 0, 0, width, tech.HEIGHT)
    draw_rails_and_ties(drawing, placement, halves)
    for half in halves:
        draw_half(drawing, circuit, placement, half, routes[half.index])
    fill_notches(drawing)
    return drawing


def fill_notches(drawing, passes=3):
    """Close the gaps below the metal space rule between shapes of one net.

    A Via1 landing is wider than a track wire, and leaves a notch beside a wire of its own net
    in the next column; such a gap is filled, since it joins one net. Gaps between different
    nets are left alone, for the solvers to have kept them clear.
    """
    for layer, space in (("Metal1", tech.rule("M1.b")), ("Metal2", tech.rule("M2.b"))):
        for net in drawing.nets(layer):
            for _ in range(passes):
                pairs = drawing.region(layer, net).space_check(space, False, db.Metrics.Projection)
                boxes = sorted({snap_out(p.bbox()) for p in pairs.each()})
                boxes = [b for b in boxes if b[2] > b[0] and b[3] > b[1]]
                if not boxes:
                    break
                for box in boxes:
                    drawing.add(layer, *box, net)
            else:
                if not drawing.region(layer, net).space_check(space).is_empty():
                    raise DrawError(f"{layer} of {net} keeps a gap below {space} nm")


def snap_out(box, grid=tech.rule("grid")):
    return (box.left // grid * grid, box.bottom // grid * grid,
            -(-box.right // grid) * grid, -(-box.top // grid) * grid)


def draw_rails_and_ties(drawing, placement, halves):
    w = drawing.width
    rail = tech.RAIL_WIDTH // 2
    for net, y in (("VSS", 0), ("VDD", tech.ROW), ("VSS", tech.HEIGHT)):
        drawing.add("Metal1", 0, y - rail, w, y + rail, net)
        drawing.add("Metal1.pin", 0, y - rail, w, y + rail, net)
        drawing.labels.append((net, w // 2, y))
    implant = tech.TIE_HEIGHT // 2 + tech.rule("pSD.c1")
    past = tech.IMPLANT_OVERHANG
    # substrate ties under both VSS rails, in pSD as the kit's cells draw them
    for y in (0, tech.HEIGHT):
        draw_tie(drawing, y, [])
        drawing.add("pSD", -past, y - implant, w + past, y + implant)
    # the well tie under the VDD rail, cut where a gate line crosses between the halves
    link_x = sorted({channel.x_of(p.x) for p in placement.placed if p.column.index in linked(placement)})
    draw_tie(drawing, tech.ROW, link_x)


def linked(placement):
    result = set()
    for lower, upper in placement.links:
        result.update((lower, upper))
    return result


def lonely(placement, net):
    """A net with one diffusion terminal and nothing else, such as a cut source."""
    count = 0
    for half in (0, 1):
        for kind in ("nmos", "pmos"):
            count += sum(1 for n, _ in placement.contacts(half, kind).values() if n == net)
    gates = sum(1 for p in placement.placed if p.column.gate == net)
    return count == 1 and gates == 0


def draw_tie(drawing, y, cuts):
    w = drawing.width
    tie = tech.TIE_HEIGHT // 2
    keep = tech.GATE_LENGTH // 2 + tech.rule("Gat.d")
    pieces = []
    start = 0
    for x in cuts:
        pieces.append((start, x - keep))
        start = x + keep
    pieces.append((start, w))
    for left, right in pieces:
        if right <= left or (right - left) * tech.TIE_HEIGHT < ACTIV_MIN_AREA:
            continue
        contacts = [c for c in range(tech.SITE_WIDTH // 2, w, tech.TIE_PITCH)
                    if c - CONTACT // 2 - ACTIV_OVER_CONTACT >= left and c + CONTACT // 2 + ACTIV_OVER_CONTACT <= right]
        if not contacts:
            continue
        drawing.add("Activ", left, y - tie, right, y + tie)
        for c in contacts:
            drawing.add("Cont", c - CONTACT // 2, y - CONTACT // 2, c + CONTACT // 2, y + CONTACT // 2)


def draw_half(drawing, circuit, placement, half, routes):
    m = Mirror(drawing, half.index)
    g = HalfGeometry(half)
    w = drawing.width
    placed = placement.half(half.index)
    links = linked(placement)
    routes = {net: r for net, r in routes.items() if net != "_stats"}

    # the NWell reaches from the PMOS to the VDD rail, where the other half's NWell meets it;
    # the PMOS implant stops short of the well tie, and both overlap the neighbours as the kit's cells do
    pbot = g.pmos_top - max(g.pmos_width, tech.MIN_FINGER)
    past = tech.IMPLANT_OVERHANG
    m.add("NWell", -tech.NWELL_OVERHANG, pbot - tech.rule("NW.c"), w + tech.NWELL_OVERHANG, tech.ROW)
    m.add("pSD", -past, pbot - tech.rule("pSD.i"), w + past, tech.ROW - tech.TIE_HEIGHT // 2 - tech.rule("pSD.d1"))

    # diffusion of every finger, and the poly line of every column
    for p in placed:
        for kind in ("nmos", "pmos"):
            unit = p.column.unit(kind)
            if unit is None:
                continue
            low, high = g.row_span(kind, unit.width)
            left = channel.x_of(p.x - 1) - tech.CONTACT_REACH
            right = channel.x_of(p.x + 1) + tech.CONTACT_REACH
            m.add("Activ", left, low, right, high)

    contacts_at = {}
    for kind in ("nmos", "pmos"):
        for position, (net, widths) in placement.contacts(half.index, kind).items():
            contacts_at[(kind, position)] = (net, min(widths))

    gate_contacts = {}
    for net, r in routes.items():
        for gx, k in r.gate_contacts:
            gate_contacts[gx] = (net, k)

    for p in placed:
        x = channel.x_of(p.x)
        ends = []
        for kind in ("nmos", "pmos"):
            unit = p.column.unit(kind)
            if unit is not None:
                low, high = g.row_span(kind, unit.width)
                ends += [low - tech.rule("Gat.c"), high + tech.rule("Gat.c")]
        if p.x in gate_contacts:
            net, k = gate_contacts[p.x]
            if net != p.column.gate:
                raise DrawError(f"{circuit.name}: gate contact of {net} on a {p.column.gate} gate")
            y = g.track(k)
            ends += [y - POLY_PAD // 2, y + POLY_PAD // 2]
            m.add("GatPoly", x - POLY_PAD // 2, y - POLY_PAD // 2, x + POLY_PAD // 2, y + POLY_PAD // 2)
            m.add("Cont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
            m.add("Metal1", x - HALF_WIRE, y - GATE_PAD_HALF, x + HALF_WIRE, y + GATE_PAD_HALF, net)
        if p.column.index in links:
            ends.append(tech.ROW)
        m.add("GatPoly", x - tech.GATE_LENGTH // 2, min(ends), x + tech.GATE_LENGTH // 2, max(ends))

    # contacts in the diffusion, with their Metal1 stripes
    through = {position: net for net, position in half.through}
    for (kind, position), (net, width) in sorted(contacts_at.items()):
        x = channel.x_of(position)
        low, high = g.row_span(kind, width)
        rows = [low + c for c in contact_rows(width, kind)]
        for cy in rows:
            m.add("Cont", x - CONTACT // 2, cy - CONTACT // 2, x + CONTACT // 2, cy + CONTACT // 2)
        top = rows[-1] + CONTACT // 2 + METAL_END
        bottom = rows[0] - CONTACT // 2 - METAL_END
        m.add("Metal1", x - HALF_WIRE, bottom, x + HALF_WIRE, top, net)
        route = routes.get(net)
        stub = route is not None and position in (route.nmos_stubs if kind == "nmos" else route.pmos_stubs)
        rail = net in SUPPLIES and channel.RAIL_ROW[net] == kind
        straight = through.get(position) == net
        if rail or straight:
            rail_y = RAIL_Y[net]
            m.add("Metal1", x - HALF_WIRE, min(rail_y, bottom), x + HALF_WIRE, max(rail_y, top), net)
        if stub:
            if kind == "nmos":
                m.add("Metal1", x - HALF_WIRE, bottom, x + HALF_WIRE, g.track(0) + HALF_WIRE, net)
            else:
                m.add("Metal1", x - HALF_WIRE, g.track(half.tracks - 1) - HALF_WIRE, x + HALF_WIRE, top, net)
        level = -1 if kind == "nmos" else half.tracks
        row_via = route is not None and (position, level) in route.vias
        if row_via:
            vy = g.via_y(kind, width)
            if not (stub or rail or straight):
                m.add("Metal1", x - AREA_PAD // 2, vy - AREA_PAD // 2, x + AREA_PAD // 2, vy + AREA_PAD // 2, net)
            reach = VIA // 2 + VIA_END
            side = VIA // 2 + VIA_SIDE
            m.add("Metal1", x - side, vy - reach, x + side, vy + reach, net)
        if not (stub or rail or straight or row_via):
            if lonely(placement, net):
                vy = g.via_y(kind, width)
                m.add("Metal1", x - AREA_PAD // 2, vy - AREA_PAD // 2, x + AREA_PAD // 2, vy + AREA_PAD // 2, net)
            else:
                raise DrawError(f"{circuit.name}: {kind} contact {net} at {position} in half {half.index} meets nothing")

    # the channel's Metal1 and Metal2
    for net, r in sorted(routes.items()):
        for px, k in r.nodes:
            x, y = channel.x_of(px), g.track(k)
            m.add("Metal1", x - HALF_WIRE, y - HALF_WIRE, x + HALF_WIRE, y + HALF_WIRE, net)
        for px, k in r.across:
            y = g.track(k)
            m.add("Metal1", channel.x_of(px) - HALF_WIRE, y - HALF_WIRE, channel.x_of(px + 1) + HALF_WIRE, y + HALF_WIRE, net)
        for px, k in r.up:
            x = channel.x_of(px)
            m.add("Metal1", x - HALF_WIRE, g.track(k) - HALF_WIRE, x + HALF_WIRE, g.track(k + 1) + HALF_WIRE, net)
        for j, k in r.vias:
            x = channel.x_of(j)
            if k == -1 or k == half.tracks:
                kind = "nmos" if k == -1 else "pmos"
                y = g.via_y(kind, contacts_at[(kind, j)][1])
            else:
                y = g.track(k)
                reach = VIA // 2 + VIA_END
                side = VIA // 2 + VIA_SIDE
                m.add("Metal1", x - reach, y - side, x + reach, y + side, net)
            m.add("Via1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        for j in sorted({j for j, _ in r.metal2}):
            levels = sorted(k for jj, k in r.metal2 if jj == j)
            runs = []
            for k in levels:
                if runs and k == runs[-1][-1] + 1 and (j, k - 1) in r.metal2_up:
                    runs[-1].append(k)
                else:
                    runs.append([k])
            for run in runs:
                ys = []
                for k in (run[0], run[-1]):
                    if k in (-1, half.tracks):
                        kind = "nmos" if k == -1 else "pmos"
                        ys.append(g.via_y(kind, contacts_at[(kind, j)][1]))
                    else:
                        ys.append(g.track(k))
                x = channel.x_of(j)
                end = VIA // 2 + tech.rule("M2.c1")
                m.add("Metal2", x - METAL2_HALF, min(ys) - end, x + METAL2_HALF, max(ys) + end, net)
        if r.pin is not None:
            a, b, k = r.pin
            y = g.track(k)
            left, right = channel.x_of(a) - HALF_WIRE, channel.x_of(b) + HALF_WIRE
            m.add("Metal1.pin", left, y - HALF_WIRE, right, y + HALF_WIRE, net)
            m.label(net, (left + right) // 2, y)


def to_layout(drawing, name):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(name)
    for layer in sorted({s[0] for s in drawing.shapes} | {"Metal1.text"}):
        number, datatype = tech.LAYERS[layer]
        index = layout.layer(number, datatype)
        region = drawing.region(layer)
        top.shapes(index).insert(region)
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
