"""The kit's sg13g2_nor4_1 and sg13g2_or4_1, characterised by our own characteriser so that they can stand beside
the DOE NOR4 and the Domino OR4.

The kit cells are extracted by `signoff extract` as our cells are, and run through the same CellRun and run_jobs at
tt and ss, with their ports read from the kit's CDL. For each pair of our gate and its kit cell this module also runs
an energy bench and a leakage deck, and it leaves their figures beside the kit cells' Liberty under build/reference,
where lipipe.compare reads them.
"""

import argparse
import itertools
import json
import pathlib
import re
import subprocess
import sys
import time
from dataclasses import dataclass

from lipipe import kit
from lipipe.characterise import corners as corner_list
from lipipe.characterise import deck, liberty, measure, ngspice
from lipipe.characterise.deck import Point
from lipipe.characterise.library import Arc, TimedCell
from lipipe.characterise.liberty import number
from lipipe.characterise.run import CellRun, CharacteriseError, Job, netlist, run_jobs
from lipipe.lef import LefError, read_pininfo

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "reference"
GENERATOR = "python -m lipipe.characterise.reference, the characteriser in lipipe/characterise"

KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
INPUTS = ("A", "B", "C", "D")

DOE_CELL = "lipipe_doenor4_1"
DOMINO_CELL = "lipipe_domor4_1"
NOR4 = "sg13g2_nor4_1"
OR4 = "sg13g2_or4_1"

# A point of the kit's 7 x 7 grid inside ours. Our characteriser run there on the kit's CDL must give the
# kit's Liberty within these shares, or our decks do not measure what the kit's tables mean.
GRID_POINT = Point(0.0966, 0.0234)
GRID_TOLERANCE = {"tt": 0.03, "ss": 0.05}

# The comparison stays at tt and ss, the limits file's corners, although the configuration adds ff,
# because its table, document and tests are written for these two.
COMPARED = ("tt", "ss")

# The bench's two halves must agree this closely, or start-up has not died away.
STEADY_SHARE = 0.01

# a node read at a rail must lie this close to it, as a share of VDD
RAIL_SHARE = 0.1


class ReferenceRunError(RuntimeError):
    pass


def all_low(*pins):
    return {pin: 0 for pin in pins}


def four_input_cell(name, output, function, sense):
    """A kit gate of four inputs. Each arc switches one input with the other three low, the only state in which
    an input of a NOR or an OR moves the output."""
    return TimedCell(
        name=name,
        functions={output: function},
        arcs=tuple(Arc(pin, output, sense, (all_low(*(other for other in INPUTS if other != pin)),))
                   for pin in INPUTS),
        leakage_states=tuple(dict(zip(INPUTS, levels))
                             for levels in itertools.product((0, 1), repeat=len(INPUTS))),
    )


KIT_CELLS = {cell.name: cell for cell in (four_input_cell(NOR4, "Y", "!(A|B|C|D)", "negative_unate"),
                                          four_input_cell(OR4, "X", "A|B|C|D", "positive_unate"))}


# ports and area of the kit cells

def subcircuit_ports(path, cell):
    """Port order of a .subckt line, as `signoff extract` writes it."""
    path = pathlib.Path(path)
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ReferenceRunError(f"{path} has no .subckt {cell}")


def kit_ports(extracted, cell, cdl=None):
    """Directions from the kit's CDL in the extracted netlist's port order, which must be the same."""
    cdl = cdl or kit.kit_file(KIT_CDL)
    try:
        ports = read_pininfo(cdl, cell)
    except LefError as error:
        raise ReferenceRunError(str(error)) from None
    order = subcircuit_ports(extracted, cell)
    if order != list(ports):
        raise ReferenceRunError(f"{extracted} orders the ports of {cell} as {' '.join(order)}, "
                                f"the kit's CDL as {' '.join(ports)}")
    return ports


def macro_text(lef_text, cell):
    match = re.search(rf"^MACRO\s+{cell}\s*$(.*?)^END\s+{cell}\s*$", lef_text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ReferenceRunError(f"the kit's LEF has no MACRO {cell}")
    return match.group(0)


def macro_area(lef_text, cell):
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro_text(lef_text, cell), re.MULTILINE)
    if not match:
        raise ReferenceRunError(f"MACRO {cell} of the kit's LEF has no SIZE")
    try:
        return float(match.group(1)) * float(match.group(2))
    except ValueError:
        raise ReferenceRunError(f"MACRO {cell} of the kit's LEF has SIZE {match.group(1)} BY {match.group(2)}") from None


