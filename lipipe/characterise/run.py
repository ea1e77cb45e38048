"""Characterisation of the library at each corner of the specification.

Each arc and side state is one ngspice job over the 5 x 5 grid and the midpoints between its
index values. A midpoint that bends away from the straight line between its neighbours joins
the index, and a second job fills the crossings that this leaves empty. The figures then become
one Liberty library a corner.
"""

import concurrent.futures
import os
import pathlib
import re
from dataclasses import dataclass

from lipipe.characterise import corners as corner_list
from lipipe.characterise import constraints, deck, doe, domino, liberty, measure, ngspice, tables
from lipipe.characterise import library as cell_list
from lipipe.lef import read_pininfo

GENERATOR = "python -m lipipe lib, the characteriser in lipipe/characterise"
ROOT = pathlib.Path(__file__).resolve().parents[2]
SCHEMATICS = ROOT / "cells"

DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
SUPPLIES = ("VDD", "VSS")


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Job:
    name: str
    deck: str
    expected: list


def default_workers():
    return len(os.sched_getaffinity(0))


def run_jobs(jobs, folder, workers):
    """Runs every job, at most `workers` at once, and returns their figures by job name."""
    if workers < 1:
        raise CharacteriseError(f"{workers} workers cannot run anything")
    folder = pathlib.Path(folder)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_run, job, folder / job.name): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future].name] = future.result()
    return results


def _run(job, folder):
    log = ngspice.run(job.deck, folder, name="deck")
    return measure.read_figures(log, job.expected)


# reading a point

def point_figures(figures, index, edge):
    return {quantity: figures[f"{quantity}_{edge}_{index}"] for quantity in deck.QUANTITIES}


def check_point(values, vdd, out_edge, where):
    """An edge counts only when the output crossed, took time, and settled at its rail."""
    target = vdd if out_edge == "rise" else 0.0
    if abs(values["final"] - target) > deck.SETTLED_SHARE * vdd:
        raise CharacteriseError(f"{where}: the output ends at {values['final']:.4g} V, not at {target:g} V; "
                                "the window is too short for this point")
    for quantity in ("delay", "slew"):
        if values[quantity] <= 0:
            raise CharacteriseError(f"{where}: {quantity} is {values[quantity]:.4g} s")


# cells and their views

def area(lef_dir, name):
    path = pathlib.Path(lef_dir) / f"{name}.lef"
    if not path.is_file():
        raise CharacteriseError(f"no LEF at {path}; run make lef first")
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise CharacteriseError(f"{path} has no SIZE")
    return float(match.group(1)) * float(match.group(2))


def netlist(netlist_dir, name):
    path = (pathlib.Path(netlist_dir) / f"{name}.spice").resolve()
    if not path.is_file():
        raise CharacteriseError(f"no extracted netlist at {path}; run signoff extract first")
    return path


