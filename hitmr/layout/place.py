import itertools
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from hitmr.circuits import SUPPLIES
from hitmr.layout import tech

SEED = 1
PLACE_LIMIT = 20.0
PLACEMENTS = 5
# placements tried at the first width that places, at each wider one, and in all
FIRST_WIDTH_PLACEMENTS = 20
WIDER_PLACEMENTS = 5
ALL_PLACEMENTS = 40
CROSSING_COST = 2
JUMPER_COST = 8
ALIGN_COST = 20
EXTENT_COST = 10
KINDS = ("nmos", "pmos")
# supply junctions on the row away from their rail
FAR_RAIL = {("VDD", "nmos"), ("VSS", "pmos")}


class PlacementError(RuntimeError):
    pass


class Infeasible(PlacementError):
    """No placement exists at this width and track count."""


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


@dataclass(frozen=True)
class Placed:
    unit: Unit
    half: int
    slot: int
    flipped: bool

    @property
    def terminals(self):
        if self.flipped:
            return self.unit.right, self.unit.left
        return self.unit.left, self.unit.right


@dataclass
class Placement:
    cell: str
    columns: int
    placed: list
    crossings: dict
    stats: dict = field(default_factory=dict)
    # halves of ports that the assembly fixed before placing the block
    port_halves: dict = field(default_factory=dict)

    @property
    def slots(self):
        return self.columns // 2

    def at(self, half, slot, kind):
        for p in self.placed:
            if p.half == half and p.slot == slot and p.unit.kind == kind:
                return p
        return None

    def gate(self, half, slot):
        """The gate net of the devices in this column, or None."""
        for kind in KINDS:
            p = self.at(half, slot, kind)
            if p is not None:
                return p.unit.gate
        return None

    def crossing_at(self, slot):
        for net, crossing in self.crossings.items():
            if crossing == slot:
                return net
        return None

    def lines(self, half, slot):
        """Poly lines of this column as (net, role): a device gate, a gate that runs on across the
        rail, or a jumper that reaches the rail from the channel over an NMOS of another gate."""
        gate, crossing = self.gate(half, slot), self.crossing_at(slot)
        if gate is not None and gate == crossing:
            return [(gate, "through")]
        result = [] if gate is None else [(gate, "gate")]
        if crossing is not None:
            result.append((crossing, "jumper"))
        return result

    def junctions(self, half, kind):
        """Diffusion columns of one row: column to (net, widest unit, units that meet there)."""
        result = {}
        for p in sorted(self.placed, key=lambda p: p.slot):
            if p.half != half or p.unit.kind != kind:
                continue
            for column, net in zip((2 * p.slot, 2 * p.slot + 2), p.terminals):
                if column in result:
                    other, width, units = result[column]
                    if other != net:
                        raise PlacementError(f"{self.cell}: {other} and {net} meet at column {column}")
                    result[column] = (net, max(width, p.unit.width), units + [p])
                else:
                    result[column] = (net, p.unit.width, [p])
        return result

    @property
    def signature(self):
        """Each device's fingers by position and terminal nets, so that placements differing only in
        the order of one device's interchangeable fingers share a signature."""
        return tuple(sorted((p.unit.device, p.half, p.slot) + p.terminals for p in self.placed))


def units(circuit):
    result = []
    for device in circuit.devices:
        for finger in range(device.fingers):
            ends = (device.source, device.drain) if finger % 2 == 0 else (device.drain, device.source)
            result.append(Unit(device.name, finger, device.kind, device.gate, ends[0], ends[1], device.finger_width))
    return result


