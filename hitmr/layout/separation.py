import itertools
import math
import re
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from hitmr.circuits import SUPPLIES
from hitmr.layout import checks, sites, tech

CONDUCTORS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
JOINS = (("SourceDrain", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"),
         ("Metal2", "Via2"), ("Via2", "Metal3"))
LABEL_LAYERS = ("Metal1.text", "Metal1.pin")
ANY_ANGLE = 180.0


class SeparationError(checks.CheckError):
    pass


@dataclass(frozen=True)
class Island:
    """A diffusion island of one copy: its bounding box in um and the copy's nets on its sources and drains."""
    copy: str
    box_um: tuple
    nets: tuple

    def describe(self):
        left, bottom, right, top = self.box_um
        return (f"copy {self.copy} island {left:.3f} {bottom:.3f} {right:.3f} {top:.3f} um "
                f"({', '.join(self.nets)})")


@dataclass(frozen=True)
class Separation:
    """The least distance between diffusions of different copies, rounded down to the nanometre, the pair of
    islands that sets it, the count of islands of each kind and every copy net found on an island."""
    cell: str
    least_um: float
    first: Island
    second: Island
    islands: tuple
    ties: int
    others: int
    nets: tuple

    def lines(self):
        """The bench's output: the figure on the first line, and lines that signoff does not read as figures."""
        counts = ", ".join(f"{copy} {count}" for copy, count in self.islands)
        return [f"least_um = {self.least_um:.3f}",
                f"closest pair: {self.first.describe()} against {self.second.describe()}",
                f"islands of each copy: {counts}, supply ties {self.ties}, others {self.others}"]


def measure(path, copies=("a", "b", "c"), cell=None):
    """Least distance between Activ islands of different copies in a drawn GDS, with the pair that sets it."""
    suffixes = copy_suffixes(copies)
    try:
        layout, top = checks.read(path)
    except checks.CheckError as error:
        raise SeparationError(str(error)) from error
    if cell is not None and top.name != cell:
        raise SeparationError(f"{path}: its top cell is {top.name}, not {cell}")
    extraction, regions, islands = extract(layout, top)
    names = labels(layout, top, extraction, regions, suffixes)
    found, ties, others = sort_islands(layout, extraction, regions, islands, names, suffixes)
    for copy in copies:
        if not found[copy]:
            raise SeparationError(missing_copy(top.name, copy, names, suffixes))
    best = None
    for first, second in itertools.combinations(copies, 2):
        pair = closest(found[first], found[second])
        if best is None or pair[0] < best[0]:
            best = pair
    squared, near, far = best
    nets = sorted({net for copy in copies for _, island in found[copy] for net in island.nets})
    return Separation(top.name, floor_um(squared, layout.dbu), near, far,
                      tuple((copy, len(found[copy])) for copy in copies), ties, others, tuple(nets))


def check_netlist(result, path):
    """Fail unless the netlist holds the measured cell with every copy net found on its islands."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SeparationError(f"no readable netlist at {path}: {error}") from error
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(result.cell)}\s(.*?)^\.ends", text)
    if body is None:
        raise SeparationError(f"{path} holds no subcircuit {result.cell}")
    # compare without case, since SPICE and the extractor fold it
    names = {word.lower() for word in re.findall(r"[^\s=]+", body[1])}
    absent = [net for net in result.nets if net.lower() not in names]
    if absent:
        raise SeparationError(f"{path}: {result.cell} has no net {', '.join(absent)}, so the layout measured is "
                              f"not the circuit in the netlist")


def copy_suffixes(copies):
    copies = tuple(copies)
    if len(copies) < 2 or len(set(copies)) != len(copies) or not all(copies):
        raise SeparationError(f"copies {copies!r}: need two or more distinct names")
    suffixes = {copy: f"_{copy}" for copy in copies}
    for one, other in itertools.permutations(copies, 2):
        if suffixes[one].endswith(suffixes[other]):
            raise SeparationError(f"copies {one} and {other} cannot be told apart: a net ending in "
                                  f"{suffixes[one]} also ends in {suffixes[other]}")
    return suffixes


def copy_of(name, suffixes):
    for copy, suffix in suffixes.items():
        if name.endswith(suffix):
            return copy
    return None


def extract(layout, cell):
    """Nets of the drawn conductors, with source and drain regions as Activ outside GatPoly, flattened."""
    activ = sites.flat(layout, cell, "Activ")
    regions = {name: sites.flat(layout, cell, name) for name in CONDUCTORS}
    regions["SourceDrain"] = activ - regions["GatPoly"]
    extraction = db.LayoutToNetlist(cell.name, layout.dbu)
    for name, region in regions.items():
        extraction.register(region, name)
        extraction.connect(region)
    for low, high in JOINS:
        extraction.connect(regions[low], regions[high])
    extraction.extract_netlist()
    return extraction, regions, list(activ.merged().each())


def labels(layout, cell, extraction, regions, suffixes):
    """Label names of each net, by cluster id, from the texts on Metal1."""
    names = {}
    for layer in LABEL_LAYERS:
        index = layout.find_layer(*tech.LAYERS[layer])
        if index is None:
            continue
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            net = extraction.probe_net(regions["Metal1"], db.Point(text.x, text.y))
            if net is None:
                raise SeparationError(f"{cell.name}: label {text.string} at {text.x * layout.dbu:.3f}, "
                                      f"{text.y * layout.dbu:.3f} um lies on no Metal1")
            names.setdefault(net.cluster_id, set()).add(text.string)
    for found in names.values():
        owners = sorted({copy_of(name, suffixes) for name in found} - {None})
        if len(owners) > 1:
            raise SeparationError(f"{cell.name}: one net carries the labels {', '.join(sorted(found))} of copies "
                                  f"{' and '.join(owners)}")
        if owners and found & set(SUPPLIES):
            raise SeparationError(f"{cell.name}: one net carries the labels {', '.join(sorted(found))}, a net of "
                                  f"copy {owners[0]} joined to a supply")
    return names


def sort_islands(layout, extraction, regions, islands, names, suffixes):
    """Islands of each copy, and the counts of supply ties and of other islands, such as the voter's."""
    nets = {index: [] for index in range(len(islands))}
    boxes = [island.bbox() for island in islands]
    for circuit in extraction.netlist().each_circuit():
        for net in circuit.each_net():
            pieces = extraction.shapes_of_net(net, regions["SourceDrain"], True)
            if pieces.is_empty():
                continue
            around = pieces.bbox()
            for index, island in enumerate(islands):
                if boxes[index].touches(around) and not db.Region(island).interacting(pieces).is_empty():
                    nets[index].append(names.get(net.cluster_id, set()))
    found = {copy: [] for copy in suffixes}
    ties = others = 0
    for index in sorted(nets, key=lambda index: (boxes[index].left, boxes[index].bottom)):
        where = box_um(boxes[index], layout.dbu)
        place = f"the Activ island at {' '.join(f'{value:.3f}' for value in where)} um"
        labelled = set().union(*nets[index])
        owners = {}
        for name in labelled:
            copy = copy_of(name, suffixes)
            if copy is not None:
                owners.setdefault(copy, []).append(name)
        if len(owners) > 1:
            shared = " and ".join(f"{min(owners[copy])} of copy {copy}" for copy in sorted(owners))
            raise SeparationError(f"shared diffusion: {place} carries {shared}")
        if owners:
            copy, held = owners.popitem()
            found[copy].append((islands[index], Island(copy, where, tuple(sorted(held)))))
        elif not labelled:
            raise SeparationError(f"{place} has no labelled net on its sources and drains, so the labels are "
                                  f"incomplete and it may belong to a copy")
        elif labelled <= set(SUPPLIES) and all(nets[index]):
            ties += 1
        else:
            others += 1
    return found, ties, others


def missing_copy(cell, copy, names, suffixes):
    held = sorted(name for found in names.values() for name in found if copy_of(name, suffixes) == copy)
    if held:
        return (f"{cell}: copy {copy} has no diffusion island, since its labels ({', '.join(held)}) lie on no "
                f"source or drain")
    return f"{cell}: copy {copy} has no diffusion island, since no label ends in {suffixes[copy]}"


def closest(first, second):
    """Least squared distance in dbu2 between islands of two copies, exactly, with the two islands."""
    # A check over whole copies with a threshold beyond the cell costs seconds a pair of copies, so the
    # distance of the two islands whose boxes lie closest bounds the threshold of the check over all islands.
    (one, _), (other, _) = min(itertools.product(first, second), key=lambda pair: box_gap(pair[0][0], pair[1][0]))
    around = one.bbox() + other.bbox()
    bound, _ = least_pair(db.Region(one), db.Region(other), around.width() + around.height() + 1)
    squared, pair = least_pair(db.Region([polygon for polygon, _ in first]),
                               db.Region([polygon for polygon, _ in second]), math.isqrt(math.floor(bound)) + 2)
    return squared, island_of(pair.first, first), island_of(pair.second, second)


def box_gap(one, other):
    first, second = one.bbox(), other.bbox()
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return dx * dx + dy * dy


def least_pair(near, far, threshold):
    """The edge pair of least distance among those closer than threshold, with its squared distance."""
    # Keep the whole edges, so that their end points are the drawn vertices and the distance stays exact. The
    # default angle limit of 90 degrees drops the edge pairs that reach a sharp corner, so only edges of one
    # direction, which never face each other, are dropped here. Shielding is off, since nothing lies between
    # the closest pair.
    pairs = near.separation_check(far, threshold, True, db.Metrics.Euclidian, ANY_ANGLE, None, None, False)
    best = None
    for pair in pairs.each():
        key = (edge_distance(pair.first, pair.second), edge_key(pair.first), edge_key(pair.second))
        if best is None or key < best[0]:
            best = (key, pair)
    if best is None:
        raise SeparationError(f"the separation check found no edge pair closer than {threshold} dbu")
    return best[0][0], best[1]


def edge_key(edge):
    return (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)


def island_of(edge, islands):
    for polygon, island in islands:
        for own in polygon.each_edge():
            if own == edge or own == edge.swapped_points():
                return island
    raise SeparationError(f"the edge {edge} of the closest pair lies on no island")


def edge_distance(first, second):
    """Squared distance between two edges, as an exact fraction."""
    if first.intersects(second):
        return Fraction(0)
    return min(point_distance(first.p1, second), point_distance(first.p2, second),
               point_distance(second.p1, first), point_distance(second.p2, first))


def point_distance(point, edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    px, py = point.x - edge.p1.x, point.y - edge.p1.y
    length = dx * dx + dy * dy
    along = px * dx + py * dy
    if length == 0 or along <= 0:
        return Fraction(px * px + py * py)
    if along >= length:
        qx, qy = point.x - edge.p2.x, point.y - edge.p2.y
        return Fraction(qx * qx + qy * qy)
    across = px * dy - py * dx
    return Fraction(across * across, length)


def floor_um(squared, dbu):
    """A squared distance in dbu2 as um, rounded down to the nanometre, so that the figure never reads more
    than the drawn distance."""
    nm = Fraction(str(dbu)) * 1000
    return math.isqrt(math.floor(squared * nm * nm)) / 1000


def box_um(box, dbu):
    return tuple(round(value * dbu, 6) for value in (box.left, box.bottom, box.right, box.top))
