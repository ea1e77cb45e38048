"""Input constraints of the DOE NOR4 shown on the extracted gate with its own delay cell and bias.

A falls at the setup time that the committed Liberty of the corner gives for A against the rise of CLK, and once
100 ps later, and Y is sampled at a fixed time after CLKD rises. Two more runs raise A in the hold phase, just after
CLK falls and just before CLKD falls, and report how low Y goes while CLKD is still high.
"""

import os
import pathlib
import sys

from lipipe.characterise import liberty, measure, ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "lipipe_doenor4_1"

# The late run falls this long after the setup time. It must land past the hold time of the falling input,
# where Y stays low, so it must exceed the gap between the setup and hold tables at the middle slews.
LATE = 100e-12

# Y is sampled this long after CLKD rises, when a Y that rose in time is at its rail at both corners.
SAMPLE = 250e-12

LOAD = "5f"
CLK_START = 1e-9
CLK_HIGH = 2e-9
STOP_AFTER = 1.5e-9

DECK = """\
* DOE NOR4, A falling around its setup time and rising in the hold phase
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vbias vddbias 0 {vdd}
vclk clk 0 pwl(0 0 {clk_rise} 0 {clk_high} {vdd} {clk_fall} {vdd} {clk_low} 0)
{copies}
.tran 1p {stop} 0 5p
{measures}
.end
"""

COPY = """\
xbias_{name} vbn_{name} vbp_{name} vddbias 0 lipipe_bias
xdelay_{name} clk vbn_{name} vbp_{name} clkd_{name} vdd 0 lipipe_cdly
vdata_{name} a_{name} 0 {data}
xgate_{name} a_{name} 0 0 0 clk clkd_{name} y_{name} vdd 0 lipipe_doenor4_1
cload_{name} y_{name} 0 {load}
"""


class BenchError(RuntimeError):
    pass


def number(value):
    return f"{value:.6e}"


def setup_point(path):
    """Related slew, data slew and setup in s at the middle of A's setup table against CLK."""
    if not path.is_file():
        raise BenchError(f"no Liberty at {path}")
    table = liberty.timing_table(liberty.parse(path.read_text()), CELL, "A", "CLK", "fall_constraint", "setup_rising")
    i, j = len(table.index_1) // 2, len(table.index_2) // 2
    return table.index_1[i] * 1e-9, table.index_2[j] * 1e-9, table.values[i][j] * 1e-9


def ramp(slew):
    """0 to 100% time of a straight ramp whose 20 to 80% time is slew."""
    return slew / 0.6


def falling(middle, edge, vdd):
    return f"pwl(0 {vdd} {number(middle - edge / 2)} {vdd} {number(middle + edge / 2)} 0)"


def rising(start, edge, vdd):
    return f"pwl(0 0 {number(start)} 0 {number(start + edge)} {vdd})"


def run(folder, name, vdd, clock_edge, copies, measures, expected):
    clk_fall = CLK_START + clock_edge + CLK_HIGH
    text = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], vdd=vdd,
                       clk_rise=number(CLK_START), clk_high=number(CLK_START + clock_edge),
                       clk_fall=number(clk_fall), clk_low=number(clk_fall + clock_edge),
                       stop=number(clk_fall + clock_edge + STOP_AFTER),
                       copies="\n".join(COPY.format(name=copy, data=data, load=LOAD) for copy, data in copies),
                       measures="\n".join(measures))
    log = ngspice.run(text, folder, name=name)
    return measure.read_figures(log, expected)


def main(arguments):
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    path = pathlib.Path(arguments[0]) if arguments else ROOT / "lib" / f"lipipe_{corner}.lib"
    half, high = 0.5 * vdd, 0.9 * vdd

    try:
        related_slew, data_slew, setup = setup_point(path)
        clock_edge, data_edge = ramp(related_slew), ramp(data_slew)
        clk_rise = CLK_START + clock_edge / 2
        clk_fall = CLK_START + clock_edge + CLK_HIGH + clock_edge / 2

        # clock timing with A low
        timing = run(folder, "timing", vdd, clock_edge, [("held", "0")],
                     [f".meas tran clkd_rise when v(clkd_held)={half} rise=1",
                      f".meas tran clkd_fall when v(clkd_held)={half} fall=1",
                      f".meas tran clkd_start_fall when v(clkd_held)={high} fall=1"],
                     ["clkd_rise", "clkd_fall", "clkd_start_fall"])
        sample = timing["clkd_rise"] + SAMPLE

        # A falling at the setup time and late, A rising after CLK falls and before CLKD does
        copies = [("held", "0"),
                  ("setup", falling(clk_rise - setup, data_edge, vdd)),
                  ("late", falling(clk_rise - setup + LATE, data_edge, vdd)),
                  ("after_clk", rising(clk_fall + clock_edge / 2, data_edge, vdd)),
                  ("before_clkd", rising(timing["clkd_start_fall"] - data_edge, data_edge, vdd))]
        measures = [f".meas tran {name}_y find v(y_{name}) at={number(sample)}" for name in ("held", "setup", "late")]
        for name in ("after_clk", "before_clkd"):
            measures += [f".meas tran {name}_y_min min v(y_{name}) from={number(clk_fall)} "
                         f"to={number(timing['clkd_fall'])}",
                         f".meas tran {name}_nod_min min v(xgate_{name}.nod) from={number(clk_fall)} "
                         f"to={number(timing['clkd_fall'])}"]
        expected = [measure_line.split()[2] for measure_line in measures]
        figures = run(folder, "setup", vdd, clock_edge, copies, measures, expected)
    except (BenchError, liberty.LibertyError, measure.MeasureError, ngspice.NgspiceError) as error:
        print(f"doe_setup: {error}", file=sys.stderr)
        return 1

    print(f"setup_ps = {setup * 1e12:.4g}")
    print(f"dclk_ps = {(timing['clkd_rise'] - clk_rise) * 1e12:.4g}")
    for name in ("held", "setup", "late"):
        print(f"{name}_y_v = {figures[f'{name}_y']:.4g}")
    for name in ("after_clk", "before_clkd"):
        print(f"{name}_y_min_v = {figures[f'{name}_y_min']:.4g}")
        print(f"{name}_nod_min_v = {figures[f'{name}_nod_min']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
