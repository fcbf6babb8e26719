from dataclasses import dataclass

KIT = "ihp-sg13g2"
DBU = 0.001


class TechError(ValueError):
    pass


def check_kit(name):
    if name != KIT:
        raise TechError(f"kit {name!r} is not supported; hitmr draws for {KIT} only")
    return name


@dataclass(frozen=True)
class Rule:
    name: str
    value: int
    source: str


def layout_rules(section):
    return f"SG13G2 Layout Rules, section {section}"


# every value in nm, or nm2 for areas
RULES = {rule.name: rule for rule in [
    Rule("grid", 5, layout_rules("3.1 Grid Rules")),
    Rule("NW.a", 620, layout_rules("5.1 NWell")),
    Rule("NW.b", 620, layout_rules("5.1 NWell")),
    Rule("NW.c", 310, layout_rules("5.1 NWell")),
    Rule("NW.d", 310, layout_rules("5.1 NWell")),
    Rule("NW.e", 240, layout_rules("5.1 NWell")),
    Rule("NW.f", 240, layout_rules("5.1 NWell")),
    Rule("Act.a", 150, layout_rules("5.5 Activ")),
    Rule("Act.b", 210, layout_rules("5.5 Activ")),
    Rule("Act.c", 230, layout_rules("5.5 Activ")),
    Rule("Act.d", 122000, layout_rules("5.5 Activ")),
    Rule("Gat.a", 130, layout_rules("5.8 GatPoly")),
    Rule("Gat.b", 180, layout_rules("5.8 GatPoly")),
    Rule("Gat.c", 180, layout_rules("5.8 GatPoly")),
    Rule("Gat.d", 70, layout_rules("5.8 GatPoly")),
    Rule("Gat.e", 90000, layout_rules("5.8 GatPoly")),
    Rule("pSD.a", 310, layout_rules("5.10 pSD")),
    Rule("pSD.b", 310, layout_rules("5.10 pSD")),
    Rule("pSD.c", 180, layout_rules("5.10 pSD")),
    Rule("pSD.c1", 30, layout_rules("5.10 pSD")),
    Rule("pSD.d", 180, layout_rules("5.10 pSD")),
    Rule("pSD.d1", 30, layout_rules("5.10 pSD")),
    Rule("pSD.i", 300, layout_rules("5.10 pSD")),
    Rule("pSD.j", 300, layout_rules("5.10 pSD")),
    Rule("Cnt.a", 160, layout_rules("5.14 Cont")),
    Rule("Cnt.b", 180, layout_rules("5.14 Cont")),
    Rule("Cnt.c", 70, layout_rules("5.14 Cont")),
    Rule("Cnt.d", 70, layout_rules("5.14 Cont")),
    Rule("Cnt.e", 140, layout_rules("5.14 Cont")),
    Rule("Cnt.f", 110, layout_rules("5.14 Cont")),
    Rule("M1.a", 160, layout_rules("5.16 Metal1")),
    Rule("M1.b", 180, layout_rules("5.16 Metal1")),
    Rule("M1.c", 0, layout_rules("5.16 Metal1")),
    Rule("M1.c1", 50, layout_rules("5.16 Metal1")),
    Rule("M1.d", 90000, layout_rules("5.16 Metal1")),
    Rule("M1.e", 220, layout_rules("5.16 Metal1")),
    Rule("M1.e.width", 300, layout_rules("5.16 Metal1")),
    Rule("M1.e.run", 1000, layout_rules("5.16 Metal1")),
    Rule("Act.c", 230, layout_rules("5.5 Activ")),
    Rule("pSD.k", 250000, layout_rules("5.10 pSD")),
    Rule("M2.a", 200, layout_rules("5.17 Metal(n=2-5)")),
    Rule("M2.b", 210, layout_rules("5.17 Metal(n=2-5)")),
    Rule("M2.c", 5, layout_rules("5.17 Metal(n=2-5)")),
    Rule("M2.c1", 50, layout_rules("5.17 Metal(n=2-5)")),
    Rule("M2.d", 144000, layout_rules("5.17 Metal(n=2-5)")),
    Rule("V1.a", 190, layout_rules("5.19 Via1")),
    Rule("V1.b", 220, layout_rules("5.19 Via1")),
    Rule("V1.c", 10, layout_rules("5.19 Via1")),
    Rule("V1.c1", 50, layout_rules("5.19 Via1")),
    Rule("LU.d", 6000, layout_rules("7.2.2 Additional Rules for Subtrate and NWell Ties")),
]}


def rule(name):
    return RULES[name].value


# layers as the kit's layer table names them
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

GATE_LENGTH = 130
WIDTH_GRID = 10
MIN_FINGER = rule("Act.a")

# template, in nm; the kit's row is 3.78 um (CoreSite in sg13g2_stdcell.lef)
ROW = 3780
HEIGHT = 2 * ROW
SITE_WIDTH = 480
RAIL_WIDTH = 440
TIE_HEIGHT = 2 * rule("Cnt.c") + rule("Cnt.a")
TIE_PITCH = 480

# the kit's NWell and PMOS implant start 1.75 and 1.76 um above its VSS rail (sg13g2_stdcell
# layout); ours start there too, so that wells and implants of neighbours line up
NWELL_BOTTOM = 1750
PMOS_IMPLANT_BOTTOM = 1760
NWELL_OVERHANG = 240
IMPLANT_OVERHANG = 70

# x grid: source, gate and drain each own a column, one Metal1 pitch apart
STEP = 340
CONTACT_REACH = rule("Cnt.a") // 2 + rule("Cnt.c")
assert STEP >= rule("Cnt.a") // 2 + rule("Cnt.f") + GATE_LENGTH // 2
assert STEP - CONTACT_REACH - GATE_LENGTH // 2 >= rule("Gat.d")
assert 2 * STEP - 2 * CONTACT_REACH >= rule("Act.b")
EDGE = 260
assert EDGE - CONTACT_REACH >= (rule("Act.b") + 1) // 2
M1_PITCH = rule("M1.a") + rule("M1.b")
assert STEP == M1_PITCH

