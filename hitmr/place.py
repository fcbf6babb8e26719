from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from hitmr import tech
from hitmr.circuits import SUPPLIES

SEED = 1
PLACE_LIMIT = 60.0
CROSSING_COST = 2500
TRACK_LIMIT = 20.0
RAIL_ROW = {"VSS": "nmos", "VDD": "pmos"}


class PlacementError(RuntimeError):
    pass


class Undecided(PlacementError):
    """CP-SAT stopped at its limit without an answer."""


@dataclass(frozen=True)
class Unit:
    device: str
    finger: int
    kind: str
    gate: str
    left: str
    right: str
    width: int
    copy: str


@dataclass
class Column:
    index: int
    gate: str
    nmos: Unit | None
    pmos: Unit | None
    copy: str

    def unit(self, kind):
        return self.nmos if kind == "nmos" else self.pmos


@dataclass
class Placed:
    column: Column
    half: int
    x: int
    flip: dict

    def terminals(self, kind):
        unit = self.column.unit(kind)
        if unit is None:
            return None
        if self.flip[kind]:
            return unit.right, unit.left
        return unit.left, unit.right


@dataclass
class Placement:
    cell: str
    tracks: list
    placed: list
    links: list
    positions: int
    nmos_width: list
    pmos_width: list
    stats: dict = field(default_factory=dict)

    def half(self, half):
        return sorted((p for p in self.placed if p.half == half), key=lambda p: p.x)

    def contacts(self, half, kind):
        """Diffusion junctions of one row: position to (net, widths of the units that meet there)."""
        junctions = {}
        for placed in self.half(half):
            unit = placed.column.unit(kind)
            if unit is None:
                continue
            left, right = placed.terminals(kind)
            for position, net in ((placed.x - 1, left), (placed.x + 1, right)):
                if position in junctions and junctions[position][0] != net:
                    raise PlacementError(f"{self.cell}: nets {junctions[position][0]} and {net} meet at {position}")
                widths = junctions.get(position, (net, []))[1]
                junctions[position] = (net, widths + [unit.width])
        return junctions


def units(circuit):
    result = []
    for device in circuit.devices:
        for finger in range(device.fingers):
            ends = (device.source, device.drain) if finger % 2 == 0 else (device.drain, device.source)
            result.append(Unit(device.name, finger, device.kind, device.gate, ends[0], ends[1],
                               device.finger_width, device.copy))
    return result


def columns(circuit):
    """One column for each finger; the solver stacks an NMOS and a PMOS of one gate into a pair."""
    result = []
    for unit in units(circuit):
        nmos = unit if unit.kind == "nmos" else None
        pmos = unit if unit.kind == "pmos" else None
        result.append(Column(len(result), unit.gate, nmos, pmos, unit.copy))
    return result


def kind_of(column):
    return "nmos" if column.nmos is not None else "pmos"


def net_terminals(column):
    nets = {column.gate}
    for unit in (column.nmos, column.pmos):
        if unit:
            nets.update((unit.left, unit.right))
    return nets


def solver(limit):
    engine = cp_model.CpSolver()
    engine.parameters.num_workers = 1
    engine.parameters.random_seed = SEED
    engine.parameters.max_deterministic_time = limit
    return engine


