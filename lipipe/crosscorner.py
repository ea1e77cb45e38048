"""ΔCLK against the NOR4's discharge at the cross corners sf and fs, which signoff does not run.

Every process, temperature and supply is one ngspice job of benches/dclk_margin.sp on the extracted
bias, delay cell and NOR4, each in its own folder and at most one process a core. The figures go into
a report under doc/results that names the commit and a hash of the sources, so that a test can tell a
stale report. The command fails on a negative margin after writing the report, and on any failed run,
missing figure or missing netlist without writing one.
"""

import argparse
import hashlib
import itertools
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass

from lipipe import kit
from lipipe.characterise import deck, measure, ngspice
from lipipe.characterise.corners import PROCESSES as MODEL_SECTIONS
from lipipe.characterise.corners import Corner
from lipipe.characterise.liberty import number
from lipipe.characterise.run import CharacteriseError, Job, netlist, run_jobs
from lipipe.compare import grid

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dclk_margin.sp"
NETLIST_DIR = ROOT / "build" / "extracted"
RUN_DIR = ROOT / "build" / "sweep" / "cross_corners"
REPORT = ROOT / "doc" / "results" / "dclk_cross_corners.rst"
GENERATOR = "python -m lipipe.crosscorner"

PROCESSES = ("sf", "fs")
TEMPERATURES = (-40, 25, 125)
SUPPLIES = (1.08, 1.2, 1.32)
CELLS = ("lipipe_bias", "lipipe_cdly", "lipipe_doenor4_1")

# table columns, in the bench's names
COLUMNS = (("dclk_rise_ps", "ΔCLK rise (ps)"), ("dclk_fall_ps", "ΔCLK fall (ps)"), ("tdis_ps", "t_dis (ps)"),
           ("margin_rise_ps", "Rise margin (ps)"), ("margin_fall_ps", "Fall margin (ps)"))
MARGINS = (("margin_rise_ps", "rise"), ("margin_fall_ps", "fall"))

# A delay or discharge time that is not positive means the bench read the wrong edge.
POSITIVE = ("dclk_rise_ps", "dclk_fall_ps", "tdis_ps")

# files whose change makes the report stale
GENERATORS = {"lipipe_bias": "lipipe/cells/bias.py", "lipipe_cdly": "lipipe/cells/cdly.py",
              "lipipe_doenor4_1": "lipipe/cells/doenor.py"}
SHARED_SOURCES = ("lipipe/rows.py", "lipipe/template.py", "lipipe/draw.py", "lipipe/rules.py", "lipipe/schematic.py")
SOURCES = (tuple(f"cells/{cell}.cdl" for cell in CELLS) + tuple(GENERATORS[cell] for cell in CELLS) + SHARED_SOURCES
           + ("benches/dclk_margin.sp", "lipipe/crosscorner.py"))

HASH_ROW = "sources, SHA-256"


class CrossCornerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    process: str
    temp: float
    vdd: float

    @property
    def name(self):
        return f"{self.process}_{number(self.temp)}C_{number(self.vdd)}V"

    @property
    def label(self):
        return f"{self.process}, {number(self.temp)} C, {number(self.vdd)} V"


@dataclass(frozen=True)
class Result:
    point: Point
    figures: dict


def points():
    return [Point(process, temp, vdd) for process, temp, vdd in itertools.product(PROCESSES, TEMPERATURES, SUPPLIES)]


# the bench

def read_bench(path=BENCH):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CrossCornerError(f"no bench at {path}")
    text = path.read_text()
    if not text.strip():
        raise CrossCornerError(f"{path} is empty")
    return text


def bench_figures(text):
    """Every figure the bench measures. The table's figures must be among them."""
    names = re.findall(r"^\s*\.meas\w*\s+\w+\s+(\w+)", text, re.MULTILINE | re.IGNORECASE)
    missing = [name for name, _ in COLUMNS if name not in names]
    if missing:
        raise CrossCornerError(f"the bench measures no {', '.join(missing)}")
    return names


def bench_deck(text, point, netlists):
    """The bench with the point's models, temperature and supply, and the netlists, after its title."""
    title, *body = text.splitlines()
    corner = Corner(point.process, point.process, point.vdd, point.temp)
    lines = deck.header(f"{title.lstrip('* ').strip()}, at {point.label}", corner, netlists)
    lines += [f".param vdd={number(point.vdd)}", ""] + body
    return "\n".join(lines) + "\n"


# netlists

def snapshot_netlists(netlist_dir, folder):
    """Copies the three netlists into the run folder, so that every job sees the same extraction."""
    try:
        found = [netlist(netlist_dir, cell) for cell in CELLS]
    except CharacteriseError as error:
        raise CrossCornerError(str(error)) from None
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copies = []
    for path in found:
        copy = folder / path.name
        shutil.copyfile(path, copy)
        copies.append(copy.resolve())
    return found, copies


