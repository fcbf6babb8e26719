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

# the kit's NWell starts 1.75 um above its VSS rail (sg13g2_stdcell layout), and ours
# reaches 0.24 um into a neighbour as the kit's does, so both must keep NW.d to the other's NMOS
KIT_NWELL_BOTTOM = 1750
NWELL_OVERHANG = 240
# the kit's cells draw pSD 0.07 um past their sides, so that neighbours' implants merge
IMPLANT_OVERHANG = 70

# x grid: a contact column and a gate column are one Metal1 pitch apart, so that
# neighbouring columns can carry wires of different nets
STEP = 340
CONTACT_REACH = rule("Cnt.a") // 2 + rule("Cnt.c")
assert STEP >= rule("Cnt.a") // 2 + rule("Cnt.f") + GATE_LENGTH // 2
assert STEP - CONTACT_REACH - GATE_LENGTH // 2 >= rule("Gat.d")
assert 2 * STEP - 2 * CONTACT_REACH >= rule("Act.b")
EDGE = 260
assert EDGE - CONTACT_REACH >= (rule("Act.b") + 1) // 2

# metal tracks
M1_PITCH = rule("M1.a") + rule("M1.b")
assert STEP == M1_PITCH
M2_PITCH = 480
M2_OFFSET = 0
RAIL_KEEPOUT = 430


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


def channel_margin():
    # a track's gate contact keeps Cnt.e from Activ, and its poly pad Gat.d
    by_contact = rule("Cnt.e") + rule("Cnt.a") // 2
    by_pad = rule("Gat.d") + rule("Cnt.d") + rule("Cnt.a") // 2
    return max(by_contact, by_pad)


def min_channel():
    # the NWell edge and the PMOS pSD edge both lie between the rows
    return max(rule("NW.c") + rule("NW.d"), rule("pSD.i") + rule("pSD.j"))


def max_nmos():
    return KIT_NWELL_BOTTOM - rule("NW.d") - nmos_bottom()


def max_pmos():
    return pmos_top() - (KIT_NWELL_BOTTOM + rule("NW.c"))


def tracks(nmos_width, pmos_width):
    """Metal1 tracks in a half's channel between its tallest NMOS and PMOS."""
    if nmos_width > max_nmos() or pmos_width > max_pmos():
        raise TechError(f"device of {nmos_width} or {pmos_width} nm is taller than a row allows; fold it")
    channel = (pmos_top() - pmos_width) - (nmos_bottom() + nmos_width)
    if channel < min_channel():
        raise TechError(f"channel of {channel} nm is below {min_channel()} nm")
    usable = channel - 2 * channel_margin()
    if usable < 0:
        return 0
    return usable // M1_PITCH + 1


def track_y(nmos_width, index):
    return nmos_bottom() + nmos_width + channel_margin() + index * M1_PITCH
