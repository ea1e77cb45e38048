"""Setup and hold constraints of the dynamic gates' inputs.

Each input of a DOE gate gets four checks against CLK and CLKD, and each input of a Domino gate two against CLK,
one ngspice job a check, with the other inputs low and a fixed load on the output. Every point of a table is
found by bisection inside the job's .control block: the deck first shows a pass at one end of the bracket and a
fail at the other, then halves the bracket a fixed number of times and prints the last passing value. The DOE
checks that relate to CLK drive CLKD from the gate's own lipipe_cdly.

The first input is run over the whole grid. The inputs are equal devices on the NOD and FOOT straps and differ
only in their wiring, so each other input is run at the middle of the grid, and its table is the first input's
moved by the difference there.
"""

import math
from dataclasses import dataclass

from lipipe.characterise import deck, liberty
from lipipe.characterise import edge as input_edge
from lipipe.characterise.corners import ROOT
from lipipe.characterise.library import BIAS_FIXTURE, DominoCell
from lipipe.characterise.tables import slowest
from lipipe.lef import read_pininfo

SCHEMATICS = ROOT / "cells"

# The bisection stops once the bracket is this narrow.
RESOLUTION = 2e-12

# Past the first point of a table, the bracket starts this far either side of a value foreseen from the points
# already found, and the full bracket is run only where that one does not hold the limit.
NEAR_BRACKET = 60e-12
NEAR_STEPS = math.ceil(math.log2(2 * NEAR_BRACKET / RESOLUTION))

# An input whose middle entry is further than this from the first input's is not the same device in other
# wiring, so moving the first input's table would not describe it.
SHIFT_LIMIT = 0.02

# A bracket end that must pass or fail outright leaves this much after the last edge it waits for. CLEAR
# follows a whole edge, and SETTLED must exceed t_dis and t_out at every corner we characterise.
CLEAR = 50e-12
SETTLED = 250e-12

# pass limits, as shares of the supply or of the reference delay
LATE_SHARE = 1.1
LOW_SHARE = 0.1
HIGH_SHARE = 0.9


class ConstraintError(RuntimeError):
    pass


@dataclass(frozen=True)
class Check:
    name: str
    timing_type: str
    related: str
    related_edge: str
    data_edge: str
    # A pass is the output rising in time after the timer's rise and ending high ("in_time"), the output
    # staying low ("low"), or the output staying high until the timer falls ("high").
    verdict: str
    output: str = "Y"
    timer: str = "CLKD"
    # the output's load: the middle, lightest or heaviest of the cell's grid
    load: str = "middle"

    @property
    def setup(self):
        """A setup counts before the related edge, a hold after it."""
        return self.timing_type.startswith("setup")

    @property
    def table(self):
        """The Liberty table the check fills: rise_constraint for a rising data edge."""
        return self.data_edge


CHECKS = (
    Check("setup_rising_clk", "setup_rising", "CLK", "rise", "fall", "in_time"),
    Check("hold_rising_clk", "hold_rising", "CLK", "rise", "fall", "low"),
    Check("hold_falling_clk", "hold_falling", "CLK", "fall", "rise", "high"),
    Check("setup_rising_clkd", "setup_rising", "CLKD", "rise", "rise", "low"),
)

# A Domino input that falls before CLK rises leaves X low, and one that falls after X has risen leaves it high,
# so the same two checks as the DOE gate's against CLK have their verdicts the other way round. An input that
# rises near either edge of CLK ends with the same X whichever comes first, so it needs no check.
#
# A Liberty limit cannot follow the load, so each must hold over the whole load index. A light X follows a droop
# of NOD most closely, and in runs of these decks on the extracted cell at 0.5 fF and 30 fF the setup was longer
# at 0.5 fF at every point of the grid at tt, ss and ff. The hold was longer at 30 fF for inputs that fall in
# 0.01 or 0.08 ns but at 0.5 fF for those that fall in 0.5 ns, so it is run at both ends and the table keeps the
# longer.
DOMINO_CHECKS = (
    Check("setup_rising_clk", "setup_rising", "CLK", "rise", "fall", "low", output="X", timer="CLK",
          load="lightest"),
    Check("hold_rising_clk", "hold_rising", "CLK", "rise", "fall", "in_time", output="X", timer="CLK",
          load="lightest"),
    Check("hold_rising_clk_heavy", "hold_rising", "CLK", "rise", "fall", "in_time", output="X", timer="CLK",
          load="heaviest"),
)


def checks_of(cell):
    return DOMINO_CHECKS if isinstance(cell, DominoCell) else CHECKS


