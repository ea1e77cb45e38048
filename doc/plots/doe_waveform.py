"""Waveforms of the extracted DOE gates over three cycles, drawn as SVG for their datasheets.

Both gates run in one ngspice deck as in the doe_timing bench: each has its own supply and its own
lipipe_cdly, one lipipe_bias serves both delay cells, and input A alternates between cycles. The script
checks that each gate gave the NOR of its inputs in every cycle shown, prints the output-stage figures
of the run, and can set them beside the Liberty tables at the same slew and load.
"""

import argparse
import hashlib
import pathlib
import sys

import numpy

from lipipe import kit
from lipipe.characterise import liberty, ngspice
from lipipe.characterise.corners import read_corners
from lipipe.characterise.deck import header, number
from lipipe.plots import PlotError, write_svg

ROOT = pathlib.Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ("lipipe_bias", "lipipe_cdly", "lipipe_doenor2_1", "lipipe_doenor4_1")

PERIOD = 2.5e-9
FIRST_RISE = 0.5e-9
EDGE = 50e-12
LOAD = 11e-15
MAX_STEP = 5e-12

# Cycle 1 starts from the operating point with the bias still settling, so the plot shows
# cycles 3 to 5, where A is high, low and high again.
SHOWN = (3, 4, 5)
WINDOW = (FIRST_RISE + (SHOWN[0] - 1) * PERIOD - 0.25e-9, FIRST_RISE + SHOWN[-1] * PERIOD - 0.25e-9)
STOP = WINDOW[1] + 0.25e-9

GATES = {
    "lipipe_doenor2_1": {"suffix": "2", "inputs": "a 0"},
    "lipipe_doenor4_1": {"suffix": "4", "inputs": "a 0 0 0"},
}

PHASES = (
    ("evaluation", (1, 0), "#dbe8f6"),
    ("output open", (1, 1), "#d5eed5"),
    ("hold", (0, 1), "#f6ecd0"),
    ("precharge", (0, 0), "#eeeeee"),
)


class WaveformError(RuntimeError):
    pass


# deck

def build_deck(corner, netlists):
    vdd = number(corner.vdd)
    lines = header(f"DOE gates over five cycles at {corner.name}, for the datasheet waveforms", corner, netlists)
    lines += [
        f"vdd vdd 0 {vdd}",
        f"vdd2 vdd2 0 {vdd}",
        f"vdd4 vdd4 0 {vdd}",
        "xbias vbn vbp vdd 0 lipipe_bias",
        "xdly2 clk vbn vbp clkd2 vdd 0 lipipe_cdly",
        "xdly4 clk vbn vbp clkd4 vdd 0 lipipe_cdly",
        f"vclk clk 0 pulse(0 {vdd} {number(FIRST_RISE)} {number(EDGE)} {number(EDGE)} "
        f"{number(PERIOD / 2 - EDGE)} {number(PERIOD)})",
        f"va a 0 pulse(0 {vdd} 0 {number(EDGE)} {number(EDGE)} {number(PERIOD - EDGE)} {number(2 * PERIOD)})",
    ]
    for name, gate in GATES.items():
        suffix = gate["suffix"]
        lines += [f"x{suffix} {gate['inputs']} clk clkd{suffix} y{suffix} vdd{suffix} 0 {name}",
                  f"cy{suffix} y{suffix} 0 {number(LOAD)}"]
    vectors = ["v(clk)", "v(a)"]
    for gate in GATES.values():
        suffix = gate["suffix"]
        vectors += [f"v(clkd{suffix})", f"v(x{suffix}.nod)", f"v(y{suffix})", f"i(vdd{suffix})"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1e-12 {number(STOP)} 0 {number(MAX_STEP)}",
              f"wrdata waves.txt {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines), vectors


# crossings and phases

def crossings(time, values, level, edge):
    """Times at which values pass level on the given edge, by linear interpolation."""
    above = values > level
    if edge == "rise":
        steps = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = numpy.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - values[steps]) / (values[steps + 1] - values[steps])
    return time[steps] + share * (time[steps + 1] - time[steps])


