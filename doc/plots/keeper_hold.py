"""X and NOD of the extracted Domino OR4 in the keeper hold test, with its keeper and without it.

The deck is the hold bench, benches/keeper_hold.sp, where CLK stops high for 1 us with every input at 0.2 V and
10 fF on X. The script runs it twice at one corner, once on the extracted netlist as it is and once on a copy
from which the keeper device has been taken out, and draws both runs for the datasheet. It prints the peak of X
in each run and the time at which X first reaches 10% of VDD without the keeper.
"""

import argparse
import hashlib
import pathlib
import sys
import tomllib

import numpy

from lipipe import kit
from lipipe.characterise import ngspice
from lipipe.characterise.corners import LIMITS, Corner, read_corners, shown
from lipipe.characterise.deck import header, number
from lipipe.plots import PlotError, write_svg
from lipipe.schematic import SchematicError, read_subcircuit, spice_number

ROOT = pathlib.Path(__file__).resolve().parents[2]
CELL = "lipipe_domor4_1"
EXTRACTED = ROOT / "build" / "extracted"
SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"
BENCH = ROOT / "benches" / "keeper_hold.sp"
INSTANCE = "xor4"
LIMIT_ROW = "keeper_hold"
VECTORS = ["v(clk)", "v(x)", f"v({INSTANCE}.nod)"]

# X's level for the crossing time, as a share of VDD (finding R1)
CROSSING = 0.1

RUNS = (("keeper", "with keeper", "#1f3b73"), ("no_keeper", "keeper removed", "#b8442e"))


class HoldError(RuntimeError):
    pass


# keeper

def keeper_length(path=SCHEMATIC):
    """Length in um of the schematic's keeper, the PMOS on X from NOD to VDD."""
    try:
        _, devices = read_subcircuit(path, CELL)
    except SchematicError as error:
        raise HoldError(str(error)) from None
    found = [device for device in devices.values()
             if device.band == "pmos" and device.gate == "X" and {device.drain, device.source} == {"NOD", "VDD"}]
    if len(found) != 1:
        raise HoldError(f"{path}: {CELL} has {len(found)} keeper devices on X from NOD to VDD, not one")
    return found[0].l


def extracted_devices(text, where):
    """(line number, name, drain, gate, source, model, length in um) of each MOS device of the extracted cell."""
    lines, inside, seen = [], False, False
    for row, raw in enumerate(text.splitlines()):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise HoldError(f"{where}:{row + 1}: continuation lines are not read here")
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == CELL
            seen = seen or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm":
            if len(words) < 6 or any("=" in word for word in words[:6]):
                raise HoldError(f"{where}:{row + 1}: device line with fewer than four nets and a model")
            lengths = [word.split("=", 1)[1] for word in words[6:] if word.lower().startswith("l=")]
            if len(lengths) != 1:
                raise HoldError(f"{where}:{row + 1}: {words[0]} has {len(lengths)} l= parameters")
            length = spice_number(lengths[0], f"{where}:{row + 1}") * 1e6
            lines.append((row, words[0], *(word.lower() for word in words[1:4]), words[5].lower(), length))
        elif inside and keyword[0] not in "cr":
            raise HoldError(f"{where}:{row + 1}: '{words[0]}' is neither a device nor wiring")
    if not seen:
        raise HoldError(f"{where}: no .subckt {CELL}")
    return lines


def remove_keeper(text, length, where):
    """The netlist without its keeper, found by its nets and its length. The wiring stays as extracted."""
    found = [device for device in extracted_devices(text, where)
             if "pmos" in device[5] and device[3] == "x" and {device[2], device[4]} == {"nod", "vdd"}
             and abs(device[6] - length) < 1e-6]
    if len(found) != 1:
        raise HoldError(f"{where}: {len(found)} PMOS devices on X from nod to VDD with L = {length:g} um, "
                        f"where the keeper must be exactly one")
    lines = text.splitlines(keepends=True)
    del lines[found[0][0]]
    return "".join(lines), found[0][1]


# deck