class CellRun:
    """The jobs and figures of one timed cell at one corner."""

    def __init__(self, cell, corner, netlist_dir, ports=None):
        """ports maps each port to its direction letter; our own cells take them from their CDL."""
        self.cell = cell
        self.corner = corner
        self.ports = ports if ports is not None else read_pininfo(SCHEMATICS / f"{cell.name}.cdl", cell.name)
        self.inputs = [pin for pin, letter in self.ports.items()
                       if letter == "I" and pin not in cell.bias_pins]
        self.netlists = [netlist(netlist_dir, name) for name in (cell.name, *cell.subcircuits)]
        self.index = {arc: (list(cell.slews), list(cell.loads)) for arc in cell.arcs}
        self.points = {}

    def prefix(self):
        return f"{self.corner.name}/{self.cell.name}"

    def arc_name(self, arc, state_index, round_number):
        return f"{self.prefix()}/{arc.related}_{arc.output}_{state_index}_{round_number}"

    def arc_jobs(self, round_number, wanted):
        jobs = []
        for arc in self.cell.arcs:
            points = wanted(arc)
            if not points:
                continue
            for state_index, state in enumerate(arc.side_states):
                text, expected = deck.arc_deck(self.cell, list(self.ports), arc, state, self.corner, points,
                                               self.netlists)
                name = self.arc_name(arc, state_index, round_number)
                self.points[name] = points
                jobs.append(Job(name, text, expected))
        return jobs

    def first_jobs(self):
        def wanted(arc):
            slews, loads = self.index[arc]
            points = [deck.Point(s, l) for s in slews for l in loads]
            points += [deck.Point(s, l) for s in tables.midpoints(slews) for l in loads]
            points += [deck.Point(s, l) for s in slews for l in tables.midpoints(loads)]
            return points

        text, expected = deck.static_deck(self.cell, list(self.ports), self.inputs, self.corner, self.netlists)
        return self.arc_jobs(1, wanted) + [Job(f"{self.prefix()}/static", text, expected)]

    def collect(self, results):
        """Figures of every simulated point, by arc, side state, point and input edge."""
        self.figures = {}
        for arc in self.cell.arcs:
            for state_index in range(len(arc.side_states)):
                merged = {}
                for round_number in (1, 2):
                    name = self.arc_name(arc, state_index, round_number)
                    if name not in self.points:
                        continue
                    for index, point in enumerate(self.points[name]):
                        merged[point] = {edge: point_figures(results[name], index, edge)
                                         for edge in ("rise", "fall")}
                        for edge in ("rise", "fall"):
                            where = f"{name} point {index} ({point.slew:g} ns, {point.load:g} pF) input {edge}"
                            check_point(merged[point][edge], self.corner.vdd,
                                        deck.output_edge(arc.sense, edge), where)
                self.figures[(arc, state_index)] = merged

    def timing_table(self, arc, slews, loads, edge, quantity):
        """Slowest side state's figure in ns over a grid; edge is the input's."""
        per_state = []
        for state_index in range(len(arc.side_states)):
            figures = self.figures[(arc, state_index)]
            try:
                per_state.append([[figures[deck.Point(s, l)][edge][quantity] * 1e9 for l in loads]
                                  for s in slews])
            except KeyError as missing:
                raise CharacteriseError(f"{self.prefix()}: no figure at {missing}") from None
        return tables.slowest(per_state)

    def refine(self):
        """Adds the midpoints that bend most to each arc's index, and returns the jobs they need."""
        self.bends = {}
        for arc in self.cell.arcs:
            slews, loads = self.index[arc]
            slew_middles, load_middles = tables.midpoints(slews), tables.midpoints(loads)
            slew_lines, slew_middle_lines, load_lines, load_middle_lines = [], [], [], []
            for edge in ("rise", "fall"):
                for quantity in ("delay", "slew"):
                    grid = self.timing_table(arc, slews, loads, edge, quantity)
                    across_slews = self.timing_table(arc, slew_middles, loads, edge, quantity)
                    across_loads = self.timing_table(arc, slews, load_middles, edge, quantity)
                    for j in range(len(loads)):
                        slew_lines.append([row[j] for row in grid])
                        slew_middle_lines.append([row[j] for row in across_slews])
                    load_lines += grid
                    load_middle_lines += across_loads
            slew_scores = tables.interval_scores(slews, slew_lines, slew_middle_lines)
            load_scores = tables.interval_scores(loads, load_lines, load_middle_lines)
            self.bends[arc] = (slew_scores, load_scores)
            new_slews = tables.refined(slews, tables.chosen_intervals(slew_scores))
            new_loads = tables.refined(loads, tables.chosen_intervals(load_scores))
            self.index[arc] = (new_slews, new_loads)

        def wanted(arc):
            slews, loads = self.index[arc]
            done = self.points[self.arc_name(arc, 0, 1)]
            return [deck.Point(s, l) for s in slews for l in loads if deck.Point(s, l) not in done]

        return self.arc_jobs(2, wanted)

    def liberty_cell(self, results, lef_dir):
        vdd = self.corner.vdd
        static = results[f"{self.prefix()}/static"]
        leakage = [static[f"leakage_{k}"] for k in range(len(self.cell.leakage_states))]
        if any(value <= 0 for value in leakage):
            raise CharacteriseError(f"{self.prefix()}: a leakage state draws no power: {leakage}")

        pins = {}
        for pin, letter in self.ports.items():
            if pin in SUPPLIES:
                continue
            pins[pin] = liberty.Pin(pin, DIRECTIONS[letter])
        for pin in self.cell.bias_pins:
            values = [static[f"capacitance_{pin.lower()}_{k}"] for k in range(len(self.cell.leakage_states))]
            pins[pin].capacitance = max(values) * 1e12

        for arc in self.cell.arcs:
            slews, loads = self.index[arc]
            output, related = pins[arc.output], pins[arc.related]
            output.function = self.cell.functions[arc.output]
            output.max_capacitance = max(loads)
            related.max_transition = max(slews)

            by_output = {deck.output_edge(arc.sense, edge): edge for edge in ("rise", "fall")}

            def grid(edge, quantity):
                return liberty.Table(slews, loads, self.timing_table(arc, slews, loads, edge, quantity))

            output.timings.append(liberty.Timing(
                arc.related, arc.sense,
                grid(by_output["rise"], "delay"), grid(by_output["rise"], "slew"),
                grid(by_output["fall"], "delay"), grid(by_output["fall"], "slew")))

            def energy(out_edge):
                edge = by_output[out_edge]
                per_state = []
                for state_index, state in enumerate(arc.side_states):
                    after = dict(state, **{arc.related: 1 if edge == "rise" else 0})
                    leak = leakage[self.cell.leakage_states.index(after)]
                    figures = self.figures[(arc, state_index)]
                    rows = []
                    for s in slews:
                        row = []
                        for l in loads:
                            point = deck.Point(s, l)
                            times = deck.windows(point, self.cell.settle_ns)
                            length = times.middle - times.start if edge == "rise" else times.end - times.middle
                            value = -figures[point][edge]["supply"] * vdd - leak * length
                            if out_edge == "rise":
                                value -= l * 1e-12 * vdd * vdd
                            row.append(value * 1e12)
                        rows.append(row)
                    per_state.append(rows)
                return liberty.Table(slews, loads, tables.slowest(per_state))

            output.powers.append(liberty.Power(arc.related, energy("rise"), energy("fall")))

            # input charge over the swing, at the middle of the first grid and over all of it
            middle = deck.Point(*self.cell.middle)
            figures = self.figures[(arc, 0)]
            rise = [-figures[deck.Point(s, l)]["rise"]["input"] / vdd * 1e12 for s in slews for l in loads]
            fall = [figures[deck.Point(s, l)]["fall"]["input"] / vdd * 1e12 for s in slews for l in loads]
            if min(rise + fall) <= 0:
                raise CharacteriseError(f"{self.prefix()}: {arc.related} took no charge on some edge")
            related.rise_capacitance = -figures[middle]["rise"]["input"] / vdd * 1e12
            related.fall_capacitance = figures[middle]["fall"]["input"] / vdd * 1e12
            related.capacitance = (related.rise_capacitance + related.fall_capacitance) / 2
            related.rise_range = (min(rise), max(rise))
            related.fall_range = (min(fall), max(fall))

        states = [(cell_list.when(state), value * 1e12) for state, value in zip(self.cell.leakage_states, leakage)]
        return liberty.Cell(self.cell.name, area(lef_dir, self.cell.name), list(pins.values()), states)