def stale_sources(netlists, root=ROOT):
    """Sources changed after the netlist of a cell they shape was written, so the netlist may not show them.

    netlists maps each cell to its extracted netlist. The comparison is by modification time only.
    """
    stale = []
    for cell, path in netlists.items():
        written = pathlib.Path(path).stat().st_mtime
        for name in (f"cells/{cell}.cdl", GENERATORS[cell], *SHARED_SOURCES):
            if name not in stale and (pathlib.Path(root) / name).stat().st_mtime > written:
                stale.append(name)
    return stale


# hashes and commit

def file_hash(files):
    """SHA-256 over each file's name and contents, from (name, path) pairs in their given order."""
    digest = hashlib.sha256()
    for name, path in files:
        path = pathlib.Path(path)
        if not path.is_file():
            raise CrossCornerError(f"cannot hash {name}: there is no {path}")
        digest.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def source_hash(root=ROOT):
    return file_hash([(name, pathlib.Path(root) / name) for name in SOURCES])


def report_hash(text):
    """The source hash a report states, from its run table."""
    found = re.findall(rf"^\|\s*{re.escape(HASH_ROW)}\s*\|\s*([0-9a-f]{{64}})\s*\|", text, re.MULTILINE)
    if len(found) != 1:
        raise CrossCornerError(f"the report states {len(found)} source hashes, not one")
    return found[0]


def git(*arguments):
    try:
        return subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True,
                              check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossCornerError(f"git {' '.join(arguments)} failed in {ROOT}: {error}") from None


def tree_state():
    """Commit, the changed sources among SOURCES, and how many other files have changes."""
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = set()
    for line in git("status", "--porcelain=v1", "--untracked-files=all").splitlines():
        if line.strip():
            changed.add(line[3:].split(" -> ")[-1].strip('"'))
    sources = [name for name in SOURCES if name in changed]
    return {"commit": commit, "changed_sources": sources, "other_changes": len(changed) - len(sources)}


# runs and figures

def check_point(figures, where):
    for name in POSITIVE:
        if figures[name] <= 0:
            raise CrossCornerError(f"{where}: {name} is {figures[name]:g}, so the bench read the wrong edge")


def run_points(selected, netlists, bench_text, folder, workers):
    """Runs each point in its own folder and returns the results in the order of the points."""
    expected = bench_figures(bench_text)
    jobs = [Job(point.name, bench_deck(bench_text, point, netlists), expected) for point in selected]
    figures = run_jobs(jobs, folder, workers)
    results = []
    for point in selected:
        check_point(figures[point.name], point.label)
        results.append(Result(point, figures[point.name]))
    return results


def is_negative(margin):
    return margin < 0


def negative_margins(results):
    """(result, edge, margin) for every negative margin, in table order."""
    return [(result, edge, result.figures[name]) for result in results for name, edge in MARGINS
            if is_negative(result.figures[name])]


def least(results, name):
    """The result with the least figure; the first of equals."""
    if not results:
        raise CrossCornerError("no results to pick from")
    return min(results, key=lambda result: result.figures[name])


# the report

def picoseconds(value):
    return f"{value:.1f}"


def margin_table(results):
    header = ["Process", "Temperature (C)", "VDD (V)"] + [label for _, label in COLUMNS]
    rows = [[result.point.process, number(result.point.temp), number(result.point.vdd)]
            + [picoseconds(result.figures[name]) for name, _ in COLUMNS] for result in results]
    return grid(header, rows)


def least_table(results):
    rows = []
    for name, edge in MARGINS:
        worst = least(results, name)
        rows.append([edge, picoseconds(worst.figures[name]), worst.point.process, number(worst.point.temp),
                     number(worst.point.vdd)])
    return grid(["Margin", "Least (ps)", "Process", "Temperature (C)", "VDD (V)"], rows)