# y grid of a half, measured from its VSS rail: horizontal Metal1 tracks at the same pitch,
# the first and last kept M1.e from the 0.44 um rails
TRACK_PITCH = M1_PITCH
FIRST_TRACK = RAIL_WIDTH // 2 + rule("M1.e") + rule("M1.a") // 2
TRACKS = (ROW - RAIL_WIDTH // 2 - rule("M1.e") - rule("M1.a") // 2 - FIRST_TRACK) // TRACK_PITCH + 1

# Metal2 and Via1 of the block's router stay 0.43 um from every rail centre
M2_PITCH = 480
M2_OFFSET = 0
RAIL_KEEPOUT = 430
VIA_REACH = rule("V1.a") // 2 + rule("V1.c1")


# the shortest Metal2 run of minimum width that meets the minimum area (M2.d)
METAL2_LENGTH = -(-rule("M2.d") // rule("M2.a") // rule("grid")) * rule("grid")


def metal2_ends(bottom, top):
    """A vertical Metal2 run stretched evenly, on the grid, to the minimum area."""
    short = METAL2_LENGTH - (top - bottom)
    if short <= 0:
        return bottom, top
    grow = short // 2 // rule("grid") * rule("grid") + rule("grid")
    return bottom - grow, top + grow


def track_y(track):
    return FIRST_TRACK + track * TRACK_PITCH


def x_of(column):
    return EDGE + column * STEP


def columns_for(sites):
    """Columns of a block that is this many sites wide (an odd count, diffusion at both ends)."""
    count = (sites * SITE_WIDTH - 2 * EDGE) // STEP + 1
    return count if count % 2 else count - 1


def sites_for(columns):
    return -(-(x_of(columns - 1) + EDGE) // SITE_WIDTH)


def pin_tracks():
    """Tracks where a Via1 landing keeps the rail keep-out."""
    reach = VIA_REACH + rule("M2.c1") - rule("V1.c1")
    return [t for t in range(TRACKS) if track_y(t) - reach >= RAIL_KEEPOUT and track_y(t) + reach <= ROW - RAIL_KEEPOUT]


def tie_top():
    return TIE_HEIGHT // 2


def nmos_bottom():
    # the gate must clear the tie's pSD by pSD.j and its endcap the tie Activ by Gat.d
    by_implant = tie_top() + rule("pSD.c1") + rule("pSD.j")
    by_endcap = tie_top() + rule("Gat.d") + rule("Gat.c")
    return max(by_implant, by_endcap)


def pmos_top():
    # the gate's pSD (pSD.i) must stop pSD.d1 short of the well tie under the VDD rail
    by_implant = ROW - TIE_HEIGHT // 2 - rule("pSD.d1") - rule("pSD.i")
    by_endcap = ROW - TIE_HEIGHT // 2 - rule("Gat.d") - rule("Gat.c")
    return min(by_implant, by_endcap)


def nmos_limit():
    return min(NWELL_BOTTOM - rule("NW.d"), PMOS_IMPLANT_BOTTOM - rule("pSD.j"))


def pmos_limit():
    return max(NWELL_BOTTOM + rule("NW.c"), PMOS_IMPLANT_BOTTOM + rule("pSD.i"))


# a poly jumper between two contacted junctions of one row must keep GatPoly to Activ (Gat.d)
# from the Activ around each contact (Cnt.c), which needs this much from each contact centre
POLY_PAD = rule("Cnt.a") + 2 * rule("Cnt.d")
JUMPER_CLEARANCE = GATE_LENGTH // 2 + rule("Gat.d") + rule("Cnt.c") + rule("Cnt.a") // 2
assert STEP >= JUMPER_CLEARANCE

# widest fingers that still leave a gate contact track between the rows
PAD_CLEARANCE = max(rule("Gat.d") + rule("Cnt.a") // 2 + rule("Cnt.d"), rule("Cnt.e") + rule("Cnt.a") // 2)


def max_finger(kind):
    between = [track_y(t) for t in range(TRACKS)]
    if kind == "nmos":
        tops = [y - PAD_CLEARANCE for y in between if y + PAD_CLEARANCE <= pmos_limit()]
        return min(nmos_limit(), max(tops)) - nmos_bottom()
    bottoms = [y + PAD_CLEARANCE for y in between if y - PAD_CLEARANCE >= nmos_limit()]
    return pmos_top() - max(pmos_limit(), min(bottoms))


def row_span(kind, width):
    if kind == "nmos":
        return nmos_bottom(), nmos_bottom() + width
    return pmos_top() - width, pmos_top()


# A signal junction gets one contact, at its rail side, so that the tracks over the rest of the
# row stay free; a supply junction, whose stripe runs to the rail anyway, gets up to two.
SIGNAL_CONTACTS = 1
SUPPLY_CONTACTS = 2


def contact_rows(kind, width, most=SUPPLY_CONTACTS):
    """Contact centres in a junction of this width, from the rail side."""
    reach = rule("Cnt.a") // 2 + rule("Cnt.c")
    pitch = rule("Cnt.a") + rule("Cnt.b")
    count = min(most, (width - 2 * reach) // pitch + 1)
    if width < 2 * reach or count < 1:
        raise TechError(f"a junction of {width} nm holds no contact")
    low, high = row_span(kind, width)
    if kind == "nmos":
        return [low + reach + i * pitch for i in range(count)]
    return [high - reach - i * pitch for i in range(count)][::-1]
