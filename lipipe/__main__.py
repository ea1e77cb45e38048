"""Command line: python -m lipipe gds|lef|lib|verilog ..."""

import argparse
import pathlib
import sys

from lipipe import cells
from lipipe.characterise import run as characteriser
from lipipe.characterise.constraints import ConstraintError
from lipipe.characterise.corners import CornerError
from lipipe.characterise.doe import DoeError
from lipipe.characterise.domino import DominoError
from lipipe.characterise.liberty import LibertyError
from lipipe.lef import LefError, write_lef
from lipipe.verilog import write_verilog

SCHEMATICS = pathlib.Path(__file__).resolve().parent.parent / "cells"


def write_gds(outdir, names):
    outdir.mkdir(parents=True, exist_ok=True)
    for name in names:
        canvas = cells.build(name)
        canvas.write(outdir / f"{name}.gds")
        print(f"wrote {outdir / name}.gds")


def write_lefs(gdsdir, outdir, names, schematics):
    for name in names:
        path = write_lef(gdsdir / f"{name}.gds", schematics / f"{name}.cdl", name, outdir / f"{name}.lef")
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lipipe")
    sub = parser.add_subparsers(dest="command", required=True)
    gds = sub.add_parser("gds", help="write each cell's layout")
    gds.add_argument("outdir", type=pathlib.Path)
    gds.add_argument("cells", nargs="*")
    lef = sub.add_parser("lef", help="write each cell's LEF abstract from its GDS")
    lef.add_argument("gdsdir", type=pathlib.Path)
    lef.add_argument("outdir", type=pathlib.Path)
    lef.add_argument("cells", nargs="*")
    lef.add_argument("--schematics", type=pathlib.Path, default=SCHEMATICS,
                     help="folder of the CDL schematics (default: the repository's cells/)")
    lib = sub.add_parser("lib", help="characterise the extracted cells and write one Liberty file a corner")
    lib.add_argument("outdir", type=pathlib.Path)
    lib.add_argument("--netlists", type=pathlib.Path, default=pathlib.Path("build/extracted"))
    lib.add_argument("--lef", type=pathlib.Path, default=pathlib.Path("build/lef"))
    lib.add_argument("--runs", type=pathlib.Path, default=pathlib.Path("build/characterise"))
    lib.add_argument("-j", "--jobs", type=int, default=None, help="ngspice processes at once (default: the cores)")
    verilog = sub.add_parser("verilog", help="write the behavioural Verilog models")
    verilog.add_argument("outdir", type=pathlib.Path)
    verilog.add_argument("--lib", type=pathlib.Path, default=pathlib.Path("build/lib"),
                         help="folder of the Liberty files whose tables give the delays")
    args = parser.parse_args(argv)

    try:
        if args.command == "gds":
            write_gds(args.outdir, args.cells or sorted(cells.CELLS))
        elif args.command == "lef":
            write_lefs(args.gdsdir, args.outdir, args.cells or sorted(cells.CELLS), args.schematics)
        elif args.command == "lib":
            written, runs = characteriser.characterise(args.outdir, args.netlists, args.lef, args.runs, args.jobs)
            for run in runs:
                for arc, (slew_scores, load_scores) in run.bends.items():
                    slews, loads = run.index[arc]
                    print(f"{run.prefix()} {arc.related} to {arc.output}: {len(slews)} x {len(loads)}, "
                          f"worst bend {max(slew_scores):.2f} across slews and {max(load_scores):.2f} across loads")
            for path in written:
                print(f"wrote {path}")
        elif args.command == "verilog":
            for path in write_verilog(args.outdir, args.lib):
                print(f"wrote {path}")
    except KeyError as error:
        print(f"lipipe: {error.args[0]}", file=sys.stderr)
        return 2
    except (LefError, LibertyError, OSError, characteriser.CharacteriseError, DoeError, DominoError,
            ConstraintError, CornerError) as error:
        print(f"lipipe: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