def first_after(times, start, what):
    later = times[times > start]
    if not later.size:
        raise WaveformError(f"no {what} after {start * 1e9:.3f} ns")
    return later[0]


def phases(time, clk, clkd, vdd):
    """(name, start, end, colour) of every phase inside the window, from the clocks' 50% crossings."""
    edges = sorted([(t, "clk", 1) for t in crossings(time, clk, vdd / 2, "rise")]
                   + [(t, "clk", 0) for t in crossings(time, clk, vdd / 2, "fall")]
                   + [(t, "clkd", 1) for t in crossings(time, clkd, vdd / 2, "rise")]
                   + [(t, "clkd", 0) for t in crossings(time, clkd, vdd / 2, "fall")])
    levels = {"clk": 0, "clkd": 0}
    names = {levels_: (name, colour) for name, levels_, colour in PHASES}
    spans, start = [], time[0]
    for moment, clock, level in edges:
        name, colour = names[(levels["clk"], levels["clkd"])]
        spans.append((name, start, moment, colour))
        levels[clock] = level
        start = moment
    name, colour = names[(levels["clk"], levels["clkd"])]
    spans.append((name, start, time[-1], colour))
    return [(name, max(a, WINDOW[0]), min(b, WINDOW[1]), colour)
            for name, a, b, colour in spans if b > WINDOW[0] and a < WINDOW[1]]


# checks and figures

def edge_figures(waves, suffix, vdd):
    """CLKD's 20-80% times and CLKD-to-Y delays at 50% in each shown cycle, after checking Y's level."""
    time = waves["time"]
    clk, clkd, y = waves["v(clk)"], waves[f"v(clkd{suffix})"], waves[f"v(y{suffix})"]
    clk_rises = crossings(time, clk, vdd / 2, "rise")
    figures = []
    for cycle in SHOWN:
        start = clk_rises[cycle - 1]
        a_high = cycle % 2 == 1
        rise = first_after(crossings(time, clkd, vdd / 2, "rise"), start, "CLKD rise")
        fall = first_after(crossings(time, clkd, vdd / 2, "fall"), rise, "CLKD fall")
        inside = (time > rise + 0.4e-9) & (time < fall)
        peak = y[(time > start) & (time < fall)].max()
        if a_high and peak > 0.1 * vdd:
            raise WaveformError(f"cycle {cycle}, A high: Y of gate {suffix} reached {peak:.3f} V")
        if not a_high and y[inside].min() < 0.9 * vdd:
            raise WaveformError(f"cycle {cycle}, A low: Y of gate {suffix} fell to {y[inside].min():.3f} V")
        if a_high:
            continue
        slew_rise = (first_after(crossings(time, clkd, 0.8 * vdd, "rise"), start, "CLKD at 80%")
                     - first_after(crossings(time, clkd, 0.2 * vdd, "rise"), start, "CLKD at 20%"))
        slew_fall = (first_after(crossings(time, clkd, 0.2 * vdd, "fall"), rise, "CLKD at 20%")
                     - first_after(crossings(time, clkd, 0.8 * vdd, "fall"), rise, "CLKD at 80%"))

        # The gate's supply energy over each CLKD edge, less the load's C·V² on the rise. The fall
        # window closes before A rises again in precharge.
        supply = waves[f"i(vdd{suffix})"]
        clk_fall = first_after(crossings(time, clk, vdd / 2, "fall"), start, "CLK fall")
        a_rise = first_after(crossings(time, waves["v(a)"], vdd / 2, "rise"), fall, "A rise")
        energy_rise = -vdd * integral(time, supply, rise - 0.15e-9, clk_fall - 0.05e-9) - LOAD * vdd * vdd
        energy_fall = -vdd * integral(time, supply, fall - 0.15e-9, a_rise - 0.05e-9)
        figures.append({
            "cycle": cycle,
            "energy_rise": energy_rise,
            "energy_fall": energy_fall,
            "clkd_rise_slew": slew_rise,
            "clkd_fall_slew": slew_fall,
            "tout_rise": first_after(crossings(time, y, vdd / 2, "rise"), rise, "Y rise") - rise,
            "tout_fall": first_after(crossings(time, y, vdd / 2, "fall"), fall, "Y fall") - fall,
        })
    return figures