@dataclass(frozen=True)
class Layout:
    """Times of one point's deck in s. related is the 50% time of the related edge, and the output is judged
    from window on."""
    related: float
    window: float
    stop: float
    failing: float
    passing: float
    clk: str
    clkd: str = None

    @property
    def steps(self):
        return math.ceil(math.log2(abs(self.passing - self.failing) / RESOLUTION))


def span(slew):
    """Whole time of the input edge, in s."""
    return input_edge.configured().length(slew)


def half(slew):
    """Time from the start of the input edge to its 50% point, in s."""
    return input_edge.configured().until(deck.DELAY_THRESHOLD, slew)


def reach(slew):
    """The longer part of the edge either side of its 50% point, in s."""
    return max(half(slew), span(slew) - half(slew))


def layout(check, vdd, related_slew, data_slew, settle):
    """Sources, bracket and windows of one point. Each bracket end leaves the data edge clear of what it
    must miss, so that it passes or fails whatever the corner, and the run lasts until the latest data edge
    has ended and settled."""
    r, r_half = span(related_slew), half(related_slew)
    start = deck.START
    near = reach(data_slew) + reach(related_slew) + CLEAR
    far = reach(data_slew) + reach(related_slew) + SETTLED
    after = max(r - r_half, far + reach(data_slew)) + settle

    # CLK rises; the data edge is placed around it
    if (check.related, check.related_edge) == ("CLK", "rise"):
        related = start + near + half(data_slew)
        failing, passing = (-far, near) if check.setup else (-near, far)
        clk = input_edge.wave(vdd, related_slew, related - r_half)
        return Layout(related, related, related + after, failing, passing, clk)

    # CLK rises, Y settles high, then CLK falls near the data edge
    if (check.related, check.related_edge) == ("CLK", "fall"):
        window = start + r + settle
        related = window + far + half(data_slew)
        clk = input_edge.wave(vdd, related_slew, start, related - r_half)
        return Layout(related, window, related + after, -far, near, clk)

    # CLK is high long before CLKD rises from its own source
    if (check.related, check.related_edge) == ("CLKD", "rise"):
        related = start + r + CLEAR + far + half(data_slew)
        clk = input_edge.wave(vdd, related_slew, start)
        clkd = input_edge.wave(vdd, related_slew, related - r_half)
        return Layout(related, related - r_half, related + after, -far, far, clk, clkd)

    raise ValueError(f"check {check.name!r} relates to the {check.related_edge} of {check.related}, which has no "
                     "layout")


def verdict_lines(check, vdd, times, suffix):
    """ngspice lines that set the const vector verdict to 1 when the run passes, else 0."""
    half = deck.DELAY_THRESHOLD * vdd
    level = f"level_{suffix}"
    edge = f"{check.timer.lower()}_{suffix}"
    output, timer = check.output, check.timer

    # output rises in time and stays high. find interpolates between time points, where max would miss up
    # to a step of the rise.
    if check.verdict == "in_time":
        return [f"meas tran {edge} when v({timer})={deck.number(half)} rise=1",
                f"let until = {edge} + {deck.number(LATE_SHARE)} * reference",
                f"meas tran {level} find v({output}) at=$&until",
                f"meas tran end_{suffix} find v({output}) at={deck.number(times.stop)}",
                f"let verdict = ({level} ge {deck.number(half)}) & "
                f"(end_{suffix} ge {deck.number(HIGH_SHARE * vdd)})"]

    # output stays low
    if check.verdict == "low":
        return [f"meas tran {level} max v({output}) from={deck.number(times.window)} to={deck.number(times.stop)}",
                f"let verdict = {level} lt {deck.number(LOW_SHARE * vdd)}"]

    # output stays high until the timer falls
    if check.verdict == "high":
        return [f"meas tran {edge} when v({timer})={deck.number(half)} fall=1",
                f"meas tran {level} min v({output}) from={deck.number(times.window)} to=$&{edge}",
                f"let verdict = {level} gt {deck.number(HIGH_SHARE * vdd)}"]

    raise ValueError(f"unknown verdict {check.verdict!r} of check {check.name!r}")


def points(cell):
    """Related pin transition by data pin transition, both on the cell's constraint grid, in ns."""
    return [(related, data) for related in cell.constraint_slews for data in cell.constraint_slews]


def data_start(check, times, data_slew):
    """ngspice expression of the data edge's start for a constraint `value`."""
    sign = "-" if check.setup else "+"
    return f"{deck.number(times.related)} {sign} value - {deck.number(half(data_slew))}"