def plain_cell(cell, lef_dir):
    ports = read_pininfo(SCHEMATICS / f"{cell.name}.cdl", cell.name)
    pins = [liberty.Pin(pin, DIRECTIONS[letter]) for pin, letter in ports.items() if pin not in SUPPLIES]
    return liberty.Cell(cell.name, area(lef_dir, cell.name), pins, comment=f"area and pins only: {cell.reason}")


def characterise(out_dir, netlist_dir, lef_dir, run_dir, workers=None, corners=None, names=None):
    """Writes lipipe_CORNER.lib for every corner and returns their paths and the bend scores."""
    corners = corners or corner_list.read_corners()
    names = names or sorted(cell_list.CELLS)
    workers = workers or default_workers()

    runs, doe_runs, domino_runs = [], [], []
    for corner in corners:
        for name in names:
            cell = cell_list.CELLS[name]
            if isinstance(cell, cell_list.TimedCell):
                runs.append(CellRun(cell, corner, netlist_dir))
            elif isinstance(cell, cell_list.DoeCell):
                doe_runs.append(doe.DoeRun(cell, corner, [netlist(netlist_dir, cell.name)],
                                           SCHEMATICS / f"{cell.name}.cdl"))
            elif isinstance(cell, cell_list.DominoCell):
                domino_runs.append(domino.DominoRun(cell, corner, [netlist(netlist_dir, cell.name)],
                                                    SCHEMATICS / f"{cell.name}.cdl"))

    # The dynamic gates have no second round, so their jobs share the first one's pool. The DOE gates'
    # constraint decks drive CLKD from the gate's own delay cell and bias. The constraint decks are the longest
    # jobs, so they start first.
    constraint_jobs, gate_jobs = [], []
    for run in doe_runs:
        paths = [netlist(netlist_dir, name) for name in (run.cell.name, "lipipe_cdly", "lipipe_bias")]
        constraint_jobs += [Job(name, text, expected) for name, text, expected
                            in constraints.jobs(run.cell, run.corner, paths, run.prefix())]
        gate_jobs += [Job(name, text, expected) for name, text, expected in run.jobs()]
    for run in domino_runs:
        constraint_jobs += [Job(name, text, expected) for name, text, expected
                            in constraints.jobs(run.cell, run.corner, run.netlists, run.prefix())]
        gate_jobs += [Job(name, text, expected) for name, text, expected in run.jobs()]
    constraint_jobs.sort(key=lambda job: len(job.expected), reverse=True)
    results = run_jobs(constraint_jobs + gate_jobs + [job for run in runs for job in run.first_jobs()], run_dir,
                       workers)
    for run in runs:
        run.collect(results)
    results.update(run_jobs([job for run in runs for job in run.refine()], run_dir, workers))
    for run in runs:
        run.collect(results)

    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in corners:
        library_cells = []
        for name in names:
            cell = cell_list.CELLS[name]
            if isinstance(cell, cell_list.TimedCell):
                run = next(run for run in runs if run.cell is cell and run.corner is corner)
                library_cells.append(run.liberty_cell(results, lef_dir))
            elif isinstance(cell, (cell_list.DoeCell, cell_list.DominoCell)):
                run = next(run for run in doe_runs + domino_runs if run.cell is cell and run.corner is corner)
                checks = constraints.read(cell, corner, results, run.prefix())
                library_cells.append(run.liberty_cell(results, area(lef_dir, cell.name), checks))
            else:
                library_cells.append(plain_cell(cell, lef_dir))
        text = liberty.write(liberty.Library(f"lipipe_{corner.name}", corner.name, corner.vdd, corner.temp,
                                             library_cells, GENERATOR))
        path = out_dir / f"lipipe_{corner.name}.lib"
        path.write_text(text)
        written.append(path)
    return written, runs + doe_runs + domino_runs
