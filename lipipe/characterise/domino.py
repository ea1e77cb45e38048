"""Characterisation of the Domino gates.

X rises as CLK rises with an input high, or as an input rises while CLK is high, and falls only as CLK falls.
So each timing deck holds some inputs high and clocks the gate once (CLK to X both ways), or raises one input
in evaluation (the late arcs). Pins get their charge and energy from edges that leave X low, and leakage comes
from one operating point a state, with NOD set where the state alone leaves it open. The bench head, the input
and leakage decks and most of the reading are the DOE gates', from lipipe.characterise.doe.
"""

from lipipe.characterise import liberty, tables
from lipipe.characterise.deck import Point, number
from lipipe.characterise.doe import (LOW_SHARE, DynamicRun, State, bench, charge_measures, edge_measures, edge_times,
                                     transient)
from lipipe.characterise.edge import wave
from lipipe.characterise.library import DominoCell

CLOCK = DominoCell.clocks[0]
OUTPUT = DominoCell.output


class DominoError(RuntimeError):
    pass


def side_states(cell):
    """Inputs held high while CLK rises and falls: each one alone, which discharges NOD slowest, and all of
    them, where the precharge also lifts FOOT through every input device."""
    return (*((pin,) for pin in cell.inputs), tuple(cell.inputs))


def leakage_states(cell):
    low = {pin: 0 for pin in cell.inputs}
    high = {pin: 1 for pin in cell.inputs}
    first = dict(low, **{cell.inputs[0]: 1})
    return (
        State("precharge, inputs low", dict(low, CLK=0), 1),
        State("precharge, inputs high", dict(high, CLK=0), 1),
        State("evaluation, inputs low", dict(low, CLK=1), 1),
        State("evaluation, first input high", dict(first, CLK=1), 0),
    )


def late_condition(cell, pin):
    """When an input's rise moves X: CLK high and the other inputs low."""
    return "&".join([CLOCK, *(f"!{other}" for other in cell.inputs if other != pin)])


# decks

def clock_deck(cell, ports, high, corner, points, netlists):
    """CLK to X at every point with the inputs of high held high from the start, so that FOOT is precharged
    through them: X rises as CLK rises and falls as CLK falls. The CLK edges take the point's slew."""
    vdd = corner.vdd
    lines = bench(cell, ports, corner, netlists, f"{cell.name} CLK to X with {' '.join(high)} high, at {corner.name}",
                  high)
    expected = []
    for index, point in enumerate(points):
        times = edge_times(point, cell.settle_ns, count=2)
        lines += [f"* point {index}: {number(point.slew)} ns, {number(point.load)} pF",
                  f"alter cload = {number(point.load * 1e-12)}",
                  f"alter @v_clk[pwl] = {wave(vdd, point.slew, times[0], times[1])}",
                  transient(times[2])]
        for edge, begin, finish in (("rise", times[0], times[1]), ("fall", times[1], times[2])):
            names, measures = edge_measures(index, edge, CLOCK, OUTPUT, edge, edge, begin, finish, vdd, "v_clk")
            expected += names
            lines += measures
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


def late_deck(cell, ports, pin, corner, points, netlists):
    """X rising as pin rises while CLK is high and the other inputs are low, at every point."""
    vdd = corner.vdd
    lines = bench(cell, ports, corner, netlists, f"{cell.name} {pin} to X while CLK is high, at {corner.name}")
    expected = []
    source = f"v_{pin.lower()}"
    for index, point in enumerate(points):
        times = edge_times(point, cell.settle_ns, count=2)
        lines += [f"* point {index}: {number(point.slew)} ns, {number(point.load)} pF",
                  f"alter cload = {number(point.load * 1e-12)}",
                  f"alter @v_clk[pwl] = {wave(vdd, point.slew, times[0])}",
                  f"alter @{source}[pwl] = {wave(vdd, point.slew, times[1])}",
                  transient(times[2])]
        names, measures = edge_measures(index, "rise", pin, OUTPUT, "rise", "rise", times[1], times[2], vdd, source)
        expected += names
        lines += measures
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


