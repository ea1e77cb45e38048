"""Corners of the specification, read from the sign-off configuration and the files it includes.

signoff/lipipe.toml includes the locked limits file, which defines tt and ss, and adds the fast corner ff.
The files add up as they do for signoff: an entry named like an included corner adds its keys to that
corner, and an entry with a name of its own is a new corner with its own process, vdd and temp.
"""

import pathlib
import tomllib
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "lipipe.toml"
LIMITS = ROOT / "signoff" / "lipipe.limits.toml"

# sections of the kit's cornerMOSlv.lib
PROCESSES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}

# keys that define a corner for the characteriser; res and cap do not reach our MOS-only netlists
DEFINING = ("process", "vdd", "temp")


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


def shown(path, root):
    """A path as the messages give it: relative to the project's root where it lies inside it."""
    try:
        return str(path.relative_to(root))
    except ValueError:
        return str(path)


def load(path, root):
    try:
        text = path.read_text()
    except OSError as error:
        raise CornerError(f"cannot read {shown(path, root)}: {error.strerror}") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{shown(path, root)} is not TOML: {error}") from None


def includes(data, path, root):
    """The files that one file includes, in its order."""
    value = data.get("include", [])
    if isinstance(value, str):
        value = [value]
    if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
        raise CornerError(f"{shown(path, root)}: include is {value!r}, not a path or a list of paths")
    return value


def entries(path, root, chain=()):
    """(file, entry) of every corner entry, each included file's before the including file's own."""
    if path.resolve() in chain:
        raise CornerError(f"{shown(chain[-1], root)} includes {shown(path, root)} in a loop")
    data = load(path, root)
    found = []
    for name in includes(data, path, root):
        target = root / name
        if not target.is_file():
            raise CornerError(f"{shown(path, root)} includes {name}, but there is no {shown(target, root)}")
        found += entries(target, root, (*chain, path.resolve()))

    own = data.get("corner", [])
    if not isinstance(own, list) or not all(isinstance(entry, dict) for entry in own):
        raise CornerError(f"{shown(path, root)}: corner is not a list of [[corner]] tables")
    names = []
    for number, entry in enumerate(own, 1):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CornerError(f"{shown(path, root)}: corner {number} has no name")
        if name in names:
            raise CornerError(f"{shown(path, root)} names corner {name} twice")
        names.append(name)
        found.append((path, entry))
    return found


def merged(found, root):
    """Each corner's keys by name, in the order the names first appear, with the file that set each key."""
    corners = {}
    for path, entry in found:
        keys = corners.setdefault(entry["name"], {})
        for key, value in entry.items():
            if key in keys and keys[key][0] != value:
                raise CornerError(f"{shown(path, root)}: corner {entry['name']} sets {key} to {value!r}, which "
                                  f"{shown(keys[key][1], root)} already sets to {keys[key][0]!r}")
            keys.setdefault(key, (value, path))
    return corners


def read_corners(path=CONFIG, root=ROOT):
    """The corners of the configuration at path and of every file it includes, in the order they appear."""
    path, root = pathlib.Path(path), pathlib.Path(root)
    if not path.is_file():
        raise CornerError(f"no configuration at {shown(path, root)}")

    corners = []
    for name, keys in merged(entries(path, root), root).items():
        where = " and ".join(dict.fromkeys(shown(origin, root) for _, origin in keys.values()))
        missing = [key for key in DEFINING if key not in keys]
        if missing:
            raise CornerError(f"{where}: corner {name} has no {', '.join(missing)}")
        process, vdd, temp = (keys[key][0] for key in DEFINING)
        if process not in PROCESSES:
            raise CornerError(f"{where}: corner {name} has process {process!r}, "
                              f"which the kit's MOS library does not name")
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 0.5 <= vdd <= 2.0:
            raise CornerError(f"{where}: corner {name} has vdd {vdd!r}, not a thin-oxide supply")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not -55 <= temp <= 175:
            raise CornerError(f"{where}: corner {name} has temp {temp!r}")
        corners.append(Corner(name, process, float(vdd), float(temp)))

    if not corners:
        raise CornerError(f"{shown(path, root)} names no corner")
    return corners
