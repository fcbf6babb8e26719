from dataclasses import dataclass, field

import z3

from hitmr.circuits import SUPPLIES
from hitmr.layout import tech
from hitmr.layout.tracks import pin_sites, site_clearance, site_runs

SEED = 1
RLIMIT = 20_000_000
SHORTENINGS = 2
WINDOW_BAND = 1


class RoutingError(RuntimeError):
    pass


class Unroutable(RoutingError):
    """The block cannot be routed inside its windows."""


class RouteUndecided(RoutingError):
    """z3 stopped at its resource limit without an answer."""

    def __init__(self, message, rlimit=0, checks=0, count=0):
        super().__init__(message)
        self.rlimit = rlimit
        self.checks = checks
        self.count = count


@dataclass
class Routing:
    nodes: dict = field(default_factory=dict)
    edges: list = field(default_factory=list)
    metal2: dict = field(default_factory=dict)
    metal2_edges: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    pads: list = field(default_factory=list)
    stubs: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    stats: dict = field(default_factory=dict)


def neighbours(node):
    h, j, t = node
    return [(h, j - 1, t), (h, j + 1, t), (h, j, t - 1), (h, j, t + 1)]


class Problem:
    def __init__(self, frame, held=1):
        self.frame = frame
        self.held = held
        self.ctx = z3.Context()
        self.solver = z3.Solver(ctx=self.ctx)
        self.solver.set("random_seed", SEED)
        self.occupant = {}
        self.edge = {}
        self.pad = {}
        self.orientation = {}
        self.stub = {}
        self.sites = {}
        self.second = {}
        self.second_edge = {}
        self.via = {}
        self.level = {}
        self.tight = self.bool("tight")
        self.nets = [n for n in frame.nets if any(w for (net, _), w in frame.windows.items() if net == n)]
        self.candidates()
        self.node_rules()
        self.edges_rule()
        self.contacts_rule()
        self.metal2_rule()
        self.pins_rule()
        self.connection_rule()

    def bool(self, name):
        return z3.Bool(name, self.ctx)

    def window_columns(self, net, h):
        window = self.frame.windows.get((net, h))
        if window is None:
            return set()
        return set(range(max(0, window.low - 1), min(self.frame.columns, window.high + 2)))

    def supply_tracks(self, net, h):
        """Metal1 tracks of a far-row supply: those of its stripes, and the last Via1 track before
        its rail with the rail's own, so that it crosses the tracks between on Metal2."""
        if net not in SUPPLIES:
            return set(range(tech.TRACKS))
        pins = tech.pin_tracks()
        ends = {tech.TRACKS - 1, pins[-1]} if net == "VDD" else {0, pins[0]}
        for group in self.frame.groups_of(net):
            if group.kind == "stripe" and group.half == h and not group.root:
                ends |= {node[2] for node in group.nodes + group.near}
        return ends

    def candidates(self):
        frame = self.frame
        self.allowed = {}
        for net in self.nets:
            for h in (0, 1):
                rows = self.supply_tracks(net, h)
                for j in self.window_columns(net, h):
                    for t in range(tech.TRACKS):
                        if t in rows and frame.allowed((h, j, t), net):
                            self.allowed.setdefault((h, j, t), set()).add(net)
            for group in frame.groups_of(net):
                for node in group.nodes + group.near + group.pads + group.stubs:
                    self.allowed.setdefault(node, set()).add(net)
        # sets are sorted wherever their order reaches the solver, so that runs are repeatable
        self.allowed = {node: sorted(nets) for node, nets in sorted(self.allowed.items())}
        for node, nets in self.allowed.items():
            for net in nets:
                self.occupant[(node, net)] = self.bool(f"n_{node}_{net}")

    def holds(self, node, net):
        return self.occupant.get((node, net), z3.BoolVal(False, self.ctx))

    def foreign(self, node, net):
        """Literals of every other net that node may hold, or None where another net owns it."""
        owner = self.frame.fixed.get(node) or self.frame.only.get(node)
        if owner is not None and owner != net:
            return None
        return [v for (n, m), v in self.occupant.items() if n == node and m != net]

    def node_rules(self):
        s = self.solver
        for node, nets in self.allowed.items():
            literals = [self.occupant[(node, n)] for n in nets]
            if len(literals) > 1:
                s.add(z3.AtMost(*literals, 1))
            fixed = self.frame.fixed.get(node)
            if fixed is not None:
                s.add(self.occupant[(node, fixed)])

    def edge_allowed(self, net, a, b):
        frame = self.frame
        h, j, t = a
        window = frame.windows.get((net, h))
        if window is None:
            return False
        if b[2] != t:
            return True
        return window.low - 1 <= j and b[1] <= window.high + 1

    def in_band(self, net, a, b):
        """A horizontal edge on the window's tracks (or beside them), or a jog at a terminal."""
        h, j, t = a
        window = self.frame.windows[(net, h)]
        if b[2] != t:
            return True
        band = any(abs(t - chosen) <= WINDOW_BAND for chosen in window.tracks)
        if band and window.low <= j and b[1] <= window.high:
            return True
        return j in window.columns or b[1] in window.columns

    def edges_rule(self):
        for (node, net) in list(self.occupant):
            h, j, t = node
            for other in ((h, j + 1, t), (h, j, t + 1)):
                if (other, net) not in self.occupant or not self.edge_allowed(net, node, other):
                    continue
                if self.frame.fixed.get(node) == net and self.frame.fixed.get(other) == net:
                    continue
                literal = self.bool(f"e_{node}_{other}_{net}")
                self.edge[(node, other, net)] = literal
                if not self.in_band(net, node, other):
                    self.solver.add(z3.Implies(self.tight, z3.Not(literal)))
                self.solver.add(z3.Implies(literal, z3.And(self.occupant[(node, net)], self.occupant[(other, net)])))

    def clear(self, literal, nodes, net):
        """literal only if no other net holds any of nodes."""
        for node in nodes:
            others = self.foreign(node, net)
            if others is None:
                self.solver.add(z3.Not(literal))
                return
            for other in others:
                self.solver.add(z3.Implies(literal, z3.Not(other)))

    def contacts_rule(self):
        s = self.solver
        by_column = {}
        for group in self.frame.groups:
            if group.net not in self.nets:
                continue
            for node in group.pads:
                literal = self.bool(f"pad_{group.index}_{node}")
                vertical = self.bool(f"vertical_{group.index}_{node}")
                self.pad[(group.index, node)] = literal
                self.orientation[(group.index, node)] = vertical
                s.add(z3.Implies(literal, self.holds(node, group.net)))
                h, j, t = node
                self.clear(z3.And(literal, vertical), [(h, j, t - 1), (h, j, t + 1)], group.net)
                self.clear(z3.And(literal, z3.Not(vertical)), [(h, j - 1, t), (h, j + 1, t)], group.net)
                by_column.setdefault((h, j), []).append((group, t, literal))
            for node in group.stubs:
                literal = self.bool(f"stub_{group.index}_{node}")
                self.stub[(group.index, node)] = literal
                s.add(z3.Implies(literal, self.holds(node, group.net)))
        # one pad a poly line in each column, since pads one track apart would break the poly and
        # contact spacing; a jumper's pads sit two tracks or more above those of the gate below it
        for pads in by_column.values():
            for index, (group, t, literal) in enumerate(pads):
                for other, u, second in pads[index + 1:]:
                    if other.index == group.index:
                        s.add(z3.Not(z3.And(literal, second)))
                        continue
                    low, high = (t, u) if other.half is None else (u, t)
                    if high < low + 2:
                        s.add(z3.Not(z3.And(literal, second)))

    def metal2_columns(self):
        """Metal2 columns on the block's grid, each with the Metal1 edge under it and its side."""
        columns = {}
        for j in range(self.frame.columns - 1):
            for k, side in pin_sites(j):
                columns[k] = (j, side)
        return columns

    def metal2_rule(self):
        s = self.solver
        self.columns2 = self.metal2_columns()
        tracks = tech.pin_tracks()
        for h in (0, 1):
            for k, (j, side) in self.columns2.items():
                for net in self.nets:
                    if not {j, j + 1} & self.window_columns(net, h):
                        continue
                    for t in tracks:
                        self.second[((h, k, t), net)] = self.bool(f"m2_{h}_{k}_{t}_{net}")
                        edge = self.edge.get(((h, j, t), (h, j + 1, t), net))
                        if edge is not None:
                            via = self.bool(f"via_{h}_{k}_{t}_{net}")
                            self.via[((h, k, t), net)] = via
                            s.add(z3.Implies(via, z3.And(edge, self.second[((h, k, t), net)])))
                            self.clear(via, site_clearance(h, j, t, side), net)
                    for t, u in zip(tracks, tracks[1:]):
                        edge2 = self.bool(f"m2e_{h}_{k}_{t}_{net}")
                        self.second_edge[((h, k, t), (h, k, u), net)] = edge2
                        s.add(z3.Implies(edge2, z3.And(self.second[((h, k, t), net)], self.second[((h, k, u), net)])))
                for t in tracks:
                    here = [v for ((node, _), v) in self.second.items() if node == (h, k, t)]
                    if len(here) > 1:
                        s.add(z3.AtMost(*here, 1))
                # two Via1 one track apart are closer than V1.b
                for t, u in zip(tracks, tracks[1:]):
                    pair = [v for ((node, _), v) in self.via.items() if node in ((h, k, t), (h, k, u))]
                    if len(pair) > 1:
                        s.add(z3.AtMost(*pair, 1))
                # metal2 ends of two nets one track apart are closer than M2.b
                for t, u in zip(tracks, tracks[1:]):
                    for a in self.nets:
                        for b in self.nets:
                            if a != b and ((h, k, t), a) in self.second and ((h, k, u), b) in self.second:
                                s.add(z3.Not(z3.And(self.second[((h, k, t), a)], self.second[((h, k, u), b)])))

    def pins_rule(self):
        """Each port holds its share of Via1 sites on distinct Metal2 columns. A site keeps its
        landing and a run of the minimum Metal2 area free of other nets, never the whole column."""
        frame = self.frame
        for net in frame.ports:
            h = frame.pin_half[net]
            by_site = {}
            for t in tech.pin_tracks():
                for j in range(frame.columns - 1):
                    key = ((h, j, t), (h, j + 1, t), net)
                    if key not in self.edge:
                        continue
                    for k, side in pin_sites(j):
                        for direction, run in site_runs(t):
                            literal = self.bool(f"pin_{net}_{j}_{t}_{k}_{direction}")
                            self.solver.add(z3.Implies(literal, self.edge[key]))
                            self.clear(literal, site_clearance(h, j, t, side), net)
                            for u in run:
                                for other in self.nets:
                                    second = self.second.get(((h, k, u), other))
                                    if other != net and second is not None:
                                        self.solver.add(z3.Implies(literal, z3.Not(second)))
                            self.sites[(net, j, t, k, direction)] = literal
                            by_site.setdefault(k, []).append(literal)
            need = frame.held_at(net)
            if len(by_site) < need:
                raise Unroutable(f"{frame.circuit.name}: pin {net} has fewer than {need} Via1 sites in reach")
            held = [z3.Or(*literals) for literals in by_site.values()]
            self.solver.add(z3.AtLeast(*held, need))

    def links(self, net):
        """(a, b, literal) for every way that metal of this net can join two things."""
        result = []
        for (a, b, n), literal in self.edge.items():
            if n == net:
                result.append((("node", a), ("node", b), literal))
        for (a, b, n), literal in self.second_edge.items():
            if n == net:
                result.append((("metal2", a), ("metal2", b), literal))
        for ((h, k, t), n), literal in self.via.items():
            if n == net:
                j = self.columns2[k][0]
                result.append((("metal2", (h, k, t)), ("node", (h, j, t)), literal))
        true = z3.BoolVal(True, self.ctx)
        for group in self.frame.groups_of(net):
            key = ("group", group.index)
            for node in group.nodes:
                result.append((key, ("node", node), true))
            for node in group.near:
                result.append((key, ("node", node), self.holds(node, net)))
            for node in group.pads:
                result.append((key, ("node", node), self.pad[(group.index, node)]))
            for node in group.stubs:
                result.append((key, ("node", node), self.stub[(group.index, node)]))
        return result

    def connection_rule(self):
        s = self.solver
        bound = len(self.allowed) + len(self.second) + len(self.frame.groups)
        for net in self.nets:
            groups = self.frame.groups_of(net)
            roots = [g.index for g in groups if g.root] or [min(g.index for g in groups)]
            parents = {}
            for a, b, literal in self.links(net):
                for here, there in ((a, b), (b, a)):
                    parents.setdefault(here, []).append((there, literal))
            for key in parents:
                if key not in self.level:
                    self.level[key] = z3.Int(f"level_{key}", self.ctx)
                    s.add(self.level[key] >= 0, self.level[key] <= bound)

            def reached(key):
                options = [z3.And(literal, self.level[there] < self.level[key]) for there, literal in parents.get(key, [])
                           if there in self.level]
                return z3.Or(*options) if options else z3.BoolVal(False, self.ctx)

            for group in groups:
                key = ("group", group.index)
                if group.index in roots:
                    if key in self.level:
                        s.add(self.level[key] == 0)
                    continue
                s.add(reached(key))
            for (node, n), literal in self.occupant.items():
                if n == net:
                    s.add(z3.Implies(literal, reached(("node", node))))
            for (node, n), literal in self.second.items():
                if n == net:
                    key = ("metal2", node)
                    s.add(z3.Implies(literal, reached(key) if key in self.level else z3.BoolVal(False, self.ctx)))

    def check(self, rlimit, *assumptions):
        self.solver.set("rlimit", rlimit)
        return self.solver.check(*assumptions)

    def read(self):
        model = self.solver.model()
        routing = Routing()

        def on(literal):
            return z3.is_true(model.eval(literal, model_completion=True))

        for (node, net), literal in self.occupant.items():
            if on(literal):
                routing.nodes[node] = net
        routing.edges = sorted((a, b, net) for (a, b, net), literal in self.edge.items() if on(literal))
        for (index, node), literal in self.pad.items():
            if on(literal):
                vertical = on(self.orientation[(index, node)])
                routing.pads.append((node, self.frame.groups[index].net, "vertical" if vertical else "horizontal"))
        for (index, node), literal in self.stub.items():
            if on(literal):
                routing.stubs.append((node, self.frame.groups[index].net))
        for (net, j, t, k, _), literal in self.sites.items():
            if on(literal):
                routing.pins.setdefault(net, set()).add((j, t, k))
        for (node, net), literal in self.second.items():
            if on(literal):
                routing.metal2[node] = net
        routing.metal2_edges = sorted((a, b, net) for (a, b, net), literal in self.second_edge.items() if on(literal))
        routing.vias = sorted((node, net, self.columns2[node[1]]) for (node, net), literal in self.via.items()
                              if on(literal))
        routing.pads.sort()
        routing.stubs.sort()
        routing.pins = {net: sorted(sites) for net, sites in routing.pins.items()}
        return routing