def quiet_deck(cell, ports, corner, slews, netlists):
    """CLK rising and falling with every input low, so that X stays low, at each slew and the middle load."""
    vdd = corner.vdd
    lines = bench(cell, ports, corner, netlists, f"{cell.name} CLK with the inputs low, at {corner.name}")
    expected = []
    for index, slew in enumerate(slews):
        times = edge_times(Point(slew, cell.middle[1]), cell.settle_ns, count=2)
        lines += [f"* slew {index}: {number(slew)} ns",
                  f"alter cload = {number(cell.middle[1] * 1e-12)}",
                  f"alter @v_clk[pwl] = {wave(vdd, slew, times[0], times[1])}",
                  transient(times[2])]
        for edge, begin, finish in (("rise", times[0], times[1]), ("fall", times[1], times[2])):
            names, measures = charge_measures(index, edge, begin, finish, "v_clk")
            expected += names
            lines += measures
        expected.append(f"high_{index}")
        lines.append(f"meas tran high_{index} max v({OUTPUT}) from={number(times[0])} to={number(times[2])}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


# one cell at one corner

class DominoRun(DynamicRun):
    """The jobs and figures of one Domino gate at one corner."""

    error = DominoError
    # X drives the keeper's gate directly.
    keeper = OUTPUT
    late_edge = "rise"

    def __init__(self, cell, corner, netlist_paths, schematic):
        super().__init__(cell, corner, netlist_paths, schematic)
        self.sides = side_states(cell)
        self.states = leakage_states(cell)

    def clock_job(self, high):
        return f"{self.prefix()}/clock_{''.join(high)}"

    def clock_jobs(self):
        cell, corner, ports = self.cell, self.corner, self.ports
        jobs = [(self.clock_job(high), *clock_deck(cell, ports, high, corner, self.points, self.netlists))
                for high in self.sides]
        jobs.append((f"{self.prefix()}/quiet", *quiet_deck(cell, ports, corner, cell.slews, self.netlists)))
        return jobs

    def late_job(self, pin):
        return (f"{self.prefix()}/late_{pin}", *late_deck(self.cell, self.ports, pin, self.corner, self.points,
                                                          self.netlists))

    # reading

    def clock_figures(self, results, leakage):
        """Per side state and CLK edge: delay and slew tables in ns, X's energy in pJ, and CLK's charge in C."""
        found = {}
        for high in self.sides:
            name = self.clock_job(high)
            figures = results[name]
            per_edge = {}
            for edge, leak_state in (("rise", "evaluation, first input high"), ("fall", "precharge, inputs high")):
                delay, slew, energy, charge = [], [], [], []
                for index, point in enumerate(self.points):
                    times = edge_times(point, self.cell.settle_ns, count=2)
                    length = times[1] - times[0] if edge == "rise" else times[2] - times[1]
                    values = self.output_edge(figures, index, edge, f"{name} point {index} CLK {edge}", point,
                                              leakage[leak_state], length)
                    for column, value in zip((delay, slew, energy, charge), values):
                        column.append(value)
                per_edge[edge] = {"delay": self.grid(delay), "slew": self.grid(slew), "energy": self.grid(energy),
                                  "charge": charge}
            found[high] = per_edge
        return found

    def slowest(self, found, edge, quantity):
        return self.table(tables.slowest([found[high][edge][quantity] for high in self.sides]))

    def liberty_cell(self, results, area, constraints=None):
        cell = self.cell
        leakage = self.leakage(results)
        clocked = self.clock_figures(results, leakage)

        # CLK to X, each table the slowest side state
        x = liberty.Pin(OUTPUT, "output", state_function="!NOD", max_capacitance=max(cell.loads))
        x.timings.append(liberty.Timing(CLOCK, timing_type="rising_edge", when="|".join(cell.inputs),
                                        cell_rise=self.slowest(clocked, "rise", "delay"),
                                        rise_transition=self.slowest(clocked, "rise", "slew")))
        x.timings.append(liberty.Timing(CLOCK, timing_type="falling_edge",
                                        cell_fall=self.slowest(clocked, "fall", "delay"),
                                        fall_transition=self.slowest(clocked, "fall", "slew")))

        # late arcs
        for pin in cell.inputs:
            x.timings.append(self.late_timing(results, f"late_{pin}", pin, late_condition(cell, pin)))
        x.powers.append(liberty.Power(CLOCK, self.slowest(clocked, "rise", "energy"),
                                      self.slowest(clocked, "fall", "energy")))

        pins = {CLOCK: self.clock_pin(results, leakage, clocked[self.sides[0]])}
        pins.update(self.input_pins(results, leakage, constraints))
        return self.assemble(area, pins, x, leakage, statetable(cell))

    def clock_pin(self, results, leakage, evaluating):
        """CLK's charge over the swing is the mean of an edge that leaves X low and one that moves it, since
        either is common, and its range holds both. Its own energy is that of the edges that leave X low."""
        cell, vdd = self.cell, self.corner.vdd
        name = f"{self.prefix()}/quiet"
        figures = results[name]
        load = cell.middle[1]
        rise_charge, fall_charge, rise_energy, fall_energy, rises, falls = [], [], [], [], [], []
        for index, slew in enumerate(cell.slews):
            if figures[f"high_{index}"] > LOW_SHARE * vdd:
                raise DominoError(f"{name}: X rose to {figures[f'high_{index}']:.3g} V with every input low")
            times = edge_times(Point(slew, load), cell.settle_ns, count=2)
            position = self.points.index(Point(slew, load))
            quiet = (-figures[f"input_rise_{index}"] / vdd * 1e12, figures[f"input_fall_{index}"] / vdd * 1e12)
            moving = (-evaluating["rise"]["charge"][position] / vdd * 1e12,
                      evaluating["fall"]["charge"][position] / vdd * 1e12)
            rise_charge.append((quiet[0] + moving[0]) / 2)
            fall_charge.append((quiet[1] + moving[1]) / 2)
            rises += [quiet[0], moving[0]]
            falls += [quiet[1], moving[1]]
            rise_energy.append(self.energy(figures[f"supply_rise_{index}"], leakage["evaluation, inputs low"],
                                           times[1] - times[0]) * 1e12)
            fall_energy.append(self.energy(figures[f"supply_fall_{index}"], leakage["precharge, inputs low"],
                                           times[2] - times[1]) * 1e12)
        pin = self.passive_pin(CLOCK, rise_charge, fall_charge, rise_energy, fall_energy, clock=True)
        pin.rise_range, pin.fall_range = self.span(CLOCK, rises), self.span(CLOCK, falls)
        return pin


def statetable(cell):
    """NOD: precharged while CLK is low, pulled down by CLK and any input, kept otherwise."""
    inputs = list(cell.inputs)
    width = len(inputs)
    rows = ["L " + " ".join("-" * width) + " : - : H"]
    for k in range(width):
        rows.append("H " + " ".join(["L"] * k + ["H"] + ["-"] * (width - k - 1)) + " : - : L")
    rows.append("H " + " ".join(["L"] * width) + " : - : N")
    return liberty.Statetable([CLOCK, *inputs], ["NOD"], rows)