def data_edge_lines(check, vdd, slews):
    """The data edge at each slew as a PWL vector that starts at time 0, and a mask that is 1 on its times.

    A trial moves the edge by adding its start times the mask, because alter takes a PWL's times as numbers.
    The source holds the edge's first level until the edge starts."""
    before, after = (vdd, 0.0) if check.data_edge == "fall" else (0.0, vdd)
    lines = []
    for index, slew in enumerate(slews):
        pairs = input_edge.configured().values(0.0, slew, before, after)
        values = " ".join(f"{deck.number(time)} {deck.number(level)}" for time, level in pairs)
        lines.append(f"compose data_edge_{index} values {values}")
    return lines + ["compose data_mask values " + " ".join("1 0" for _ in pairs)]


def trial_lines(check, vdd, times, data_slew, slot, suffix):
    """One transient at the const vector value, ending with the const vector verdict."""
    lines = [f"let start = {data_start(check, times, data_slew)}",
             f"let shape = data_edge_{slot} + start * data_mask",
             "alter @vdata[pwl] = shape",
             f"tran 1e-12 {deck.number(times.stop + deck.TAIL)} 0 {deck.number(deck.MAX_STEP)}"]
    return lines + verdict_lines(check, vdd, times, suffix) + ["destroy all"]


def reference_lines(check, vdd, times, index):
    """Timer to output rise with the data pin held where the check passes: at its level after the edge for a
    setup, as a DOE gate's against CLK, and before it for a hold, as a Domino gate's."""
    level = deck.number(deck.DELAY_THRESHOLD * vdd)
    high = (check.data_edge == "rise") == check.setup
    data = deck.number(vdd if high else 0.0)
    timer, output = check.timer.lower(), check.output.lower()
    return [f"alter @vdata[pwl] = [ 0 {data} 1 {data} ]",
            f"tran 1e-12 {deck.number(times.stop + deck.TAIL)} 0 {deck.number(deck.MAX_STEP)}",
            f"meas tran reference_{timer}_{index} when v({check.timer})={level} rise=1",
            f"meas tran reference_{output}_{index} when v({check.output})={level} rise=1",
            f"let reference_{index} = reference_{output}_{index} - reference_{timer}_{index}",
            "destroy all"]


def foreseen(grid, index):
    """ngspice expression of a point's value foreseen from the points before it in the grid, or None.

    Inside the table the value is taken as a plane through its neighbours at the lower related slew, the
    lower data slew and both; along the first row or column, as the neighbour before it."""
    related, data = grid[index]
    position = {point: number for number, point in enumerate(grid[:index])}
    lower_related = max((point for point in position if point[1] == data and point[0] < related), default=None)
    lower_data = max((point for point in position if point[0] == related and point[1] < data), default=None)
    if lower_related and lower_data and (lower_related[0], lower_data[1]) in position:
        corner = position[(lower_related[0], lower_data[1])]
        return (f"(constraint_{position[lower_related]} + constraint_{position[lower_data]} "
                f"- constraint_{corner})")
    if lower_data:
        return f"constraint_{position[lower_data]}"
    if lower_related:
        return f"constraint_{position[lower_related]}"
    return None


def bracket_lines(check, vdd, times, data_slew, slot, index, label):
    """Trials at both ends of the bracket, whose verdicts stand as pass_end and fail_end."""
    lines = ["let value = passing"]
    lines += trial_lines(check, vdd, times, data_slew, slot, f"{index}_{label}_pass")
    lines += [f"let pass_end_{index} = verdict", "let value = failing"]
    lines += trial_lines(check, vdd, times, data_slew, slot, f"{index}_{label}_fail")
    lines += [f"let fail_end_{index} = verdict"]
    return lines


def bisection_lines(check, vdd, times, data_slew, slot, index, label, steps):
    """Halvings of a proven bracket; an unproven one is left for read() to refuse."""
    lines = [f"if pass_end_{index} - fail_end_{index} gt 0.5"]
    for step in range(steps):
        lines.append("let value = (passing + failing) / 2")
        lines += trial_lines(check, vdd, times, data_slew, slot, f"{index}_{label}_{step}")
        lines += ["if verdict gt 0.5", "let passing = value", "else", "let failing = value", "end"]
    return lines + ["end"]


def load_of(cell, check):
    """The check's load on the output in pF."""
    loads = {"middle": cell.middle[1], "lightest": cell.loads[0], "heaviest": cell.loads[-1]}
    if check.load not in loads:
        raise ValueError(f"unknown load {check.load!r} of check {check.name!r}")
    return loads[check.load]