def metal_of(routing):
    return (len(routing.edges) + 2 * len(routing.pads) + 4 * len(routing.vias) + 2 * len(routing.metal2_edges)
            + len(routing.metal2))


def prune(frame, routing):
    """Keep a spanning tree of each net's metal that joins its pieces and pins, and drop the rest."""
    links = []
    for a, b, net in routing.edges:
        links.append((("node", a), ("node", b), net, ("edge", a, b, net)))
    for a, b, net in routing.metal2_edges:
        links.append((("metal2", a), ("metal2", b), net, ("edge2", a, b, net)))
    for node, net, (j, _) in routing.vias:
        h, k, t = node
        links.append((("metal2", node), ("node", (h, j, t)), net, ("via", node, net)))
    pads = {(node, net): orientation for node, net, orientation in routing.pads}
    stubs = set(routing.stubs)
    for group in frame.groups:
        key = ("group", group.index)
        for node in group.nodes:
            links.append((key, ("node", node), group.net, None))
        for node in group.near:
            if routing.nodes.get(node) == group.net:
                links.append((key, ("node", node), group.net, None))
        for node in group.pads:
            if (node, group.net) in pads:
                links.append((key, ("node", node), group.net, ("pad", node, group.net)))
        for node in group.stubs:
            if (node, group.net) in stubs:
                links.append((key, ("node", node), group.net, ("stub", node, group.net)))
    required = {("group", g.index) for g in frame.groups}
    required |= {("node", node) for node in frame.fixed}
    pin_links = set()
    for net, sites in routing.pins.items():
        h = frame.pin_half[net]
        for j, t, _ in sites:
            required |= {("node", (h, j, t)), ("node", (h, j + 1, t))}
            pin_links.add(("edge", (h, j, t), (h, j + 1, t), net))
    kept = set()
    for net in sorted({link[2] for link in links}):
        kept |= spanning(frame, net, [link for link in links if link[2] == net], required, pin_links)
    return rebuild(routing, kept)


