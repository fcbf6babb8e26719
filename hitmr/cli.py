import argparse
import dataclasses
import json
import shutil
import sys
import tomllib
from pathlib import Path

from hitmr.characterise import arcs, spice
from hitmr.studies import comparison, kitcompare
from hitmr import circuits
from hitmr.views import liberty, netlists, verilog
from hitmr.layout import abstract, assemble, search, separation, tech

BUILD = Path("build")
# views that make library writes into build/, and make views copies into the repository
VIEWS = {"lef/hitmr.lef": "build/lef/hitmr.lef", "spice/hitmr.spice": "build/spice/hitmr.spice",
         "verilog/hitmr.v": "build/verilog/hitmr.v"}
TYPICAL = "typ_1p20V_25C"


def lib_name(corner):
    return f"hitmr_{corner}"


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def write_netlists(names, delays=None):
    loaded = [circuits.load(name) for name in names]
    write(VIEWS["spice/hitmr.spice"], netlists.write_spice(loaded))
    write(VIEWS["verilog/hitmr.v"], verilog.write_verilog(loaded, delays))


def liberty_cells():
    """The cells that the characteriser measures and the library's Liberty holds."""
    return [name for name in circuits.cell_names() if arcs.characterised(circuits.load(name))]


def typical_delays():
    path = BUILD / "lib" / f"{lib_name(TYPICAL)}.lib"
    if not path.is_file():
        return None
    return liberty.specify_delays(path.read_text(), [circuits.load(n) for n in circuits.cell_names()], str(path))


def layout(names, one_cell):
    made = []
    for name in names:
        circuit, drawing, stats = assemble.generate(name, BUILD)
        made.append((circuit, drawing))
        write(BUILD / "gds" / f"{name}.stats.json", json.dumps(stats, indent=1, sort_keys=True) + "\n")
        print(f"{name}: {stats['sites']} sites ({stats['width_um']} um), {stats['placements']} placements, "
              f"{stats['routings']} routings, {stats['z3_checks']} z3 checks, {stats['cpu_seconds']} s")
    lef = Path(VIEWS["lef/hitmr.lef"])
    if one_cell:
        text = lef.read_text() if lef.is_file() else Path("lef/hitmr.lef").read_text()
        text = abstract.replace_macro(text, *made[0])
    else:
        text = abstract.write_lef(made)
    write(lef, text)
    write_netlists(circuits.cell_names(), typical_delays())


CASES = Path("tests/cases/circuits")
# test circuits drawn for signoff's drc and lvs (signoff/cases.toml), and arrangements that the
# width search does not reach by itself, each a circuit with every device fixed to a half and slot
SIGNED_CASES = ["case_inv2_min", "case_inv2_kit", "case_nand2_min", "case_nand2_kit", "case_nand3_min",
                "case_nand3_kit", "case_aoi21_kit", "case_nmaj3_min", "case_maj3_min", "case_stbuf_min",
                "case_stbuf_kit", "case_mux2_min", "case_dff_copy_min", "case_dff_copy_kit"]
ARRANGED_CASES = {
    "case_jumper_over_nmos": ("case_inv2_min", {"MN1": (0, 1), "MP1": (0, 0), "MN2": (1, 0), "MP2": (1, 0)},
                              {"A": 0, "Y": 1}),
    "case_wide_metal_beside_wire": ("case_nand2_min", {"MN1": (0, 1), "MN2": (0, 2), "MP1": (0, 0), "MP2": (0, 2)},
                                    {"A": 0, "B": 0, "Y": 0}),
    "case_wide_metal_beside_rail": ("case_nmaj3_min", {"MN1": (0, 1), "MN2": (0, 0), "MN3": (1, 2), "MN4": (1, 1),
                                                       "MN5": (1, 0), "MP1": (1, 1), "MP2": (1, 0), "MP3": (0, 2),
                                                       "MP4": (0, 1), "MP5": (0, 0)},
                                    {"A": 0, "B": 0, "C": 0, "Y": 0}),
}
# arrangements that start wider than the first width of their circuit, in columns: the merged wide
# Metal1 piece of each (M1.e) forms only at this width
ARRANGED_COLUMNS = {"case_wide_metal_beside_wire": 11, "case_wide_metal_beside_rail": 11}


