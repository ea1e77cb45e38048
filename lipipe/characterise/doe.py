"""Characterisation of the DOE gates, and the deck pieces and readers that the Domino gates share.

A DOE gate moves Y only through its clocks, so each deck walks the gate through a clock cycle
(precharge, evaluation, output, hold) and measures the edge of interest inside it: CLKD to Y on the
rise of CLKD in evaluation and on its fall after the hold phase, and the late arcs where an input or
CLK rises while CLKD is already high. Input pins get their charge and energy from edges in precharge,
and leakage comes from one operating point a state, with NOD set where the state alone leaves it open.
"""

from dataclasses import dataclass

from lipipe.characterise import deck, liberty
from lipipe.characterise import library as cell_list
from lipipe.characterise.deck import (DELAY_THRESHOLD, MAX_STEP, QUANTITIES, SETTLED_SHARE, SLEW_HIGH, SLEW_LOW,
                                      START, TAIL, Point, number)
from lipipe.characterise.edge import wave
from lipipe.lef import read_pininfo

SUPPLIES = ("VDD", "VSS")

# Windows of a clock-cycle deck, one per clock or input edge: CLK up, CLKD up, CLK down, inputs
# up in the hold phase, CLKD down.
EDGES = 5

# Side states of the CLKD fall. The hold phase is the normal one and fills the tables. CLK may also still be
# high when CLKD falls, and inputs may have risen in the hold phase, where NOD shares charge with FOOT. These
# two barely touch the NAND that pulls Y down, so they run at the grid's corners and middle only, and must
# stay within SIDE_SHARE or SIDE_NS of the hold phase there.
FALL_STATES = ("hold", "clock_high", "inputs_high")
SIDE_SHARE = 0.01
SIDE_NS = 0.001

# A cycle that leaves the output low may lift it this far.
LOW_SHARE = 0.1


class DoeError(RuntimeError):
    pass


@dataclass(frozen=True)
class State:
    """A leakage state: pin levels and NOD's level."""
    name: str
    levels: dict
    node: int


def leakage_states(cell):
    low = {pin: 0 for pin in cell.inputs}
    high = {pin: 1 for pin in cell.inputs}
    first = dict(low, **{cell.inputs[0]: 1})
    return (
        State("precharge, inputs low", dict(low, CLK=0, CLKD=0), 1),
        State("precharge, inputs high", dict(high, CLK=0, CLKD=0), 1),
        State("evaluation, inputs low", dict(low, CLK=1, CLKD=0), 1),
        State("evaluation, first input high", dict(first, CLK=1, CLKD=0), 0),
        State("output, inputs low", dict(low, CLK=1, CLKD=1), 1),
        State("output, first input high", dict(first, CLK=1, CLKD=1), 0),
        State("hold, inputs low", dict(low, CLK=0, CLKD=1), 1),
    )


def when(state):
    return cell_list.when(state.levels)


# deck timing

def edge_times(point, settle_ns, count=EDGES):
    """Start of each edge and the end of the run; each edge gets its whole time and a settling time."""
    step = point.edge_time() + settle_ns * 1e-9
    return [START + k * step for k in range(count + 1)]


LOW = "[ 0 0 1 0 ]"


def edge_measures(index, edge, related, output, related_edge, output_edge, begin, finish, vdd, source):
    """Delay, output slew, supply and input charge, and the output's level at the end of one window."""
    half, low, high = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    first, second = (low, high) if output_edge == "rise" else (high, low)
    names = [f"{quantity}_{edge}_{index}" for quantity in QUANTITIES]
    delay, slew, supply, charge, final = names
    return names, [
        f"meas tran {delay} trig v({related}) val={number(half)} {related_edge}=1 "
        f"targ v({output}) val={number(half)} {output_edge}=1",
        f"meas tran {slew} trig v({output}) val={number(first)} {output_edge}=1 "
        f"targ v({output}) val={number(second)} {output_edge}=1",
        f"meas tran {supply} integ i(vdd) from={number(begin)} to={number(finish)}",
        f"meas tran {charge} integ i({source}) from={number(begin)} to={number(finish)}",
        f"meas tran {final} find v({output}) at={number(finish)}",
    ]