def spanning(frame, net, links, required, pin_links):
    roots = [("group", g.index) for g in frame.groups_of(net) if g.root] or \
            [("group", min(g.index for g in frame.groups_of(net)))]
    around = {}
    for a, b, _, tag in links:
        around.setdefault(a, []).append((b, tag))
        around.setdefault(b, []).append((a, tag))
    seen = set(roots)
    tree = []
    queue = list(roots)
    while queue:
        here = queue.pop(0)
        for there, tag in sorted(around.get(here, []), key=str):
            if there not in seen:
                seen.add(there)
                tree.append((here, there, tag))
                queue.append(there)
    tree += [(a, b, tag) for a, b, _, tag in links if tag in pin_links]
    while True:
        degree = {}
        for a, b, _ in tree:
            degree[a] = degree.get(a, 0) + 1
            degree[b] = degree.get(b, 0) + 1
        leaves = {v for v, d in degree.items() if d == 1 and v not in required and v not in roots}
        if not leaves:
            break
        tree = [(a, b, tag) for a, b, tag in tree if a not in leaves and b not in leaves]
    return {tag for _, _, tag in tree if tag is not None} | {("vertex", v) for a, b, _ in tree for v in (a, b)}


def rebuild(routing, kept):
    result = Routing(pins=routing.pins, stats=routing.stats)
    result.nodes = {node: net for node, net in routing.nodes.items() if ("vertex", ("node", node)) in kept}
    result.metal2 = {node: net for node, net in routing.metal2.items() if ("vertex", ("metal2", node)) in kept}
    result.edges = [(a, b, net) for a, b, net in routing.edges if ("edge", a, b, net) in kept]
    result.metal2_edges = [(a, b, net) for a, b, net in routing.metal2_edges if ("edge2", a, b, net) in kept]
    result.vias = [(node, net, where) for node, net, where in routing.vias if ("via", node, net) in kept]
    result.pads = [(node, net, o) for node, net, o in routing.pads if ("pad", node, net) in kept]
    result.stubs = [(node, net) for node, net in routing.stubs if ("stub", node, net) in kept]
    return result