def place(circuit, tracks=None, limit=PLACE_LIMIT, exclude=(), min_width=0):
    cols = columns(circuit)
    nmos_width = max((c.nmos.width for c in cols if c.nmos), default=0)
    pmos_width = max((c.pmos.width for c in cols if c.pmos), default=0)
    tech.tracks(nmos_width, pmos_width)
    available = tech.tracks(0, 0) if tracks is None else tracks
    span = 4 * len(cols) + 2
    model = cp_model.CpModel()

    half = [model.NewBoolVar(f"half{c.index}") for c in cols]
    slot = [model.NewIntVar(0, span // 2, f"slot{c.index}") for c in cols]
    x = [model.NewIntVar(1, span, f"x{c.index}") for c in cols]
    for c in cols:
        model.Add(x[c.index] == 2 * slot[c.index] + 1)
    flip = {(c.index, kind): model.NewBoolVar(f"flip{c.index}{kind}") for c in cols for kind in ("nmos", "pmos")}
    for c in cols:
        other = "pmos" if kind_of(c) == "nmos" else "nmos"
        model.Add(flip[(c.index, other)] == 0)

    # columns in one half never overlap, and abut only where diffusion can be shared
    for a in cols:
        for b in cols:
            if a.index >= b.index:
                continue
            same = model.NewBoolVar(f"same{a.index}_{b.index}")
            model.Add(half[a.index] == half[b.index]).OnlyEnforceIf(same)
            model.Add(half[a.index] != half[b.index]).OnlyEnforceIf(same.Not())
            if kind_of(a) != kind_of(b):
                # one poly line: an NMOS and a PMOS share a column only with one gate net
                if a.gate != b.gate or a.copy != b.copy:
                    model.Add(x[a.index] != x[b.index]).OnlyEnforceIf(same)
                continue
            for first, second in ((a, b), (b, a)):
                order = model.NewBoolVar(f"order{first.index}_{second.index}")
                adjacent = model.NewBoolVar(f"adjacent{first.index}_{second.index}")
                model.Add(x[second.index] >= x[first.index] + 2).OnlyEnforceIf([same, order])
                model.Add(x[second.index] == x[first.index] + 2).OnlyEnforceIf(adjacent)
                model.Add(x[second.index] >= x[first.index] + 4).OnlyEnforceIf([same, order, adjacent.Not()])
                model.AddImplication(adjacent, same)
                model.AddImplication(adjacent, order)
                if first.index < second.index:
                    order_ab = order
                else:
                    model.Add(order + order_ab == 1).OnlyEnforceIf(same)
                forbid_sharing(model, first, second, adjacent, flip)

    # nets that reach both halves cross the VDD rail in a gate column that runs through both halves
    links = []
    nets = [n for n in circuit.all_nets if n not in SUPPLIES]
    for net in nets:
        members = [c for c in cols if net in net_terminals(c)]
        if not members:
            continue
        in_lower = model.NewBoolVar(f"lower_{net}")
        in_upper = model.NewBoolVar(f"upper_{net}")
        model.AddMaxEquality(in_upper, [half[c.index] for c in members])
        lower_flags = []
        for c in members:
            flag = model.NewBoolVar(f"lowerflag{c.index}_{net}")
            model.Add(flag + half[c.index] == 1)
            lower_flags.append(flag)
        model.AddMaxEquality(in_lower, lower_flags)
        candidates = []
        gates = [c for c in members if c.gate == net]
        for a in gates:
            for b in gates:
                if a.index == b.index or a.copy != b.copy:
                    continue
                link = model.NewBoolVar(f"link{a.index}_{b.index}")
                model.Add(half[a.index] == 0).OnlyEnforceIf(link)
                model.Add(half[b.index] == 1).OnlyEnforceIf(link)
                model.Add(x[a.index] == x[b.index]).OnlyEnforceIf(link)
                candidates.append((link, a, b))
        links.extend(candidates)
        model.Add(sum(link for link, _, _ in candidates) >= 1).OnlyEnforceIf([in_lower, in_upper])

    width = model.NewIntVar(1, span, "width")
    model.AddMaxEquality(width, x)

    # every net gets one Metal1 segment in each half where it has two terminals or its pin,
    # on a track such that no diffusion stub has to cross another net's segment
    def side(c, h):
        return half[c.index] if h else half[c.index].Not()

    # each half's channel holds as many tracks as its own tallest devices leave room for
    top = available - 1
    half_tracks = []
    tallest = {}
    for h in (0, 1):
        for kind in ("nmos", "pmos"):
            heights = sorted({0} | {c.unit(kind).width for c in cols if c.unit(kind)})
            level = model.NewIntVarFromDomain(cp_model.Domain.FromValues(heights), f"tallest{kind}{h}")
            terms = []
            for c in cols:
                if c.unit(kind):
                    term = model.NewIntVar(0, max(heights), "")
                    model.Add(term == c.unit(kind).width).OnlyEnforceIf(side(c, h))
                    model.Add(term == 0).OnlyEnforceIf(side(c, h).Not())
                    terms.append(term)
            model.AddMaxEquality(level, terms + [0])
            tallest[(h, kind)] = (level, heights)
        count = model.NewIntVar(0, available, f"tracks{h}")
        allowed = []
        for wn in tallest[(h, "nmos")][1]:
            for wp in tallest[(h, "pmos")][1]:
                limit = min(available, tech.tracks(wn, wp)) if tracks is None else available
                allowed += [(wn, wp, t) for t in range(limit + 1)]
        model.AddAllowedAssignments([tallest[(h, "nmos")][0], tallest[(h, "pmos")][0], count], allowed)
        half_tracks.append(count)
    terminals = []
    for c in cols:
        terminals.append((c.gate, "gate", c, x[c.index]))
        for kind in ("nmos", "pmos"):
            unit = c.unit(kind)
            if unit is None:
                continue
            f = flip[(c.index, kind)]
            terminals.append((unit.left, kind, c, x[c.index] - 1 + 2 * f))
            terminals.append((unit.right, kind, c, x[c.index] + 1 - 2 * f))

    reach = [pin_reach(lo) for lo in range(span + 2)]
    segments = []
    stubs = []
    pads = []
    pins = {}
    for net in nets:
        ends = [(kind, c, pos) for n, kind, c, pos in terminals if n == net]
        if not ends:
            continue
        port = net in circuit.inputs + circuit.outputs
        for h in (0, 1):
            segment = new_segment(model, net, h, span, top)
            model.Add(segment["track"] <= half_tracks[h] - 1)
            count = model.NewBoolVar("")
            model.Add(sum(side(c, h) for _, c, _ in ends) >= 2).OnlyEnforceIf(count)
            model.Add(sum(side(c, h) for _, c, _ in ends) <= 1).OnlyEnforceIf(count.Not())
            model.Add(segment["hi"] <= width + 1).OnlyEnforceIf(segment["active"])
            if port:
                segment["pin"] = model.NewBoolVar(f"pin_{net}{h}")
                model.AddMaxEquality(segment["active"], [count, segment["pin"]])
                # a pin bar must meet its own net's terminals in its half
                model.Add(sum(side(c, h) for _, c, _ in ends) >= 1).OnlyEnforceIf(segment["pin"])
                model.Add(segment["track"] <= half_tracks[h] - 2).OnlyEnforceIf(segment["pin"])
                need = model.NewIntVar(0, span + 2, "")
                model.AddElement(segment["lo"], reach, need)
                model.Add(segment["hi"] >= segment["lo"] + need).OnlyEnforceIf(segment["pin"])
                pins.setdefault(net, []).append(segment["pin"])
            else:
                model.Add(segment["active"] == count)
            for kind, c, pos in ends:
                enforce = [side(c, h), segment["active"]]
                if kind == "gate":
                    model.Add(segment["lo"] <= pos).OnlyEnforceIf(enforce)
                    model.Add(segment["hi"] >= pos).OnlyEnforceIf(enforce)
                    model.Add(segment["hi"] >= segment["lo"] + 1).OnlyEnforceIf(enforce)
                    pads.append((segment, pos, enforce))
                else:
                    model.Add(segment["lo"] <= pos).OnlyEnforceIf(enforce)
                    model.Add(segment["hi"] >= pos).OnlyEnforceIf(enforce)
                    stubs.append((segment, kind, pos, [side(c, h)]))
            segments.append(segment)
    for net, choices in pins.items():
        model.Add(sum(choices) == 1)

    # a supply terminal in the far row joins a terminal that the rail row ties down, or runs
    # straight through the rail row where that row has no diffusion
    through = []
    for rail, near_kind in RAIL_ROW.items():
        far = [(c, pos) for n, kind, c, pos in terminals if n == rail and kind not in (near_kind, "gate")]
        near = [(c, pos) for n, kind, c, pos in terminals if n == rail and kind == near_kind]
        if not far:
            continue
        far_kind = "pmos" if near_kind == "nmos" else "nmos"
        blockers = [c for c in cols if c.unit(near_kind) is not None]
        for h in (0, 1):
            segment = new_segment(model, rail, h, span, top)
            model.Add(segment["track"] <= half_tracks[h] - 1)
            joined = []
            for c, pos in far:
                straight = model.NewBoolVar("")
                on_segment = model.NewBoolVar("")
                model.AddImplication(on_segment, side(c, h))
                model.AddImplication(on_segment, straight.Not())
                model.AddBoolOr([side(c, h).Not(), straight, on_segment])
                model.Add(segment["lo"] <= pos).OnlyEnforceIf(on_segment)
                model.Add(segment["hi"] >= pos).OnlyEnforceIf(on_segment)
                stubs.append((segment, far_kind, pos, [on_segment]))
                joined.append(on_segment)
                for other in blockers:
                    when = [side(c, h), straight, side(other, h)]
                    model.Add(x[other.index] != pos + 1).OnlyEnforceIf(when)
                    model.Add(x[other.index] != pos - 1).OnlyEnforceIf(when)
                through.append((rail, h, c, pos, straight, side(c, h)))
            model.AddMaxEquality(segment["active"], joined)
            partners = []
            for c, pos in near:
                partner = model.NewBoolVar("")
                model.AddImplication(partner, side(c, h))
                model.Add(segment["lo"] <= pos).OnlyEnforceIf(partner)
                model.Add(segment["hi"] >= pos).OnlyEnforceIf(partner)
                stubs.append((segment, near_kind, pos, [partner]))
                partners.append(partner)
            model.Add(sum(partners) == segment["active"])
            segment["partners"] = list(zip(partners, [pos for _, pos in near]))
            segments.append(segment)

    for rail, h, c, pos, straight, inside in through:
        for other in segments:
            if other["half"] != h:
                continue
            left = model.NewBoolVar("")
            right = model.NewBoolVar("")
            model.Add(other["lo"] >= pos + 1).OnlyEnforceIf(left)
            model.Add(other["hi"] <= pos - 1).OnlyEnforceIf(right)
            model.AddBoolOr([inside.Not(), straight.Not(), other["active"].Not(), left, right])

    for i, a in enumerate(segments):
        for b in segments[i + 1:]:
            if a["net"] == b["net"] or a["half"] != b["half"]:
                continue
            apart_right = model.NewBoolVar("")
            apart_left = model.NewBoolVar("")
            model.Add(b["lo"] >= a["hi"] + 1).OnlyEnforceIf(apart_right)
            model.Add(a["lo"] >= b["hi"] + 1).OnlyEnforceIf(apart_left)
            differ = model.NewBoolVar("")
            model.Add(a["track"] != b["track"]).OnlyEnforceIf(differ)
            idle = [a["active"].Not(), b["active"].Not(), apart_right, apart_left]
            model.AddBoolOr(idle + [differ])
            for first, second in ((a, b), (b, a)):
                if first["pin"] is not None:
                    clear = model.NewBoolVar("")
                    model.Add(second["track"] != first["track"] + 1).OnlyEnforceIf(clear)
                    model.AddBoolOr(idle + [first["pin"].Not(), clear])

    # a stub that must cross another net's segment is left to the router's Metal2, at a cost
    crossings = []
    for segment, kind, pos, when in stubs:
        for other in segments:
            if other["net"] == segment["net"] or other["half"] != segment["half"]:
                continue
            left = model.NewBoolVar("")
            right = model.NewBoolVar("")
            model.Add(other["lo"] >= pos + 1).OnlyEnforceIf(left)
            model.Add(other["hi"] <= pos - 1).OnlyEnforceIf(right)
            clear = model.NewBoolVar("")
            if kind == "nmos":
                model.Add(other["track"] > segment["track"]).OnlyEnforceIf(clear)
            else:
                bar = other["pin"] if other["pin"] is not None else 0
                model.Add(other["track"] + bar < segment["track"]).OnlyEnforceIf(clear)
            crossing = model.NewBoolVar("")
            crossings.append(crossing)
            model.AddBoolOr([w.Not() for w in when] + [other["active"].Not(), left, right, clear, crossing])

    # a gate contact's Metal1 is taller than a track wire, so it crowds the tracks beside it
    for segment, pos, when in pads:
        for other in segments:
            if other["net"] == segment["net"] or other["half"] != segment["half"]:
                continue
            left = model.NewBoolVar("")
            right = model.NewBoolVar("")
            model.Add(other["lo"] >= pos + 1).OnlyEnforceIf(left)
            model.Add(other["hi"] <= pos - 1).OnlyEnforceIf(right)
            above = model.NewBoolVar("")
            below = model.NewBoolVar("")
            model.Add(other["track"] >= segment["track"] + 2).OnlyEnforceIf(above)
            model.Add(other["track"] <= segment["track"] - 2).OnlyEnforceIf(below)
            model.AddBoolOr([w.Not() for w in when] + [other["active"].Not(), left, right, above, below])

    spans = [s["hi"] - s["lo"] for s in segments]

    model.Add(width >= min_width)
    for earlier in exclude:
        differs = []
        for c in cols:
            h, at, flips = earlier[c.index]
            same_half = model.NewBoolVar("")
            model.Add(half[c.index] == h).OnlyEnforceIf(same_half)
            model.Add(half[c.index] != h).OnlyEnforceIf(same_half.Not())
            same_x = model.NewBoolVar("")
            model.Add(x[c.index] == at).OnlyEnforceIf(same_x)
            model.Add(x[c.index] != at).OnlyEnforceIf(same_x.Not())
            differs += [same_half.Not(), same_x.Not()]
            for kind in ("nmos", "pmos"):
                if c.unit(kind) is not None:
                    variable = flip[(c.index, kind)]
                    differs.append(variable.Not() if flips[kind] else variable)
        model.AddBoolOr(differs)

    model.Minimize(width * 1000 + CROSSING_COST * sum(crossings) + sum(spans))
    engine = solver(limit)
    status = engine.Solve(model)
    if status == cp_model.INFEASIBLE:
        raise PlacementError(f"{circuit.name}: placement infeasible with at most {available} tracks a half")
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise Undecided(f"{circuit.name}: placement undecided at its limit ({engine.StatusName(status)})")

    placed = [Placed(c, engine.Value(half[c.index]), engine.Value(x[c.index]),
                     {kind: bool(engine.Value(flip[(c.index, kind)])) for kind in ("nmos", "pmos")})
              for c in cols]
    chosen = [(a.index, b.index) for link, a, b in links if engine.Value(link)]
    result = Placement(circuit.name, [engine.Value(t) for t in half_tracks], placed, chosen,
                       engine.Value(width) + 1,
                       [engine.Value(tallest[(h, "nmos")][0]) for h in (0, 1)],
                       [engine.Value(tallest[(h, "pmos")][0]) for h in (0, 1)])
    result.signature = {p.column.index: (p.half, p.x, p.flip) for p in placed}
    result.through = [(rail, h, engine.Value(pos)) for rail, h, c, pos, straight, inside in through
                      if engine.Value(straight) and engine.Value(inside)]
    result.segments = []
    for segment in segments:
        if not engine.Value(segment["active"]):
            continue
        result.segments.append({
            "net": segment["net"], "half": segment["half"],
            "lo": engine.Value(segment["lo"]), "hi": engine.Value(segment["hi"]),
            "track": engine.Value(segment["track"]),
            "pin": segment["pin"] is not None and bool(engine.Value(segment["pin"])),
            "partners": [engine.Value(pos) for partner, pos in segment.get("partners", []) if engine.Value(partner)],
        })
    result.crossings = sum(engine.Value(c) for c in crossings)
    result.stats = {"status": engine.StatusName(status), "objective": engine.ObjectiveValue(),
                    "branches": engine.NumBranches(), "conflicts": engine.NumConflicts()}
    for h in (0, 1):
        for kind in ("nmos", "pmos"):
            result.contacts(h, kind)
    return result


def new_segment(model, net, h, span, top):
    return {"net": net, "half": h, "pin": None,
            "active": model.NewBoolVar(f"segment_{net}{h}"),
            "lo": model.NewIntVar(0, span + 1, f"lo_{net}{h}"),
            "hi": model.NewIntVar(0, span + 1, f"hi_{net}{h}"),
            "track": model.NewIntVar(0, top, f"track_{net}{h}")}


def pin_reach(lo):
    """How far right of lo a pin bar must reach to offer two Via1 sites."""
    from hitmr.channel import sites
    hi = lo
    while len(sites(lo, hi)) < 2:
        hi += 1
    return hi - lo


def forbid_sharing(model, first, second, adjacent, flip):
    """first sits just left of second: each shared row must meet on one net, and copies never meet."""
    for kind in ("nmos", "pmos"):
        a = first.unit(kind)
        b = second.unit(kind)
        if a is None or b is None:
            continue
        if first.copy and second.copy and first.copy != second.copy:
            model.Add(adjacent == 0)
            return
        for fa in (False, True):
            for fb in (False, True):
                right = a.left if fa else a.right
                left = b.right if fb else b.left
                if right != left:
                    va = flip[(first.index, kind)]
                    vb = flip[(second.index, kind)]
                    model.AddBoolOr([adjacent.Not(), va if not fa else va.Not(), vb if not fb else vb.Not()])


def assign_tracks(cell, half, limit=TRACK_LIMIT):
    """Give each segment of a half its Metal1 track, for the placement that is now fixed.

    Segments of different nets that overlap take different tracks, and a pin bar keeps the
    track above it clear. A diffusion stub that would have to pass another net's segment is a
    crossing, which the router must close in Metal2; crossings cost most, then stub lengths.
    A gate contact's pad keeps other nets two tracks away where they pass its column.
    """
    segments = half.segments
    if not segments:
        return []
    if half.tracks < (2 if any(s.pin for s in segments) else 1):
        raise PlacementError(f"{cell}: track assignment of half {half.index} infeasible in {half.tracks} tracks")
    model = cp_model.CpModel()
    top = half.tracks - 1
    track = [model.NewIntVar(0, top - (1 if s.pin else 0), f"track{i}") for i, s in enumerate(segments)]

    def near(a, b):
        return a.lo <= b.hi and b.lo <= a.hi

    crossings = []
    for i, a in enumerate(segments):
        for j, b in enumerate(segments):
            if i == j or a.net == b.net:
                continue
            if j > i and near(a, b):
                model.Add(track[i] != track[j])
                if a.pin:
                    model.Add(track[j] != track[i] + 1)
                if b.pin:
                    model.Add(track[i] != track[j] + 1)
            for p in a.nmos:
                if b.lo <= p <= b.hi:
                    crossing = model.NewBoolVar("")
                    model.Add(track[j] > track[i]).OnlyEnforceIf(crossing.Not())
                    crossings.append(crossing)
            for p in a.pmos:
                if b.lo <= p <= b.hi:
                    crossing = model.NewBoolVar("")
                    model.Add(track[j] + (1 if b.pin else 0) < track[i]).OnlyEnforceIf(crossing.Not())
                    crossings.append(crossing)
            for g in a.gates:
                if b.lo <= g <= b.hi:
                    above = model.NewBoolVar("")
                    model.Add(track[j] >= track[i] + 2).OnlyEnforceIf(above)
                    model.Add(track[j] <= track[i] - 2).OnlyEnforceIf(above.Not())

    stubs = sum(len(s.nmos) * track[i] + len(s.pmos) * (top - track[i]) for i, s in enumerate(segments))
    model.Minimize(CROSSING_COST * sum(crossings) + stubs)
    for i, segment in enumerate(segments):
        if segment.track is not None:
            model.AddHint(track[i], min(segment.track, top))
    engine = solver(limit)
    status = engine.Solve(model)
    if status == cp_model.INFEASIBLE:
        raise PlacementError(f"{cell}: track assignment of half {half.index} infeasible in {half.tracks} tracks")
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise Undecided(f"{cell}: track assignment of half {half.index} undecided ({engine.StatusName(status)})")
    for i, segment in enumerate(segments):
        segment.track = engine.Value(track[i])
    half.crossings = sum(engine.Value(c) for c in crossings)
    return segments
