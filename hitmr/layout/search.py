from hitmr.layout import draw, place, route, sites, tech, tracks

# gate positions that a block may grow by beyond its first width
MAX_WIDENING = 8
HELD_SITES = 2


class GenerationError(RuntimeError):
    pass


def first_columns(circuit):
    """The narrowest block that could hold every unit, two halves of slots."""
    counts = {kind: sum(d.fingers for d in circuit.devices if d.kind == kind) for kind in place.KINDS}
    slots = -(-max(counts.values()) // 2)
    return 2 * slots + 1


def new_stats():
    return {"placements": 0, "track_assignments": 0, "routings": 0, "z3_checks": 0, "place_branches": 0,
            "route_rlimit": 0, "attempts": [], "undecided": [], "unknown": [], "rerouted": 0,
            "failed_steps": {}, "step": ""}


def layout(circuit, first=None, widenings=None, fixed=None, port_halves=None,
           first_width=place.FIRST_WIDTH_PLACEMENTS, wider=place.WIDER_PLACEMENTS, cap=place.ALL_PLACEMENTS):
    """Place, route and draw one block; returns (circuit as folded, frame, routing, drawing, stats).

    The first width that places is tried with up to first_width placements and each wider one
    with up to wider, at most cap in all; a width whose placements all fail, or whose placement
    ends undecided, is widened by one gate position. A routing that ends unknown fails its
    placement only. Every undecided or unknown call is kept in the statistics."""
    folded = place.fold(circuit)
    stats = new_stats()
    columns = first or first_columns(folded)
    placed = False
    for _ in range(1 + (MAX_WIDENING if widenings is None else widenings)):
        calls = []
        share = wider if placed else first_width
        tried = 0
        try:
            for index, placement in enumerate(place.each_placement(folded, columns, calls=calls, fixed=fixed,
                                                                   port_halves=port_halves)):
                placed = True
                tried += 1
                stats["placements"] += 1
                stats["place_branches"] += placement.stats["branches"]
                outcome = attempt(folded, placement, stats)
                stats["attempts"].append((columns, index, "routed" if outcome else "failed"))
                if outcome:
                    frame, routing, drawing = outcome
                    stats["sites"] = tech.sites_for(columns)
                    stats["columns"] = columns
                    stats["undecided"] += undecided(calls)
                    return folded, frame, routing, drawing, stats
                if tried >= share or stats["placements"] >= cap:
                    break
        except place.Undecided:
            failed(stats, "placement")
        stats["undecided"] += undecided(calls)
        if stats["placements"] >= cap:
            break
        columns += 2
    else:
        columns -= 2
    steps = ", ".join(f"{step} {count}" for step, count in sorted(stats["failed_steps"].items())) or "none"
    raise GenerationError(f"{circuit.name}: no placement could be routed up to {columns} columns "
                          f"({tech.sites_for(columns)} sites) after {stats['placements']} placements "
                          f"(at most {cap}), {stats['routings']} routings, {len(stats['undecided'])} undecided and "
                          f"{len(stats['unknown'])} unknown calls; failed steps: {steps}")


def undecided(calls):
    return [call for call in calls if call["status"] == "UNKNOWN"]


def failed(stats, step):
    stats["failed_steps"][step] = stats["failed_steps"].get(step, 0) + 1
    return None


def attempt(folded, placement, stats):
    """Frame, routing and drawing of one placement, or None where it cannot be routed and drawn.

    The first routing holds one Via1 site a port. The sites are then counted on the drawing, and
    where a port has fewer than two, or the first routing ended unknown, the block is routed again
    with two held. A first routing that was unsat is final, since holding more cannot help."""
    unknown = len(stats["unknown"])
    outcome = routed(folded, placement, stats, held=1)
    if outcome is None and len(stats["unknown"]) == unknown:
        return failed(stats, stats["step"])
    if outcome is not None and not short_pins(folded, outcome[2]):
        return outcome
    stats["rerouted"] += 1
    outcome = routed(folded, placement, stats, held=HELD_SITES)
    if outcome is None:
        return failed(stats, stats["step"])
    short = short_pins(folded, outcome[2])
    if short:
        stats.setdefault("drawing_failures", []).append(f"{folded.name}: pins {short} below {HELD_SITES} sites")
        return failed(stats, "pin sites")
    return outcome


def short_pins(folded, drawing):
    """Pins of the cell with fewer than two sites; an inner port keeps the one that its routing held."""
    return [pin for pin, count in pin_sites(folded, drawing).items()
            if pin not in folded.inner and min(count.values()) < HELD_SITES]


def pin_sites(folded, drawing):
    layout = draw.to_layout(drawing, folded.name)
    return sites.count(layout, layout.top_cell(), folded.inputs + folded.outputs)


def routed(folded, placement, stats, held):
    """The frame, routing and drawing, or None with the step that failed in stats["step"]."""
    stats["step"] = "tracks"
    try:
        frame = tracks.build_frame(folded, placement, held)
        stats["track_assignments"] += 1
        tracks.assign(frame)
    except place.Undecided as error:
        stats["undecided"].append({"step": "tracks", "columns": placement.columns, "message": str(error)})
        return None
    except tracks.TrackError:
        return None
    stats["routings"] += 1
    stats["step"] = "routing"
    try:
        routing = route.route(frame)
    except route.Unroutable:
        return None
    except route.RouteUndecided as error:
        stats["unknown"].append({"step": "routing", "columns": placement.columns, "held": held,
                                 "rlimit": error.rlimit, "checks": error.checks})
        stats["z3_checks"] += error.checks
        stats["route_rlimit"] += error.count
        return None
    stats["z3_checks"] += routing.stats["checks"]
    stats["route_rlimit"] += routing.stats["rlimit count"]
    stats["unknown"] += [{"step": call["purpose"], "columns": placement.columns, "held": held, "rlimit": call["rlimit"]}
                         for call in routing.stats["calls"] if call["answer"] == "unknown"]
    stats["step"] = "drawing"
    try:
        return frame, routing, draw.draw(frame, routing)
    except draw.DrawError as error:
        stats.setdefault("drawing_failures", []).append(str(error))
        return None