def table_deck(cell, corner, netlists, pin, check, grid):
    """The deck of one check of one input over the grid of (related slew, data slew) points."""
    vdd = corner.vdd
    ports = list(read_pininfo(SCHEMATICS / f"{cell.name}.cdl", cell.name))
    lines = deck.header(f"{cell.name} {pin} {check.timing_type} against {check.related} at {corner.name}",
                        corner, netlists)

    # supply, clocks and the data pin
    lines.append(f"vdd VDD 0 {deck.number(vdd)}")
    lines.append("vclk CLK 0 pwl(0 0 1 0)")
    if "CLKD" in ports:
        if check.related == "CLK":
            delay_ports = read_pininfo(SCHEMATICS / "lipipe_cdly.cdl", "lipipe_cdly")
            lines += [line.replace("{vdd}", deck.number(vdd)) for line in BIAS_FIXTURE]
            lines.append("xdelay " + " ".join("0" if port == "VSS" else port for port in delay_ports)
                         + " lipipe_cdly")
        else:
            lines.append("vclkd CLKD 0 pwl(0 0 1 0)")
    lines.append("vdata DATA 0 pwl(0 0 1 0)")

    # the gate, other inputs low
    nodes = {"VSS": "0", pin: "DATA"}
    nodes.update({other: "0" for other in cell.inputs if other != pin})
    lines.append(deck.instance(cell.name, ports, nodes))
    lines.append(f"cload {check.output} 0 {deck.number(load_of(cell, check) * 1e-12)}")

    # Vectors made before the first transient live in the const plot, so they outlast each run's plot.
    lines += ["", ".control", f"save {check.output} {check.timer}"]
    state = ["verdict", "value", "start", "until", "passing", "failing", "reference"]
    related_slews = sorted({related for related, _ in grid})
    data_slews = sorted({data for _, data in grid})
    state += [f"reference_{index}" for index in range(len(related_slews))]
    for index in range(len(grid)):
        state += [f"constraint_{index}", f"pass_end_{index}", f"fail_end_{index}"]
    lines += [f"let {name} = 0" for name in state]
    lines += data_edge_lines(check, vdd, data_slews)

    expected = []
    for index, (related_slew, data_slew) in enumerate(grid):
        times = layout(check, vdd, related_slew, data_slew, cell.settle_ns * 1e-9)
        slot = data_slews.index(data_slew)
        lines += ["", f"* point {index}: {deck.number(related_slew)} ns on {check.related}, "
                      f"{deck.number(data_slew)} ns on {pin}",
                  f"alter @vclk[pwl] = {times.clk}"]
        if times.clkd:
            lines.append(f"alter @vclkd[pwl] = {times.clkd}")

        # reference delay
        if check.verdict == "in_time":
            related_slot = related_slews.index(related_slew)
            if (related_slew, data_slew) == next(point for point in grid if point[0] == related_slew):
                lines += reference_lines(check, vdd, times, related_slot)
                expected.append(f"reference_{related_slot}")
            lines.append(f"let reference = reference_{related_slot}")

        # bracket ends, near the point before where there is one
        full = [f"let passing = {deck.number(times.passing)}", f"let failing = {deck.number(times.failing)}"]
        guess = foreseen(grid, index)
        if guess is None:
            lines += full
        else:
            # min and max of two scalars, which the control language lacks, as (a + b -+ |a - b|) / 2
            near_pass = f"{guess} + {deck.number(NEAR_BRACKET)}"
            near_fail = f"{guess} - {deck.number(NEAR_BRACKET)}"
            lines += [f"let passing = ({near_pass} + {deck.number(times.passing)} "
                      f"- abs({near_pass} - {deck.number(times.passing)})) / 2",
                      f"let failing = ({near_fail} + {deck.number(times.failing)} "
                      f"+ abs({near_fail} - {deck.number(times.failing)})) / 2"]
        lines += bracket_lines(check, vdd, times, data_slew, slot, index, "near")
        if guess is not None:
            lines.append(f"if pass_end_{index} - fail_end_{index} lt 0.5")
            lines += full + bracket_lines(check, vdd, times, data_slew, slot, index, "full")
            lines += bisection_lines(check, vdd, times, data_slew, slot, index, "full", times.steps)
            lines.append("else")
            lines += bisection_lines(check, vdd, times, data_slew, slot, index, "near", NEAR_STEPS)
            lines.append("end")
        else:
            lines += bisection_lines(check, vdd, times, data_slew, slot, index, "near", times.steps)
        lines.append(f"let constraint_{index} = passing")
        expected += [f"constraint_{index}", f"pass_end_{index}", f"fail_end_{index}"]

    lines += ["", "setplot const"]
    lines += [f"print {name}" for name in expected]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


def job_name(prefix, pin, check):
    return f"{prefix}/{pin}_{check.name}"


