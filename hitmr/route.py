from dataclasses import dataclass, field

import z3

from hitmr import channel, tech

SEED = 1
RLIMIT = 40_000_000


class RoutingError(RuntimeError):
    pass


class Unroutable(RoutingError):
    """The half has no routing: a proof of unsat, or no place for a pin."""


@dataclass
class NetRoute:
    net: str
    nodes: set = field(default_factory=set)
    across: set = field(default_factory=set)
    up: set = field(default_factory=set)
    gate_contacts: set = field(default_factory=set)
    nmos_stubs: set = field(default_factory=set)
    pmos_stubs: set = field(default_factory=set)
    pin: tuple | None = None
    metal2: set = field(default_factory=set)
    metal2_up: set = field(default_factory=set)
    vias: set = field(default_factory=set)


def natural(half):
    """The Metal1 that the track assignment implies: each segment on its track, straight stubs."""
    routes = {}
    for segment in half.segments:
        route = routes.setdefault(segment.net, NetRoute(segment.net))
        t = segment.track
        route.nodes.update((p, t) for p in range(segment.lo, segment.hi + 1))
        for p in segment.nmos:
            route.nodes.update((p, k) for k in range(0, t + 1))
        for p in segment.pmos:
            route.nodes.update((p, k) for k in range(t, half.tracks))
    return routes


def pin_windows(half, lo, hi):
    windows = []
    for a in range(lo, hi + 1):
        for b in range(a, hi + 1):
            if len(channel.sites(a, b)) >= 2:
                windows.append((a, b))
                break
    return windows


def metal2_columns(half):
    """Metal2 columns over the diffusion contact positions, which lie one Metal1 pitch off the gates.

    A column can land on a row's contact stripe, inside the row, so that a net crosses the
    channel in Metal2 without taking any track, or on a track wire.
    """
    return {p: (channel.x_of(p), p) for p in range(0, half.positions + 1, 2)}


LANDING_HALF = tech.rule("V1.a") // 2 + tech.rule("V1.c1")
WIRE_HALF = tech.rule("M1.a") // 2


def landing_cover(x, positions):
    """The grid positions whose joined Metal1 covers a Via1 landing centred at x."""
    left = [q for q in range(positions + 1) if channel.x_of(q) - WIRE_HALF <= x - LANDING_HALF]
    right = [q for q in range(positions + 1) if channel.x_of(q) + WIRE_HALF >= x + LANDING_HALF]
    if not left or not right:
        return []
    return list(range(max(left), min(right) + 1))


def landing_neighbours(x, track, positions):
    """Nodes of other nets that would sit too close to a Via1 landing at x on a track.

    The landing is 0.21 um tall against a 0.16 um wire, so it also crowds the tracks beside it.
    """
    space = tech.rule("M1.b")
    overhang = (tech.rule("V1.a") + 2 * tech.rule("V1.c") - tech.rule("M1.a")) // 2
    gap = tech.M1_PITCH - tech.rule("M1.a") - overhang
    beside = LANDING_HALF + WIRE_HALF + (space * space - gap * gap) ** 0.5 if gap < space else 0
    result = []
    for q in range(positions + 1):
        distance = abs(channel.x_of(q) - x)
        if distance < LANDING_HALF + WIRE_HALF + space:
            result.append((q, track))
        if distance < beside:
            result += [(q, track - 1), (q, track + 1)]
    return result


# metal allowed beyond the straight routes of the track assignment, tried in turn: the first
# budget that routes gives the shortest wiring found, and the last step has no budget at all
SLACK_STEPS = (0, 12, 24, 48, 96, None)


def route(cell, half, rlimit=RLIMIT, steps=SLACK_STEPS):
    """Route one half; unsat is final only when the step without a budget is unsat."""
    if not half.segments:
        return {}
    failure = None
    for checks, slack in enumerate(steps, 1):
        try:
            result = route_once(cell, half, rlimit, slack)
        except Unroutable as error:
            failure = error
            continue
        result["_stats"]["slack"] = slack
        result["_stats"]["checks"] = checks
        return result
    raise failure


