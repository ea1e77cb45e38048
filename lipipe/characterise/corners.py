"""Corners of the specification, read from the locked limits file."""

import pathlib
import tomllib
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "lipipe.limits.toml"

# sections of the kit's cornerMOSlv.lib
PROCESSES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


class CornerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def models(self):
        return PROCESSES[self.process]


def read_corners(path=LIMITS):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CornerError(f"no limits file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path} is not TOML: {error}") from None

    corners = []
    for number, entry in enumerate(data.get("corner", []), 1):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CornerError(f"{path}: corner {number} has no {', '.join(missing)}")
        if entry["process"] not in PROCESSES:
            raise CornerError(f"{path}: corner {entry['name']} has process {entry['process']!r}, "
                              f"which the kit's MOS library does not name")
        vdd, temp = entry["vdd"], entry["temp"]
        if not isinstance(vdd, (int, float)) or not 0.5 <= vdd <= 2.0:
            raise CornerError(f"{path}: corner {entry['name']} has vdd {vdd!r}, not a thin-oxide supply")
        if not isinstance(temp, (int, float)) or not -55 <= temp <= 175:
            raise CornerError(f"{path}: corner {entry['name']} has temp {temp!r}")
        corners.append(Corner(entry["name"], entry["process"], float(vdd), float(temp)))

    if not corners:
        raise CornerError(f"{path} names no corner")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise CornerError(f"{path} names a corner twice: {names}")
    return corners
