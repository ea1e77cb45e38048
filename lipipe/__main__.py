"""Command line: python -m lipipe gds OUTDIR [CELL ...]"""

import argparse
import pathlib
import sys

from lipipe import cells


def write_gds(outdir, names):
    outdir.mkdir(parents=True, exist_ok=True)
    for name in names:
        canvas = cells.build(name)
        canvas.write(outdir / f"{name}.gds")
        print(f"wrote {outdir / name}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lipipe")
    sub = parser.add_subparsers(dest="command", required=True)
    gds = sub.add_parser("gds", help="write each cell's layout")
    gds.add_argument("outdir", type=pathlib.Path)
    gds.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    names = args.cells or sorted(cells.CELLS)
    try:
        if args.command == "gds":
            write_gds(args.outdir, names)
    except KeyError as error:
        print(f"lipipe: {error.args[0]}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
