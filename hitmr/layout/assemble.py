import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from hitmr import circuits
from hitmr.layout import bridge, draw, place, search, tech

# layers of a block's drawing that the nets between blocks must avoid
BLOCKING = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
COUNTS = ("placements", "track_assignments", "routings", "z3_checks", "place_branches", "route_rlimit", "rerouted")


class AssemblyError(RuntimeError):
    pass


@dataclass
class Assembly:
    """A drawn cell of several blocks, with the held Via1 sites of its pins in its own coordinates."""
    drawing: draw.Drawing
    stats: dict
    sites: dict = field(default_factory=dict)


def generate(name, build="build", folder=None, circuit=None, **options):
    """Generate one cell into build/gds/NAME.gds; returns the circuit, the drawing and the solver counts."""
    circuit = circuit or circuits.load(name, folder)
    start = time.process_time()
    if circuit.copies is not None:
        drawing, stats = assemble_copies(circuit)
    elif circuit.blocks:
        made = assemble(circuit)
        drawing, stats = made.drawing, made.stats
    else:
        _, _, _, drawing, stats = search.layout(circuit, **options)
    gds = Path(build) / "gds" / f"{circuit.name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    draw.write_gds(drawing, circuit.name, gds)
    stats["pin_sites"] = {pin: count["N"] for pin, count in search.pin_sites(circuit, drawing).items()}
    stats["cpu_seconds"] = round(time.process_time() - start, 1)
    stats["width_um"] = drawing.width / 1000
    stats["devices"] = len(circuit.devices)
    return circuit, drawing, stats


def fixed_halves(circuit):
    """The half of every net between blocks, fixed before any block is placed: as the description
    states it, or the lower and upper halves in turn by name."""
    halves = dict(circuit.halves)
    for index, net in enumerate(net for net in circuits.joins(circuit) if net not in circuit.halves):
        halves[net] = index % 2
    return halves


def assemble(circuit):
    """Each block placed, routed and drawn alone, the blocks side by side in the order stated, and
    the nets between them routed on Metal3 by one call of the bridge router."""
    halves = fixed_halves(circuit)
    inner = circuits.joins(circuit)
    stats = {"blocks": {}, "sites": 0, **{key: 0 for key in COUNTS}, "undecided": [], "unknown": []}
    drawing = draw.Drawing(0)
    terminals = {net: [] for net in inner}
    kept = []
    pins = {}
    for block in circuit.blocks:
        pins.update(add_block(circuit, block, halves, drawing, set(inner), terminals, kept, stats)[2])
    join(circuit.name, drawing, terminals, {net: halves[net] for net in inner}, kept, circuit.reserve, stats)
    stats["assembly"]["halves"] = halves
    return Assembly(drawing, stats, pins)


def add_block(circuit, block, halves, drawing, inner, terminals, kept, stats):
    """One block placed, routed and drawn with its ports in their fixed halves, and set at the right
    of the drawing; the sites of its inner ports become terminals of the nets between parts, and
    those of its cell pins are kept free. Returns the block's circuit, its drawing and its pins'
    sites."""
    part = circuits.block_circuit(circuit, block)
    port_halves = {net: halves[net] for net in part.inputs + part.outputs if net in halves}
    start = time.process_time()
    try:
        _, frame, routing, shapes, counts = search.layout(part, port_halves=port_halves)
    except search.GenerationError as error:
        raise AssemblyError(f"{circuit.name}: block {block.name} failed: {error}") from error
    offset = drawing.width
    place_block(drawing, shapes, offset, inner)
    pins = {}
    for net in part.inputs + part.outputs:
        half = draw.Half(drawing, frame.pin_half[net])
        sites = [(offset + tech.M2_OFFSET + k * tech.M2_PITCH, half.y(tech.track_y(t))) for _, t, k in routing.pins[net]]
        if net in part.inner:
            terminals[net].append(sites)
        else:
            pins[net] = sites
            kept += [("Metal2", site_run(drawing, net, x, y), net) for x, y in sites]
    add_counts(stats, block.name, counts, start, offset, frame, routing)
    return part, shapes, pins