def draw_cases(build=BUILD / "cases"):
    """The signed test circuits into build/cases: layouts, schematic and abstract."""
    made = []
    for name in SIGNED_CASES + list(ARRANGED_CASES):
        source, fixed, halves = ARRANGED_CASES.get(name, (name, None, None))
        circuit = dataclasses.replace(circuits.load(source, CASES), name=name)
        _, drawing, stats = assemble.generate(name, build, circuit=circuit, fixed=fixed, port_halves=halves,
                                              first=ARRANGED_COLUMNS.get(name))
        made.append((circuit, drawing))
        print(f"{name}: {stats['sites']} sites, {stats['cpu_seconds']} s")
    write(build / "cases.spice", netlists.write_spice([circuit for circuit, _ in made]))
    write(build / "cases.lef", abstract.write_lef(made))


def characterise_library(names):
    results = arcs.characterise(names)
    areas = {name: liberty.drawn_area(BUILD / "gds" / f"{name}.gds", name) for name in names}
    for corner_name, corner in spice.corners().items():
        cells = [(circuits.load(name), results[(name, corner_name)]) for name in names]
        write(BUILD / "lib" / f"{lib_name(corner_name)}.lib",
              liberty.library(lib_name(corner_name), corner, cells, areas))
        print(f"{lib_name(corner_name)}.lib: {len(cells)} cells")
    write_netlists(circuits.cell_names(), typical_delays())


def area_goals(path="signoff/hitmr.limits.toml"):
    """Each cell's area bound from the specification's goals: the area of its kit composition."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    return {goal["figure"]: goal["max"] for goal in data.get("goal", []) if "max" in goal}


def kit_arc(text, cell, output, related):
    try:
        liberty.read_table(text, cell, output, related, "cell_rise", "the kit's Liberty")
    except liberty.LibertyError:
        return False
    return True


def summary(names):
    """Each cell beside its nearest kit cell: area, and delay at the Verilog model's grid point."""
    slew = arcs.SLEWS[liberty.SPECIFY_POINT[0]]
    load = arcs.LOADS[liberty.SPECIFY_POINT[1]]
    own_lef = Path(VIEWS["lef/hitmr.lef"]).read_text()
    own_lib = (BUILD / "lib" / f"{lib_name(TYPICAL)}.lib").read_text()
    kit_lef = kitcompare.kit_file("lef", "sg13g2_stdcell.lef").read_text()
    kit_lib = kitcompare.kit_file("lib", f"sg13g2_stdcell_{TYPICAL}.lib").read_text()
    goals = area_goals()
    print(f"{TYPICAL}, input transition {slew} ns, load {load} pF")
    for name in names:
        circuit = circuits.load(name)
        kit = circuit.kit_cell
        own_area = kitcompare.area(own_lef, name, "the library's LEF")
        kit_area = kitcompare.area(kit_lef, kit, "the kit's LEF")
        goal = goals.get(f"{name}.area_um2")
        sites = round(own_area / (tech.SITE_WIDTH * tech.HEIGHT * 1e-6))
        print(f"{name}: {own_area:g} um2 ({sites} sites, {own_area / len(circuit.devices):.2f} um2 a device) "
              f"beside {kit}: {kit_area:g} um2; area goal (kit composition) "
              + (f"{goal:g} um2, {own_area - goal:+.2f} um2" if goal is not None else "none"))
        if not arcs.characterised(circuit):
            print(f"  no Liberty yet, so no delays: {name} is a flip-flop, which the characteriser leaves out")
            continue
        for output in circuit.outputs:
            for related in circuit.inputs:
                if not kit_arc(kit_lib, kit, output, related):
                    print(f"  {related} to {output}: {kit} has no such arc (its pins are named otherwise)")
                    continue
                figures = []
                for cell, text, source in ((name, own_lib, "the library's Liberty"), (kit, kit_lib, "the kit's Liberty")):
                    for table_name in ("cell_rise", "cell_fall"):
                        table = liberty.read_table(text, cell, output, related, table_name, source)
                        figures.append(liberty.lookup(table, slew, load, f"{source}, {cell}"))
                print(f"  {related} to {output}: rise {figures[0]:.3f} ns, fall {figures[1]:.3f} ns beside "
                      f"rise {figures[2]:.3f} ns, fall {figures[3]:.3f} ns")