def grid_of(cell, pin):
    """The whole grid for the first input, its middle for the others."""
    return points(cell) if pin == cell.inputs[0] else [cell.constraint_middle]


def jobs(cell, corner, netlists, prefix):
    """One job a check and input: (name, deck text, names of the figures it must print)."""
    found = []
    for pin in cell.inputs:
        for check in checks_of(cell):
            text, expected = table_deck(cell, corner, netlists, pin, check, grid_of(cell, pin))
            found.append((job_name(prefix, pin, check), text, expected))
    return found


# reading

def flag(figures, name, where):
    value = figure(figures, name, where)
    if value not in (0.0, 1.0):
        raise ConstraintError(f"{where}: {name} is {value:g}, not a verdict of 0 or 1")
    return value == 1.0


def figure(figures, name, where):
    if name not in figures:
        raise ConstraintError(f"{where}: the run printed no {name}")
    return figures[name]


def values(figures, check, grid, where):
    """The check's constraints in ns by (related slew, data slew), with every bracket proven."""
    found = {}
    for index, (related_slew, data_slew) in enumerate(grid):
        point = f"{where} point {index} ({related_slew:g} ns on {check.related}, {data_slew:g} ns on the input)"
        passed_end = flag(figures, f"pass_end_{index}", point)
        failed_end = not flag(figures, f"fail_end_{index}", point)
        if not (passed_end and failed_end):
            ends = f"the pass end {'passed' if passed_end else 'failed'} and the fail end " \
                   f"{'failed' if failed_end else 'passed'}"
            raise ConstraintError(f"{point}: the bracket does not hold the {check.timing_type} limit, since {ends}")
        found[(related_slew, data_slew)] = figure(figures, f"constraint_{index}", point) * 1e9
    return found


def job_figures(cell, results, prefix, pin, check):
    name = job_name(prefix, pin, check)
    if name not in results:
        raise ConstraintError(f"{name} has no figures; its job did not run")
    figures = results[name]
    if check.verdict == "in_time":
        related_slews = sorted({related for related, _ in grid_of(cell, pin)})
        for index in range(len(related_slews)):
            if figure(figures, f"reference_{index}", name) <= 0:
                raise ConstraintError(f"{name}: {check.output} rose before {check.timer} in reference run {index}")
    return name, figures


def read(cell, corner, results, prefix):
    """Liberty constraints by input pin from the figures of every job of jobs()."""
    slews = cell.constraint_slews
    centre = cell.constraint_middle
    first = cell.inputs[0]
    found = {}

    # first input over the whole grid
    checks = checks_of(cell)
    whole = {}
    for check in checks:
        name, figures = job_figures(cell, results, prefix, first, check)
        whole[check.name] = values(figures, check, points(cell), name)

    for pin in cell.inputs:
        tables = {}
        for check in checks:
            grid = whole[check.name]
            if pin != first:
                name, figures = job_figures(cell, results, prefix, pin, check)
                shift = values(figures, check, [centre], name)[centre] - grid[centre]
                if abs(shift) > SHIFT_LIMIT:
                    raise ConstraintError(f"{name}: the middle entry lies {shift * 1000:.1f} ps from {first}'s, "
                                          f"more than {SHIFT_LIMIT * 1000:g} ps, so {first}'s table does not "
                                          f"describe {pin}")
                grid = {point: value + shift for point, value in grid.items()}
            tables[check.name] = [[grid[(r, d)] for d in slews] for r in slews]

        # checks of one table at several loads keep the longest limit
        merged = {}
        for check in checks:
            merged.setdefault((check.related, check.timing_type, check.table), []).append(tables[check.name])
        limits = {key: liberty.Table(list(slews), list(slews), slowest(rows)) for key, rows in merged.items()}

        # An input fall that passed both checks would give the output both ways, so setup and hold of the falling
        # input cannot add up to less than zero. A negative sum means a swapped edge or sign.
        setup, hold = limits[("CLK", "setup_rising", "fall")], limits[("CLK", "hold_rising", "fall")]
        for i, related in enumerate(slews):
            for j, data in enumerate(slews):
                if setup.values[i][j] + hold.values[i][j] < 0:
                    raise ConstraintError(f"{prefix} {pin}: at {related:g} ns on CLK and {data:g} ns on {pin}, the "
                                          f"setup of {setup.values[i][j]:.4g} ns and the hold of "
                                          f"{hold.values[i][j]:.4g} ns leave no window")

        found[pin] = [liberty.Constraint(related, timing_type, **{table: limit})
                      for (related, timing_type, table), limit in limits.items()]
    return found
