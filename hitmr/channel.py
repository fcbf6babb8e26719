from dataclasses import dataclass, field

from hitmr import tech

ROWS = ("nmos", "pmos")
RAIL_ROW = {"VSS": "nmos", "VDD": "pmos"}


@dataclass
class Segment:
    net: str
    lo: int
    hi: int
    nmos: list
    pmos: list
    gates: list
    pin: bool = False
    track: int | None = None


@dataclass
class Half:
    index: int
    positions: int
    tracks: int
    contacts: dict
    gates: dict
    links: set
    segments: list = field(default_factory=list)
    through: list = field(default_factory=list)


def x_of(position):
    return tech.EDGE + position * tech.STEP


def sites(lo, hi):
    """Metal2 track positions where a Via1 landing fits on a pin bar from position lo to hi."""
    reach = tech.rule("V1.a") // 2 + tech.rule("V1.c1")
    left = x_of(lo) - tech.rule("M1.a") // 2 + reach
    right = x_of(hi) + tech.rule("M1.a") // 2 - reach
    first = -(-(left - tech.M2_OFFSET) // tech.M2_PITCH)
    last = (right - tech.M2_OFFSET) // tech.M2_PITCH
    return [tech.M2_OFFSET + k * tech.M2_PITCH for k in range(first, last + 1)]


def build(circuit, placement):
    """The channel problem of each half, from the segments that the placement chose."""
    halves = []
    linked = set()
    for lower, upper in placement.links:
        linked.update((lower, upper))
    for h in (0, 1):
        contacts = {}
        for kind in ROWS:
            for position, (net, widths) in placement.contacts(h, kind).items():
                contacts[(kind, position)] = (net, min(widths))
        gates = {p.x: p.column.gate for p in placement.half(h)}
        links = {p.x for p in placement.half(h) if p.column.index in linked}
        half = Half(h, placement.positions, placement.tracks[h], contacts, gates, links)
        half.nmos_width = placement.nmos_width[h]
        half.pmos_width = placement.pmos_width[h]
        half.through = [(rail, position) for rail, index, position in placement.through if index == h]
        straight = {position for _, position in half.through}
        for chosen in placement.segments:
            if chosen["half"] != h:
                continue
            net = chosen["net"]
            rows = {kind: sorted(p for (row, p), (n, _) in contacts.items() if n == net and row == kind)
                    for kind in ROWS}
            if net in RAIL_ROW:
                near = RAIL_ROW[net]
                far = "pmos" if near == "nmos" else "nmos"
                rows[far] = [p for p in rows[far] if p not in straight]
                rows[near] = sorted(chosen["partners"])
                net_gates = []
            else:
                net_gates = sorted(p for p, n in gates.items() if n == net)
            segment = Segment(net, chosen["lo"], chosen["hi"], rows["nmos"], rows["pmos"], net_gates,
                              pin=chosen["pin"], track=chosen["track"])
            half.segments.append(segment)
        halves.append(half)
    return halves
