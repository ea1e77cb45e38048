"""KPDN of the dynamic gates from their schematics.

KPDN is the keeper's W/L over that of the pull-down path, the footer in series with the inputs in parallel, taken
at the minimum length (nanopipeline thesis, section 2.2.1). The devices are found by their nets in the CDL, so the
figure follows any change of size, and a schematic that does not have the expected form stops the script. A DOE
gate's keeper is driven by KB from its own inverter, and the Domino OR4's by its output X.
"""

import argparse
import pathlib
import sys

from lipipe.schematic import SchematicError, read_subcircuit

ROOT = pathlib.Path(__file__).resolve().parent.parent
# cell and keeper gate of each figure prefix
GATES = {"nor4": ("lipipe_doenor4_1", "KB"), "nor2": ("lipipe_doenor2_1", "KB"), "or4": ("lipipe_domor4_1", "X")}
MINIMUM_LENGTH_UM = 0.13


def joins(device, one, other):
    return {device.drain, device.source} == {one, other}


def kpdn(path, cell, keeper_gate="KB"):
    ports, devices = read_subcircuit(path, cell)
    devices = list(devices.values())
    if "CLK" not in ports:
        raise SchematicError(f"{path}: {cell} has no CLK port")
    inputs = ports[:ports.index("CLK")]
    if not inputs:
        raise SchematicError(f"{path}: {cell} has no input before CLK")

    # pull-down path
    footer = [device for device in devices if device.band == "nmos" and device.gate == "CLK"]
    if not footer or not all(joins(device, "FOOT", "VSS") for device in footer):
        raise SchematicError(f"{path}: {cell} has no footer on CLK from FOOT to VSS")
    pull_down = []
    for net in inputs:
        found = [device for device in devices if device.band == "nmos" and device.gate == net]
        if not found or not all(joins(device, "NOD", "FOOT") for device in found):
            raise SchematicError(f"{path}: input {net} of {cell} drives no NMOS from NOD to FOOT")
        pull_down += found
    for device in footer + pull_down:
        if abs(device.l - MINIMUM_LENGTH_UM) > 1e-6:
            raise SchematicError(f"{path}: {device.name} of {cell} is {device.l:g} um long, and KPDN "
                                 f"takes the pull-down path at the minimum length of {MINIMUM_LENGTH_UM} um")

    # keeper
    keeper = [device for device in devices
              if device.band == "pmos" and device.gate == keeper_gate and joins(device, "NOD", "VDD")]
    if not keeper:
        raise SchematicError(f"{path}: {cell} has no keeper on {keeper_gate} from NOD to VDD")
    lengths = {round(device.l, 6) for device in keeper}
    if len(lengths) > 1:
        raise SchematicError(f"{path}: the keeper devices of {cell} differ in length")

    def width(found):
        return sum(device.w * device.multiplier for device in found)

    path_width = 1 / (1 / width(footer) + 1 / width(pull_down))
    keeper_ratio = width(keeper) / keeper[0].l
    return keeper_ratio / (path_width / MINIMUM_LENGTH_UM)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("schematics", nargs="?", type=pathlib.Path, default=ROOT / "cells",
                        help="folder of the CDL files, cells/ by default")
    parser.add_argument("--gates", default=",".join(GATES),
                        help=f"figure prefixes with commas between them, from {', '.join(GATES)}; all by default")
    options = parser.parse_args(arguments)
    chosen = options.gates.split(",")
    unknown = [prefix for prefix in chosen if prefix not in GATES]
    if unknown or len(set(chosen)) != len(chosen):
        parser.error(f"--gates {options.gates} must name each of {', '.join(GATES)} at most once")

    try:
        figures = {prefix: kpdn(options.schematics / f"{GATES[prefix][0]}.cdl", *GATES[prefix]) for prefix in chosen}
    except SchematicError as error:
        print(f"doe_kpdn: {error}", file=sys.stderr)
        return 1
    for prefix, value in figures.items():
        print(f"{prefix}_kpdn = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
