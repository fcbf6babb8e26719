import klayout.db as db

from hitmr.layout import tech
from hitmr.circuits import SUPPLIES

SITE = "hitmr_dbl"
HEADER = "# hitmr LEF abstract, written by hitmr.layout.abstract from the drawn layout of each cell"


def um(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


def rectangles(region):
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.num_points() != 4 or piece.area() != box.area():
                raise ValueError(f"non-rectangular metal piece {piece}")
            boxes.append(box)
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def rect_lines(drawing, net, indent="        "):
    lines = []
    for layer in ("Metal1", "Metal2"):
        boxes = rectangles(drawing.region(layer, net))
        if not boxes:
            continue
        lines.append(f"      LAYER {layer} ;")
        for b in boxes:
            lines.append(f"{indent}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;")
    return lines


def site():
    return [f"SITE {SITE}", "  CLASS CORE ;", "  SYMMETRY X Y ;",
            f"  SIZE {um(tech.SITE_WIDTH)} BY {um(tech.HEIGHT)} ;", f"END {SITE}"]


def macro(circuit, drawing):
    """A port's pin holds every Metal1 and Metal2 shape of its net; other nets' metal is OBS."""
    name = circuit.name
    lines = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(drawing.width)} BY {um(drawing.height)} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    directions = {**{n: "OUTPUT" for n in circuit.outputs}, **{n: "INPUT" for n in circuit.inputs}}
    for net in circuit.outputs + circuit.inputs + list(SUPPLIES):
        lines.append(f"  PIN {net}")
        if net in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {'POWER' if net == 'VDD' else 'GROUND'} ;",
                      "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {directions[net]} ;", "    USE SIGNAL ;"]
        body = rect_lines(drawing, net)
        if not body:
            raise ValueError(f"{name}: pin {net} has no metal")
        lines += ["    PORT"] + body + ["    END", f"  END {net}"]
    ports = set(circuit.ports)
    # Metal3 between blocks is an obstruction whatever its net, since the pins are the blocks' own
    inner = sorted({net for layer in ("Metal1", "Metal2") for net in drawing.nets(layer)} - ports)
    obstruction = []
    for layer in ("Metal1", "Metal2", "Metal3"):
        region = db.Region()
        for net in inner if layer != "Metal3" else drawing.nets(layer):
            region += drawing.region(layer, net)
        boxes = rectangles(region.merged())
        if boxes:
            obstruction.append(f"    LAYER {layer} ;")
            obstruction += [f"      RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in boxes]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines.append(f"END {name}")
    return lines


def replace_macro(text, circuit, drawing):
    """The library's LEF with one cell's macro written afresh, or added before END LIBRARY."""
    name = circuit.name
    fresh = "\n".join(macro(circuit, drawing)) + "\n"
    start = text.find(f"MACRO {name}\n")
    if start < 0:
        end_library = text.rindex("END LIBRARY")
        return text[:end_library] + fresh + "\n" + text[end_library:]
    end = text.index(f"END {name}\n", start) + len(f"END {name}\n")
    return text[:start] + fresh + text[end:]


def write_lef(cells):
    """cells: (circuit, drawing) pairs, in the order given."""
    lines = [HEADER, "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    lines += site() + [""]
    for circuit, drawing in cells:
        lines += macro(circuit, drawing) + [""]
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"
