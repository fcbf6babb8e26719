from dataclasses import dataclass, field

import klayout.db as db
import z3

from hitmr.layout import tech

SEED = 1
RLIMIT = 20_000_000
SHORTENINGS = 2

GRID = tech.rule("grid")


def up(value):
    """value rounded up to the grid."""
    return -(-value // GRID) * GRID


# Metal3 runs horizontally at the pitch and offset of the kit's tech LEF (sg13g2_tech.lef, LAYER Metal3)
METAL3_PITCH = 420
METAL2_HALF = tech.rule("M2.a") // 2
METAL3_HALF = tech.rule("M3.a") // 2
VIA1_HALF = tech.rule("V1.a") // 2
VIA2_HALF = tech.rule("V2.a") // 2
# a drop's Metal2 reaches past the Via1 and the Via2 at its ends by their endcap enclosures
SITE_END = VIA1_HALF + tech.rule("M2.c1")
TRACK_END = VIA2_HALF + tech.rule("V2.c1")
WIRE_END = VIA2_HALF + tech.rule("M3.c1")
assert METAL2_HALF - VIA1_HALF >= tech.rule("M2.c")
assert METAL2_HALF - VIA2_HALF >= tech.rule("V2.c")
assert METAL3_HALF - VIA2_HALF >= tech.rule("M3.c")
# the Metal1 of a block's pin pad around a Via1, endcap on either axis
LANDINGS = ((tech.rule("V1.c1"), tech.rule("V1.c")), (tech.rule("V1.c"), tech.rule("V1.c1")))
METAL2_LENGTH = up(-(-tech.rule("M2.d") // tech.rule("M2.a")))
METAL3_LENGTH = up(-(-tech.rule("M3.d") // tech.rule("M3.a")))
MIN_AREA = {"Metal2": tech.rule("M2.d"), "Metal3": tech.rule("M3.d")}
SPACE = {"Metal2": tech.rule("M2.b"), "Metal3": tech.rule("M3.b"), "Via1": tech.rule("V1.b"),
         "Via2": tech.rule("V2.b")}
METALS = ("Metal2", "Metal3")
# Mn.e asks 0.24 um beside a line wider than 0.39 um over a run of more than 1.0 um; the router
# keeps it beside the bounding box of every wide piece, whatever the run
WIDE_LINE = 390
WIDE_SPACE = {"Metal2": tech.rule("M2.e"), "Metal3": tech.rule("M3.e")}
# a cut joins the metals below and above it, so it must not overlap another net's metal there
CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}
ROUTED = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
# drops and wires keep half a space from the cell's sides, so that abutted cells keep the whole space
SIDE = up(-(-max(SPACE["Metal2"], SPACE["Metal3"]) // 2))
REACH = max(list(SPACE.values()) + list(WIDE_SPACE.values()))
HALF_NAMES = ("lower", "upper")


class BridgeError(RuntimeError):
    """A net between blocks cannot be routed, or the input does not describe a cell."""


class BridgeUndecided(RuntimeError):
    """z3 stopped at its resource limit. Kept apart from BridgeError, because it proves nothing."""

    def __init__(self, message, rlimit, count):
        super().__init__(message)
        self.rlimit = rlimit
        self.count = count


@dataclass
class Bridge:
    shapes: list
    tracks: dict
    free: dict
    stats: dict


@dataclass
class Choice:
    """One way to draw a piece of a net: a drop, a wire, or a track kept free over the whole width."""
    kind: str
    net: object
    track: int
    shapes: list
    terminal: int = -1
    site: tuple = ()
    span: tuple = ()
    length: int = 0
    literal: object = None
    box: tuple = field(default=(), repr=False)


# a track kept free belongs to nets of the level above, foreign to every net here
PASSING = object()


def keepout(half):
    return half * tech.ROW + tech.RAIL_KEEPOUT, (half + 1) * tech.ROW - tech.RAIL_KEEPOUT


def metal3_tracks(half):
    """Metal3 track centres of a half whose wires keep the rail keep-out."""
    low, high = keepout(half)
    first = -(-(low + METAL3_HALF) // METAL3_PITCH) * METAL3_PITCH
    return list(range(first, high - METAL3_HALF + 1, METAL3_PITCH))


def gap(a, b):
    return max(0, b[0] - a[2], a[0] - b[2]), max(0, b[1] - a[3], a[1] - b[3])


def closer(a, b, space):
    dx, dy = gap(a, b)
    return dx * dx + dy * dy < space * space


def overlap(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def joined(layer, a, b):
    """Two shapes of one net that merge into one without a corner contact (metal) or are one cut."""
    if layer not in METALS:
        return a == b
    across = min(a[2], b[2]) - max(a[0], b[0])
    along = min(a[3], b[3]) - max(a[1], b[1])
    return across >= 0 and along >= 0 and (across > 0 or along > 0)


def foreign(net, other):
    return other is None or other != net


def bounds(shapes):
    return (min(b[0] for _, b in shapes), min(b[1] for _, b in shapes),
            max(b[2] for _, b in shapes), max(b[3] for _, b in shapes))


class Blockages:
    """The shapes already drawn, by layer, binned on x, each with its net and the space it asks."""
    BIN = 2000

    def __init__(self, items):
        self.entries = {layer: [] for layer in ROUTED}
        self.bins = {layer: {} for layer in ROUTED}
        grouped = {}
        for layer, box, net in items:
            if layer not in ROUTED:
                continue
            self.add(layer, box, net, SPACE.get(layer, 0))
            grouped.setdefault((layer, net), db.Region()).insert(db.Box(*box))
        for (layer, net), region in sorted(grouped.items(), key=lambda item: str(item[0])):
            if layer not in WIDE_SPACE:
                continue
            wide = region.merged().sized(-(WIDE_LINE // 2)).sized(WIDE_LINE // 2)
            for polygon in wide.each():
                box = polygon.bbox()
                self.add(layer, (box.left, box.bottom, box.right, box.top), net, WIDE_SPACE[layer])

    def add(self, layer, box, net, space):
        entries = self.entries[layer]
        entries.append((box, net, space))
        for key in range(box[0] // self.BIN, box[2] // self.BIN + 1):
            self.bins[layer].setdefault(key, []).append(len(entries) - 1)

    def near(self, layer, box, reach=REACH):
        found = set()
        for key in range((box[0] - reach) // self.BIN, (box[2] + reach) // self.BIN + 1):
            found.update(self.bins[layer].get(key, ()))
        return [self.entries[layer][i] for i in sorted(found)]

    def metal1(self, net):
        region = db.Region()
        for box, owner, _ in self.entries["Metal1"]:
            if owner == net:
                region.insert(db.Box(*box))
        return region.merged()


def blocked(choice, blockages):
    """True where a shape of the choice breaks a rule against the shapes already drawn."""
    for layer, box in choice.shapes:
        if layer in SPACE:
            for other, net, space in blockages.near(layer, box):
                if not foreign(choice.net, net) and joined(layer, box, other):
                    continue
                if closer(box, other, space):
                    return True
        for metal in CUTS.get(layer, ()):
            for other, net, _ in blockages.near(metal, box, 0):
                if foreign(choice.net, net) and overlap(box, other):
                    return True
        for cut, metals in CUTS.items():
            if layer in metals:
                for other, net, _ in blockages.near(cut, box, 0):
                    if foreign(choice.net, net) and overlap(box, other):
                        return True
    return False


def clash(a, b):
    """True where two choices cannot both be drawn."""
    same = a.net == b.net
    for la, ba in a.shapes:
        for lb, bb in b.shapes:
            if la == lb and la in SPACE:
                if same and joined(la, ba, bb):
                    continue
                if closer(ba, bb, SPACE[la]):
                    return True
            elif not same and (lb in CUTS.get(la, ()) or la in CUTS.get(lb, ())) and overlap(ba, bb):
                return True
    return False


def exclusive(a, b):
    """True where the encoding already keeps two choices apart, or they cannot interact."""
    if a.kind == "free" and b.kind == "free":
        return True
    if a.net != b.net:
        return False
    if a.kind == "wire" or b.kind == "wire":
        return True
    return a.terminal == b.terminal or a.track != b.track


def stretched(low, high, length):
    """Ends of a run stretched on the grid to length: evenly, then from either end. The block
    keeps free a run from its landing in one direction only, so each is offered."""
    if high - low >= length:
        return [(low, high)]
    grow = up(-(-(length - (high - low)) // 2))
    result = []
    for ends in ((low - grow, high + grow), (low, low + length), (high - length, high)):
        if ends not in result:
            result.append(ends)
    return result


def drop_choices(net, half, terminal, site, width, blockages):
    x, y = site
    low, high = keepout(half)
    choices = []
    for track in metal3_tracks(half):
        bottom = min(y - SITE_END, track - TRACK_END)
        top = max(y + SITE_END, track + TRACK_END)
        for lower, upper in stretched(bottom, top, METAL2_LENGTH):
            if lower < low or upper > high or x - METAL2_HALF < SIDE or x + METAL2_HALF > width - SIDE:
                continue
            metal2 = (x - METAL2_HALF, lower, x + METAL2_HALF, upper)
            shapes = [("Metal2", metal2),
                      ("Via2", (x - VIA2_HALF, track - VIA2_HALF, x + VIA2_HALF, track + VIA2_HALF))]
            # the net's own Via1 under the drop joins it already, and a second one beside it
            # would break the cut spacing
            if not any(net == owner and overlap(metal2, other) for other, owner, _ in blockages.near("Via1", metal2, 0)):
                shapes.insert(0, ("Via1", (x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF)))
            choice = Choice("drop", net, track, shapes, terminal=terminal, site=site, length=(upper - lower) // GRID)
            if not blocked(choice, blockages):
                choices.append(choice)
    return choices


def wire_choices(net, track, drops, width, blockages):
    """Wires on one track over every span from a site of one terminal to a site of another."""
    columns = {}
    for drop in drops:
        if drop.track == track:
            columns.setdefault(drop.terminal, set()).add(drop.site[0])
    terminals = {drop.terminal for drop in drops}
    if set(columns) != terminals:
        return []
    xs = sorted(set().union(*columns.values()))
    lefts = [x for x in xs if x <= min(max(c) for c in columns.values())]
    rights = [x for x in xs if x >= max(min(c) for c in columns.values())]
    choices = []
    for left in lefts:
        for right in rights:
            if right < left or not all(any(left <= x <= right for x in c) for c in columns.values()):
                continue
            start, end = stretched(left - WIRE_END, right + WIRE_END, METAL3_LENGTH)[0]
            if start < SIDE:
                start, end = SIDE, SIDE + end - start
            if end > width - SIDE:
                start, end = start - (end - width + SIDE), width - SIDE
            if start < SIDE:
                continue
            shapes = [("Metal3", (start, track - METAL3_HALF, end, track + METAL3_HALF))]
            choice = Choice("wire", net, track, shapes, span=(left, right))
            if not blocked(choice, blockages):
                choices.append(choice)
    return choices


def free_choices(half, width, blockages):
    choices = []
    for track in metal3_tracks(half):
        choice = Choice("free", PASSING, track, [("Metal3", (0, track - METAL3_HALF, width, track + METAL3_HALF))])
        if not blocked(choice, blockages):
            choices.append(choice)
    return choices


def check_input(name, width, terminals, halves, blockages, reserve, rlimit):
    """The nets in a fixed order and each terminal's sites, or BridgeError for a garbled input."""
    if not isinstance(name, str) or not name:
        raise BridgeError(f"cell name {name!r} is not a name")
    if not isinstance(width, int) or width <= 0 or width % GRID:
        raise BridgeError(f"{name}: width {width!r} is not a positive length on the {GRID} nm grid")
    if not isinstance(reserve, int) or not 0 <= reserve <= len(metal3_tracks(0)):
        raise BridgeError(f"{name}: reserve {reserve!r} is not a count of Metal3 tracks in a half")
    if not isinstance(rlimit, int) or rlimit <= 0:
        raise BridgeError(f"{name}: rlimit {rlimit!r} is not a positive count")
    if not isinstance(terminals, dict) or not terminals:
        raise BridgeError(f"{name}: no nets to route")
    if not isinstance(halves, dict) or set(halves) != set(terminals):
        raise BridgeError(f"{name}: the halves name nets {sorted(map(str, halves))}, the terminals "
                          f"{sorted(map(str, terminals))}")
    nets = sorted(terminals, key=str)
    sites = {}
    for net in nets:
        half = halves[net]
        if half not in (0, 1):
            raise BridgeError(f"{name}: net {net} has half {half!r}, not 0 or 1")
        blocks = terminals[net]
        if not isinstance(blocks, (list, tuple)) or len(blocks) < 2:
            raise BridgeError(f"{name}: net {net} lists {len(blocks) if isinstance(blocks, (list, tuple)) else blocks!r}"
                              f" block terminals; a net between blocks joins at least two")
        sites[net] = []
        for number, terminal in enumerate(blocks):
            if not isinstance(terminal, (list, tuple)) or not terminal:
                raise BridgeError(f"{name}: terminal {number} of net {net} lists no Via1 site")
            own = []
            for site in terminal:
                if (not isinstance(site, (list, tuple)) or len(site) != 2
                        or not all(isinstance(v, int) and v % GRID == 0 for v in site)):
                    raise BridgeError(f"{name}: site {site!r} of net {net} is not a point on the {GRID} nm grid")
                x, y = site
                if (x - tech.M2_OFFSET) % tech.M2_PITCH or not 0 < x < width:
                    raise BridgeError(f"{name}: site ({x}, {y}) of net {net} is not on a Metal2 column of the cell")
                if not half * tech.ROW < y < (half + 1) * tech.ROW:
                    raise BridgeError(f"{name}: site ({x}, {y}) of net {net} is not in the {HALF_NAMES[half]} half, "
                                      f"where the net is routed")
                if (x, y) not in own:
                    own.append((x, y))
            sites[net].append(sorted(own))
    for item in blockages:
        if not isinstance(item, (list, tuple)) or len(item) != 3:
            raise BridgeError(f"{name}: blockage {item!r} is not (layer, box, net)")
        layer, box, _ = item
        if layer not in tech.LAYERS:
            raise BridgeError(f"{name}: blockage on unknown layer {layer!r}")
        if not isinstance(box, db.Box) or box.empty() or box.width() <= 0 or box.height() <= 0:
            raise BridgeError(f"{name}: blockage {box!r} on {layer} is not a box with area")
    return nets, sites


def check_landings(name, nets, sites, blockages):
    for net in nets:
        metal1 = blockages.metal1(net)
        for terminal in sites[net]:
            for x, y in terminal:
                via = db.Box(x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF)
                if not any((db.Region(via.enlarged(dx, dy)) - metal1).is_empty() for dx, dy in LANDINGS):
                    raise BridgeError(f"{name}: site ({x}, {y}) of net {net} has no Metal1 landing of its net")


def candidates(name, width, nets, sites, halves, drawn, reserve):
    """Every drop, wire and free track that keeps the rules against the shapes already drawn."""
    drops, wires, failures = {}, {}, []
    for net in nets:
        half = halves[net]
        drops[net] = []
        stranded = False
        for number, terminal in enumerate(sites[net]):
            own = [c for site in terminal for c in drop_choices(net, half, number, site, width, drawn)]
            if not own:
                listed = ", ".join(f"({x}, {y})" for x, y in terminal)
                failures.append(f"net {net}, terminal {number} at {listed}: no Metal2 column free from the site "
                                f"to any Metal3 track")
                stranded = True
            drops[net] += own
        if stranded:
            continue
        wires[net] = [c for track in metal3_tracks(half) for c in wire_choices(net, track, drops[net], width, drawn)]
        if not wires[net]:
            failures.append(f"net {net}: no Metal3 track free over the net's span")
    if failures:
        raise BridgeError(f"{name}: " + "; ".join(failures))
    free = {half: free_choices(half, width, drawn) if reserve else [] for half in (0, 1)}
    for half in (0, 1):
        if len(free[half]) < reserve:
            raise BridgeError(f"{name}: {len(free[half])} Metal3 tracks of the {HALF_NAMES[half]} half are free "
                              f"over the whole width, fewer than the {reserve} reserved")
    return drops, wires, free


class Encoding:
    """The z3 problem: a track for each net, a drop for each terminal, a wire for each net and the
    free tracks, each a Bool literal, with every conflict a pairwise exclusion."""

    def __init__(self, nets, sites, halves, drops, wires, free, reserve):
        self.nets = nets
        self.ctx = z3.Context()
        self.solver = z3.Solver(ctx=self.ctx)
        self.solver.set("random_seed", SEED)
        self.drops = [d for net in nets for d in drops[net]]
        self.choices = self.drops + [w for net in nets for w in wires[net]] + free[0] + free[1]
        for number, choice in enumerate(self.choices):
            choice.literal = z3.Bool(f"{choice.kind}_{number}", self.ctx)
            choice.box = bounds(choice.shapes)
        # every net's rules hang on an assumption, so that an unsat core names the nets
        self.guards = {net: z3.Bool(f"route_{index}", self.ctx) for index, net in enumerate(nets)}
        self.keep = z3.Bool("reserve", self.ctx)
        self.assumptions = list(self.guards.values()) + ([self.keep] if reserve else [])
        self.tracks = {net: {t: z3.Bool(f"track_{index}_{t}", self.ctx) for t in metal3_tracks(halves[net])}
                       for index, net in enumerate(nets)}
        for net in nets:
            self.net_rules(net, len(sites[net]), drops[net], wires[net])
        if reserve:
            for half in (0, 1):
                self.solver.add(z3.Implies(self.keep, z3.AtLeast(*[c.literal for c in free[half]], reserve)))
        self.exclusions = self.exclude()
        self.variables = len(self.choices) + sum(len(t) for t in self.tracks.values()) + len(self.assumptions)

    def one(self, literals, guard):
        self.solver.add(z3.AtMost(*literals, 1), z3.Implies(guard, z3.Or(*literals)))

    def net_rules(self, net, count, drops, wires):
        s = self.solver
        guard = self.guards[net]
        self.one(list(self.tracks[net].values()), guard)
        for number in range(count):
            self.one([d.literal for d in drops if d.terminal == number], guard)
        for drop in drops:
            s.add(z3.Implies(drop.literal, self.tracks[net][drop.track]))
        self.one([w.literal for w in wires], guard)
        for wire in wires:
            left, right = wire.span
            here = [d for d in drops if d.track == wire.track]
            s.add(z3.Implies(wire.literal, self.tracks[net][wire.track]))
            for number in range(count):
                inside = [d.literal for d in here if d.terminal == number and left <= d.site[0] <= right]
                s.add(z3.Implies(wire.literal, z3.Or(*inside)))
            # the wire ends at the outermost drops, so that it leaves no stub
            for end in (left, right):
                s.add(z3.Implies(wire.literal, z3.Or(*[d.literal for d in here if d.site[0] == end])))

    def exclude(self):
        """A pairwise exclusion for every two choices that break a rule together, swept along x."""
        count = 0
        order = sorted(self.choices, key=lambda c: c.box[0])
        for position, a in enumerate(order):
            for b in order[position + 1:]:
                if b.box[0] - REACH >= a.box[2]:
                    break
                if b.box[1] - REACH >= a.box[3] or a.box[1] - REACH >= b.box[3] or exclusive(a, b):
                    continue
                if clash(a, b):
                    self.solver.add(z3.Or(z3.Not(a.literal), z3.Not(b.literal)))
                    count += 1
        return count

    def check(self, limit):
        self.solver.set("rlimit", limit)
        return self.solver.check(*self.assumptions)

    def count(self):
        statistics = self.solver.statistics()
        return int(statistics.get_key_value("rlimit count")) if "rlimit count" in statistics.keys() else 0

    def chosen(self):
        model = self.solver.model()
        return [c for c in self.choices if z3.is_true(model.eval(c.literal, model_completion=True))]

    def failed(self, reserve):
        """The nets of the unsat core, and the reserve where it takes part."""
        core = {str(literal) for literal in self.solver.unsat_core()}
        named = [net for net in self.nets if str(self.guards[net]) in core]
        reason = "no choice of Metal3 track and Via1 sites keeps the spacing rules"
        if str(self.keep) in core:
            reason += f" with {reserve} Metal3 tracks a half kept free"
        if not named:
            return f"the reserved tracks cannot be kept free: {reason}"
        subject = f"net {named[0]}" if len(named) == 1 else "nets " + ", ".join(map(str, named))
        return f"{subject} cannot be routed: {reason}"


def metal2_length(picked):
    return sum(c.length for c in picked if c.kind == "drop")


def route(name, width, terminals, halves, blockages, reserve=0, rlimit=RLIMIT):
    """Route the nets between blocks on Metal3 with a Via2, Metal2 drop and Via1 at each block terminal.

    One z3 call chooses every net's Metal3 track and every terminal's site; later calls, each at a
    quarter of the rlimit, bound the total Metal2 drop length. Nothing is drawn for any net unless
    every net routes."""
    blockages = list(blockages)
    nets, sites = check_input(name, width, terminals, halves, blockages, reserve, rlimit)
    drawn = Blockages((layer, (b.left, b.bottom, b.right, b.top), net) for layer, b, net in blockages)
    check_landings(name, nets, sites, drawn)
    drops, wires, free = candidates(name, width, nets, sites, halves, drawn, reserve)
    problem = Encoding(nets, sites, halves, drops, wires, free, reserve)
    calls = []

    def check(purpose, limit):
        before = problem.count()
        result = problem.check(limit)
        calls.append({"purpose": purpose, "answer": str(result), "rlimit": limit, "count": problem.count() - before})
        return result

    result = check("route", rlimit)
    if result == z3.unknown:
        raise BridgeUndecided(f"{name}: the bridge call stopped at rlimit {rlimit} after a count of "
                              f"{calls[-1]['count']} ({problem.solver.reason_unknown()})", rlimit, calls[-1]["count"])
    if result == z3.unsat:
        raise BridgeError(f"{name}: {problem.failed(reserve)}")
    best = problem.chosen()
    lengths = [(d.literal, d.length) for d in problem.drops]
    for _ in range(SHORTENINGS):
        problem.solver.push()
        problem.solver.add(z3.PbLe(lengths, metal2_length(best) - 1))
        # a shorter drop is a preference, so it gets a quarter of the count
        result = check("shorten Metal2", max(1, rlimit // 4))
        if result == z3.sat:
            best = problem.chosen()
        problem.solver.pop()
        if result != z3.sat:
            break
        problem.solver.add(z3.PbLe(lengths, metal2_length(best)))

    shapes = sorted({(layer, box, c.net) for c in best if c.kind != "free" for layer, box in c.shapes},
                    key=lambda s: (s[0], s[1], str(s[2])))
    shapes = [(layer, db.Box(*box), net) for layer, box, net in shapes]
    verify(name, width, shapes, blockages, halves)
    free_tracks = {half: free_over(half, width, shapes, drawn) for half in (0, 1)}
    for half in (0, 1):
        if len(free_tracks[half]) < reserve:
            raise BridgeError(f"{name}: the drawn bridge leaves {len(free_tracks[half])} tracks of the "
                              f"{HALF_NAMES[half]} half free, fewer than the {reserve} reserved")
    stats = {"answer": calls[0]["answer"], "calls": calls, "rlimit count": problem.count(),
             "variables": problem.variables, "exclusions": problem.exclusions, "drops": len(problem.drops),
             "wires": sum(len(w) for w in wires.values()), "metal2 length": metal2_length(best) * GRID}
    return Bridge(shapes, {c.net: c.track for c in best if c.kind == "wire"}, free_tracks, stats)


def free_over(half, width, shapes, drawn):
    """Metal3 tracks of a half that keep the space from every Metal3 shape over the whole width."""
    ours = [(s[1].left, s[1].bottom, s[1].right, s[1].top) for s in shapes if s[0] == "Metal3"]
    result = []
    for track in metal3_tracks(half):
        box = (0, track - METAL3_HALF, width, track + METAL3_HALF)
        if any(closer(box, other, space) for other, _, space in drawn.near("Metal3", box)):
            continue
        if any(closer(box, other, SPACE["Metal3"]) for other in ours):
            continue
        result.append(track)
    return result


def regions(items):
    result = {}
    for layer, box, net in items:
        result.setdefault(layer, {}).setdefault(net, db.Region()).insert(box)
    return result


def verify(name, width, shapes, blockages, halves):
    """Check the drawn bridge against the shapes already drawn, as the kit's rules would.

    Only faults that touch the bridge's own shapes count, so that the blocks' own shapes are
    judged by their own checks."""
    mine = regions(shapes)
    every = regions(list(blockages) + list(shapes))
    faults = []

    def others(layer, net):
        region = db.Region()
        for owner, shapes_of in every.get(layer, {}).items():
            if foreign(net, owner):
                region += shapes_of
        return region.merged()

    for layer in ("Via1", "Metal2", "Via2", "Metal3"):
        for net, region in sorted(mine.get(layer, {}).items(), key=lambda item: str(item[0])):
            rest = others(layer, net)
            same = every[layer][net].merged()
            if not (region & rest).is_empty():
                faults.append(f"a {layer} short of net {net}")
            if not region.separation_check(rest, SPACE[layer]).is_empty():
                faults.append(f"{layer} space between net {net} and another net")
            if not same.space_check(SPACE[layer]).polygons(1).interacting(region).is_empty():
                faults.append(f"{layer} space or notch within net {net}")
            touching = list(CUTS.get(layer, ())) + [cut for cut, metals in CUTS.items() if layer in metals]
            for other in touching:
                if not (region & others(other, net)).is_empty():
                    faults.append(f"{layer} of net {net} over another net's {other}")
            if layer in METALS:
                wide = rest.sized(-(WIDE_LINE // 2)).sized(WIDE_LINE // 2)
                if not region.separation_check(wide, WIDE_SPACE[layer]).is_empty():
                    faults.append(f"{layer} space of net {net} beside a wide line")
                for polygon in same.interacting(region).each():
                    if polygon.area() < MIN_AREA[layer]:
                        faults.append(f"{layer} area of net {net} at {polygon.bbox()}")
    enclosures = {"Via1": [("Metal2", tech.rule("M2.c"), tech.rule("M2.c1"))],
                  "Via2": [("Metal2", tech.rule("V2.c"), tech.rule("V2.c1")),
                           ("Metal3", tech.rule("M3.c"), tech.rule("M3.c1"))]}
    for layer, box, net in shapes:
        low, high = keepout(halves[net])
        if box.bottom < low or box.top > high:
            faults.append(f"{layer} of net {net} at {box} inside the rail keep-out")
        if box.left < SIDE or box.right > width - SIDE:
            faults.append(f"{layer} of net {net} at {box} closer than {SIDE} nm to the cell's side")
        for metal, side, end in enclosures.get(layer, []):
            around = mine.get(metal, {}).get(net, db.Region()).merged()
            if all(not (db.Region(box.enlarged(dx, dy)) - around).is_empty() for dx, dy in ((side, end), (end, side))):
                faults.append(f"{metal} enclosure of the {layer} of net {net} at {box}")
    if faults:
        raise BridgeError(f"{name}: the drawn bridge breaks its rules: " + "; ".join(sorted(set(faults))))