def compared_corners(path=corner_list.CONFIG):
    """The corners of COMPARED, in its order, from the configuration."""
    corners = {corner.name: corner for corner in corner_list.read_corners(path)}
    missing = [name for name in COMPARED if name not in corners]
    if missing:
        raise corner_list.CornerError(f"the configuration has no corner {' or '.join(missing)}, "
                                      "which the comparison with the kit cell needs")
    return [corners[name] for name in COMPARED]


class KitCellRun(CellRun):
    """A CellRun whose ports come from the kit's CDL and whose netlist is the kit cell's extraction."""

    def __init__(self, cell, corner, netlist_dir):
        super().__init__(cell, corner, netlist_dir, ports=kit_ports(netlist(netlist_dir, cell.name), cell.name))


def characterise_kit_cells(out_dir, netlist_dir, run_dir, workers, corners, cells=None):
    """Writes each kit cell's Liberty a corner, the same two rounds as python -m lipipe lib.

    Returns the paths by cell and corner name."""
    cells = list(cells or KIT_CELLS.values())

    # CellRun reads the area from NAME.lef, so each kit macro is written there on its own.
    lef_dir = pathlib.Path(out_dir) / "lef"
    lef_dir.mkdir(parents=True, exist_ok=True)
    lef_text = kit.kit_file(KIT_LEF).read_text()
    for cell in cells:
        (lef_dir / f"{cell.name}.lef").write_text(macro_text(lef_text, cell.name) + "\n")

    runs = [KitCellRun(cell, corner, netlist_dir) for cell in cells for corner in corners]
    results = run_jobs([job for run in runs for job in run.first_jobs()], run_dir, workers)
    for run in runs:
        run.collect(results)
    results.update(run_jobs([job for run in runs for job in run.refine()], run_dir, workers))
    for run in runs:
        run.collect(results)

    written = {cell.name: {} for cell in cells}
    for run in runs:
        cell = run.liberty_cell(results, lef_dir)
        text = liberty.write(liberty.Library(f"reference_{run.corner.name}", run.corner.name, run.corner.vdd,
                                             run.corner.temp, [cell], GENERATOR))
        path = pathlib.Path(out_dir) / "lib" / f"{run.cell.name}_{run.corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written[run.cell.name][run.corner.name] = path
    return written


# the kit's grid point

