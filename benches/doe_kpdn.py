"""KPDN of the DOE gates from their schematics.

KPDN is the keeper's W/L over that of the pull-down path, the footer in series with the inputs in parallel, taken
at the minimum length (nanopipeline thesis, section 2.2.1). The devices are found by their nets in the CDL, so the
figure follows any change of size, and a schematic that does not have the expected form stops the script.
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
GATES = {"nor4": "lipipe_doenor4_1", "nor2": "lipipe_doenor2_1"}
MINIMUM_LENGTH_UM = 0.13
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class SchematicError(ValueError):
    pass


def spice_number(text, where):
    match = NUMBER.fullmatch(text)
    if match is None:
        raise SchematicError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    return value


def read_subcircuit(path, cell):
    """Ports and MOS devices of one subcircuit, each device as a dict of nets and sizes in um."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SchematicError(f"no schematic at {path}")

    # join continuation lines
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    ports, devices, inside = None, [], False
    for number, line in lines:
        words = line.split()
        keyword = words[0].upper()
        where = f"{path}:{number}"
        if keyword == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports = words[2:]
        elif keyword == ".ENDS":
            if inside:
                break
        elif inside and keyword.startswith("M"):
            devices.append(mos_device(words, where))
        elif inside:
            raise SchematicError(f"{where}: '{words[0]}' is not a MOS device")

    if ports is None:
        raise SchematicError(f"{path}: no .SUBCKT {cell}")
    return ports, devices


def mos_device(words, where):
    if len(words) < 6:
        raise SchematicError(f"{where}: MOS line with fewer than four nets and a model")
    name, drain, gate, source, bulk, model = words[:6]
    sizes = {"m": 1.0}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise SchematicError(f"{where}: '{word}' is not a parameter")
        sizes[key.lower()] = spice_number(value, where)
    for key in ("w", "l"):
        if key not in sizes:
            raise SchematicError(f"{where}: {name} has no {key}")
    if "nmos" in model:
        kind = "n"
    elif "pmos" in model:
        kind = "p"
    else:
        raise SchematicError(f"{where}: model {model} of {name} is neither NMOS nor PMOS")
    return {"name": name, "kind": kind, "drain": drain, "gate": gate, "source": source,
            "width": sizes["w"] * sizes["m"] * 1e6, "length": sizes["l"] * 1e6}


def joins(device, one, other):
    return {device["drain"], device["source"]} == {one, other}


def kpdn(path, cell):
    ports, devices = read_subcircuit(path, cell)
    if "CLK" not in ports:
        raise SchematicError(f"{path}: {cell} has no CLK port")
    inputs = ports[:ports.index("CLK")]
    if not inputs:
        raise SchematicError(f"{path}: {cell} has no input before CLK")

    # pull-down path
    footer = [device for device in devices if device["kind"] == "n" and device["gate"] == "CLK"]
    if not footer or not all(joins(device, "FOOT", "VSS") for device in footer):
        raise SchematicError(f"{path}: {cell} has no footer on CLK from FOOT to VSS")
    pull_down = []
    for net in inputs:
        found = [device for device in devices if device["kind"] == "n" and device["gate"] == net]
        if not found or not all(joins(device, "NOD", "FOOT") for device in found):
            raise SchematicError(f"{path}: input {net} of {cell} drives no NMOS from NOD to FOOT")
        pull_down += found
    for device in footer + pull_down:
        if abs(device["length"] - MINIMUM_LENGTH_UM) > 1e-6:
            raise SchematicError(f"{path}: {device['name']} of {cell} is {device['length']:g} um long, and KPDN "
                                 f"takes the pull-down path at the minimum length of {MINIMUM_LENGTH_UM} um")

    # keeper
    keeper = [device for device in devices
              if device["kind"] == "p" and device["gate"] == "KB" and joins(device, "NOD", "VDD")]
    if not keeper:
        raise SchematicError(f"{path}: {cell} has no keeper on KB from NOD to VDD")
    lengths = {round(device["length"], 6) for device in keeper}
    if len(lengths) > 1:
        raise SchematicError(f"{path}: the keeper devices of {cell} differ in length")

    footer_width = sum(device["width"] for device in footer)
    input_width = sum(device["width"] for device in pull_down)
    path_width = 1 / (1 / footer_width + 1 / input_width)
    keeper_ratio = sum(device["width"] for device in keeper) / keeper[0]["length"]
    return keeper_ratio / (path_width / MINIMUM_LENGTH_UM)


def main(arguments):
    schematics = ROOT / "cells"
    if arguments:
        schematics = pathlib.Path(arguments[0])
    try:
        figures = {prefix: kpdn(schematics / f"{cell}.cdl", cell) for prefix, cell in GATES.items()}
    except SchematicError as error:
        print(f"doe_kpdn: {error}", file=sys.stderr)
        return 1
    for prefix, value in figures.items():
        print(f"{prefix}_kpdn = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