def bench_lines(path=BENCH):
    """The bench's sources, cell and load, and the words of its .tran line."""
    if not path.is_file():
        raise HoldError(f"no bench at {path}")
    lines = path.read_text().splitlines()[1:]
    body = [line for line in lines
            if line.strip().lower() != ".end" and not line.lower().startswith((".tran", ".meas"))]
    transients = [line.split() for line in lines if line.lower().startswith(".tran")]
    if len(transients) != 1 or len(transients[0]) < 3:
        raise HoldError(f"{path} has {len(transients)} .tran lines, not one with a stop time")
    if not any(line.split()[:1] == [INSTANCE] and line.split()[-1] == CELL for line in body):
        raise HoldError(f"{path} has no instance {INSTANCE} of {CELL}")
    return body, transients[0][1:]


# In batch mode ngspice runs a deck's own .tran before its .control block and measures again
# at its end, so the bench's transient moves into the block and its measures stay out.
def build_deck(corner, netlist, body, transient):
    lines = header(f"{CELL} keeper hold at {corner.name}, for the datasheet waveform", corner, [netlist])
    lines += [f".param vdd={number(corner.vdd)}", *body, "", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {' '.join(transient)}", f"wrdata waves.txt {' '.join(VECTORS)}", ".endc", ".end", ""]
    return "\n".join(lines)


# figures

def first_rise(time, values, level):
    """Time at which values first pass level going up, by linear interpolation, or None."""
    above = values > level
    steps = numpy.nonzero(~above[:-1] & above[1:])[0]
    if not steps.size:
        return None
    step = steps[0]
    share = (level - values[step]) / (values[step + 1] - values[step])
    return time[step] + share * (time[step + 1] - time[step])


def hold_figures(waves, vdd):
    """Peak of X and droop of NOD after CLK rises, and the time from that rise to X at 10% of VDD."""
    time = waves["time"]
    start = first_rise(time, waves["v(clk)"], vdd / 2)
    if start is None:
        raise HoldError("CLK never rises through half the supply")
    after = time >= start
    x, nod = waves["v(x)"][after], waves[f"v({INSTANCE}.nod)"][after]
    crossing = first_rise(time[after], x, CROSSING * vdd)
    return {"clk_rise": start, "x_peak": x.max(), "nod_droop": vdd - nod.min(),
            "x_crossing": None if crossing is None else crossing - start}


def hold_limit(path=LIMITS):
    """The locked keeper_hold row's highest X."""
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HoldError(f"cannot read the limits at {path}: {error}") from None
    rows = [row for row in data.get("spec", []) if row.get("name") == LIMIT_ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise HoldError(f"{path} has no single row {LIMIT_ROW} with a max")
    return float(rows[0]["max"])


def check(figures, vdd, limit):
    """X must stay under the row's limit with the keeper and reach 10% of VDD without it, or the plot shows nothing."""
    if figures["keeper"]["x_peak"] > limit:
        raise HoldError(f"with the keeper X reached {figures['keeper']['x_peak']:.4f} V, above the "
                        f"{LIMIT_ROW} limit of {limit:g} V")
    if figures["no_keeper"]["x_crossing"] is None:
        raise HoldError(f"without the keeper X stayed below {CROSSING:.0%} of VDD ({CROSSING * vdd:.3f} V), "
                        f"peaking at {figures['no_keeper']['x_peak']:.4f} V")


# plot

def draw(waves, corner, keeperless, output, comment):
    import matplotlib
    matplotlib.use("svg")
    import matplotlib.pyplot as pyplot

    matplotlib.rcParams.update({"svg.fonttype": "none", "svg.hashsalt": "lipipe", "font.size": 8,
                                "axes.linewidth": 0.6, "lines.linewidth": 1.0})
    figure, axes = pyplot.subplots(2, 1, sharex=True, figsize=(7.0, 3.6))
    for axis, (name, vector) in zip(axes, (("NOD", f"v({INSTANCE}.nod)"), ("X", "v(x)"))):
        for run, label, colour in RUNS:
            axis.plot(waves[run]["time"] * 1e9, waves[run][vector], color=colour, label=label)
        highest = max(waves[run][vector].max() for run, _, _ in RUNS)
        lowest = min(waves[run][vector].min() for run, _, _ in RUNS)
        axis.set_ylim(min(-0.1, lowest - 0.05), max(corner.vdd + 0.1, highest + 0.05))
        axis.set_yticks([0, corner.vdd])
        axis.set_ylabel(name, rotation=0, ha="right", va="center")
        axis.spines[["top", "right"]].set_visible(False)

    # 10% of VDD and the keeperless crossing
    level = CROSSING * corner.vdd
    axes[1].axhline(level, color="#888888", linestyle=":", linewidth=0.8)
    axes[1].text(axes[1].get_xlim()[1], level, f" {CROSSING:.0%} of VDD", va="bottom", ha="right", color="#555555")
    crossing = keeperless["clk_rise"] + keeperless["x_crossing"]
    axes[1].plot([crossing * 1e9], [level], marker="o", markersize=3, color=RUNS[1][2])

    axes[0].legend(loc="lower right", frameon=False)
    axes[1].set_xlabel(f"time (ns), {CELL} extracted, {corner.name} {number(corner.vdd)} V {number(corner.temp)} C, "
                       f"CLK high from 2 ns, inputs at 0.2 V, 10 fF on X")
    figure.text(0.01, 0.5, "V", rotation=90, va="center")
    figure.subplots_adjust(left=0.1, right=0.98, top=0.97, bottom=0.13, hspace=0.2)
    write_svg(figure, output, comment)


def inputs_comment(corner, netlist):
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()[:12]
    return (f"Generated by doc/plots/keeper_hold.py from {shown(netlist, ROOT)} (sha256 {digest}) and "
            f"{shown(BENCH, ROOT)} with the kit's cornerMOSlv.lib section {corner.models} at "
            f"{number(corner.vdd)} V and {number(corner.temp)} C. Changes made here are lost on the next run.")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", type=float, help="a temperature in C in place of the corner's own")
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build" / "plots" / "keeper_hold")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc" / "datasheets")
    options = parser.parse_args(argv)

    corners = {corner.name: corner for corner in read_corners()}
    if options.corner not in corners:
        raise HoldError(f"no corner {options.corner}; the configuration names {', '.join(corners)}")
    corner = corners[options.corner]
    if options.temp is not None:
        corner = Corner(corner.name, corner.process, corner.vdd, options.temp)
    netlist = EXTRACTED / f"{CELL}.spice"
    if not netlist.is_file():
        raise HoldError(f"no extracted netlist {netlist}; run signoff extract first")
    kit.models_dir()
    limit = hold_limit()
    body, transient = bench_lines()
    stop = spice_number(transient[1], str(BENCH))

    # the netlist as extracted, and a copy without the keeper
    length = keeper_length()
    stripped, removed = remove_keeper(netlist.read_text(), length, str(netlist))
    copy = options.run / "no_keeper" / f"{CELL}.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(stripped)

    # one simulation each
    waves, figures = {}, {}
    for (run, _, _), path in zip(RUNS, (netlist, copy)):
        ngspice.run(build_deck(corner, path, body, transient), options.run / run, "hold")
        waves[run] = ngspice.read_wrdata(options.run / run / "waves.txt", VECTORS, stop)
        figures[run] = hold_figures(waves[run], corner.vdd)
    check(figures, corner.vdd, limit)

    where = f"{CELL} {corner.name} {number(corner.vdd)} V {number(corner.temp)} C"
    for run, label, _ in RUNS:
        print(f"{where}, {label}: X peak {figures[run]['x_peak'] * 1e3:.2f} mV, "
              f"NOD droop {figures[run]['nod_droop'] * 1e3:.2f} mV")
    print(f"{where}, {RUNS[1][1]} ({removed}, L = {length:g} um): X reaches {CROSSING:.0%} of VDD "
          f"{figures['no_keeper']['x_crossing'] * 1e9:.1f} ns after CLK rises")

    options.output.mkdir(parents=True, exist_ok=True)
    output = options.output / f"{CELL}_hold.svg"
    draw(waves, corner, figures["no_keeper"], output, inputs_comment(corner, netlist))
    print(f"wrote {output} ({output.stat().st_size} bytes)")
    return figures


if __name__ == "__main__":
    try:
        main()
    except (HoldError, ngspice.NgspiceError, kit.KitError, SchematicError, PlotError) as error:
        sys.exit(f"keeper_hold: {error}")
