import time
from pathlib import Path

from hitmr import circuits
from hitmr.layout import draw, place, route, tech, tracks

MAX_WIDENING = 6


class GenerationError(RuntimeError):
    pass


def first_width(circuit):
    """The narrowest block that could hold every unit, two halves of slots."""
    counts = {kind: sum(d.fingers for d in circuit.devices if d.kind == kind) for kind in place.KINDS}
    slots = -(-max(counts.values()) // 2)
    return tech.sites_for(2 * slots + 1)


def layout(circuit, first_sites=None, widenings=MAX_WIDENING, placements=place.PLACEMENTS):
    """Place, route and draw one block; returns (circuit as folded, frame, routing, drawing, stats).

    At each width up to five placements are routed in turn; a width whose placements all fail is
    widened by one site. An undecided solver call stops the cell with its name and step.
    """
    folded = place.fold(circuit)
    stats = {"placements": 0, "track_assignments": 0, "routings": 0, "z3_checks": 0, "place_branches": 0,
             "route_rlimit": 0, "attempts": []}
    sites = first_sites or first_width(folded)
    for _ in range(widenings + 1):
        columns = tech.columns_for(sites)
        try:
            found = place.placements(folded, columns, count=placements)
        except place.Undecided as error:
            raise GenerationError(f"{circuit.name}: placement step: {error}") from error
        for index, placement in enumerate(found):
            stats["placements"] += 1
            stats["place_branches"] += placement.stats["branches"]
            outcome = attempt(folded, placement, stats)
            if outcome:
                try:
                    outcome = outcome + (draw.draw(*outcome),)
                except draw.DrawError as error:
                    stats.setdefault("drawing_failures", []).append(str(error))
                    outcome = None
            stats["attempts"].append((sites, index, "routed" if outcome else "failed"))
            if outcome:
                frame, routing, drawing = outcome
                stats["sites"] = sites
                return folded, frame, routing, drawing, stats
        sites += 1
    raise GenerationError(f"{circuit.name}: no placement could be routed up to {sites - 1} sites")


def attempt(folded, placement, stats):
    """The frame and routing of one placement, or None where its tracks or routing are infeasible."""
    name = folded.name
    try:
        frame = tracks.build_frame(folded, placement)
        stats["track_assignments"] += 1
        tracks.assign(frame)
    except place.Undecided as error:
        raise GenerationError(f"{name}: track step: {error}") from error
    except tracks.TrackError:
        return None
    stats["routings"] += 1
    try:
        routing = route.route(frame)
    except route.Unroutable:
        return None
    except route.RouteUndecided as error:
        raise GenerationError(f"{name}: routing step: {error}") from error
    stats["z3_checks"] += routing.stats["checks"]
    stats["route_rlimit"] += routing.stats["rlimit count"]
    return frame, routing


def generate(name, build="build", folder=None, circuit=None):
    """Generate one cell into build/gds/NAME.gds; returns the circuit, the drawing and the solver counts."""
    circuit = circuit or circuits.load(name, folder)
    start = time.process_time()
    folded, frame, routing, drawing, stats = layout(circuit)
    gds = Path(build) / "gds" / f"{circuit.name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    draw.write_gds(drawing, circuit.name, gds)
    stats["cpu_seconds"] = round(time.process_time() - start, 1)
    stats["width_um"] = drawing.width / 1000
    stats["devices"] = len(circuit.devices)
    return circuit, drawing, stats
