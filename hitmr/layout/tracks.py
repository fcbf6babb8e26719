from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from hitmr.circuits import SUPPLIES
from hitmr.layout import tech
from hitmr.layout.place import KINDS, SEED, PlacementError, Undecided

TRACK_LIMIT = 10.0
WIRE_HALF = tech.rule("M1.a") // 2
SPACE = tech.rule("M1.b")
CONTACT_END = tech.rule("Cnt.a") // 2 + tech.rule("M1.c1")
CONFLICT_COST = 20
SUPPLY_REACH = 4
# a port's window spans two Via1 sites even where the routing holds one, so that the router
# has room to find the one
WINDOW_SITES = 2
RAIL_ROW = {"VSS": "nmos", "VDD": "pmos"}


class TrackError(PlacementError):
    pass


@dataclass
class Stripe:
    net: str
    half: int
    kind: str
    column: int
    low: int
    high: int
    rows: list
    rail: bool


@dataclass
class Group:
    """A piece of a net that is joined already: a contact stripe, a poly line or a rail."""
    index: int
    net: str
    kind: str
    half: int | None
    column: int | None
    nodes: list = field(default_factory=list)
    near: list = field(default_factory=list)
    pads: list = field(default_factory=list)
    stubs: list = field(default_factory=list)
    root: bool = False


@dataclass
class Window:
    low: int
    high: int
    tracks: list
    columns: set


@dataclass
class Frame:
    """The fixed shapes of a placed block and the state of every Metal1 node (half, column, track)."""
    circuit: object
    placement: object
    columns: int
    stripes: list = field(default_factory=list)
    fixed: dict = field(default_factory=dict)
    only: dict = field(default_factory=dict)
    blocked: set = field(default_factory=set)
    groups: list = field(default_factory=list)
    pin_half: dict = field(default_factory=dict)
    windows: dict = field(default_factory=dict)
    stats: dict = field(default_factory=dict)
    held: int = 1

    def held_at(self, net):
        """Via1 sites that a port must offer: an inner port, which the assembly reaches, needs one."""
        return 1 if net in self.circuit.inner else self.held

    @property
    def nodes(self):
        return [(h, j, t) for h in (0, 1) for j in range(self.columns) for t in range(tech.TRACKS)]

    def allowed(self, node, net):
        if node in self.blocked:
            return False
        if node in self.fixed:
            return self.fixed[node] == net
        if node in self.only:
            return self.only[node] == net
        return True

    def groups_of(self, net):
        return [g for g in self.groups if g.net == net]

    @property
    def ports(self):
        return [n for n in self.circuit.inputs + self.circuit.outputs]

    @property
    def nets(self):
        return sorted({g.net for g in self.groups} | set(self.ports))


def wire_gap(track, low, high):
    """Space between a track's wire and a vertical piece from low to high; negative if they overlap."""
    y = tech.track_y(track)
    return max(low - (y + WIRE_HALF), (y - WIRE_HALF) - high)


def junction_needs_contact(placement, circuit, net, count):
    if net in SUPPLIES or net in circuit.inputs + circuit.outputs:
        return True
    gates = any(p.unit.gate == net for p in placement.placed) or net in placement.crossings
    return gates or count > 1


def build_stripes(frame):
    placement, circuit = frame.placement, frame.circuit
    seen = {}
    for h in (0, 1):
        for kind in KINDS:
            for column, (net, width, _) in placement.junctions(h, kind).items():
                seen.setdefault(net, []).append((h, kind, column, width))
    for net, places in sorted(seen.items()):
        if not junction_needs_contact(placement, circuit, net, len(places)):
            continue
        for h, kind, column, width in places:
            rail = RAIL_ROW.get(net) == kind
            rows = tech.contact_rows(kind, width, tech.SUPPLY_CONTACTS if rail else tech.SIGNAL_CONTACTS)
            low, high = rows[0] - CONTACT_END, rows[-1] + CONTACT_END
            if rail and kind == "nmos":
                low = 0
            elif rail:
                high = tech.ROW
            frame.stripes.append(Stripe(net, h, kind, column, low, high, rows, rail))


def mark_nodes(frame):
    for stripe in frame.stripes:
        for t in range(tech.TRACKS):
            node = (stripe.half, stripe.column, t)
            gap = wire_gap(t, stripe.low, stripe.high)
            if gap < 0:
                if frame.fixed.get(node, stripe.net) != stripe.net:
                    raise TrackError(f"{frame.circuit.name}: stripes of {frame.fixed[node]} and {stripe.net} meet")
                frame.fixed[node] = stripe.net
            elif gap < SPACE:
                if frame.only.get(node, stripe.net) != stripe.net:
                    frame.blocked.add(node)
                frame.only[node] = stripe.net
    for node, net in frame.fixed.items():
        if frame.only.get(node, net) != net:
            raise TrackError(f"{frame.circuit.name}: {net} stripe too near another net's at {node}")