def fold(circuit):
    """Devices wider than a row allows are split into the fewest equal fingers on the grid."""
    import dataclasses
    devices = []
    for device in circuit.devices:
        limit = tech.max_finger(device.kind)
        fingers = device.fingers
        while (device.width // fingers > limit or device.width % fingers
               or (device.width // fingers) % tech.WIDTH_GRID):
            fingers += 1
            if device.width // fingers < tech.MIN_FINGER:
                raise PlacementError(f"{circuit.name}: {device.name} cannot be folded into rows")
        devices.append(dataclasses.replace(device, fingers=fingers))
    return dataclasses.replace(circuit, devices=devices)


def signal_nets(circuit):
    return [n for n in circuit.all_nets if n not in SUPPLIES]


def default_tracks(circuit):
    """Free tracks at a contacted diffusion column between the tallest NMOS and PMOS junctions."""
    tallest = {kind: max((d.finger_width for d in circuit.devices if d.kind == kind), default=0) for kind in KINDS}
    stripes = []
    for kind, width in tallest.items():
        if width:
            rows = tech.contact_rows(kind, width, tech.SIGNAL_CONTACTS)
            end = tech.rule("Cnt.a") // 2 + tech.rule("M1.c1")
            stripes.append((rows[0] - end, rows[-1] + end))
    half = tech.rule("M1.a") // 2
    space = tech.rule("M1.b")
    return sum(1 for t in range(tech.TRACKS)
               if all(tech.track_y(t) - half - space >= top or tech.track_y(t) + half + space <= bottom
                      for bottom, top in stripes))


class Model:
    def __init__(self, circuit, columns, tracks, port_halves):
        self.circuit = circuit
        self.columns = columns
        self.slots = columns // 2
        self.tracks = tracks
        self.units = units(circuit)
        self.port_halves = port_halves or {}
        self.model = cp_model.CpModel()
        self.nets = signal_nets(circuit)
        m = self.model
        self.x = {(u, h, s): m.NewBoolVar(f"x{u}_{h}_{s}")
                  for u in range(len(self.units)) for h in (0, 1) for s in range(self.slots)}
        self.flip = [m.NewBoolVar(f"f{u}") for u in range(len(self.units))]
        self.term = {}
        self.near_rail = {}
        self.cross = {(n, s): m.NewBoolVar(f"c_{n}_{s}") for n in self.nets for s in range(self.slots)}
        self.slots_rule()
        self.sharing_rule()
        self.terminals_rule()
        self.crossing_rule(port_halves or {})
        self.density_rule()
        self.objective()

    def slots_rule(self):
        m, x = self.model, self.x
        for u in range(len(self.units)):
            m.AddExactlyOne(x[(u, h, s)] for h in (0, 1) for s in range(self.slots))
        for h in (0, 1):
            for s in range(self.slots):
                for kind in KINDS:
                    m.AddAtMostOne(x[(u, h, s)] for u, unit in enumerate(self.units) if unit.kind == kind)
                for u, a in enumerate(self.units):
                    for v, b in enumerate(self.units):
                        if a.kind == "nmos" and b.kind == "pmos" and a.gate != b.gate:
                            m.AddBoolOr([x[(u, h, s)].Not(), x[(v, h, s)].Not()])
        # the two halves are mirror images, so the first unit takes the lower one unless the
        # assembly has fixed the halves of the ports
        if not self.port_halves:
            m.Add(sum(x[(0, 0, s)] for s in range(self.slots)) == 1)

    def ends(self, u, flipped):
        unit = self.units[u]
        return (unit.right, unit.left) if flipped else (unit.left, unit.right)

    def sharing_rule(self):
        m, x = self.model, self.x
        for h in (0, 1):
            for s in range(self.slots - 1):
                for u, a in enumerate(self.units):
                    for v, b in enumerate(self.units):
                        if u == v or a.kind != b.kind:
                            continue
                        for fu in (False, True):
                            for fv in (False, True):
                                if self.ends(u, fu)[1] == self.ends(v, fv)[0]:
                                    continue
                                m.AddBoolOr([x[(u, h, s)].Not(), x[(v, h, s + 1)].Not(),
                                             self.flip[u] if not fu else self.flip[u].Not(),
                                             self.flip[v] if not fv else self.flip[v].Not()])

    def terminal(self, net, h, column):
        key = (net, h, column)
        if key not in self.term:
            self.term[key] = self.model.NewBoolVar(f"t_{net}_{h}_{column}")
        return self.term[key]

    def supply(self, net, h, column):
        """A supply junction on the row beside its own rail."""
        key = (net, h, column)
        if key not in self.near_rail:
            self.near_rail[key] = self.model.NewBoolVar(f"r_{net}_{h}_{column}")
        return self.near_rail[key]

    def terminals_rule(self):
        m, x = self.model, self.x
        for u, unit in enumerate(self.units):
            for h in (0, 1):
                for s in range(self.slots):
                    here = x[(u, h, s)]
                    if unit.gate in self.nets:
                        m.AddImplication(here, self.terminal(unit.gate, h, 2 * s + 1))
                    for fu in (False, True):
                        for column, net in zip((2 * s, 2 * s + 2), self.ends(u, fu)):
                            literal = None
                            if net in self.nets or (net, unit.kind) in FAR_RAIL:
                                literal = self.terminal(net, h, column)
                            elif net in SUPPLIES:
                                literal = self.supply(net, h, column)
                            if literal is not None:
                                m.AddBoolOr([here.Not(), self.flip[u] if not fu else self.flip[u].Not(), literal])
        # a VDD junction in the NMOS row and a VSS junction in the PMOS row of one column would
        # have to cross each other on their way to the rails
        for h in (0, 1):
            for c in range(0, self.columns, 2):
                if ("VDD", h, c) in self.term and ("VSS", h, c) in self.term:
                    m.AddBoolOr([self.term[("VDD", h, c)].Not(), self.term[("VSS", h, c)].Not()])
        # and the other row of its column holds the same supply or no diffusion, so that it can
        # run straight to its rail
        for u, unit in enumerate(self.units):
            for h in (0, 1):
                for s in range(self.slots):
                    for fu in (False, True):
                        for column, net in zip((2 * s, 2 * s + 2), self.ends(u, fu)):
                            for supply, far in FAR_RAIL:
                                key = (supply, h, column)
                                if far == unit.kind or net == supply or key not in self.term:
                                    continue
                                m.AddBoolOr([self.term[key].Not(), x[(u, h, s)].Not(),
                                             self.flip[u] if not fu else self.flip[u].Not()])

    def present(self, net, h):
        flag = self.model.NewBoolVar(f"p_{net}_{h}")
        for (n, half, _), literal in list(self.term.items()):
            if n == net and half == h:
                self.model.AddImplication(literal, flag)
        return flag

    def crossing_rule(self, port_halves):
        m, x = self.model, self.x
        for net in self.nets:
            lower, upper = self.present(net, 0), self.present(net, 1)
            need = m.NewBoolVar(f"need_{net}")
            m.AddBoolOr([lower.Not(), upper.Not(), need])
            m.Add(sum(self.cross[(net, s)] for s in range(self.slots)) >= 1).OnlyEnforceIf(need)
            # a jumper needs its column free of PMOS of other gates and of the well tie; an NMOS
            # of another gate may stay, its poly ending in the channel short of the jumper's
            for s in range(self.slots):
                crossing = self.cross[(net, s)]
                for h in (0, 1):
                    m.AddImplication(crossing, self.terminal(net, h, 2 * s + 1))
                    for u, unit in enumerate(self.units):
                        if unit.gate != net and unit.kind == "pmos":
                            m.AddImplication(crossing, x[(u, h, s)].Not())
            if net in port_halves:
                touching = [u for u, unit in enumerate(self.units) if net in (unit.gate, unit.left, unit.right)]
                m.AddBoolOr([x[(u, port_halves[net], s)] for u in touching for s in range(self.slots)])
        for s in range(self.slots):
            m.AddAtMostOne(self.cross[(n, s)] for n in self.nets)

    def density_rule(self):
        m = self.model
        self.cuts = {}
        for h in (0, 1):
            for d in range(2, self.columns - 2, 2):
                crossing = [cut for cut in (self.spans(net, h, d, "cut") for net in self.nets) if cut is not None]
                if crossing:
                    m.Add(sum(crossing) <= self.tracks)
                    self.cuts[(h, d)] = crossing
        self.gate_columns_rule()

    def spans(self, net, h, column, label):
        """A literal true where the net has terminals on both sides of the column in the half, or
        None where it cannot."""
        m = self.model
        left = [lit for (n, half, c), lit in self.term.items() if n == net and half == h and c < column]
        right = [lit for (n, half, c), lit in self.term.items() if n == net and half == h and c > column]
        if not left or not right:
            return None
        has_left, has_right = m.NewBoolVar(""), m.NewBoolVar("")
        for lit in left:
            m.AddImplication(lit, has_left)
        for lit in right:
            m.AddImplication(lit, has_right)
        spanning = m.NewBoolVar(f"{label}_{net}_{h}_{column}")
        m.AddBoolOr([has_left.Not(), has_right.Not(), spanning])
        return spanning

    def gate_columns_rule(self):
        """At a gate column the gate net needs a contact on one of the few tracks between the rows
        that clear the diffusion, and the contact takes its track there, so the nets that pass over
        the column must leave one track for it. The cuts between diffusion columns do not see this."""
        m = self.model
        for h in (0, 1):
            for s in range(self.slots):
                column = 2 * s + 1
                # a gate line that runs on through the rail needs its contact in one half only
                occupied = m.NewBoolVar(f"occupied_{h}_{s}")
                for u, unit in enumerate(self.units):
                    through = self.cross.get((unit.gate, s))
                    m.AddBoolOr([self.x[(u, h, s)].Not(), occupied] + ([through] if through is not None else []))
                passing = []
                for net in self.nets:
                    over = self.spans(net, h, column, "over")
                    if over is None:
                        continue
                    # the gate net's own wire can run on its contact's track
                    gates = [self.x[(u, h, s)] for u, unit in enumerate(self.units) if unit.gate == net]
                    own = m.NewBoolVar(f"own_{net}_{h}_{s}")
                    m.AddBoolOr([own.Not()] + gates)
                    m.AddImplication(own, over)
                    passing.append((over, own))
                if passing:
                    m.Add(sum(over for over, _ in passing) - sum(own for _, own in passing) + occupied <= self.tracks)

    def objective(self):
        m = self.model
        spans = []
        for net in self.nets:
            for h in (0, 1):
                literals = [(c, lit) for (n, half, c), lit in self.term.items() if n == net and half == h]
                if not literals:
                    continue
                low = m.NewIntVar(0, self.columns, f"lo_{net}_{h}")
                high = m.NewIntVar(0, self.columns, f"hi_{net}_{h}")
                for c, lit in literals:
                    m.Add(high >= c).OnlyEnforceIf(lit)
                    m.Add(low <= c).OnlyEnforceIf(lit)
                span = m.NewIntVar(0, self.columns, f"span_{net}_{h}")
                m.Add(span >= high - low)
                spans.append(span)
        # a crossing through a column with no gate of its net in one half is a jumper there,
        # whose contacts and wiring cost more than a gate line that runs on
        jumpers = []
        for (net, s), crossing in self.cross.items():
            for h in (0, 1):
                gates = [self.x[(u, h, s)] for u, unit in enumerate(self.units) if unit.gate == net]
                jumper = m.NewBoolVar(f"j_{net}_{s}_{h}")
                m.Add(jumper >= crossing - sum(gates))
                jumpers.append(jumper)
        # a supply junction on the far row joins its rail most easily through the near row's
        # junction of the same supply in its own column
        unaligned = []
        for (net, h, c), literal in self.term.items():
            if net in SUPPLIES:
                alone = m.NewBoolVar(f"a_{net}_{h}_{c}")
                partner = self.near_rail.get((net, h, c))
                m.AddBoolOr([literal.Not(), alone] + ([partner] if partner is not None else []))
                unaligned.append(alone)
        m.Minimize(EXTENT_COST * self.extent() + sum(spans) + CROSSING_COST * sum(self.cross.values())
                   + JUMPER_COST * sum(jumpers) + ALIGN_COST * sum(unaligned))

    def extent(self):
        """Slots up to the last one used in the fuller half, so that a block spreads over both."""
        m = self.model
        wider = m.NewIntVar(0, self.slots, "extent")
        for (u, h, s), literal in self.x.items():
            m.Add(wider >= s + 1).OnlyEnforceIf(literal)
        return wider

    def exclude(self, signature):
        """A no-good on the signature: some device leaves one of its recorded positions, where a
        position is a half, a slot and the nets on the finger's two sides, whichever finger holds it."""
        literals = []
        for device, h, s, left, right in sorted(set(signature)):
            held = self.model.NewBoolVar(f"held_{device}_{h}_{s}_{left}_{right}")
            for u, unit in enumerate(self.units):
                if unit.device != device:
                    continue
                for flipped in (False, True):
                    if self.ends(u, flipped) == (left, right):
                        self.model.AddBoolOr([self.x[(u, h, s)].Not(),
                                              self.flip[u].Not() if flipped else self.flip[u], held])
            literals.append(held.Not())
        self.model.AddBoolOr(literals)

    def solve(self, limit):
        engine = cp_model.CpSolver()
        engine.parameters.num_workers = 1
        engine.parameters.random_seed = SEED
        engine.parameters.max_deterministic_time = limit
        status = engine.Solve(self.model)
        return engine, status

    def read(self, engine):
        placed = []
        for u, unit in enumerate(self.units):
            for h in (0, 1):
                for s in range(self.slots):
                    if engine.Value(self.x[(u, h, s)]):
                        placed.append(Placed(unit, h, s, bool(engine.Value(self.flip[u]))))
        crossings = {n: s for (n, s), lit in self.cross.items() if engine.Value(lit)}
        return placed, crossings


def each_placement(circuit, columns, tracks=None, limit=PLACE_LIMIT, port_halves=None, calls=None, fixed=None):
    """Distinct placements at this many columns, best first, each solved when the next is asked for.

    Every solve is appended to calls with its status and counts. A first solve that ends at its
    limit raises Undecided; a later one ends the series with what was found. fixed maps a device's
    name to the (half, slot) of all its fingers, for layouts drawn to show one arrangement."""
    if tracks is None:
        tracks = default_tracks(circuit)
    if any(slot >= columns // 2 for _, slot in (fixed or {}).values()):
        return
    model = Model(circuit, columns, tracks, port_halves)
    for u, unit in enumerate(model.units):
        if unit.device in (fixed or {}):
            model.model.Add(model.x[(u,) + tuple(fixed[unit.device])] == 1)
    calls = [] if calls is None else calls
    found = 0
    while True:
        engine, status = model.solve(limit)
        call = {"step": "placement", "columns": columns, "status": engine.StatusName(status),
                "branches": engine.NumBranches(), "conflicts": engine.NumConflicts(),
                "deterministic_time": round(engine.ResponseProto().deterministic_time, 2), "limit": limit}
        calls.append(call)
        if status == cp_model.INFEASIBLE:
            return
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            if found:
                return
            raise Undecided(f"{circuit.name}: placement at {columns} columns undecided at deterministic time "
                            f"{call['deterministic_time']} of {limit} ({call['branches']} branches)")
        placed, crossings = model.read(engine)
        stats = {"status": call["status"], "branches": call["branches"], "conflicts": call["conflicts"],
                 "objective": engine.ObjectiveValue(), "tracks": tracks}
        placement = Placement(circuit.name, columns, placed, crossings, stats, dict(port_halves or {}))
        found += 1
        model.exclude(placement.signature)
        yield placement


def placements(circuit, columns, count=PLACEMENTS, **options):
    """Up to count distinct placements at this many columns, best first; none if infeasible."""
    return list(itertools.islice(each_placement(circuit, columns, **options), count))