def charge_measures(index, edge, begin, finish, source):
    names = [f"supply_{edge}_{index}", f"input_{edge}_{index}"]
    return names, [f"meas tran {names[0]} integ i(vdd) from={number(begin)} to={number(finish)}",
                   f"meas tran {names[1]} integ i({source}) from={number(begin)} to={number(finish)}"]


def bench(cell, ports, corner, netlists, title, high=()):
    """Deck head: supply, the gate with every input and clock on its own source, the output's load. The inputs
    in high start high."""
    vdd = corner.vdd
    lines = deck.header(title, corner, netlists)
    lines.append(f"vdd VDD 0 {number(vdd)}")
    for pin in (*cell.inputs, *cell.clocks):
        level = number(vdd if pin in high else 0.0)
        lines.append(f"v_{pin.lower()} {pin} 0 pwl(0 {level} 1 {level})")
    lines.append(deck.instance(cell.name, ports, {"VSS": "0"}))
    lines.append(f"cload {cell.output} 0 1f")
    return lines + ["", ".control"]


def transient(end, max_step=MAX_STEP):
    return f"tran 1e-12 {number(end + TAIL)} 0 {number(max_step)}"


# CLKD to Y

def clkd_deck(cell, ports, fall_state, corner, points, netlists):
    """CLKD to Y at every point: Y rises as CLKD rises in evaluation, and falls as CLKD falls.

    The clock-edge windows also give CLK's charge and energy, with the point's slew on CLK."""
    if fall_state not in FALL_STATES:
        raise DoeError(f"unknown side state {fall_state!r} of the CLKD fall")
    vdd = corner.vdd
    lines = bench(cell, ports, corner, netlists, f"{cell.name} CLKD to Y, {fall_state}, at {corner.name}")
    expected = []
    for index, point in enumerate(points):
        times = edge_times(point, cell.settle_ns)
        clock_high = fall_state == "clock_high"
        clock = wave(vdd, point.slew, times[0]) if clock_high else wave(vdd, point.slew, times[0], times[2])
        lines += [f"* point {index}: {number(point.slew)} ns, {number(point.load)} pF",
                  f"alter cload = {number(point.load * 1e-12)}",
                  f"alter @v_clk[pwl] = {clock}",
                  f"alter @v_clkd[pwl] = {wave(vdd, point.slew, times[1], times[4])}"]
        for pin in cell.inputs:
            data = wave(vdd, point.slew, times[3]) if fall_state == "inputs_high" else LOW
            lines.append(f"alter @v_{pin.lower()}[pwl] = {data}")
        lines.append(transient(times[5]))

        names, measures = edge_measures(index, "rise", "CLKD", "Y", "rise", "rise", times[1], times[2], vdd,
                                        "v_clkd")
        expected += names
        lines += measures
        names, measures = edge_measures(index, "fall", "CLKD", "Y", "fall", "fall", times[4], times[5], vdd,
                                        "v_clkd")
        expected += names
        lines += measures
        names, measures = charge_measures(index, "clock_rise", times[0], times[1], "v_clk")
        expected += names
        lines += measures
        if not clock_high:
            names, measures = charge_measures(index, "clock_fall", times[2], times[3], "v_clk")
            expected += names
            lines += measures
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


def discharged_deck(cell, ports, corner, slews, netlists):
    """CLKD's own energy in a cycle that evaluates 0, at each slew: Y stays low, and the CLKD fall
    precharges NOD from 0, which is the largest energy of a DOE cycle."""
    vdd = corner.vdd
    lines = bench(cell, ports, corner, netlists, f"{cell.name} CLKD with NOD discharged, at {corner.name}")
    expected = []
    first = cell.inputs[0]
    for index, slew in enumerate(slews):
        point = Point(slew, cell.middle[1])
        times = edge_times(point, cell.settle_ns)
        lines += [f"* slew {index}: {number(slew)} ns",
                  f"alter cload = {number(point.load * 1e-12)}",
                  f"alter @v_{first.lower()}[pwl] = [ 0 {number(vdd)} 1 {number(vdd)} ]",
                  f"alter @v_clk[pwl] = {wave(vdd, point.slew, times[0], times[2])}",
                  f"alter @v_clkd[pwl] = {wave(vdd, point.slew, times[1], times[4])}",
                  transient(times[5])]
        for edge, begin, finish in (("rise", times[1], times[2]), ("fall", times[4], times[5])):
            names, measures = charge_measures(index, edge, begin, finish, "v_clkd")
            expected += names
            lines += measures
        names = [f"low_{index}"]
        lines.append(f"meas tran {names[0]} max v(Y) from={number(times[0])} to={number(times[5])}")
        expected += names
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


