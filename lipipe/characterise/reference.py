"""The kit's sg13g2_nor4_1, characterised by our own characteriser so that it can stand beside the DOE NOR4.

The kit cell is extracted by `signoff extract` as our cells are, and runs through the same CellRun and
run_jobs at tt and ss, with its ports read from the kit's CDL. This module also
runs the energy bench on both gates and a leakage deck of the DOE gate, and leaves their figures beside
the kit cell's Liberty under build/reference, where lipipe.compare reads them.
"""

import argparse
import itertools
import json
import pathlib
import re
import subprocess
import sys
import time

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

KIT_CELL_NAME = "sg13g2_nor4_1"
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
INPUTS = ("A", "B", "C", "D")

DOE_CELL = "lipipe_doenor4_1"
ENERGY_BENCH = ROOT / "benches" / "energy_nor4.sp"
ENERGY_NETLISTS = ("lipipe_bias", "lipipe_cdly", DOE_CELL, KIT_CELL_NAME)
ENERGY_FIGURES = ("doe_supply_fj", "doe_supply_early_fj", "doe_supply_late_fj", "kit_supply_fj", "dly_supply_fj",
                  "bias_power_uw", "clk_doe_fj", "clk_dly_fj", "clkd_doe_fj", "a_doe_fj", "a_kit_fj")

# A point of the kit's 7 x 7 grid inside ours. Our characteriser run there on the kit's CDL must give the
# kit's Liberty within these shares, or our decks do not measure what the kit's tables mean.
GRID_POINT = Point(0.0966, 0.0234)
GRID_TOLERANCE = {"tt": 0.03, "ss": 0.05}

# The comparison stays at tt and ss, the limits file's corners, although the configuration adds ff,
# because its table, document and tests are written for these two.
COMPARED = ("tt", "ss")

# The bench's two halves must agree this closely, or start-up has not died away.
STEADY_SHARE = 0.01


class ReferenceRunError(RuntimeError):
    pass


def all_low(*pins):
    return {pin: 0 for pin in pins}


# Each arc switches one input with the other three low, the only state in which it moves Y.
KIT_CELL = TimedCell(
    name=KIT_CELL_NAME,
    functions={"Y": "!(A|B|C|D)"},
    arcs=tuple(Arc(pin, "Y", "negative_unate", (all_low(*(other for other in INPUTS if other != pin)),))
               for pin in INPUTS),
    leakage_states=tuple(dict(zip(INPUTS, levels)) for levels in itertools.product((0, 1), repeat=len(INPUTS))),
)


# ports and area of the kit cell

def subcircuit_ports(path, cell):
    """Port order of a .subckt line, as `signoff extract` writes it."""
    path = pathlib.Path(path)
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ReferenceRunError(f"{path} has no .subckt {cell}")


def kit_ports(extracted, cell=KIT_CELL_NAME, cdl=None):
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


def characterise_kit_cell(out_dir, netlist_dir, run_dir, workers, corners):
    """Writes the kit cell's Liberty a corner, the same two rounds as python -m lipipe lib."""
    # CellRun reads the area from NAME.lef, so the kit's macro is written there on its own.
    lef_dir = pathlib.Path(out_dir) / "lef"
    lef_dir.mkdir(parents=True, exist_ok=True)
    (lef_dir / f"{KIT_CELL_NAME}.lef").write_text(macro_text(kit.kit_file(KIT_LEF).read_text(), KIT_CELL_NAME)
                                                  + "\n")

    runs = [KitCellRun(KIT_CELL, corner, netlist_dir) for corner in corners]
    results = run_jobs([job for run in runs for job in run.first_jobs()], run_dir, workers)
    for run in runs:
        run.collect(results)
    results.update(run_jobs([job for run in runs for job in run.refine()], run_dir, workers))
    for run in runs:
        run.collect(results)

    written = {}
    for run in runs:
        cell = run.liberty_cell(results, lef_dir)
        text = liberty.write(liberty.Library(f"reference_{run.corner.name}", run.corner.name, run.corner.vdd,
                                             run.corner.temp, [cell], GENERATOR))
        path = pathlib.Path(out_dir) / "lib" / f"{KIT_CELL_NAME}_{run.corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written[run.corner.name] = path
    return written


# the kit's grid point

def cdl_netlist(folder, cell=KIT_CELL_NAME, cdl=None):
    """The cell's subcircuit from the kit's CDL, written where ngspice can read it.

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


# Liberty tables by the edge of our deck's input: a rising A gives Y's fall
GRID_TABLES = {"delay_rise_0": "cell_fall", "slew_rise_0": "fall_transition",
               "delay_fall_0": "cell_rise", "slew_fall_0": "rise_transition"}


def grid_point_job(corner, netlist_path, label):
    """Our arc deck of A at the kit's grid point, on one netlist of the kit cell."""
    arc = KIT_CELL.arcs[0]
    ports = list(kit_ports(netlist_path))
    text, expected = deck.arc_deck(KIT_CELL, ports, arc, arc.side_states[0], corner, [GRID_POINT], [netlist_path])
    return Job(f"{corner.name}/grid_{label}", text, expected)


def grid_point_figures(figures):
    """The four figures of a grid point job, in ps by Liberty table."""
    missing = [name for name in GRID_TABLES if name not in figures]
    if missing:
        raise ReferenceRunError(f"the grid point run printed no {', '.join(missing)}")
    return {table: figures[name] * 1e12 for name, table in GRID_TABLES.items()}


def grid_misfits(ours, kits, tolerance):
    """The tables whose figure lies further than tolerance, as a share, from the kit's."""
    missing = [table for table in GRID_TABLES.values() if table not in ours or table not in kits]
    if missing:
        raise ReferenceRunError(f"no figure for {', '.join(missing)}")
    return [f"{table} {ours[table]:.4g} ps against the kit's {kits[table]:.4g} ps"
            for table in GRID_TABLES.values() if abs(ours[table] / kits[table] - 1) > tolerance]


# benches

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


def energy_job(corner, netlist_dir):
    netlists = [netlist(netlist_dir, name) for name in ENERGY_NETLISTS]
    return Job(f"{corner.name}/energy", bench_deck(ENERGY_BENCH, corner, netlists), list(ENERGY_FIGURES))


def check_steady(figures, where):
    early, late = figures["doe_supply_early_fj"], figures["doe_supply_late_fj"]
    if early <= 0 or late <= 0 or abs(early - late) > STEADY_SHARE * max(early, late):
        raise ReferenceRunError(f"{where}: the DOE gate draws {early:.4g} fJ a cycle in cycles 3 to 6 and "
                             f"{late:.4g} fJ in cycles 7 to 10, so it has not settled")


# DOE leakage in three states, by operating point and again by a transient through the same states.
# The keeper holds NOD high in evaluation with the inputs low, and the operating point could also
# settle with NOD low there, so the nodesets start it from the state a precharge leaves. The kit
# cell rides along with its inputs low, as a second simulation of one of its Liberty's leakage states.
DOE_STATES = (
    ("precharge", {"CLK": 0, "CLKD": 0, "A": 0}),
    ("evaluate_low", {"CLK": 1, "CLKD": 1, "A": 0}),
    ("evaluate_a", {"CLK": 1, "CLKD": 1, "A": 1}),
)

# Transient phases in ns (precharge, CLK and CLKD up, A up), each read over its last 5 ns. CLKD's
# edge lifts NOD above VDD, and with the inputs low the supply current still moves by several nA
# 60 ns later, so that state is read here but lipipe.compare does not compare it.
PHASE_ENDS = (20.0, 80.0, 140.0)
READ_NS = 5.0
CLKD_LAG_NS = 0.3
EDGE_NS = 0.05

LEAKAGE_DECK = """\
* {cell} leakage by state, and {kit} with its inputs low, at {corner}
.lib cornerMOSlv.lib {models}
.temp {temp}
{includes}
vdd_doe vdd_doe 0 {vdd}
vdd_kit vdd_kit 0 {vdd}
vclk clk 0 pwl(0 0 {clk}n 0 {clk_top}n {vdd})
vclkd clkd 0 pwl(0 0 {clkd}n 0 {clkd_top}n {vdd})
va a 0 pwl(0 0 {a}n 0 {a_top}n {vdd})
xdoe a 0 0 0 clk clkd y_doe vdd_doe 0 {cell}
xkit y_kit 0 0 0 0 vdd_kit 0 {kit}
.nodeset v(xdoe.nod)={vdd} v(xdoe.kb)=0 v(y_doe)={vdd}

.control
{states}
tran 10p {stop}n 0 50p
{reads}
.endc
.end
"""


# NOD in each state: high, held high by the keeper, pulled low by A
DOE_NOD_HIGH = {"precharge": True, "evaluate_low": True, "evaluate_a": False}


