"""Figures from an ngspice output, as `meas`, `print` and our decks print them: `name = number`."""

import math
import pathlib
import re


class MeasureError(RuntimeError):
    pass


# meas adds "targ= ... trig= ..." or "from= ... to= ..." after the value
FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_@][\w.()\[\]@#]*)\s*=\s*(?P<value>\S+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FAILURE = re.compile(r"^\s*error\b|\bfailed\b|\baborted\b", re.IGNORECASE)

# ngspice tries source stepping when gmin stepping fails, and reports an error
# of its own only when every method has failed, so this line alone is no failure.
RECOVERED = re.compile(r"gmin stepping failed", re.IGNORECASE)

# The same figure printed twice, by meas and by print, can differ in its last digit.
SAME_VALUE = 1e-5


def parse_figures(text, expected, source="ngspice output"):
    """All figures in text, as floats. Every expected name must be among them."""
    if not expected:
        raise ValueError("parse_figures needs the names it expects, or a truncated output would pass")
    if not text.strip():
        raise MeasureError(f"{source} is empty")

    figures = {}
    for number, line in enumerate(text.splitlines(), 1):

        # failures
        if FAILURE.search(line) and not RECOVERED.search(line):
            raise MeasureError(f"{source} line {number} reports a failure: {line.strip()}")

        # figures
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.group("name"), match.group("value")
        if not NUMBER.match(word):
            raise MeasureError(f"{source} line {number}: {name} is not a number: {word!r}")
        value = float(word)
        if not math.isfinite(value):
            raise MeasureError(f"{source} line {number}: {name} is {word}")

        # repeats
        if name in figures and not math.isclose(figures[name], value, rel_tol=SAME_VALUE):
            raise MeasureError(f"{source} line {number}: {name} is {value:g} here and {figures[name]:g} before")
        figures.setdefault(name, value)

    missing = [name for name in expected if name not in figures]
    if missing:
        raise MeasureError(f"{source} ends without {', '.join(missing)}; the run may have stopped early")
    return figures


def read_figures(path, expected):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no ngspice output at {path}")
    return parse_figures(path.read_text(errors="replace"), expected, source=str(path))