# late arcs

def late_deck(cell, ports, related, pin, corner, points, netlists):
    """Y falling because related rises while CLKD is high and NOD still high.

    For an input, CLK and CLKD rise first and the input rises in the output phase. For CLK, CLKD rises
    in precharge (the hold phase), the input pin rises while the footer is off, and then CLK rises."""
    vdd = corner.vdd
    lines = bench(cell, ports, corner, netlists, f"{cell.name} {related} to Y with {pin} high, at {corner.name}")
    expected = []
    for index, point in enumerate(points):
        times = edge_times(point, cell.settle_ns, count=3)
        if related == "CLK":
            order = {"CLKD": times[0], pin: times[1], "CLK": times[2]}
        else:
            order = {"CLK": times[0], "CLKD": times[1], pin: times[2]}
        lines += [f"* point {index}: {number(point.slew)} ns, {number(point.load)} pF",
                  f"alter cload = {number(point.load * 1e-12)}"]
        for name in (*cell.inputs, *cell.clocks):
            values = wave(vdd, point.slew, order[name]) if name in order else LOW
            lines.append(f"alter @v_{name.lower()}[pwl] = {values}")
        lines.append(transient(times[3]))
        names, measures = edge_measures(index, "fall", related, "Y", "rise", "fall", times[2], times[3], vdd,
                                        f"v_{related.lower()}")
        expected += names
        lines += measures
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


# input pins

def input_deck(cell, ports, pin, corner, slews, netlists):
    """Charge and energy of one input rising and falling in precharge, from the gate at rest, and its charge
    rising in evaluation, where NOD falls with it and pulls on its gate through the drain, at each slew."""
    vdd = corner.vdd
    lines = bench(cell, ports, corner, netlists, f"{cell.name} input {pin}, at {corner.name}")
    expected = []
    source = f"v_{pin.lower()}"
    for index, slew in enumerate(slews):
        times = edge_times(Point(slew, 0.0), cell.settle_ns, count=4)
        lines += [f"* slew {index}: {number(slew)} ns",
                  f"alter @{source}[pwl] = {wave(vdd, slew, times[0], times[1], times[3])}",
                  f"alter @v_clk[pwl] = {wave(vdd, slew, times[2])}",
                  transient(times[4])]
        for edge, begin, finish in (("rise", times[0], times[1]), ("fall", times[1], times[2]),
                                    ("evaluation", times[3], times[4])):
            names, measures = charge_measures(index, edge, begin, finish, source)
            expected += names
            lines += measures
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


# leakage

def leakage_deck(cell, ports, state, corner, netlists, keeper):
    """Leakage power of one state. NOD starts from the state's level, and keeper, the node on the keeper's
    gate, from the other rail."""
    vdd = corner.vdd
    lines = deck.header(f"{cell.name} leakage, {state.name}, at {corner.name}", corner, netlists)
    lines.append(f"vdd VDD 0 {number(vdd)}")
    for pin, level in sorted(state.levels.items()):
        lines.append(f"v_{pin.lower()} {pin} 0 {number(vdd if level else 0)}")
    lines.append(deck.instance(cell.name, ports, {"VSS": "0"}))
    lines.append(f".nodeset v(xcell.nod)={number(vdd if state.node else 0)} "
                 f"v({keeper})={number(0 if state.node else vdd)}")
    # Every source counts, because the clock and input drivers feed the gates' tunnel current.
    power = [f"i(vdd) * {number(vdd)}"]
    power += [f"i(v_{pin.lower()}) * {number(vdd)}" for pin, level in sorted(state.levels.items()) if level]
    lines += ["", ".control", "op", f"let leakage = -({' + '.join(power)})", "print leakage",
              "print v(xcell.nod)", ".endc", ".end", ""]
    return "\n".join(lines), ["leakage", "v(xcell.nod)"]


