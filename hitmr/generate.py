import dataclasses
import time
from pathlib import Path

from hitmr import channel, circuits, draw, place, route, tech

PLACEMENTS_PER_FOLDING = 4
FOLDINGS = 3


class GenerationError(RuntimeError):
    pass


def foldings(circuit):
    """Fold plans in order: as described, then the widest device of each kind folded into two
    fingers, then the two widest of each kind, and so on."""
    plans = [circuit]
    ranked = {kind: sorted((d for d in circuit.devices if d.kind == kind), key=lambda d: (-d.width, d.name))
              for kind in ("nmos", "pmos")}
    for count in range(1, FOLDINGS):
        fold = {d.name for kind in ranked for d in ranked[kind][:count]}
        devices = []
        for device in circuit.devices:
            fingers = device.fingers * 2 if device.name in fold else device.fingers
            if device.width % fingers or (device.width // fingers) % tech.WIDTH_GRID or device.width // fingers < tech.MIN_FINGER:
                fingers = device.fingers
            devices.append(dataclasses.replace(device, fingers=fingers))
        plans.append(dataclasses.replace(circuit, devices=devices))
    return plans


def layout(circuit, log=None):
    """Place and route a circuit; returns (circuit as folded, placement, halves, routes, stats).

    A fixed list of foldings is tried, and for each a fixed number of placements, each one
    excluding those before it. A placement whose channel cannot be routed is followed by the
    next one; an undecided solver call stops the cell.
    """
    stats = {"placements": 0, "track_assignments": 0, "routings": 0, "z3_checks": 0, "place_branches": 0,
             "route_rlimit": 0, "attempts": []}
    tried = []
    for plan, folded in enumerate(foldings(circuit)):
        excluded = []
        for attempt in range(PLACEMENTS_PER_FOLDING):
            stats["placements"] += 1
            try:
                placement = place.place(folded, exclude=excluded)
            except place.Undecided as error:
                raise GenerationError(f"{circuit.name}: placement step: {error}") from error
            except place.PlacementError as error:
                tried.append(f"folding {plan}: {error}")
                break
            stats["place_branches"] += placement.stats["branches"]
            excluded.append(placement.signature)
            halves = channel.build(folded, placement)
            routes = {}
            failed = None
            for half in halves:
                stats["track_assignments"] += 1
                try:
                    place.assign_tracks(circuit.name, half)
                except place.Undecided as error:
                    raise GenerationError(f"{circuit.name}: track step: {error}") from error
                except place.PlacementError as error:
                    failed = error
                    break
                stats["routings"] += 1
                try:
                    routes[half.index] = route.route(circuit.name, half)
                except route.Unroutable as error:
                    failed = error
                    break
                except route.RoutingError as error:
                    raise GenerationError(f"{circuit.name}: routing step: {error}") from error
                stats["route_rlimit"] += routes[half.index].get("_stats", {}).get("rlimit count", 0)
                stats["z3_checks"] += routes[half.index].get("_stats", {}).get("checks", 0)
            stats["attempts"].append((plan, attempt, "routed" if failed is None else "unsat"))
            if failed is None:
                stats["folding"] = plan
                return folded, placement, halves, routes, stats
            tried.append(f"folding {plan}, placement {attempt}: {failed}")
    raise GenerationError(f"{circuit.name}: no placement could be routed: " + "; ".join(tried))


def generate(name, build="build", folder=None):
    """Generate one cell into build/gds/NAME.gds; returns the drawing and the solver counts."""
    circuit = circuits.load(name, folder)
    start = time.process_time()
    folded, placement, halves, routes, stats = layout(circuit)
    drawing = draw.draw(folded, placement, halves, routes)
    gds = Path(build) / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    draw.write_gds(drawing, name, gds)
    stats["cpu_seconds"] = round(time.process_time() - start, 1)
    stats["width_um"] = drawing.width / 1000
    return circuit, drawing, stats