def cdl_netlist(folder, cell, cdl=None):
    """A cell's subcircuit from a CDL file (the kit's by default), written where ngspice can read it.

    The CDL names the kit's transistors as M devices, while the kit's ngspice models are subcircuits, so each M
    line becomes an instance. Nothing else is changed."""
    cdl = pathlib.Path(cdl) if cdl else kit.kit_file(KIT_CDL)
    match = re.search(rf"^\.SUBCKT\s+{cell}\s.*?^\.ENDS", cdl.read_text(), re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ReferenceRunError(f"{cdl} has no .SUBCKT {cell}")
    text = re.sub(r"^M", "X", match.group(0), flags=re.MULTILINE)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.cdl.spice"
    path.write_text(text + "\n")
    return path


GRID_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def grid_tables(cell):
    """Liberty table of each figure of our arc deck. A rising A gives a NOR's falling Y, and an OR's rising X."""
    sense = cell.arcs[0].sense
    tables = {}
    for edge in ("rise", "fall"):
        out = deck.output_edge(sense, edge)
        tables[f"delay_{edge}_0"] = f"cell_{out}"
        tables[f"slew_{edge}_0"] = f"{out}_transition"
    return tables


def grid_point_job(cell, corner, netlist_path, label):
    """Our arc deck of A at the kit's grid point, on one netlist of a kit cell."""
    arc = cell.arcs[0]
    ports = list(kit_ports(netlist_path, cell.name))
    text, expected = deck.arc_deck(cell, ports, arc, arc.side_states[0], corner, [GRID_POINT], [netlist_path])
    return Job(grid_job_name(cell.name, corner.name, label), text, expected)


def grid_job_name(cell, corner, label):
    return f"{corner}/grid_{cell}_{label}"


def grid_point_figures(figures, cell):
    """The four figures of a grid point job, in ps by Liberty table."""
    tables = grid_tables(cell)
    missing = [name for name in tables if name not in figures]
    if missing:
        raise ReferenceRunError(f"the grid point run of {cell.name} printed no {', '.join(missing)}")
    return {table: figures[name] * 1e12 for name, table in tables.items()}


def grid_misfits(ours, kits, tolerance):
    """The tables whose figure lies further than tolerance, as a share, from the kit's."""
    missing = [table for table in GRID_TABLES if table not in ours or table not in kits]
    if missing:
        raise ReferenceRunError(f"no figure for {', '.join(missing)}")
    return [f"{table} {ours[table]:.4g} ps against the kit's {kits[table]:.4g} ps"
            for table in GRID_TABLES if abs(ours[table] / kits[table] - 1) > tolerance]


# energy benches

@dataclass(frozen=True)
class EnergyBench:
    """A bench that runs one of our gates beside its kit cell. supply names the figures of our gate's own supply
    energy, SUPPLY_fj and its two halves SUPPLY_early_fj and SUPPLY_late_fj. Each of levels is a node voltage
    printed by the bench, with 1 where it must be at VDD and 0 where it must be at ground."""
    cell: str
    path: pathlib.Path
    netlists: tuple
    figures: tuple
    supply: str
    levels: tuple = ()


ENERGY_BENCHES = {bench.cell: bench for bench in (
    EnergyBench(DOE_CELL, ROOT / "benches" / "energy_nor4.sp", ("lipipe_bias", "lipipe_cdly", DOE_CELL, NOR4),
                ("doe_supply_fj", "doe_supply_early_fj", "doe_supply_late_fj", "kit_supply_fj", "dly_supply_fj",
                 "bias_power_uw", "clk_doe_fj", "clk_dly_fj", "clkd_doe_fj", "a_doe_fj", "a_kit_fj"),
                "doe_supply"),
    EnergyBench(DOMINO_CELL, ROOT / "benches" / "energy_or4.sp", (DOMINO_CELL, OR4),
                ("dom_supply_fj", "dom_supply_early_fj", "dom_supply_late_fj", "kit_supply_fj", "clk_dom_fj",
                 "a_dom_fj", "a_kit_fj"),
                "dom_supply", levels=(("x_dom_high_v", 1), ("x_dom_low_v", 0), ("x_kit_high_v", 1),
                                      ("x_kit_low_v", 0))),
)}


def bench_deck(bench, corner, netlists):
    """A bench with the header that signoff sim gives it."""
    bench = pathlib.Path(bench)
    if not bench.is_file():
        raise ReferenceRunError(f"no bench at {bench}")
    title, *body = bench.read_text().splitlines()
    header = [f".lib cornerMOSlv.lib {corner.models}", f".temp {number(corner.temp)}",
              f".param vdd={number(corner.vdd)}"]
    header += [f".include {path}" for path in netlists]
    return "\n".join([title, *header, *body]) + "\n"


def energy_job_name(bench, corner):
    return f"{corner}/energy_{bench.cell}"


def energy_job(corner, netlist_dir, bench):
    netlists = [netlist(netlist_dir, name) for name in bench.netlists]
    return Job(energy_job_name(bench, corner.name), bench_deck(bench.path, corner, netlists),
               [*bench.figures, *(name for name, _ in bench.levels)])


def check_steady(figures, bench, where):
    early, late = figures[f"{bench.supply}_early_fj"], figures[f"{bench.supply}_late_fj"]
    if early <= 0 or late <= 0 or abs(early - late) > STEADY_SHARE * max(early, late):
        raise ReferenceRunError(f"{where}: {bench.cell} draws {early:.4g} fJ a cycle in cycles 3 to 6 and "
                                f"{late:.4g} fJ in cycles 7 to 10, so it has not settled")


def off_rail(level, high, vdd):
    return abs(level - (vdd if high else 0.0)) > RAIL_SHARE * vdd


def check_levels(figures, bench, vdd, where):
    """Each output the bench reads must be at its rail, or the gates did not switch as the bench assumes."""
    for name, high in bench.levels:
        if off_rail(figures[name], high, vdd):
            raise ReferenceRunError(f"{where}: {name} is {figures[name]:.3g} V, where the bench expects "
                                    f"{number(vdd) + ' V' if high else '0 V'}")


# leakage decks

@dataclass(frozen=True)
class LeakageBench:
    """Leakage of one of our gates by state, by operating point and again by a transient through the same states.

    The gate is instance xPREFIX on supply vdd_PREFIX, and each source drives the net of its pin in lower case. A
    state gives the level of every source and whether NOD is high, and the transient enters state k at the end of
    phase k - 1, each source after its own lag in ns. The kit cell rides along with its inputs low, as a second
    simulation of one of its Liberty's leakage states. With input_power, a source held high adds the power it
    drives into the gate, as in our Liberty."""
    cell: str
    prefix: str
    instance: str
    kit: str
    kit_instance: str
    sources: tuple
    states: tuple
    phase_ends: tuple
    nodesets: str
    max_step_ps: float = 50.0
    method: str = ""
    input_power: bool = False


# Each phase is read over its last READ_NS, and every source's edge takes EDGE_NS.
READ_NS = 5.0
EDGE_NS = 0.05
CLKD_LAG_NS = 0.3

# The keeper holds NOD high in evaluation with the inputs low, and the operating point could also settle with NOD
# low there, so the nodesets start it from the state a precharge leaves. CLKD's edge lifts the DOE gate's NOD above
# VDD, and with the inputs low the supply current still moves by several nA 60 ns later, so that state is read but
# lipipe.compare does not compare it.
DOE_LEAKAGE = LeakageBench(
    cell=DOE_CELL, prefix="doe",
    instance=f"xdoe a 0 0 0 clk clkd y_doe vdd_doe 0 {DOE_CELL}",
    kit=NOR4, kit_instance=f"xkit y_kit 0 0 0 0 vdd_kit 0 {NOR4}",
    sources=(("CLK", 0.0), ("CLKD", CLKD_LAG_NS), ("A", 0.0)),
    states=(("precharge", {"CLK": 0, "CLKD": 0, "A": 0}, True),
            ("evaluate_low", {"CLK": 1, "CLKD": 1, "A": 0}, True),
            ("evaluate_a", {"CLK": 1, "CLKD": 1, "A": 1}, False)),
    phase_ends=(20.0, 80.0, 140.0),
    nodesets="v(xdoe.nod)={vdd} v(xdoe.kb)=0 v(y_doe)={vdd}",
)

# The domino gate's average comes from this deck, so a source held high counts as in our Liberty. The walk ends
# in precharge with A high, where FOOT floats and creeps up through A's device with a current that falls as 1/t.
# On the schematic at tt it came within 10% of the operating point only after about 5 us, so that phase lasts
# 10 us, with steps of up to 1 ns. Those steps need Gear's method, because the trapezoidal rule rings with them
# and upsets the 5 ns averages.
DOMINO_LEAKAGE = LeakageBench(
    cell=DOMINO_CELL, prefix="dom",
    instance=f"xdom a 0 0 0 clk x_dom vdd_dom 0 {DOMINO_CELL}",
    kit=OR4, kit_instance=f"xkit x_kit 0 0 0 0 vdd_kit 0 {OR4}",
    sources=(("CLK", 0.0), ("A", 0.0)),
    states=(("precharge_low", {"CLK": 0, "A": 0}, True),
            ("evaluate_low", {"CLK": 1, "A": 0}, True),
            ("evaluate_a", {"CLK": 1, "A": 1}, False),
            ("precharge_a", {"CLK": 0, "A": 1}, True)),
    phase_ends=(20.0, 80.0, 140.0, 10140.0),
    nodesets="v(xdom.nod)={vdd} v(x_dom)=0",
    max_step_ps=1000.0,
    method="gear",
    input_power=True,
)

LEAKAGE_BENCHES = {bench.cell: bench for bench in (DOE_LEAKAGE, DOMINO_LEAKAGE)}

LEAKAGE_DECK = """\
* {cell} leakage by state, and {kit} with its inputs low, at {corner}
.lib cornerMOSlv.lib {models}
.temp {temp}
{includes}
vdd_{prefix} vdd_{prefix} 0 {vdd}
vdd_kit vdd_kit 0 {vdd}
{sources}
{instance}
{kit_instance}
.nodeset {nodesets}{options}

.control
{states}
tran 10p {stop}n 0 {max_step}p
{reads}
.endc
.end
"""


def check_states(figures, bench, vdd, where):
    """Each operating point must have NOD at the rail its state holds."""
    for name, _, high in bench.states:
        level = figures[f"{bench.prefix}_{name}_nod_v"]
        if off_rail(level, high, vdd):
            raise ReferenceRunError(f"{where}: NOD is at {level:.3g} V in state {name}, which should hold it "
                                    f"{'high' if high else 'low'}")


def walk(bench, pin, vdd, lag):
    """The PWL shape of one source through the states, at 0 V or vdd."""
    levels = [levels[pin] for _, levels, _ in bench.states]
    points = [("0", levels[0])]
    for end, before, after in zip(bench.phase_ends, levels, levels[1:]):
        if after != before:
            points += [(f"{number(end + lag)}n", before), (f"{number(end + lag + EDGE_NS)}n", after)]
    return "pwl(" + " ".join(f"{time} {vdd if level else 0}" for time, level in points) + ")"


def drawn(currents):
    """The current that sources deliver, as ngspice counts a source's current from its plus node through it."""
    return f"-{currents[0]}" if len(currents) == 1 else f"-({' + '.join(currents)})"


def leakage_job_name(bench, corner):
    return f"{corner}/leakage_{bench.cell}"


def leakage_job(corner, netlist_dir, bench):
    vdd = number(corner.vdd)
    if len(bench.phase_ends) != len(bench.states):
        raise ReferenceRunError(f"the leakage deck of {bench.cell} has {len(bench.states)} states and "
                                f"{len(bench.phase_ends)} phases")
    states, reads, expected = [], [], []
    for index, (name, levels, _) in enumerate(bench.states):
        figure = f"{bench.prefix}_{name}"
        high = [pin.lower() for pin, _ in bench.sources if levels[pin]] if bench.input_power else []
        currents = [f"i(vdd_{bench.prefix})"] + [f"i(v{pin})" for pin in high]
        states += [f"alter v{pin.lower()} dc = {vdd if levels[pin] else 0}" for pin, _ in bench.sources]
        states += ["op", f"let {figure}_op_pw = {drawn(currents)} * {vdd} * 1e12",
                   f"let {figure}_nod_v = v(x{bench.prefix}.nod)", f"print {figure}_op_pw {figure}_nod_v"]
        if index == 0:
            states += [f"let kit_low_op_pw = -i(vdd_kit) * {vdd} * 1e12", "print kit_low_op_pw"]

        end = bench.phase_ends[index]
        window = f"from={number(end - READ_NS)}n to={number(end)}n"
        averages = [f"{figure}_tran_a"] + [f"{figure}_{pin}_a" for pin in high]
        reads.append(f"meas tran {figure}_tran_a avg i(vdd_{bench.prefix}) {window}")
        reads += [f"meas tran {figure}_{pin}_a avg i(v{pin}) {window}" for pin in high]
        reads += [f"let {figure}_tran_pw = {drawn(averages)} * {vdd} * 1e12", f"print {figure}_tran_pw"]
        expected += [f"{figure}_op_pw", f"{figure}_nod_v", f"{figure}_tran_pw"]
    reads += [f"meas tran kit_low_tran_a avg i(vdd_kit) from={number(bench.phase_ends[0] - READ_NS)}n "
              f"to={number(bench.phase_ends[0])}n",
              f"let kit_low_tran_pw = -kit_low_tran_a * {vdd} * 1e12", "print kit_low_tran_pw"]
    expected += ["kit_low_op_pw", "kit_low_tran_pw"]

    # The transient's sources are its PWL shapes, so their DC values go back to the first state's after the
    # operating points.
    first = bench.states[0][1]
    states += [f"alter v{pin.lower()} dc = {vdd if first[pin] else 0}" for pin, _ in bench.sources]
    sources = [f"v{pin.lower()} {pin.lower()} 0 {walk(bench, pin, vdd, lag)}" for pin, lag in bench.sources]
    includes = "\n".join(f".include {netlist(netlist_dir, name)}" for name in (bench.cell, bench.kit))
    text = LEAKAGE_DECK.format(cell=bench.cell, kit=bench.kit, corner=corner.name, models=corner.models,
                               temp=number(corner.temp), vdd=vdd, prefix=bench.prefix, includes=includes,
                               sources="\n".join(sources), instance=bench.instance, kit_instance=bench.kit_instance,
                               nodesets=bench.nodesets.format(vdd=vdd), states="\n".join(states),
                               reads="\n".join(reads), stop=number(bench.phase_ends[-1]),
                               max_step=number(bench.max_step_ps),
                               options=f"\n.option method={bench.method}" if bench.method else "")
    return Job(leakage_job_name(bench, corner.name), text, expected)


# the run

def run_label():
    """Commit of the tree, and whether it has changes, for the documents that quote these figures."""
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReferenceRunError(f"cannot read the commit of {ROOT}: {error}") from None
    return {"commit": commit, "changed_files": [line[3:] for line in changes.splitlines() if line.strip()]}


def run_reference(out_dir=BUILD, netlist_dir=BUILD / "extracted", workers=2, corners=None):
    out_dir = pathlib.Path(out_dir)
    corners = corners or compared_corners()
    start = time.monotonic()
    libraries = characterise_kit_cells(out_dir, netlist_dir, out_dir / "runs", workers, corners)
    characterised = time.monotonic() - start

    cdl = {name: cdl_netlist(out_dir / "cdl", name) for name in KIT_CELLS}
    jobs = []
    for corner in corners:
        jobs += [energy_job(corner, netlist_dir, bench) for bench in ENERGY_BENCHES.values()]
        jobs += [leakage_job(corner, netlist_dir, bench) for bench in LEAKAGE_BENCHES.values()]
        for name, cell in KIT_CELLS.items():
            jobs += [grid_point_job(cell, corner, cdl[name], "cdl"),
                     grid_point_job(cell, corner, netlist(netlist_dir, name), "extracted")]
    results = run_jobs(jobs, out_dir / "runs", workers)

    figures = {}
    for corner in corners:
        energy, leakage = {}, {}
        for bench in ENERGY_BENCHES.values():
            where = energy_job_name(bench, corner.name)
            check_steady(results[where], bench, where)
            check_levels(results[where], bench, corner.vdd, where)
            energy[bench.cell] = {name: results[where][name] for name in bench.figures}
        for bench in LEAKAGE_BENCHES.values():
            where = leakage_job_name(bench, corner.name)
            check_states(results[where], bench, corner.vdd, where)
            leakage[bench.cell] = results[where]
        grid = {name: {label: grid_point_figures(results[grid_job_name(name, corner.name, label)], cell)
                       for label in ("cdl", "extracted")}
                for name, cell in KIT_CELLS.items()}
        figures[corner.name] = {"energy": energy, "leakage": leakage, "grid_point": grid,
                                "liberty": {name: str(libraries[name][corner.name].relative_to(out_dir))
                                            for name in KIT_CELLS}}

    record = {"generator": "python -m lipipe.characterise.reference", "run": run_label(), "workers": workers,
              "characterise_s": round(characterised), "total_s": round(time.monotonic() - start),
              "corners": figures}
    path = out_dir / "figures.json"
    path.write_text(json.dumps(record, indent=2) + "\n")
    return path, record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lipipe.characterise.reference")
    parser.add_argument("--out", type=pathlib.Path, default=BUILD)
    parser.add_argument("--netlists", type=pathlib.Path, default=BUILD / "extracted",
                        help="folder of the netlists from signoff extract, the kit cells' among them")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice processes at once (default 2)")
    args = parser.parse_args(argv)
    try:
        path, record = run_reference(args.out, args.netlists, args.jobs)
    except (ReferenceRunError, CharacteriseError, measure.MeasureError, ngspice.NgspiceError,
            corner_list.CornerError, kit.KitError, OSError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path} in {record['total_s']} s, of which {record['characterise_s']} s characterisation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
