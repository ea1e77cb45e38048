"""A subcircuit's ports and MOS devices, read from our CDL schematics."""

import pathlib
import re
from dataclasses import dataclass

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    w: float  # um, all fingers
    l: float  # um
    fingers: int = 1
    multiplier: float = 1.0

    @property
    def band(self):
        if "nmos" in self.model:
            return "nmos"
        if "pmos" in self.model:
            return "pmos"
        raise SchematicError(f"device {self.name} has model {self.model}, neither NMOS nor PMOS")

    @property
    def finger_width(self):
        return round(self.w / self.fingers, 4)

    # in metres for the simulator and the model cards, the width taken times m

    @property
    def width(self):
        return self.multiplier * self.w * 1e-6

    @property
    def length(self):
        return self.l * 1e-6


def spice_number(text, where):
    match = NUMBER.fullmatch(text)
    if match is None:
        raise SchematicError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    return value


def _lines(path):
    """Numbered lines without comments, continuation lines joined."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def _device(words, where):
    if len(words) < 6:
        raise SchematicError(f"{where}: MOS line with fewer than four nets and a model")
    name, drain, gate, source, _, model = words[:6]
    sizes = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise SchematicError(f"{where}: '{word}' is not a parameter")
        sizes[key.lower()] = spice_number(value, where)
    for key in ("w", "l"):
        if key not in sizes:
            raise SchematicError(f"{where}: {name} has no {key}=")
    fingers = sizes.get("ng", 1)
    if fingers != int(fingers) or fingers < 1:
        raise SchematicError(f"{where}: {name} has ng={fingers:g}")
    return Device(name, drain, gate, source, model, round(sizes["w"] * 1e6, 4), round(sizes["l"] * 1e6, 4),
                  int(fingers), sizes.get("m", 1.0))


def read_subcircuit(path, cell):
    """Ports and MOS devices, {name: Device}, of one subcircuit."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SchematicError(f"no schematic at {path}")

    ports, devices, inside = None, {}, False
    for number, line in _lines(path):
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
            device = _device(words, where)
            devices[device.name] = device
        elif inside:
            raise SchematicError(f"{where}: '{words[0]}' is not a MOS device")

    if ports is None:
        raise SchematicError(f"{path}: no .SUBCKT {cell}")
    if not devices:
        raise SchematicError(f"{path}: no devices in {cell}")
    return ports, devices


def read_devices(path, cell):
    return read_subcircuit(path, cell)[1]