def add_counts(stats, name, counts, start, offset, frame, routing):
    counts = {key: value for key, value in counts.items() if key not in ("attempts", "step")}
    counts["cpu_seconds"] = round(time.process_time() - start, 1)
    counts["offset_um"] = offset / 1000
    counts["pin_half"] = dict(frame.pin_half)
    counts["held_sites"] = {net: len(sites) for net, sites in routing.pins.items()}
    stats["blocks"][name] = counts
    for key in COUNTS:
        stats[key] += counts[key]
    stats["undecided"] += [dict(call, block=name) for call in counts["undecided"]]
    stats["unknown"] += [dict(call, block=name) for call in counts["unknown"]]


def join(name, drawing, terminals, halves, kept, reserve, stats):
    """The boundary and rail labels of the whole, and the nets between its parts on Metal3."""
    drawing.add("prBoundary", 0, 0, drawing.width, tech.HEIGHT)
    for net, y in (("VSS", 0), ("VDD", tech.ROW), ("VSS", tech.HEIGHT)):
        drawing.labels.append((net, drawing.width // 2, y))
    blockages = [(layer, box, net) for layer, box, net in drawing.shapes if layer in BLOCKING] + kept
    start = time.process_time()
    try:
        joined = bridge.route(name, drawing.width, terminals, halves, blockages, reserve=reserve)
    except (bridge.BridgeError, bridge.BridgeUndecided) as error:
        raise AssemblyError(f"{name}: nets between blocks: {error}") from error
    for layer, box, net in joined.shapes:
        drawing.add(layer, box.left, box.bottom, box.right, box.top, net)
    stats["assembly"] = dict(joined.stats, cpu_seconds=round(time.process_time() - start, 1),
                             tracks=joined.tracks, free=joined.free)
    stats["sites"] = drawing.width // tech.SITE_WIDTH


def assemble_copies(circuit):
    """A cell of copies of one part: the part assembled once and placed as each copy, the cell's own
    blocks and the tie strip between them in the order stated, and the nets between them on
    Metal3, with the copies' own Metal2, Via2 and Metal3 as blockages. Every net with Metal1 is
    labelled in the top cell, so that benches reach the copies' nodes and the copies' diffusions
    can be told apart from each other and from the voter's."""
    copies = circuit.copies
    halves = {copies.net(name, pin): half for name in copies.names for pin, half in copies.part.halves.items()}
    for net, half in circuit.halves.items():
        if halves.get(net, half) != half:
            raise AssemblyError(f"{circuit.name}: {net} is fixed to both halves")
        halves[net] = half
    joins = circuits.joins(circuit)
    missing = [net for net in joins if net not in halves]
    if missing:
        raise AssemblyError(f"{circuit.name}: no half fixed for {', '.join(missing)}")
    stats = {"blocks": {}, "sites": 0, **{key: 0 for key in COUNTS}, "undecided": [], "unknown": [], "parts": [],
             "unlabelled": []}
    start = time.process_time()
    try:
        copy = assemble(copies.part)
    except AssemblyError as error:
        raise AssemblyError(f"{circuit.name}: copy {copies.part.name} failed: {error}") from error
    stats["copy"] = dict(copy.stats, cpu_seconds=round(time.process_time() - start, 1))
    for key in COUNTS:
        stats[key] += copy.stats[key]
    stats["undecided"] += copy.stats["undecided"]
    stats["unknown"] += copy.stats["unknown"]
    drawing = draw.Drawing(0)
    terminals = {net: [] for net in joins}
    inner = set(joins) - set(circuit.inputs + circuit.outputs)
    kept = []
    for item in copies.order:
        offset = drawing.width
        if item in copies.names:
            rename = {net: copies.net(item, net) for net in copies.part.all_nets}
            place_block(drawing, copy.drawing, offset, inner, rename)
            for net, sites in copy.sites.items():
                moved = [(x + offset, y) for x, y in sites]
                terminals[rename[net]].append(moved)
                kept += [("Metal2", site_run(drawing, rename[net], x, y), rename[net]) for x, y in moved]
            stats["unlabelled"].extend(
                label_nets(drawing, copy.drawing, offset, rename, copies.part.nets + copies.part.outputs))
            stats["parts"].append({"name": item, "kind": "copy", "offset_um": offset / 1000,
                                   "sites": copy.drawing.width // tech.SITE_WIDTH})
        elif item == "ties":
            drawing_of_ties = ties(copies.ties)
            place_block(drawing, drawing_of_ties, offset, set())
            stats["parts"].append({"name": item, "kind": "ties", "offset_um": offset / 1000, "sites": copies.ties})
        else:
            block = next(block for block in circuit.blocks if block.name == item)
            part, shapes, _ = add_block(circuit, block, halves, drawing, inner, terminals, kept, stats)
            stats["unlabelled"].extend(label_nets(drawing, shapes, offset, {net: net for net in part.nets}, part.nets))
            stats["parts"].append({"name": item, "kind": "block", "offset_um": offset / 1000,
                                   "sites": shapes.width // tech.SITE_WIDTH})
    join(circuit.name, drawing, terminals, {net: halves[net] for net in joins}, kept, 0, stats)
    stats["assembly"]["halves"] = {net: halves[net] for net in joins}
    return drawing, stats


def ties(sites):
    """A strip of substrate and well ties under the rails, with the wells and implants of a row."""
    strip = draw.Drawing(sites * tech.SITE_WIDTH)
    draw.draw_template(strip, place.Placement("ties", 0, [], {}))
    return strip


def label_nets(drawing, part, offset, rename, nets):
    """A text label, not a pin, on Metal1 of each named net of a placed part, at the centre of its
    lowest, leftmost Metal1 shape; returns the nets that have no Metal1, such as the node between
    two stacked devices that share an uncontacted junction."""
    bare = []
    for net in nets:
        boxes = sorted((box.bottom, box.left, box) for layer, box, owner in part.shapes if layer == "Metal1"
                       and owner == net)
        if not boxes:
            bare.append(rename[net])
            continue
        centre = boxes[0][2].center()
        drawing.labels.append((rename[net], centre.x + offset, centre.y))
    return bare


def site_run(drawing, net, x, y):
    """The Metal2 run of the minimum area that a pin's access site keeps free, so that the nets
    between blocks leave the cell's pins their sites: of the two ways from its landing that the
    block left free, the one toward the nearer rail, where it is least in the way of drops."""
    half = 0 if y < tech.ROW else 1
    low, high = half * tech.ROW + tech.RAIL_KEEPOUT, (half + 1) * tech.ROW - tech.RAIL_KEEPOUT
    runs = [(y - tech.VIA_REACH, y - tech.VIA_REACH + tech.METAL2_LENGTH),
            (y + tech.VIA_REACH - tech.METAL2_LENGTH, y + tech.VIA_REACH)]
    runs.sort(key=lambda run: min(run[0] - low, high - run[1]))
    width = tech.rule("M2.a") // 2
    others = db.Region()
    for layer, box, owner in drawing.shapes:
        if layer == "Metal2" and owner != net:
            others.insert(box)
    for bottom, top in runs:
        box = db.Box(x - width, bottom, x + width, top)
        if bottom >= low and top <= high and (others & db.Region(box.enlarged(0, tech.rule("M2.b")))).is_empty():
            return box
    raise AssemblyError(f"pin {net}: no free Metal2 run at its site ({x}, {y})")


def place_block(drawing, shapes, offset, inner, rename=None):
    """A block's shapes moved right by offset, with its nets renamed where a copy is placed; its own
    boundary and rail labels are left out, and the inner nets, which are no pins of the cell, lose
    their pin shapes and labels."""
    rename = rename or {}
    for layer, box, net in shapes.shapes:
        net = rename.get(net, net)
        if layer == "prBoundary" or (layer == "Metal1.pin" and net in inner):
            continue
        drawing.shapes.append((layer, box.moved(offset, 0), net))
    for text, x, y in shapes.labels:
        text = rename.get(text, text)
        if text in inner or text in circuits.SUPPLIES:
            continue
        drawing.labels.append((text, x + offset, y))
    drawing.width = offset + shapes.width