def listed(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def commit_text(state):
    text = f"commit {state['commit']}"
    if state["changed_sources"]:
        text += ", with uncommitted changes to " + listed(f"``{name}``" for name in state["changed_sources"])
        if state["other_changes"]:
            text += f" and to {state['other_changes']} other files"
    elif state["other_changes"]:
        text += f", with uncommitted changes to {state['other_changes']} files other than the sources"
    return text


def document(results, run):
    sections = listed(f"``{MODEL_SECTIONS[process]}``" for process in PROCESSES)
    lines = [f".. Generated by {GENERATOR}; changes made here are lost on the next run.", "",
             "ΔCLK margin at the cross corners", "================================", "",
             "Each DOE gate gets its delayed clock CLKD from a ``lipipe_cdly`` biased by ``lipipe_bias``. The delay "
             "ΔCLK from CLK to CLKD must stay above t_dis, the time the gate's dynamic node NOD takes to fall below "
             "its keeper inverter's threshold, or Y pulses high on a gate that evaluates 0. Sign-off checks this at "
             "``tt``, ``ss`` and ``ff``. This study runs the same bench at the cross corners, where the NMOS and "
             "PMOS part company and the bias may follow the wrong device.", "",
             "Run", "---", "",
             f"We ran ``benches/dclk_margin.sp`` with the sections {sections} of the kit's ``cornerMOSlv.lib``, "
             f"each at {listed(number(temp) for temp in TEMPERATURES)} C and at "
             f"{listed(number(vdd) for vdd in SUPPLIES)} V, on the netlists of "
             f"{listed(f'``{cell}``' for cell in CELLS)} from ``signoff extract``. Each point is one ngspice job "
             f"with one thread. The run was made by ``{GENERATOR}`` on {commit_text(run['state'])}.", ""]
    rows = [[HASH_ROW, run["source_hash"]], ["netlists, SHA-256", run["netlist_hash"]],
            ["ngspice processes at once", str(run["workers"])], ["wall time", f"{run['seconds']:.0f} s"]]
    lines += grid(["Item", "Value"], rows) + [""]
    lines += ["The source hash covers " + listed(f"``{name}``" for name in SOURCES) + ". A test compares it "
              "with the sources, so this report has to be made again with ``make sweep`` after any of them "
              "changes. The netlist hash covers the three netlists as they were simulated.", ""]
    if run["stale"]:
        lines += ["Note that " + listed(f"``{name}``" for name in run["stale"]) + " changed after the netlists "
                  "were extracted, so the netlists may not show the sources that the hash covers.", ""]

    lines += ["Margins", "-------", "",
              "ΔCLK is taken from CLK to CLKD at half the supply, on the rising and the falling edge of cycle 2. "
              "t_dis runs from CLK's rise to NOD's crossing of the keeper threshold in the same cycle. Each margin "
              "is that edge's ΔCLK less t_dis, as in the sign-off rows ``dclk_margin_rise`` and "
              "``dclk_margin_fall``.", ""]
    lines += margin_table(results) + [""]
    lines += ["The least margins and where they occur are below.", ""]
    lines += least_table(results) + [""]

    negative = negative_margins(results)
    lines += ["Result", "------", ""]
    if negative:
        lines += ["The study fails. These margins are negative, so CLKD rises or falls before NOD has crossed the "
                  "keeper threshold.", ""]
        lines += [f"- {edge} margin at {result.point.label}: {picoseconds(margin)} ps" for result, edge, margin
                  in negative] + [""]
    else:
        lines += ["Every margin is positive. The sign-off rows at ``tt``, ``ss`` and ``ff`` ask for more than "
                  "that (see ``signoff/lipipe.toml``), while this study fails only on a negative margin.", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


# command

def study(netlist_dir, run_dir, report, workers):
    """Runs every point and writes the report. Returns the results, raising before any report on a failure."""
    start = time.monotonic()
    state = tree_state()
    hashed = source_hash()
    bench_text = read_bench()
    originals, copies = snapshot_netlists(netlist_dir, pathlib.Path(run_dir) / "netlists")
    stale = stale_sources(dict(zip(CELLS, originals)))

    results = run_points(points(), copies, bench_text, run_dir, workers)
    run = {"state": state, "source_hash": hashed, "netlist_hash": file_hash([(path.name, path) for path in copies]),
           "workers": workers, "seconds": time.monotonic() - start, "stale": stale}
    report = pathlib.Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(document(results, run))
    return results, run


def main(argv=None):
    cores = os.cpu_count() or 1
    parser = argparse.ArgumentParser(prog=GENERATOR, description="ΔCLK margin over t_dis at the sf and fs corners")
    parser.add_argument("-j", "--jobs", type=int, default=cores,
                        help=f"ngspice processes at once, 1 to {cores} (default {cores})")
    parser.add_argument("--netlists", type=pathlib.Path, default=NETLIST_DIR,
                        help="folder of the netlists from signoff extract (default build/extracted)")
    parser.add_argument("--run", type=pathlib.Path, default=RUN_DIR,
                        help="folder for the jobs (default build/sweep/cross_corners)")
    parser.add_argument("--out", type=pathlib.Path, default=REPORT,
                        help="report to write (default doc/results/dclk_cross_corners.rst)")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= cores:
        parser.error(f"-j must be between 1 and {cores}, the number of cores")

    try:
        results, run = study(args.netlists, args.run, args.out, args.jobs)
    except (CrossCornerError, CharacteriseError, measure.MeasureError, ngspice.NgspiceError, kit.KitError,
            OSError) as error:
        print(f"crosscorner: {error}", file=sys.stderr)
        print(f"crosscorner: no report written to {args.out}", file=sys.stderr)
        return 2

    print("\n".join(margin_table(results)))
    print("\n".join(least_table(results)))
    print(f"wrote {args.out} in {run['seconds']:.0f} s with {args.jobs} ngspice processes at once")
    negative = negative_margins(results)
    for result, edge, margin in negative:
        print(f"crosscorner: {edge} margin at {result.point.label} is {picoseconds(margin)} ps", file=sys.stderr)
    return 1 if negative else 0


if __name__ == "__main__":
    sys.exit(main())