def rlimit_count(problem):
    statistics = problem.solver.statistics()
    return int(statistics.get_key_value("rlimit count")) if "rlimit count" in statistics.keys() else 0


def route(frame, rlimit=RLIMIT, shortenings=SHORTENINGS):
    """Route a placed block inside its windows; later calls bound its Metal2 and then its Metal1.

    Every z3 call is listed in the statistics with its purpose and answer, so that a call that
    ended unknown is seen beside those that ended sat or unsat."""
    name = frame.circuit.name
    problem = Problem(frame, frame.held)
    calls = []

    def check(purpose, limit, *assumptions):
        result = problem.check(limit, *assumptions)
        calls.append({"purpose": purpose, "answer": str(result), "rlimit": limit})
        return result

    # first inside the windows' tracks at a quarter of the limit, then anywhere over the windows'
    # columns, since the narrower problem often ends unknown where the wider one is sat at once
    result = check("route in tracks", rlimit // 4, problem.tight)
    if result != z3.sat:
        result = check("route in columns", rlimit)
    if result == z3.unsat:
        raise Unroutable(f"{name}: routing unsat inside the windows")
    if result != z3.sat:
        raise RouteUndecided(f"{name}: routing step unknown at rlimit {rlimit} ({problem.solver.reason_unknown()})",
                             rlimit, len(calls), rlimit_count(problem))
    best = prune(frame, problem.read())
    bounds = [("shorten Metal2", list(problem.via.values()) + list(problem.second_edge.values()),
               lambda r: len(r.vias) + len(r.metal2_edges)),
              ("shorten Metal1", list(problem.edge.values()), lambda r: len(r.edges))]
    for purpose, literals, measure in bounds[:shortenings]:
        if not literals or measure(best) == 0:
            continue
        problem.solver.push()
        problem.solver.add(z3.PbLe([(literal, 1) for literal in literals], measure(best) - 1))
        result = check(purpose, rlimit // 4)
        if result == z3.sat:
            shorter = prune(frame, problem.read())
            if metal_of(shorter) < metal_of(best):
                best = shorter
        problem.solver.pop()
        if result == z3.sat:
            problem.solver.add(z3.PbLe([(literal, 1) for literal in literals], measure(best)))
    best.stats = {"checks": len(calls), "metal": metal_of(best), "variables": len(problem.occupant) + len(problem.edge),
                  "rlimit count": rlimit_count(problem), "calls": calls}
    return best
