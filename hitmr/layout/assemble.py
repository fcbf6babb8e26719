import time
from pathlib import Path

import klayout.db as db

from hitmr import circuits
from hitmr.layout import bridge, draw, search, tech

# layers of a block's drawing that the nets between blocks must avoid
BLOCKING = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
COUNTS = ("placements", "track_assignments", "routings", "z3_checks", "place_branches", "route_rlimit", "rerouted")


class AssemblyError(RuntimeError):
    pass


def generate(name, build="build", folder=None, circuit=None, **options):
    """Generate one cell into build/gds/NAME.gds; returns the circuit, the drawing and the solver counts."""
    circuit = circuit or circuits.load(name, folder)
    start = time.process_time()
    if circuit.blocks:
        drawing, stats = assemble(circuit)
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
    for block in circuit.blocks:
        part = circuits.block_circuit(circuit, block)
        port_halves = {net: halves[net] for net in part.inputs + part.outputs if net in halves}
        start = time.process_time()
        try:
            _, frame, routing, shapes, counts = search.layout(part, port_halves=port_halves)
        except search.GenerationError as error:
            raise AssemblyError(f"{circuit.name}: block {block.name} failed: {error}") from error
        offset = drawing.width
        place_block(drawing, shapes, offset, set(inner))
        for net in part.inputs + part.outputs:
            half = draw.Half(drawing, frame.pin_half[net])
            sites = [(offset + tech.M2_OFFSET + k * tech.M2_PITCH, half.y(tech.track_y(t))) for _, t, k in routing.pins[net]]
            if net in part.inner:
                terminals[net].append(sites)
            else:
                kept += [("Metal2", site_run(drawing, net, x, y), net) for x, y in sites]
        counts = {key: value for key, value in counts.items() if key not in ("attempts", "step")}
        counts["cpu_seconds"] = round(time.process_time() - start, 1)
        counts["offset_um"] = offset / 1000
        counts["pin_half"] = dict(frame.pin_half)
        counts["held_sites"] = {net: len(sites) for net, sites in routing.pins.items()}
        stats["blocks"][block.name] = counts
        for key in COUNTS:
            stats[key] += counts[key]
        stats["undecided"] += [dict(call, block=block.name) for call in counts["undecided"]]
        stats["unknown"] += [dict(call, block=block.name) for call in counts["unknown"]]
    drawing.add("prBoundary", 0, 0, drawing.width, tech.HEIGHT)
    for net, y in (("VSS", 0), ("VDD", tech.ROW), ("VSS", tech.HEIGHT)):
        drawing.labels.append((net, drawing.width // 2, y))
    blockages = [(layer, box, net) for layer, box, net in drawing.shapes if layer in BLOCKING] + kept
    start = time.process_time()
    try:
        joined = bridge.route(circuit.name, drawing.width, terminals, {net: halves[net] for net in inner}, blockages,
                              reserve=circuit.reserve)
    except (bridge.BridgeError, bridge.BridgeUndecided) as error:
        raise AssemblyError(f"{circuit.name}: nets between blocks: {error}") from error
    for layer, box, net in joined.shapes:
        drawing.add(layer, box.left, box.bottom, box.right, box.top, net)
    stats["assembly"] = dict(joined.stats, cpu_seconds=round(time.process_time() - start, 1),
                             tracks=joined.tracks, free=joined.free, halves=halves)
    stats["sites"] = drawing.width // tech.SITE_WIDTH
    return drawing, stats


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


def place_block(drawing, shapes, offset, inner):
    """A block's shapes moved right by offset; its own boundary and rail labels are left out, and
    inner ports lose their pin shapes and labels, since the cell's pins are its own."""
    for layer, box, net in shapes.shapes:
        if layer == "prBoundary" or (layer == "Metal1.pin" and net in inner):
            continue
        drawing.shapes.append((layer, box.moved(offset, 0), net))
    for text, x, y in shapes.labels:
        if text in inner or text in circuits.SUPPLIES:
            continue
        drawing.labels.append((text, x + offset, y))
    drawing.width = offset + shapes.width