def route_once(cell, half, rlimit, slack):
    tracks = half.tracks
    hint = natural(half) if all(s.track is not None for s in half.segments) else {}
    budget = sum(len(r.nodes) for r in hint.values()) + slack if hint and slack is not None else None
    # a context of its own for every call, so that no earlier call's terms change this one's search
    ctx = z3.Context()

    def Bool(name):
        return z3.Bool(name, ctx)

    def Int(name):
        return z3.Int(name, ctx)

    def BoolVal(value):
        return z3.BoolVal(value, ctx)

    solver = z3.Solver(ctx=ctx)
    solver.set("random_seed", SEED)
    solver.set("rlimit", rlimit)

    nets = [s.net for s in half.segments]
    if len(set(nets)) != len(nets):
        raise RoutingError(f"{cell}: a net has two segments in half {half.index}")
    spans = {}
    for segment in half.segments:
        spans[segment.net] = (max(0, segment.lo - 2), min(half.positions, segment.hi + 2))

    occupied = {}
    across = {}
    up = {}
    for net in nets:
        lo, hi = spans[net]
        for p in range(lo, hi + 1):
            for k in range(tracks):
                occupied[(net, p, k)] = Bool(f"o_{net}_{p}_{k}")
                if p < hi:
                    across[(net, p, k)] = Bool(f"h_{net}_{p}_{k}")
                if k < tracks - 1:
                    up[(net, p, k)] = Bool(f"v_{net}_{p}_{k}")

    def occ(net, p, k):
        return occupied.get((net, p, k), BoolVal(False))

    # one net a node; neighbouring nodes are one Metal1 pitch apart
    blocked = {(p, k) for _, p in half.through for k in range(tracks)}
    for (net, p, k), variable in occupied.items():
        if (p, k) in blocked:
            solver.add(z3.Not(variable))
    for p in range(half.positions + 1):
        for k in range(tracks):
            here = [occupied[(n, p, k)] for n in nets if (n, p, k) in occupied]
            if len(here) > 1:
                solver.add(z3.AtMost(*here, 1))

    # metal2 columns, reached by Via1 landings on the tracks (levels 0 to tracks - 1) or on the
    # contact stripes of the NMOS row (level -1) and the PMOS row (level tracks)
    columns = metal2_columns(half)
    row_level = {"nmos": -1, "pmos": tracks}
    second = {}
    second_up = {}
    vias = {}
    for net in nets:
        lo, hi = spans[net]
        for j, (x, p) in columns.items():
            if not lo <= p <= hi:
                continue
            for k in range(-1, tracks + 1):
                second[(net, j, k)] = Bool(f"m_{net}_{j}_{k}")
                if k < tracks:
                    second_up[(net, j, k)] = Bool(f"mv_{net}_{j}_{k}")
                if 0 <= k < tracks:
                    vias[(net, j, k)] = Bool(f"via_{net}_{j}_{k}")
            for kind, level in row_level.items():
                if half.contacts.get((kind, p), (None,))[0] == net and net not in channel.RAIL_ROW:
                    vias[(net, j, level)] = Bool(f"via_{net}_{j}_{kind}")

    def occ2(net, j, k):
        return second.get((net, j, k), BoolVal(False))

    def via_at(net, j, k):
        return vias.get((net, j, k), BoolVal(False))

    for j, (x, p) in columns.items():
        for k in range(-1, tracks + 1):
            here = [second[(n, j, k)] for n in nets if (n, j, k) in second]
            if len(here) > 1:
                solver.add(z3.AtMost(*here, 1))
    for (net, j, k), via in vias.items():
        x, p = columns[j]
        if k in row_level.values():
            solver.add(z3.Implies(via, occ2(net, j, k)))
            continue
        cover = [occ(net, q, k) for q in landing_cover(x, half.positions)]
        if not cover:
            solver.add(z3.Not(via))
            continue
        solver.add(z3.Implies(via, z3.And(occ2(net, j, k), *cover)))
        if k + 1 < tracks:
            solver.add(z3.Not(z3.And(via, z3.Or(*[vias[(n, j, k + 1)] for n in nets if (n, j, k + 1) in vias]))))
        # the landing is taller than a track wire, so it crowds the tracks above and below
        for other in nets:
            if other == net:
                continue
            for q, level in landing_neighbours(x, k, half.positions):
                if 0 <= level < tracks:
                    solver.add(z3.Not(z3.And(via, occ(other, q, level))))
    for (net, j, k), edge in second_up.items():
        solver.add(z3.Implies(edge, z3.And(occ2(net, j, k), occ2(net, j, k + 1))))
        solver.add(z3.Implies(z3.And(occ2(net, j, k), occ2(net, j, k + 1)), edge))
    for (net, j, k), node in second.items():
        # a metal2 piece spans at least two track pitches for its minimum area, and ends on vias
        below = [occ2(net, j, k - 1), occ2(net, j, k - 2)]
        around = [occ2(net, j, k - 1), occ2(net, j, k + 1)]
        above = [occ2(net, j, k + 1), occ2(net, j, k + 2)]
        solver.add(z3.Implies(node, z3.Or(z3.And(*below), z3.And(*around), z3.And(*above))))
        end = z3.Or(z3.Not(occ2(net, j, k - 1)), z3.Not(occ2(net, j, k + 1)))
        solver.add(z3.Implies(z3.And(node, end), via_at(net, j, k)))

    # edges join occupied nodes, and neighbours on a track always join so no notch is left
    for (net, p, k), edge in across.items():
        solver.add(z3.Implies(edge, z3.And(occ(net, p, k), occ(net, p + 1, k))))
        solver.add(z3.Implies(z3.And(occ(net, p, k), occ(net, p + 1, k)), edge))
    for (net, p, k), edge in up.items():
        solver.add(z3.Implies(edge, z3.And(occ(net, p, k), occ(net, p, k + 1))))

    label = {}
    incoming = {}

    def link(net, a, b, edge):
        incoming.setdefault((net, b), []).append((a, edge))
        incoming.setdefault((net, a), []).append((b, edge))

    for (net, j, k), via in vias.items():
        if k == row_level["nmos"]:
            link(net, ("second", j, k), ("nmos", columns[j][1]), via)
        elif k == row_level["pmos"]:
            link(net, ("second", j, k), ("pmos", columns[j][1]), via)
        else:
            link(net, ("second", j, k), ("grid", columns[j][1], k), via)
    for (net, j, k), edge in second_up.items():
        link(net, ("second", j, k), ("second", j, k + 1), edge)

    for (net, p, k), edge in across.items():
        link(net, ("grid", p, k), ("grid", p + 1, k), edge)
    for (net, p, k), edge in up.items():
        link(net, ("grid", p, k), ("grid", p, k + 1), edge)

    terminals = {}
    roots = {}
    gate_contacts = {}
    stubs = {}
    pins = {}
    for segment in half.segments:
        net = segment.net
        lo, hi = spans[net]
        ends = []
        for kind, row_positions, level in (("nmos", segment.nmos, 0), ("pmos", segment.pmos, tracks - 1)):
            near = channel.RAIL_ROW.get(net) == kind
            candidates = row_positions
            if near:
                candidates = sorted(p for (row, p), (n, _) in half.contacts.items()
                                    if n == net and row == kind and lo <= p <= hi)
            for p in candidates:
                stub = Bool(f"s_{net}_{kind}_{p}")
                stubs[(net, kind, p)] = stub
                node = (kind, p)
                solver.add(z3.Implies(stub, occ(net, p, level)))
                link(net, node, ("grid", p, level), stub)
                if near:
                    roots.setdefault(net, []).append(node)
                else:
                    ends.append(node)
        for g in segment.gates:
            node = ("gate", g)
            choices = []
            for k in range(tracks):
                contact = Bool(f"g_{net}_{g}_{k}")
                gate_contacts[(net, g, k)] = contact
                # the contact's Metal1 reaches into the tracks beside it, and needs a neighbour for its area
                solver.add(z3.Implies(contact, z3.And(occ(net, g, k), z3.Or(occ(net, g - 1, k), occ(net, g + 1, k)))))
                for other in nets:
                    if other != net:
                        solver.add(z3.Implies(contact, z3.And(z3.Not(occ(other, g, k - 1)), z3.Not(occ(other, g, k + 1)))))
                link(net, node, ("grid", g, k), contact)
                choices.append(contact)
            solver.add(z3.PbEq([(c, 1) for c in choices], 1))
            ends.append(node)
        if segment.pin:
            options = []
            for a, b in pin_windows(half, lo, hi):
                for k in range(tracks - 1):
                    choice = Bool(f"pin_{net}_{a}_{b}_{k}")
                    pins[(net, a, b, k)] = choice
                    need = [occ(net, p, k) for p in range(a, b + 1)]
                    for other in nets:
                        if other != net:
                            need += [z3.Not(occ(other, p, k + 1)) for p in range(a, b + 1)]
                    solver.add(z3.Implies(choice, z3.And(*need)))
                    options.append(choice)
            if not options:
                raise Unroutable(f"{cell}: routing of half {half.index} unsat: no pin window for {net}")
            solver.add(z3.Or(*options))
        if net not in roots:
            if not ends:
                raise RoutingError(f"{cell}: net {net} has nothing to join in half {half.index}")
            roots[net] = [ends[0]]
            ends = ends[1:]
        terminals[net] = ends

    # a landing on the first or last track is taller than the wire, so it would come too close
    # to a contact stripe in the same column, unless that stripe is its own net's and joined by a stub
    for (net, j, k), via in vias.items():
        for kind, level in (("nmos", 0), ("pmos", tracks - 1)):
            if k != level or (kind, j) not in half.contacts:
                continue
            owner = half.contacts[(kind, j)][0]
            if owner == net and (net, kind, j) in stubs:
                solver.add(z3.Implies(via, stubs[(net, kind, j)]))
            else:
                solver.add(z3.Not(via))

    # every terminal and every occupied node reaches a root through nodes of falling label
    size = len(occupied) + 8
    for net in nets:
        root_nodes = set(roots[net])
        nodes = [("grid", p, k) for (n, p, k) in occupied if n == net] + terminals[net]
        nodes += [("second", j, k) for (n, j, k) in second if n == net]
        for node in list(root_nodes) + nodes:
            label[(net, node)] = Int(f"d_{net}_{node}")
            solver.add(label[(net, node)] >= 0, label[(net, node)] <= size)
        for node in root_nodes:
            solver.add(label[(net, node)] == 0)
        for node in nodes:
            if node[0] == "grid":
                present = occ(net, node[1], node[2])
            elif node[0] == "second":
                present = occ2(net, node[1], node[2])
            else:
                present = BoolVal(True)
            before = [z3.And(edge, label[(net, other)] < label[(net, node)])
                      for other, edge in incoming.get((net, node), []) if (net, other) in label or other in root_nodes]
            solver.add(z3.Implies(present, z3.Or(*before) if before else BoolVal(False)))

    cost = [(v, 1) for v in occupied.values()] + [(v, 2) for v in second.values()]
    if budget is not None:
        solver.add(z3.PbLe(cost, budget))
    for (net, p, k), variable in occupied.items():
        solver.set_initial_value(variable, net in hint and (p, k) in hint[net].nodes)
    for variable in second.values():
        solver.set_initial_value(variable, False)

    status = solver.check()
    if status == z3.unknown:
        raise RoutingError(f"{cell}: routing of half {half.index} unknown at rlimit {rlimit} ({solver.reason_unknown()})")
    if status == z3.unsat:
        raise Unroutable(f"{cell}: routing of half {half.index} unsat at this width")
    model = solver.model()

    def value(variable):
        return z3.is_true(model.eval(variable, model_completion=True))

    result = {net: NetRoute(net) for net in nets}
    for (net, p, k), variable in occupied.items():
        if value(variable):
            result[net].nodes.add((p, k))
    for (net, p, k), variable in across.items():
        if value(variable):
            result[net].across.add((p, k))
    for (net, p, k), variable in up.items():
        if value(variable):
            result[net].up.add((p, k))
    for (net, g, k), variable in gate_contacts.items():
        if value(variable):
            result[net].gate_contacts.add((g, k))
    for (net, kind, p), variable in stubs.items():
        if value(variable):
            (result[net].nmos_stubs if kind == "nmos" else result[net].pmos_stubs).add(p)
    for (net, j, k), variable in second.items():
        if value(variable):
            result[net].metal2.add((j, k))
    for (net, j, k), variable in second_up.items():
        if value(variable):
            result[net].metal2_up.add((j, k))
    for (net, j, k), variable in vias.items():
        if value(variable):
            result[net].vias.add((j, k))
    for (net, a, b, k), variable in pins.items():
        if value(variable) and result[net].pin is None:
            result[net].pin = (a, b, k)
    statistics = solver.statistics()
    result["_stats"] = {key: statistics.get_key_value(key) for key in statistics.keys()
                        if key in ("rlimit count", "conflicts", "decisions")}
    return result
