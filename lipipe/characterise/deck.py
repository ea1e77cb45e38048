"""ngspice decks of the characteriser.

Each deck loads the kit's models and the extracted netlists once and steps through its
points in one .control block, so that one process serves a whole arc. Every figure is
printed as `name = value` with the point's number in the name.
"""

import math
from dataclasses import dataclass

from lipipe import kit
from lipipe.characterise.edge import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW, configured, wave
from lipipe.characterise.liberty import number

MAX_STEP = 5e-12
START = 0.1e-9

AC_FREQUENCY = 1e6

# The run goes on a little past the last window, because meas cannot find a value at the stop time.
TAIL = 20e-12

# figures of a window that moves the output, and how close to its rail the output must end
QUANTITIES = ("delay", "slew", "supply", "input", "final")
SETTLED_SHARE = 0.02


@dataclass(frozen=True)
class Point:
    slew: float
    load: float

    def edge_time(self):
        """Whole time of the configured input edge whose 20 to 80% time is the slew, in s."""
        return configured().length(self.slew)


@dataclass(frozen=True)
class Windows:
    """Times of one point's two input edges: up at start, down at middle, stop at end."""
    start: float
    middle: float
    end: float


def windows(point, settle_ns):
    span = point.edge_time()
    middle = START + span + settle_ns * 1e-9
    return Windows(START, middle, middle + span + settle_ns * 1e-9)


def header(title, corner, netlists):
    lines = [f"* {title}", f".lib {kit.models_dir() / 'cornerMOSlv.lib'} {corner.models}"]
    lines += [f".include {path}" for path in netlists]
    lines += [f".temp {number(corner.temp)}", ""]
    return lines


def instance(cell_name, ports, nodes):
    """Instance line with each port on its node, VSS on ground."""
    return "xcell " + " ".join(nodes.get(port, port) for port in ports) + f" {cell_name}"


def fixture_lines(cell, vdd):
    return [line.replace("{vdd}", number(vdd)) for line in cell.fixture]


def output_edge(sense, input_edge):
    if sense == "positive_unate":
        return input_edge
    if sense == "negative_unate":
        return "fall" if input_edge == "rise" else "rise"
    raise ValueError(f"unknown timing sense {sense!r}")


# arcs

def arc_deck(cell, ports, arc, state, corner, points, netlists, max_step=MAX_STEP):
    """Delay, output slew, supply and input charge of one arc at every point, with the end levels."""
    vdd = corner.vdd
    side = {pin: level for pin, level in state.items()}
    lines = header(f"{cell.name} {arc.related} to {arc.output}, side state {side or 'none'}, at {corner.name}",
                   corner, netlists)

    lines.append(f"vdd VDD 0 {number(vdd)}")
    lines += fixture_lines(cell, vdd)
    for pin, level in sorted(side.items()):
        lines.append(f"v_{pin.lower()} {pin} 0 {number(vdd if level else 0)}")
    lines.append(instance(cell.name, ports, {"VSS": "0"}))
    lines.append(f"vin {arc.related} 0 pwl(0 0 1 0)")
    lines.append(f"cload {arc.output} 0 1f")
    lines += ["", ".control"]

    expected = []
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    half = DELAY_THRESHOLD * vdd
    for index, point in enumerate(points):
        times = windows(point, cell.settle_ns)
        lines += [
            f"* point {index}: {number(point.slew)} ns, {number(point.load)} pF",
            f"alter cload = {number(point.load * 1e-12)}",
            f"alter @vin[pwl] = {wave(vdd, point.slew, times.start, times.middle)}",
            f"tran 1e-12 {number(times.end + TAIL)} 0 {number(max_step)}",
        ]
        for edge, begin, finish in (("rise", times.start, times.middle), ("fall", times.middle, times.end)):
            out = output_edge(arc.sense, edge)
            first, second = (low, high) if out == "rise" else (high, low)
            names = [f"{quantity}_{edge}_{index}" for quantity in QUANTITIES]
            delay, slew, supply, charge, final = names
            lines += [
                f"meas tran {delay} trig v({arc.related}) val={number(half)} {edge}=1 "
                f"targ v({arc.output}) val={number(half)} {out}=1",
                f"meas tran {slew} trig v({arc.output}) val={number(first)} {out}=1 "
                f"targ v({arc.output}) val={number(second)} {out}=1",
                f"meas tran {supply} integ i(vdd) from={number(begin)} to={number(finish)}",
                f"meas tran {charge} integ i(vin) from={number(begin)} to={number(finish)}",
                f"meas tran {final} find v({arc.output}) at={number(finish)}",
            ]
            expected += names
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


# leakage and bias pins

def static_deck(cell, ports, inputs, corner, netlists):
    """Leakage power of every state, and the small-signal capacitance of each bias pin."""
    vdd = corner.vdd
    lines = header(f"{cell.name} leakage and bias pins at {corner.name}", corner, netlists)
    lines.append(f"vdd VDD 0 {number(vdd)}")
    lines += fixture_lines(cell, vdd)

    # Each bias pin reaches the cell through a probe source, so that an AC run reads the
    # pin's current while the fixture holds it at its bias level.
    nodes = {"VSS": "0"}
    for pin in cell.bias_pins:
        nodes[pin] = f"{pin}_CELL"
        lines.append(f"vprobe_{pin.lower()} {pin} {pin}_CELL dc 0 ac 0")
    for pin in inputs:
        lines.append(f"v_{pin.lower()} {pin} 0 dc 0")
    lines.append(instance(cell.name, ports, nodes))
    lines += ["", ".control"]

    expected = []
    for index, state in enumerate(cell.leakage_states):
        lines.append(f"* state {index}: {state}")
        for pin in inputs:
            lines.append(f"alter v_{pin.lower()} dc = {number(vdd if state.get(pin) else 0)}")
        # Inputs held high feed the gates' tunnel current, so their sources count as well.
        power = [f"i(vdd) * {number(vdd)}"] + [f"i(v_{pin.lower()}) * {number(vdd)}" for pin in inputs
                                                 if state.get(pin)]
        lines += ["op", f"let leakage_{index} = -({' + '.join(power)})", f"print leakage_{index}"]
        expected.append(f"leakage_{index}")
        for pin in cell.bias_pins:
            probe = f"vprobe_{pin.lower()}"
            others = [f"alter vprobe_{other.lower()} ac = 0" for other in cell.bias_pins if other != pin]
            name = f"capacitance_{pin.lower()}_{index}"
            lines += others + [f"alter {probe} ac = 1", f"ac lin 1 {number(AC_FREQUENCY)} {number(AC_FREQUENCY)}",
                               f"let {name} = mag(i({probe})) / (2 * {number(math.pi)} * {number(AC_FREQUENCY)})",
                               f"print {name}", f"alter {probe} ac = 0"]
            expected.append(name)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected
