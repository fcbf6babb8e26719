"""hitmr commands: python -m hitmr.cli cell NAME | views"""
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
    one = sub.add_parser("cell", help="generate one cell's layout and abstract into build/")
    one.add_argument("name")
    sub.add_parser("library", help="generate every cell and write lef/, spice/ and verilog/")
    args = parser.parse_args(argv)
    try:
        if args.command == "cell":
            names = [args.name]
        else:
            names = circuits.cell_names()
        made = []
        for name in names:
            circuit, drawing, stats = generate.generate(name, BUILD)
            made.append((circuit, drawing))
            (BUILD / "gds" / f"{name}.stats.json").write_text(json.dumps(stats, indent=1, sort_keys=True) + "\n")
            print(f"{name}: {stats['width_um']} um wide, folding {stats['folding']}, "
                  f"{stats['placements']} placements, {stats['routings']} routings, {stats['cpu_seconds']} s")
        if args.command == "library":
            Path("lef").mkdir(exist_ok=True)
            Path("lef/hitmr.lef").write_text(abstract.write_lef(made))
            write_views(names)
        else:
            (BUILD / "lef").mkdir(parents=True, exist_ok=True)
            (BUILD / "lef" / f"{args.name}.lef").write_text(abstract.write_lef(made))
    except (generate.GenerationError, circuits.CircuitError, ValueError) as error:
        print(f"hitmr: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