# one dynamic gate at one corner

class DynamicRun:
    """The jobs and figures of one dynamic gate at one corner, as far as the DOE and Domino gates share them.

    A subclass names its error, the node on its keeper's gate, which the leakage decks set opposite to NOD, and
    the edge its output takes in the late arcs. It sets its leakage states and adds the clock jobs, each input's
    late-arc job and the reading of the clock arcs."""

    error = RuntimeError
    keeper = None
    late_edge = None

    def __init__(self, cell, corner, netlist_paths, schematic):
        self.cell = cell
        self.corner = corner
        self.ports = list(read_pininfo(schematic, cell.name))
        missing = [pin for pin in (*cell.inputs, *cell.clocks, cell.output) if pin not in self.ports]
        if missing:
            raise self.error(f"{cell.name}: the schematic has no pin {', '.join(missing)}")
        self.netlists = netlist_paths
        self.points = [Point(s, l) for s in cell.slews for l in cell.loads]
        self.bends = {}

    def prefix(self):
        return f"{self.corner.name}/{self.cell.name}"

    def jobs(self):
        """(name, deck, expected figures) of every simulation."""
        cell, corner, ports = self.cell, self.corner, self.ports
        jobs = self.clock_jobs()
        for pin in cell.inputs:
            jobs.append(self.late_job(pin))
            jobs.append((f"{self.prefix()}/input_{pin}", *input_deck(cell, ports, pin, corner, cell.slews,
                                                                     self.netlists)))
        for number_, state in enumerate(self.states):
            jobs.append((f"{self.prefix()}/leakage_{number_}", *leakage_deck(cell, ports, state, corner,
                                                                             self.netlists, self.keeper)))
        return jobs

    # reading

    def leakage(self, results):
        values = {}
        for number_, state in enumerate(self.states):
            figures = results[f"{self.prefix()}/leakage_{number_}"]
            node = figures["v(xcell.nod)"]
            if abs(node - (self.corner.vdd if state.node else 0.0)) > 0.1 * self.corner.vdd:
                raise self.error(f"{self.prefix()}: NOD sits at {node:.3g} V in state {state.name!r}")
            if figures["leakage"] <= 0:
                raise self.error(f"{self.prefix()}: state {state.name!r} draws no power")
            values[state.name] = figures["leakage"]
        return values

    def edge(self, figures, index, edge, where):
        """One window's figures, after checking that the output crossed, took time and settled at the rail of
        its edge."""
        output = self.cell.output
        values = {quantity: figures[f"{quantity}_{edge}_{index}"] for quantity in QUANTITIES}
        target = self.corner.vdd if edge == "rise" else 0.0
        if abs(values["final"] - target) > SETTLED_SHARE * self.corner.vdd:
            raise self.error(f"{where}: {output} ends at {values['final']:.4g} V, not at {target:g} V")
        for quantity in ("delay", "slew"):
            if values[quantity] <= 0:
                raise self.error(f"{where}: {quantity} is {values[quantity]:.4g} s")
        return values

    def energy(self, supply, leakage_power, length):
        """An edge's own energy in J: the supply's charge at VDD less the leakage over the window."""
        return -supply * self.corner.vdd - leakage_power * length

    def output_edge(self, figures, index, edge, where, point, leakage_power, length):
        """Delay and slew in ns, energy in pJ and the related pin's charge in C of one window that moves the
        output. A rise leaves out the charge of the load, which a power tool adds from the load itself."""
        vdd = self.corner.vdd
        values = self.edge(figures, index, edge, where)
        energy = self.energy(values["supply"], leakage_power, length)
        if edge == "rise":
            energy -= point.load * 1e-12 * vdd * vdd
        return values["delay"] * 1e9, values["slew"] * 1e9, energy * 1e12, values["input"]

    def grid(self, per_point):
        """A slew-by-load table from figures listed in self.points' order."""
        width = len(self.cell.loads)
        return [per_point[start:start + width] for start in range(0, len(per_point), width)]

    def table(self, rows):
        return liberty.Table(list(self.cell.slews), list(self.cell.loads), rows)

    def late_rows(self, results, job, related):
        name = f"{self.prefix()}/{job}"
        figures = results[name]
        delay, slew = [], []
        for index, _ in enumerate(self.points):
            values = self.edge(figures, index, self.late_edge, f"{name} point {index} {related} rise")
            delay.append(values["delay"] * 1e9)
            slew.append(values["slew"] * 1e9)
        return self.grid(delay), self.grid(slew)

    def late_timing(self, results, job, related, condition):
        """The arc of related rising after the clocks have opened the gate, so that the output moves on its edge."""
        delay, slew = self.late_rows(results, job, related)
        if self.late_edge == "rise":
            return liberty.Timing(related, sense="positive_unate", when=condition, cell_rise=self.table(delay),
                                  rise_transition=self.table(slew))
        return liberty.Timing(related, sense="negative_unate", when=condition, cell_fall=self.table(delay),
                              fall_transition=self.table(slew))

    def span(self, name, charges):
        if min(charges) <= 0:
            raise self.error(f"{self.prefix()}: {name} took no charge on some edge")
        return (min(charges), max(charges))

    def passive_pin(self, name, rise_charge, fall_charge, rise_energy, fall_energy, clock=False):
        """An input with its charge over the swing at the middle slew and its own energy against its slew."""
        self.span(name, rise_charge + fall_charge)
        middle = list(self.cell.slews).index(self.cell.middle[0])
        pin = liberty.Pin(name, "input", clock=clock, max_transition=max(self.cell.slews))
        pin.rise_capacitance, pin.fall_capacitance = rise_charge[middle], fall_charge[middle]
        pin.capacitance = (pin.rise_capacitance + pin.fall_capacitance) / 2
        pin.rise_range = (min(rise_charge), max(rise_charge))
        pin.fall_range = (min(fall_charge), max(fall_charge))
        slews = list(self.cell.slews)
        pin.powers.append(liberty.Power(None, liberty.Vector(slews, rise_energy), liberty.Vector(slews, fall_energy)))
        return pin

    def input_pin(self, results, pin, leakage):
        """An input's rising charge is the mean of its rise in precharge and in evaluation, since a chain's
        inputs may rise in either phase, and its range holds both. Its energy is that of precharge."""
        cell, vdd = self.cell, self.corner.vdd
        figures = results[f"{self.prefix()}/input_{pin}"]
        rise_charge, fall_charge, rise_energy, fall_energy, rises = [], [], [], [], []
        for index, slew in enumerate(cell.slews):
            times = edge_times(Point(slew, 0.0), cell.settle_ns, count=4)
            in_precharge = -figures[f"input_rise_{index}"] / vdd * 1e12
            in_evaluation = -figures[f"input_evaluation_{index}"] / vdd * 1e12
            rise_charge.append((in_precharge + in_evaluation) / 2)
            rises += [in_precharge, in_evaluation]
            fall_charge.append(figures[f"input_fall_{index}"] / vdd * 1e12)
            rise_energy.append(self.energy(figures[f"supply_rise_{index}"], leakage["precharge, inputs high"],
                                           times[1] - times[0]) * 1e12)
            fall_energy.append(self.energy(figures[f"supply_fall_{index}"], leakage["precharge, inputs low"],
                                           times[2] - times[1]) * 1e12)
        data = self.passive_pin(pin, rise_charge, fall_charge, rise_energy, fall_energy)
        data.rise_range = self.span(pin, rises)
        return data

    def input_pins(self, results, leakage, constraints):
        pins = {}
        for pin in self.cell.inputs:
            pins[pin] = self.input_pin(results, pin, leakage)
            pins[pin].constraints += (constraints or {}).get(pin, [])
        return pins

    def assemble(self, area, pins, output, leakage, table):
        """The Liberty cell with its pins in the schematic's order, NOD and a leakage power a state."""
        ordered = [pins[pin] if pin in pins else output for pin in self.ports if pin not in SUPPLIES]
        ordered.append(liberty.Pin("NOD", "internal", internal_node="NOD"))
        states = [(when(state), leakage[state.name] * 1e12) for state in self.states]
        return liberty.Cell(self.cell.name, area, ordered, states, statetable=table)