def check_states(figures, vdd, where):
    """Each operating point must have NOD at the rail its state holds, within 10% of VDD."""
    for name, high in DOE_NOD_HIGH.items():
        level = figures[f"doe_{name}_nod_v"]
        if abs(level - (vdd if high else 0.0)) > 0.1 * vdd:
            raise ReferenceRunError(f"{where}: NOD is at {level:.3g} V in state {name}, which should hold it "
                                 f"{'high' if high else 'low'}")


def edges(name, start):
    return {name: number(start), f"{name}_top": number(start + EDGE_NS)}


def leakage_job(corner, netlist_dir):
    vdd = number(corner.vdd)
    states, reads, expected = [], [], []
    for index, (name, levels) in enumerate(DOE_STATES):
        for pin, source in (("CLK", "vclk"), ("CLKD", "vclkd"), ("A", "va")):
            states.append(f"alter {source} dc = {vdd if levels[pin] else 0}")
        states += ["op", f"let doe_{name}_op_pw = -i(vdd_doe) * {vdd} * 1e12", f"let doe_{name}_nod_v = v(xdoe.nod)",
                   f"print doe_{name}_op_pw doe_{name}_nod_v"]
        if index == 0:
            states += [f"let kit_low_op_pw = -i(vdd_kit) * {vdd} * 1e12", "print kit_low_op_pw"]
        end = PHASE_ENDS[index]
        reads += [f"meas tran doe_{name}_tran_a avg i(vdd_doe) from={number(end - READ_NS)}n to={number(end)}n",
                  f"let doe_{name}_tran_pw = -doe_{name}_tran_a * {vdd} * 1e12", f"print doe_{name}_tran_pw"]
        expected += [f"doe_{name}_op_pw", f"doe_{name}_nod_v", f"doe_{name}_tran_pw"]
    reads += [f"meas tran kit_low_tran_a avg i(vdd_kit) from={number(PHASE_ENDS[0] - READ_NS)}n "
              f"to={number(PHASE_ENDS[0])}n",
              f"let kit_low_tran_pw = -kit_low_tran_a * {vdd} * 1e12", "print kit_low_tran_pw"]
    expected += ["kit_low_op_pw", "kit_low_tran_pw"]

    # The transient's sources are its PWL shapes, so their DC values go back to 0 after the states.
    states += ["alter vclk dc = 0", "alter vclkd dc = 0", "alter va dc = 0"]
    includes = "\n".join(f".include {netlist(netlist_dir, name)}" for name in (DOE_CELL, KIT_CELL_NAME))
    text = LEAKAGE_DECK.format(cell=DOE_CELL, kit=KIT_CELL_NAME, corner=corner.name, models=corner.models,
                               temp=number(corner.temp), vdd=vdd, includes=includes, states="\n".join(states),
                               reads="\n".join(reads), stop=number(PHASE_ENDS[-1]),
                               **edges("clk", PHASE_ENDS[0]), **edges("clkd", PHASE_ENDS[0] + CLKD_LAG_NS),
                               **edges("a", PHASE_ENDS[1]))
    return Job(f"{corner.name}/leakage", text, expected)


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
    libraries = characterise_kit_cell(out_dir, netlist_dir, out_dir / "runs", workers, corners)
    characterised = time.monotonic() - start

    cdl = cdl_netlist(out_dir / "cdl")
    jobs = [job for corner in corners for job in (energy_job(corner, netlist_dir), leakage_job(corner, netlist_dir),
                                                  grid_point_job(corner, cdl, "cdl"),
                                                  grid_point_job(corner, netlist(netlist_dir, KIT_CELL_NAME),
                                                                 "extracted"))]
    results = run_jobs(jobs, out_dir / "runs", workers)
    figures = {}
    for corner in corners:
        energy = results[f"{corner.name}/energy"]
        check_steady(energy, f"{corner.name}/energy")
        check_states(results[f"{corner.name}/leakage"], corner.vdd, f"{corner.name}/leakage")
        figures[corner.name] = {"energy": {name: energy[name] for name in ENERGY_FIGURES},
                                "leakage": results[f"{corner.name}/leakage"],
                                "grid_point": {label: grid_point_figures(results[f"{corner.name}/grid_{label}"])
                                               for label in ("cdl", "extracted")},
                                "liberty": str(libraries[corner.name].relative_to(out_dir))}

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
                        help="folder of the netlists from signoff extract, the kit cell's among them")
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