def integral(time, values, start, end):
    inside = (time >= start) & (time <= end)
    return numpy.trapezoid(values[inside], time[inside])


def liberty_delays(path, cell, slew_ns, load_pf):
    """cell_rise and cell_fall of CLKD to Y at one point, read as a timer reads them."""
    library = liberty.parse(pathlib.Path(path).read_text())
    cells = library.find("cell", cell)
    if not cells:
        raise WaveformError(f"{path} has no cell {cell}")
    pins = cells[0].find("pin", "Y")
    if not pins:
        raise WaveformError(f"{path}: {cell} has no pin Y")
    delays = {}
    for kind, timing_type in (("cell_rise", "rising_edge"), ("cell_fall", "falling_edge")):
        try:
            table = liberty.timing_table(library, cell, "Y", "CLKD", kind, timing_type)
        except liberty.LibertyError as error:
            raise WaveformError(f"{path}: {cell} lacks a CLKD edge arc to Y: {error}") from None
        delays[kind] = table.lookup(slew_ns[kind], load_pf)
    powers = [group for group in pins[0].find("internal_power") if group.attributes.get("related_pin") == "CLKD"]
    if len(powers) != 1:
        raise WaveformError(f"{path}: {cell} has {len(powers)} CLKD energy groups on Y")
    for kind, edge in (("rise_power", "cell_rise"), ("fall_power", "cell_fall")):
        delays[kind] = liberty.read_table(powers[0].find(kind)[0]).lookup(slew_ns[edge], load_pf)
    return delays


# plot

def draw(waves, suffix, cell, corner, output, comment):
    import matplotlib
    matplotlib.use("svg")
    import matplotlib.pyplot as pyplot
    from matplotlib.patches import Patch

    matplotlib.rcParams.update({"svg.fonttype": "none", "svg.hashsalt": "lipipe", "font.size": 8,
                                "axes.linewidth": 0.6, "lines.linewidth": 1.0})
    time = waves["time"]
    shown = (time >= WINDOW[0]) & (time <= WINDOW[1])
    traces = (("CLK", waves["v(clk)"]), ("CLKD", waves[f"v(clkd{suffix})"]), ("A", waves["v(a)"]),
              ("NOD", waves[f"v(x{suffix}.nod)"]), ("Y", waves[f"v(y{suffix})"]))
    spans = phases(time, waves["v(clk)"], waves[f"v(clkd{suffix})"], corner.vdd)

    figure, axes = pyplot.subplots(len(traces), 1, sharex=True, figsize=(7.0, 4.6))
    for axis, (name, values) in zip(axes, traces):
        for _, start, end, colour in spans:
            axis.axvspan(start * 1e9, end * 1e9, color=colour, linewidth=0)
        axis.plot(time[shown] * 1e9, values[shown], color="#1f3b73")
        axis.set_ylim(min(-0.15, values[shown].min() - 0.05), max(corner.vdd + 0.15, values[shown].max() + 0.05))
        axis.set_yticks([0, corner.vdd])
        axis.set_ylabel(name, rotation=0, ha="right", va="center")
        axis.spines[["top", "right"]].set_visible(False)

    # phase key
    handles = [Patch(color=colour, label=name) for name, _, colour in PHASES]
    figure.legend(handles=handles, loc="upper center", ncol=len(PHASES), frameon=False)

    axes[-1].set_xlim(WINDOW[0] * 1e9, WINDOW[1] * 1e9)
    axes[-1].set_xlabel(f"time (ns), {cell} extracted, {corner.name}, 400 MHz, 11 fF on Y; A high, low, high")
    figure.text(0.01, 0.5, "V", rotation=90, va="center")
    figure.subplots_adjust(left=0.1, right=0.98, top=0.93, bottom=0.1, hspace=0.25)
    write_svg(figure, output, comment)