class DoeRun(DynamicRun):
    """The jobs and figures of one DOE gate at one corner."""

    error = DoeError
    keeper = "xcell.kb"
    late_edge = "fall"

    def __init__(self, cell, corner, netlist_paths, schematic):
        super().__init__(cell, corner, netlist_paths, schematic)
        self.side_points = [Point(cell.slews[0], cell.loads[0]), Point(*cell.middle),
                            Point(cell.slews[-1], cell.loads[-1])]
        self.states = leakage_states(cell)

    def clock_jobs(self):
        cell, corner, ports = self.cell, self.corner, self.ports
        jobs = []
        for state in FALL_STATES:
            points = self.points if state == "hold" else self.side_points
            jobs.append((f"{self.prefix()}/clkd_{state}", *clkd_deck(cell, ports, state, corner, points,
                                                                    self.netlists)))

        jobs.append((f"{self.prefix()}/clkd_discharged", *discharged_deck(cell, ports, corner, cell.slews,
                                                                          self.netlists)))

        # The inputs are equal devices on one strap, so CLK's late arc is run with the first one high.
        first = cell.inputs[0]
        jobs.append((f"{self.prefix()}/clock_{first}", *late_deck(cell, ports, "CLK", first, corner, self.points,
                                                                  self.netlists)))
        return jobs

    def late_job(self, pin):
        return (f"{self.prefix()}/late_{pin}", *late_deck(self.cell, self.ports, pin, pin, self.corner, self.points,
                                                          self.netlists))

    # reading

    def liberty_cell(self, results, area, constraints=None):
        cell, vdd = self.cell, self.corner.vdd
        leakage = self.leakage(results)
        middle = self.points.index(Point(*cell.middle))

        # CLKD to Y, in the hold phase
        name = f"{self.prefix()}/clkd_hold"
        figures = results[name]
        found = {key: {"rise": [], "fall": []} for key in ("delay", "slew", "energy", "charge")}
        for index, point in enumerate(self.points):
            times = edge_times(point, cell.settle_ns)
            for edge, leak_state, length in (("rise", "output, inputs low", times[2] - times[1]),
                                             ("fall", "precharge, inputs low", times[5] - times[4])):
                values = self.output_edge(figures, index, edge, f"{name} point {index} CLKD {edge}", point,
                                          leakage[leak_state], length)
                for key, value in zip(("delay", "slew", "energy", "charge"), values):
                    found[key][edge].append(value)
        self.check_side_states(results, found)
        delays, slews, energies, clkd_charge = (found[key] for key in ("delay", "slew", "energy", "charge"))

        y = liberty.Pin("Y", "output", state_function="CLKD & NOD", max_capacitance=max(cell.loads))
        y.timings.append(liberty.Timing("CLKD", timing_type="rising_edge",
                                        cell_rise=self.table(self.grid(delays["rise"])),
                                        rise_transition=self.table(self.grid(slews["rise"]))))
        y.timings.append(liberty.Timing("CLKD", timing_type="falling_edge",
                                        cell_fall=self.table(self.grid(delays["fall"])),
                                        fall_transition=self.table(self.grid(slews["fall"]))))

        # late arcs
        for pin in cell.inputs:
            others = [other for other in cell.inputs if other != pin]
            condition = "&".join(["CLK", "CLKD", *(f"!{other}" for other in others)])
            y.timings.append(self.late_timing(results, f"late_{pin}", pin, condition))
        y.timings.append(self.late_timing(results, f"clock_{cell.inputs[0]}", "CLK",
                                          f"CLKD&({'|'.join(cell.inputs)})"))
        y.powers.append(liberty.Power("CLKD", self.table(self.grid(energies["rise"])),
                                      self.table(self.grid(energies["fall"]))))

        # clock pins
        clkd = liberty.Pin("CLKD", "input", clock=True, max_transition=max(cell.slews))
        clkd.rise_capacitance = -clkd_charge["rise"][middle] / vdd * 1e12
        clkd.fall_capacitance = clkd_charge["fall"][middle] / vdd * 1e12
        clkd.capacitance = (clkd.rise_capacitance + clkd.fall_capacitance) / 2
        clkd.rise_range = self.span("CLKD", [-value / vdd * 1e12 for value in clkd_charge["rise"]])
        clkd.fall_range = self.span("CLKD", [value / vdd * 1e12 for value in clkd_charge["fall"]])
        clkd.powers.append(self.discharged_power(results, leakage))
        pins = {"CLKD": clkd, "CLK": self.clock_pin(results, leakage)}

        pins.update(self.input_pins(results, leakage, constraints))
        return self.assemble(area, pins, y, leakage, statetable(cell))

    def check_side_states(self, results, found):
        """The CLKD fall in the other side states, which must be no slower than in the hold phase."""
        for state in FALL_STATES[1:]:
            name = f"{self.prefix()}/clkd_{state}"
            figures = results[name]
            for index, point in enumerate(self.side_points):
                values = self.edge(figures, index, "fall", f"{name} point {index} CLKD fall")
                for quantity in ("delay", "slew"):
                    hold = found[quantity]["fall"][self.points.index(point)]
                    side = values[quantity] * 1e9
                    if side > hold * (1 + SIDE_SHARE) + SIDE_NS:
                        raise DoeError(f"{name}: the CLKD fall's {quantity} is {side * 1000:.4g} ps at "
                                       f"{point.slew:g} ns and {point.load:g} pF against {hold * 1000:.4g} ps in "
                                       f"the hold phase, so this side state must fill the tables")

    def discharged_power(self, results, leakage):
        """CLKD's energy when Y stays low. Y must not have left 10% of VDD in the run.

        The condition is an input high, which is when NOD has fallen, so that a power tool does not add this
        energy to Y's on an edge that moves Y."""
        cell, vdd = self.cell, self.corner.vdd
        name = f"{self.prefix()}/clkd_discharged"
        figures = results[name]
        rise, fall = [], []
        for index, slew in enumerate(cell.slews):
            if figures[f"low_{index}"] > LOW_SHARE * vdd:
                raise DoeError(f"{name}: Y rose to {figures[f'low_{index}']:.3g} V in a cycle that evaluates 0")
            times = edge_times(Point(slew, cell.middle[1]), cell.settle_ns)
            rise.append(self.energy(figures[f"supply_rise_{index}"], leakage["output, first input high"],
                                    times[2] - times[1]) * 1e12)
            fall.append(self.energy(figures[f"supply_fall_{index}"], leakage["precharge, inputs high"],
                                    times[5] - times[4]) * 1e12)
        slews = list(cell.slews)
        return liberty.Power(None, liberty.Vector(slews, rise), liberty.Vector(slews, fall),
                             when="|".join(cell.inputs))

    def clock_pin(self, results, leakage):
        """CLK's charge and its own energy, from the clock edges of the hold-phase deck at the middle load."""
        cell, vdd = self.cell, self.corner.vdd
        figures = results[f"{self.prefix()}/clkd_hold"]
        load = cell.middle[1]
        rise_charge, fall_charge, rise_energy, fall_energy = [], [], [], []
        for slew in cell.slews:
            point = Point(slew, load)
            index = self.points.index(point)
            times = edge_times(point, cell.settle_ns)
            rise_charge.append(-figures[f"input_clock_rise_{index}"] / vdd * 1e12)
            fall_charge.append(figures[f"input_clock_fall_{index}"] / vdd * 1e12)
            rise_energy.append(self.energy(figures[f"supply_clock_rise_{index}"], leakage["evaluation, inputs low"],
                                           times[1] - times[0]) * 1e12)
            fall_energy.append(self.energy(figures[f"supply_clock_fall_{index}"], leakage["hold, inputs low"],
                                           times[3] - times[2]) * 1e12)
        return self.passive_pin("CLK", rise_charge, fall_charge, rise_energy, fall_energy, clock=True)


def statetable(cell):
    """NOD: precharged with both clocks low, kept in the hold phase, pulled down by CLK and any input."""
    inputs = list(cell.inputs)
    width = len(inputs)
    rows = ["L L " + " ".join("-" * width) + " : - : H",
            "L H " + " ".join("-" * width) + " : - : N"]
    for k in range(width):
        levels = ["L"] * k + ["H"] + ["-"] * (width - k - 1)
        rows.append("H - " + " ".join(levels) + " : - : L")
    rows.append("H - " + " ".join(["L"] * width) + " : - : N")
    return liberty.Statetable(["CLK", "CLKD", *inputs], ["NOD"], rows)