def copy_views():
    pairs = dict(VIEWS)
    for corner_name in spice.corners():
        pairs[f"lib/{lib_name(corner_name)}.lib"] = f"build/lib/{lib_name(corner_name)}.lib"
    for committed, built in pairs.items():
        if not Path(built).is_file():
            raise FileNotFoundError(f"{built} is not built; run make library first")
        Path(committed).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(built, committed)
        print(f"{built} -> {committed}")


def copy_separation(name, gds, netlist):
    """The separation bench: the least distance between diffusions of different copies, for signoff."""
    try:
        circuit = circuits.load(name)
        if circuit.copies is None:
            raise circuits.CircuitError(f"{name} places no copies")
        result = separation.measure(gds or BUILD / "gds" / f"{name}.gds", circuit.copies.names, cell=name)
        if netlist is not None:
            separation.check_netlist(result, netlist)
    except (separation.SeparationError, circuits.CircuitError) as error:
        print(f"hitmr: {error}", file=sys.stderr)
        return 1
    print("\n".join(result.lines()))
    return 0


STUDIES = ("schmitt", "montecarlo", "kitcompare")


def run_study(command, rest):
    if command == "kitcompare":
        return comparison.main(rest)
    if command == "schmitt":
        from hitmr.studies import schmitt
        return schmitt.main(rest)
    from hitmr.studies import montecarlo
    return montecarlo.main(rest)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hitmr")
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("cell", help="one cell's layout, its macro in the LEF, and the netlists, into build/")
    one.add_argument("name")
    sub.add_parser("layout", help="every cell's layout, the LEF and the netlists, into build/")
    sub.add_parser("characterise", help="Liberty of every cell but the flip-flops at every corner, and the Verilog "
                                        "delays, into build/")
    sub.add_parser("views", help="copy the built views into lef/, lib/, spice/ and verilog/")
    sub.add_parser("summary", help="each built cell beside its nearest kit cell")
    sub.add_parser("cases", help="the signed test circuits into build/cases, for signoff/cases.toml")
    study = sub.add_parser("schmitt", help="the Schmitt study into doc/schmitt.rst")
    study.add_argument("rest", nargs=argparse.REMAINDER)
    report = sub.add_parser("montecarlo", help="the Monte Carlo report into doc/montecarlo.rst")
    report.add_argument("rest", nargs=argparse.REMAINDER)
    compare = sub.add_parser("kitcompare", help="hitmr_stbuf_1 beside sg13g2_buf_1, and the voters beside their "
                                                "nearest kit cells and their kit compositions, into "
                                                "doc/kit_comparison.rst")
    compare.add_argument("rest", nargs=argparse.REMAINDER)
    apart = sub.add_parser("separation", help="least distance between diffusions of different copies of a TMR "
                                              "cell, the figure of its separation bench")
    apart.add_argument("name")
    apart.add_argument("--gds", type=Path, help="the drawn layout, build/gds/NAME.gds unless given")
    apart.add_argument("--netlist", type=Path, help="a netlist that must hold NAME with the copy nets measured "
                                                    "(the bench's $SIGNOFF_NETLIST)")
    argv = sys.argv[1:] if argv is None else list(argv)
    # a study's own options (schmitt --doc FILE) are passed on whole, since argparse would take
    # a leading option after the command for one of its own
    if argv and argv[0] in STUDIES:
        return run_study(argv[0], argv[1:])
    args = parser.parse_args(argv)
    if args.command == "separation":
        return copy_separation(args.name, args.gds, args.netlist)
    try:
        if args.command == "cell":
            layout([args.name], one_cell=True)
        elif args.command == "layout":
            layout(circuits.cell_names(), one_cell=False)
        elif args.command == "characterise":
            characterise_library(liberty_cells())
        elif args.command == "summary":
            summary(circuits.cell_names())
        elif args.command == "cases":
            draw_cases()
        else:
            copy_views()
    except (search.GenerationError, assemble.AssemblyError, circuits.CircuitError, arcs.MeasureError, spice.SpiceError,
            liberty.LibertyError, kitcompare.CompareError, FileNotFoundError, ValueError) as error:
        print(f"hitmr: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