def activ_spans(placement, half, slot):
    """Vertical extents of the diffusion within one column of a poly line."""
    spans = []
    for p in placement.placed:
        if p.half == half and abs(p.slot - slot) <= 1:
            spans.append(tech.row_span(p.unit.kind, p.unit.width))
    return spans


def pad_tracks(placement, half, slot):
    spans = activ_spans(placement, half, slot)
    result = []
    for t in range(tech.TRACKS):
        y = tech.track_y(t)
        if all(y - tech.PAD_CLEARANCE >= high or y + tech.PAD_CLEARANCE <= low for low, high in spans):
            result.append(t)
    return result


def line_pad_tracks(placement, half, slot, role):
    """Pad tracks of a poly line; a jumper's pads keep poly space above the endcap of the NMOS
    gate that shares its column."""
    result = pad_tracks(placement, half, slot)
    if role != "jumper":
        return result
    below = placement.at(half, slot, "nmos")
    if below is None:
        return result
    top = tech.row_span("nmos", below.unit.width)[1] + tech.rule("Gat.c")
    return [t for t in result if tech.track_y(t) - tech.POLY_PAD // 2 - tech.rule("Gat.b") >= top]


def build_groups(frame):
    placement = frame.placement
    for stripe in frame.stripes:
        group = Group(len(frame.groups), stripe.net, "stripe", stripe.half, stripe.column, root=stripe.rail)
        for t in range(tech.TRACKS):
            node = (stripe.half, stripe.column, t)
            gap = wire_gap(t, stripe.low, stripe.high)
            if gap < 0:
                group.nodes.append(node)
            elif gap < SPACE and node not in frame.blocked and frame.allowed(node, stripe.net):
                group.near.append(node)
        frame.groups.append(group)
    lines = {}
    for h in (0, 1):
        for slot in range(placement.slots):
            for net, role in placement.lines(h, slot):
                key = ("x", slot) if role in ("through", "jumper") else (h, slot)
                group = lines.get(key)
                if group is None:
                    group = Group(len(frame.groups), net, "poly", None if key[0] == "x" else h, 2 * slot + 1)
                    lines[key] = group
                    frame.groups.append(group)
                group.pads += [(h, 2 * slot + 1, t) for t in line_pad_tracks(placement, h, slot, role)
                               if frame.allowed((h, 2 * slot + 1, t), net)]
    for net, half, track in (("VSS", 0, 0), ("VSS", 1, 0), ("VDD", None, tech.TRACKS - 1)):
        group = Group(len(frame.groups), net, "rail", half, None, root=True)
        for h in (0, 1) if half is None else (half,):
            group.stubs += [(h, j, track) for j in range(frame.columns) if frame.allowed((h, j, track), net)]
        frame.groups.append(group)


def needs_routing(frame, net):
    groups = frame.groups_of(net)
    if net in SUPPLIES:
        return any(not g.root for g in groups)
    return len(groups) > 1 or net in frame.ports


def terminal_columns(frame, net, half):
    columns = set()
    for g in frame.groups_of(net):
        if g.kind == "stripe" and g.half == half:
            columns.add(g.column)
        elif g.kind == "poly" and any(p[0] == half for p in g.pads):
            columns.add(g.column)
    return columns


def pin_sites(column):
    """Metal2 track positions between this column and the next, each with the side, if any, on
    which its Via1 landing reaches past the wire's end and needs the neighbouring node clear."""
    reach = tech.VIA_REACH
    left, right = tech.x_of(column), tech.x_of(column + 1)
    first = -(-(left - tech.M2_OFFSET) // tech.M2_PITCH)
    last = (right - 1 - tech.M2_OFFSET) // tech.M2_PITCH
    sites = []
    for k in range(first, last + 1):
        x = tech.M2_OFFSET + k * tech.M2_PITCH
        side = 0
        if x - reach < left - WIRE_HALF:
            side = -1
        elif x + reach > right + WIRE_HALF:
            side = 1
        sites.append((k, side))
    return sites


def site_clearance(h, column, track, side):
    """Nodes that a Via1 landing at this site crowds, besides the wire's own two nodes."""
    nodes = [(h, c, u) for c in (column, column + 1) for u in (track - 1, track + 1)]
    if side:
        beyond = column - 1 if side < 0 else column + 2
        nodes += [(h, beyond, track - 1), (h, beyond, track), (h, beyond, track + 1)]
    return nodes


def site_runs(track):
    """(direction, Metal2 tracks that must hold no other net) for each way that a run of the
    minimum Metal2 area can leave a Via1 site on this track inside the rail keep-outs."""
    y = tech.track_y(track)
    # another net's run reaches past its last node by its landing and its stretch to the minimum area
    reach = tech.metal2_ends(0, tech.TRACK_PITCH + 2 * tech.VIA_REACH)[1] - tech.TRACK_PITCH - tech.VIA_REACH
    runs = []
    for direction, bottom in ((1, y - tech.VIA_REACH), (-1, y + tech.VIA_REACH - tech.METAL2_LENGTH)):
        top = bottom + tech.METAL2_LENGTH
        if bottom < tech.RAIL_KEEPOUT or top > tech.ROW - tech.RAIL_KEEPOUT:
            continue
        space = reach + tech.rule("M2.b")
        runs.append((direction, [u for u in tech.pin_tracks() if bottom - space < tech.track_y(u) < top + space]))
    return runs


def free_sites(frame, net, h, track, low, high):
    """Via1 sites on this track whose landing no other net's fixed metal crowds."""
    sites = set()
    for j in range(low, high):
        if not all(frame.allowed((h, c, track), net) for c in (j, j + 1)):
            continue
        for k, side in pin_sites(j):
            beside = site_clearance(h, j, track, side)
            if all(frame.allowed(node, net) for node in beside if 0 <= node[2] < tech.TRACKS):
                sites.add(k)
    return sites


def pin_span(frame, low, high):
    """The narrowest range around low..high whose wire holds the Via1 sites that the frame holds."""
    while True:
        sites = {k for j in range(low, high) for k, _ in pin_sites(j)}
        if len(sites) >= WINDOW_SITES:
            return low, high
        if high < frame.columns - 1:
            high += 1
        elif low > 0:
            low -= 1
        else:
            raise TrackError(f"{frame.circuit.name}: no room for {WINDOW_SITES} pin sites")


def build_frame(circuit, placement, held=1):
    """held: the Via1 sites that each port must offer in the routing, on distinct Metal2 columns."""
    frame = Frame(circuit, placement, placement.columns, held=held)
    build_stripes(frame)
    mark_nodes(frame)
    build_groups(frame)
    for net in frame.ports:
        halves = [len(terminal_columns(frame, net, h)) for h in (0, 1)]
        if net in placement.port_halves:
            frame.pin_half[net] = placement.port_halves[net]
            continue
        if halves[0] != halves[1]:
            frame.pin_half[net] = 0 if halves[0] > halves[1] else 1
            continue
        crowding = [crowded_nodes(frame, net, h) for h in (0, 1)]
        frame.pin_half[net] = 0 if crowding[0] <= crowding[1] else 1
    return frame


def crowded_nodes(frame, net, half):
    """Metal1 nodes that stripes fix or block over a pin's columns in one half; a pin with as many
    terminals in each half is drawn in the freer one, since a stack's half holds few tracks free."""
    columns = terminal_columns(frame, net, 0) | terminal_columns(frame, net, 1)
    low, high = min(columns) - 1, max(columns) + 1
    return sum(1 for node in set(frame.fixed) | frame.blocked if node[0] == half and low <= node[1] <= high)


def window_needs(frame):
    """(net, half) to (low, high, trunk needed) for every net that the router must join."""
    needs = {}
    for net in frame.nets:
        if not needs_routing(frame, net):
            continue
        for h in (0, 1):
            columns = terminal_columns(frame, net, h)
            if net in SUPPLIES:
                columns = {g.column for g in frame.groups_of(net) if g.kind == "stripe" and g.half == h and not g.root}
            if not columns and frame.pin_half.get(net) != h:
                continue
            if not columns:
                raise TrackError(f"{frame.circuit.name}: port {net} has nothing in its half")
            low, high = min(columns), max(columns)
            trunk = high > low
            if net in SUPPLIES:
                # a stripe on the far row reaches its rail past the other row, free to turn
                # anywhere within SUPPLY_REACH columns of it
                columns = {c + step for c in columns for step in range(-SUPPLY_REACH, SUPPLY_REACH + 1)
                           if 0 <= c + step < frame.columns}
                low, high, trunk = min(columns), max(columns), False
            if frame.pin_half.get(net) == h:
                if high == low:
                    high, low = (high + 1, low) if high < frame.columns - 1 else (high, low - 1)
                low, high = pin_span(frame, low, high)
                trunk = True
            needs[(net, h)] = (low, high, trunk, columns)
    return needs


def assign(frame, limit=TRACK_LIMIT):
    """Choose one or two horizontal tracks for every net that crosses columns in a half."""
    needs = window_needs(frame)
    model = cp_model.CpModel()
    use = {}
    per_track = {}
    costs = []
    for (net, h), (low, high, trunk, columns) in needs.items():
        if not trunk:
            frame.windows[(net, h)] = Window(low, high, [], columns)
            continue
        pins = range(tech.TRACKS)
        if frame.pin_half.get(net) == h:
            pins = [t for t in tech.pin_tracks() if len(free_sites(frame, net, h, t, low, high)) >= WINDOW_SITES]
        choices = []
        for t in range(tech.TRACKS):
            if all(frame.allowed((h, j, t), net) for j in range(low, high + 1)):
                literal = model.NewBoolVar(f"use_{net}_{h}_{t}")
                use[(net, h, t)] = literal
                choices.append(t)
                interval = model.NewOptionalIntervalVar(low, high - low + 1, high + 1, literal, f"i_{net}_{h}_{t}")
                per_track.setdefault((h, t), []).append(interval)
        on_pins = [use[(net, h, t)] for t in choices if t in pins]
        if not on_pins:
            raise TrackError(f"{frame.circuit.name}: no free track for {net} in half {h} over columns {low} to {high}")
        model.AddBoolOr(on_pins)
        model.Add(sum(use[(net, h, t)] for t in choices) <= 2)
        costs += [use[(net, h, t)] * (4 + abs(t - tech.TRACKS // 2)) for t in choices]
    for intervals in per_track.values():
        model.AddNoOverlap(intervals)
    spread_pins(frame, model, use, needs, costs)
    costs += crossing_costs(frame, model, use, needs)
    model.Minimize(sum(costs))
    engine = cp_model.CpSolver()
    engine.parameters.num_workers = 1
    engine.parameters.random_seed = SEED
    engine.parameters.max_deterministic_time = limit
    status = engine.Solve(model)
    frame.stats = {"status": engine.StatusName(status), "branches": engine.NumBranches()}
    if status == cp_model.INFEASIBLE:
        raise TrackError(f"{frame.circuit.name}: track assignment infeasible")
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise Undecided(f"{frame.circuit.name}: track assignment undecided at its limit")
    for (net, h), (low, high, trunk, columns) in needs.items():
        if trunk:
            chosen = [t for t in range(tech.TRACKS) if (net, h, t) in use and engine.Value(use[(net, h, t)])]
            frame.windows[(net, h)] = Window(low, high, chosen, columns)
    return frame.windows


def spread_pins(frame, model, use, needs, costs):
    """Pin trunks that overlap should keep a free track between them, for the Via1 landings' overhang."""
    ports = [(net, h) for (net, h) in needs if frame.pin_half.get(net) == h and needs[(net, h)][2]]
    for a, (net_a, h) in enumerate(ports):
        for net_b, hb in ports[a + 1:]:
            low_a, high_a = needs[(net_a, h)][:2]
            low_b, high_b = needs[(net_b, hb)][:2]
            if hb != h or high_a < low_b or high_b < low_a:
                continue
            for t in range(tech.TRACKS):
                for u in (t - 1, t + 1):
                    if (net_a, h, t) in use and (net_b, h, u) in use:
                        crowded = model.NewBoolVar("")
                        model.AddBoolOr([use[(net_a, h, t)].Not(), use[(net_b, h, u)].Not(), crowded])
                        costs.append(crowded * CONFLICT_COST)


def crossing_costs(frame, model, use, needs):
    """A trunk that lies between another net's stripe and that net's own trunk blocks its drop."""
    costs = []
    for stripe in frame.stripes:
        a, h = stripe.net, stripe.half
        if (a, h) not in needs:
            continue
        rows = [t for t in range(tech.TRACKS) if frame.fixed.get((h, stripe.column, t)) == a]
        if not rows:
            continue
        for (b, hb), (low, high, trunk, _) in needs.items():
            if b == a or hb != h or not low <= stripe.column <= high:
                continue
            for ta in range(tech.TRACKS):
                for tb in range(tech.TRACKS):
                    if (a, h, ta) not in use or (b, h, tb) not in use:
                        continue
                    between = rows[-1] < tb < ta or ta < tb < rows[0]
                    if between:
                        conflict = model.NewBoolVar("")
                        model.AddBoolOr([use[(a, h, ta)].Not(), use[(b, h, tb)].Not(), conflict])
                        costs.append(conflict * CONFLICT_COST)
    return costs