def inputs_comment(corner, netlists):
    named = ", ".join(f"{path.relative_to(ROOT)} (sha256 {hashlib.sha256(path.read_bytes()).hexdigest()[:12]})"
                      for path in netlists)
    return (f"Generated by doc/plots/doe_waveform.py from {named} with the kit's cornerMOSlv.lib "
            f"section {corner.models} at {number(corner.vdd)} V and {number(corner.temp)} C. "
            f"Changes made here are lost on the next run.")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build" / "plots" / "doe_waveform")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc" / "datasheets")
    parser.add_argument("--liberty", type=pathlib.Path,
                        help="a Liberty file of the same corner, to read CLKD to Y at the run's slews and load")
    options = parser.parse_args(argv)

    corners = {corner.name: corner for corner in read_corners()}
    if options.corner not in corners:
        raise WaveformError(f"no corner {options.corner}; the configuration names {', '.join(corners)}")
    corner = corners[options.corner]
    netlists = [EXTRACTED / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        raise WaveformError(f"no extracted netlist {', '.join(missing)}; run signoff extract first")
    kit.models_dir()

    # simulation
    deck, vectors = build_deck(corner, netlists)
    ngspice.run(deck, options.run, "waveform")
    waves = ngspice.read_wrdata(options.run / "waves.txt", vectors, STOP)

    # one plot and one line of figures a gate
    comment = inputs_comment(corner, netlists)
    options.output.mkdir(parents=True, exist_ok=True)
    for cell, gate in GATES.items():
        suffix = gate["suffix"]
        for figures in edge_figures(waves, suffix, corner.vdd):
            print(f"{cell} {corner.name} cycle {figures['cycle']}: "
                  f"CLKD rise {figures['clkd_rise_slew'] * 1e12:.1f} ps and fall "
                  f"{figures['clkd_fall_slew'] * 1e12:.1f} ps (20-80%), "
                  f"t_out rise {figures['tout_rise'] * 1e12:.1f} ps, fall {figures['tout_fall'] * 1e12:.1f} ps")
            if options.liberty:
                slews = {"cell_rise": figures["clkd_rise_slew"] * 1e9, "cell_fall": figures["clkd_fall_slew"] * 1e9}
                delays = liberty_delays(options.liberty, cell, slews, LOAD * 1e12)
                print(f"  Liberty {options.liberty.name} at those slews and 11 fF: "
                      f"rise {delays['cell_rise'] * 1e3:.1f} ps ({delays['cell_rise'] * 1e-9 / figures['tout_rise']:.3f}"
                      f" of the run), fall {delays['cell_fall'] * 1e3:.1f} ps "
                      f"({delays['cell_fall'] * 1e-9 / figures['tout_fall']:.3f} of the run)")
                print(f"  energy of the run, CLKD rise {figures['energy_rise'] * 1e15:.2f} fJ and fall "
                      f"{figures['energy_fall'] * 1e15:.2f} fJ; Liberty rise {delays['rise_power'] * 1e3:.2f} fJ "
                      f"and fall {delays['fall_power'] * 1e3:.2f} fJ")
        output = options.output / f"{cell}_waveform.svg"
        draw(waves, suffix, cell, corner, output, comment)
        print(f"wrote {output} ({output.stat().st_size} bytes)")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, ngspice.NgspiceError, liberty.LibertyError, kit.KitError, PlotError) as error:
        sys.exit(f"doe_waveform: {error}")
