import argparse
import json
import sys
from pathlib import Path

from hitmr import abstract, circuits, generate

BUILD = Path("build")


def write_views(cells):
    Path("spice").mkdir(exist_ok=True)
    Path("verilog").mkdir(exist_ok=True)
    Path("lef").mkdir(exist_ok=True)
    loaded = [circuits.load(name) for name in cells]
    Path("spice/hitmr.spice").write_text(circuits.write_spice(loaded))
    Path("verilog/hitmr.v").write_text(circuits.write_verilog(loaded))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hitmr")
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("cell", help="one cell's layout, its macro in lef/hitmr.lef, and the netlists")
    one.add_argument("name")
    sub.add_parser("library", help="every cell's layout, lef/hitmr.lef and the netlists")
    args = parser.parse_args(argv)
    try:
        names = [args.name] if args.command == "cell" else circuits.cell_names()
        made = []
        for name in names:
            circuit, drawing, stats = generate.generate(name, BUILD)
            made.append((circuit, drawing))
            (BUILD / "gds" / f"{name}.stats.json").write_text(json.dumps(stats, indent=1, sort_keys=True) + "\n")
            print(f"{name}: {stats['width_um']} um wide, folding {stats['folding']}, "
                  f"{stats['placements']} placements, {stats['routings']} routings, {stats['cpu_seconds']} s")
        lef = Path("lef/hitmr.lef")
        lef.parent.mkdir(exist_ok=True)
        if args.command == "library" or not lef.is_file():
            text = abstract.write_lef(made) if args.command == "library" else abstract.write_lef([])
        else:
            text = lef.read_text()
        if args.command == "cell":
            text = abstract.replace_macro(text, *made[0])
        lef.write_text(text)
        write_views(circuits.cell_names())
    except (generate.GenerationError, circuits.CircuitError, ValueError) as error:
        print(f"hitmr: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
