import re

import pytest

from conftest import CASES, ROOT
from lipipe import kit
from lipipe.characterise import constraints, corners, measure, ngspice
from lipipe.characterise import library as cell_list

NOR2 = cell_list.CELLS["lipipe_doenor2_1"]
NOR4 = cell_list.CELLS["lipipe_doenor4_1"]
CHECKS = {check.name: check for check in constraints.CHECKS}
EXTRACTED = [ROOT / "build" / "extracted" / f"{cell}.spice"
             for cell in ("lipipe_doenor4_1", "lipipe_cdly", "lipipe_bias")]
PREFIX = "tt/lipipe_doenor2_1"
VDD = 1.2


def typical():
    return next(corner for corner in corners.read_corners() if corner.name == "tt")


def extracted():
    missing = [str(path.relative_to(ROOT)) for path in EXTRACTED if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing; run signoff extract on the cells first")
    return EXTRACTED


# pass limits, judged by the deck's own lines on drawn waveforms

JUDGE_DECK = """\
* {name}
vclkd CLKD 0 pwl({clkd})
vy Y 0 pwl({y})
.control
let verdict = 0
let until = 0
let reference = 100e-12
tran 0.1e-12 {stop} 0 0.1e-12
{lines}
print verdict
.endc
.end
"""


def judge(tmp_path, check, clkd, y, times):
    stop = times.stop + 20e-12
    lines = "\n".join(constraints.verdict_lines(CHECKS[check], VDD, times, "case"))
    text = JUDGE_DECK.format(name=check, clkd=clkd, y=y, stop=stop, lines=lines)
    return measure.read_figures(ngspice.run(text, tmp_path, name="judge"), ["verdict"])["verdict"] == 1.0


def times(stop=1e-9, window=0.2e-9):
    return constraints.Layout(related=0.1e-9, window=window, stop=stop, failing=0, passing=0, clk="")


# CLKD crosses 50% at 0.3 ns, so a 100 ps reference allows Y up to 0.41 ns.
@pytest.mark.parametrize("crossing, passes", [(409.5e-12, True), (410.5e-12, False)])
def test_setup_just_inside_and_past_the_late_limit(tmp_path, crossing, passes):
    y = f"0 0 {crossing - 10e-12} 0 {crossing + 10e-12} {VDD}"
    assert judge(tmp_path, "setup_rising_clk", f"0 0 0.29n 0 0.31n {VDD}", y, times()) == passes


@pytest.mark.parametrize("level, passes", [(0.9 * VDD + 0.002, True), (0.9 * VDD - 0.002, False)])
def test_setup_just_inside_and_past_the_final_level(tmp_path, level, passes):
    y = f"0 0 0.33n 0 0.35n {VDD} 0.6n {VDD} 0.7n {level}"
    assert judge(tmp_path, "setup_rising_clk", f"0 0 0.29n 0 0.31n {VDD}", y, times()) == passes


@pytest.mark.parametrize("check", ["hold_rising_clk", "setup_rising_clkd"])
@pytest.mark.parametrize("peak, passes", [(0.1 * VDD - 0.002, True), (0.1 * VDD + 0.002, False)])
def test_low_output_just_inside_and_past_the_limit(tmp_path, check, peak, passes):
    y = f"0 0 0.5n 0 0.55n {peak} 0.6n 0"
    assert judge(tmp_path, check, f"0 0 0.29n 0 0.31n {VDD}", y, times()) == passes


def test_low_output_before_the_window_is_not_judged(tmp_path):
    y = f"0 0 0.12n 0 0.15n {VDD} 0.18n 0"
    assert judge(tmp_path, "hold_rising_clk", f"0 0 0.29n 0 0.31n {VDD}", y, times())


@pytest.mark.parametrize("dip, passes", [(0.9 * VDD + 0.002, True), (0.9 * VDD - 0.002, False)])
def test_high_output_just_inside_and_past_the_limit(tmp_path, dip, passes):
    clkd = f"0 {VDD} 0.69n {VDD} 0.71n 0"
    y = f"0 {VDD} 0.4n {VDD} 0.45n {dip} 0.5n {VDD} 0.75n {VDD} 0.85n 0"
    assert judge(tmp_path, "hold_falling_clk", clkd, y, times()) == passes


def test_high_output_judged_until_clkd_falls(tmp_path):
    """Y falls after CLKD does, as the precharge pulls it down, and that is no fail."""
    clkd = f"0 {VDD} 0.69n {VDD} 0.71n 0"
    y = f"0 {VDD} 0.70n {VDD} 0.80n 0"
    assert judge(tmp_path, "hold_falling_clk", clkd, y, times())


# brackets

@pytest.mark.parametrize("check", constraints.CHECKS, ids=lambda check: check.name)
@pytest.mark.parametrize("related, data", [(0.01, 0.01), (0.5, 0.5), (0.01, 0.5)])
def test_bisection_ends_near_one_ps(check, related, data):
    times = constraints.layout(check, VDD, related, data, 1.5e-9)
    width = abs(times.passing - times.failing)
    assert 0.5e-12 < width / 2 ** times.steps <= constraints.RESOLUTION
    assert times.passing > times.failing


@pytest.mark.parametrize("check", constraints.CHECKS, ids=lambda check: check.name)
def test_every_edge_starts_inside_the_run(check):
    times = constraints.layout(check, VDD, 0.5, 0.5, 1.5e-9)
    before, after = constraints.half(0.5), constraints.span(0.5) - constraints.half(0.5)
    for value in (times.passing, times.failing):
        middle = times.related - value if check.setup else times.related + value
        assert middle - before >= constraints.deck.START - 1e-18
        assert middle + after < times.stop


# reading

def good_figures(offset=0.0):
    """Every figure of one check's job, with proven brackets and constraints of 10 ps plus the point."""
    figures = {f"reference_{index}": 90e-12 for index in range(3)}
    for index in range(9):
        figures.update({f"pass_end_{index}": 1.0, f"fail_end_{index}": 0.0,
                        f"constraint_{index}": (10 + index + offset) * 1e-12})
    return figures


def middle_figures(shift=2.0):
    """One check's job for a second input, run at the middle point only, shift ps from the first input's."""
    return {"reference_0": 90e-12, "pass_end_0": 1.0, "fail_end_0": 0.0, "constraint_0": (14 + shift) * 1e-12}


def good_results(shift=2.0):
    results = {constraints.job_name(PREFIX, "A", check): good_figures() for check in constraints.CHECKS}
    results.update({constraints.job_name(PREFIX, "B", check): middle_figures(shift) for check in constraints.CHECKS})
    return results


def test_only_the_first_input_runs_the_whole_grid():
    names = [name for name, _, _ in constraints.jobs(NOR4, typical(), EXTRACTED, PREFIX)]
    assert len(names) == len(NOR4.inputs) * len(constraints.CHECKS)
    assert constraints.grid_of(NOR4, "A") == constraints.points(NOR4)
    assert constraints.grid_of(NOR4, "D") == [(0.08, 0.08)]


def test_tables_read_by_related_and_data_slew():
    found = constraints.read(NOR2, typical(), good_results(), PREFIX)
    assert list(found) == ["A", "B"]
    kinds = [(check.related, check.timing_type, check.rise is not None) for check in found["A"]]
    assert kinds == [("CLK", "setup_rising", False), ("CLK", "hold_rising", False),
                     ("CLK", "hold_falling", True), ("CLKD", "setup_rising", True)]
    table = found["A"][0].fall
    assert table.index_1 == list(NOR2.constraint_slews)
    assert table.values[0] == pytest.approx([0.010, 0.011, 0.012])
    assert table.values[2][1] == pytest.approx(0.017)


def test_second_input_is_the_first_moved_by_its_middle_entry():
    found = constraints.read(NOR2, typical(), good_results(shift=-3.0), PREFIX)
    assert found["B"][0].fall.values[0] == pytest.approx([0.007, 0.008, 0.009])
    assert found["B"][0].fall.values[1][1] == pytest.approx(0.011)


@pytest.mark.parametrize("shift, refused", [(19.9, False), (20.1, True), (-19.9, False), (-20.1, True)])
def test_second_input_just_inside_and_past_the_shift_limit(shift, refused):
    """The shift goes on the CLKD setup, which the falling input's window check leaves alone."""
    results = good_results()
    results[constraints.job_name(PREFIX, "B", CHECKS["setup_rising_clkd"])] = middle_figures(shift)
    if refused:
        with pytest.raises(constraints.ConstraintError, match="does not describe B"):
            constraints.read(NOR2, typical(), results, PREFIX)
    else:
        constraints.read(NOR2, typical(), results, PREFIX)


@pytest.mark.parametrize("pass_end, fail_end, message", [
    (0.0, 0.0, "the pass end failed and the fail end failed"),
    (1.0, 1.0, "the pass end passed and the fail end passed"),
    (0.0, 1.0, "the pass end failed and the fail end passed"),
])
@pytest.mark.parametrize("pin, point", [("A", 4), ("B", 0)])
def test_bracket_that_does_not_bracket(pass_end, fail_end, message, pin, point):
    results = good_results()
    name = constraints.job_name(PREFIX, pin, CHECKS["hold_falling_clk"])
    results[name].update({f"pass_end_{point}": pass_end, f"fail_end_{point}": fail_end})
    with pytest.raises(constraints.ConstraintError, match=f"point {point} .*{message}"):
        constraints.read(NOR2, typical(), results, PREFIX)


def test_missing_figure():
    results = good_results()
    del results[constraints.job_name(PREFIX, "A", CHECKS["setup_rising_clkd"])]["constraint_8"]
    with pytest.raises(constraints.ConstraintError, match="printed no constraint_8"):
        constraints.read(NOR2, typical(), results, PREFIX)


def test_missing_job():
    results = good_results()
    del results[constraints.job_name(PREFIX, "B", CHECKS["hold_rising_clk"])]
    with pytest.raises(constraints.ConstraintError, match="B_hold_rising_clk has no figures"):
        constraints.read(NOR2, typical(), results, PREFIX)


def test_verdict_that_is_neither_pass_nor_fail():
    results = good_results()
    results[constraints.job_name(PREFIX, "A", CHECKS["setup_rising_clk"])]["fail_end_2"] = 0.5
    with pytest.raises(constraints.ConstraintError, match="fail_end_2 is 0.5"):
        constraints.read(NOR2, typical(), results, PREFIX)


def test_garbled_figure_in_the_log():
    check = CHECKS["setup_rising_clkd"]
    _, expected = constraints.table_deck(NOR4, typical(), EXTRACTED, "A", check, [(0.08, 0.08)])
    text = (CASES / "constraints_garbled.out").read_text()
    with pytest.raises(measure.MeasureError, match="constraint_0 is not a number"):
        measure.parse_figures(text, expected)


def test_reference_delay_that_is_not_positive():
    results = good_results()
    results[constraints.job_name(PREFIX, "A", CHECKS["setup_rising_clk"])]["reference_1"] = -2e-12
    with pytest.raises(constraints.ConstraintError, match="reference run 1"):
        constraints.read(NOR2, typical(), results, PREFIX)


@pytest.mark.parametrize("hold, overlaps", [(-9.9, False), (-10.1, True)])
def test_setup_and_hold_that_overlap(hold, overlaps):
    """Setup 10 ps at the first point; a hold just past -10 ps leaves no window."""
    results = good_results()
    results[constraints.job_name(PREFIX, "A", CHECKS["hold_rising_clk"])]["constraint_0"] = hold * 1e-12
    if overlaps:
        with pytest.raises(constraints.ConstraintError, match="leave no window"):
            constraints.read(NOR2, typical(), results, PREFIX)
    else:
        constraints.read(NOR2, typical(), results, PREFIX)


# second simulation

PLAIN_DECK = """\
* {title}
.lib {models} mos_tt
{includes}
.temp 25
vdd vdd 0 1.2
vbias vddbias 0 1.2
vclk clk 0 {clk}
{copies}
.tran 1p {stop} 0 5p
{measures}
.end
"""

# Each copy of the gate has its own bias and delay cells, as one gate of the table decks does.
COPY = """\
xbias_{name} vbn_{name} vbp_{name} vddbias 0 lipipe_bias
xdelay_{name} clk vbn_{name} vbp_{name} clkd_{name} vdd 0 lipipe_cdly
vdata_{name} a_{name} 0 {data}
xgate_{name} a_{name} 0 0 0 clk clkd_{name} y_{name} vdd 0 lipipe_doenor4_1
cload_{name} y_{name} 0 5f
"""

MEASURES = """\
.meas tran clkd_{name} when v(clkd_{name})=0.6 rise=1
.meas tran y_{name} when v(y_{name})=0.6 rise=1
.meas tran end_{name} find v(y_{name}) at={stop}
"""

# Straight edges of 133 ps, which is 80 ps from 20% to 80%, on the clocks and on A.
RAMP = 0.08e-9 / 0.6
STOP = 3e-9


def edge(middle, first, last):
    """pwl of a source that holds first, then crosses 50% at middle on its way to last."""
    return f"pwl(0 {first} {middle - RAMP / 2:.6e} {first} {middle + RAMP / 2:.6e} {last})"


def table_value(tmp_path, name):
    """The characteriser's value of one check at the middle point of the NOR4's A at tt, in s."""
    text, expected = constraints.table_deck(NOR4, typical(), extracted(), "A", CHECKS[name], [(0.08, 0.08)])
    return measure.read_figures(ngspice.run(text, tmp_path / "table", name="deck"), expected)["constraint_0"]


def plain_figures(tmp_path, title, clk, copies, measures):
    """Measures of a plain run by name. A measure that failed is left out."""
    text = PLAIN_DECK.format(title=title, models=kit.models_dir() / "cornerMOSlv.lib",
                             includes="\n".join(f".include {path}" for path in extracted()), clk=clk,
                             copies="\n".join(copies), stop=f"{STOP:.6e}", measures="".join(measures))
    log = ngspice.run(text, tmp_path / "plain", name="plain").read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.MULTILINE)}


def test_setup_against_plain_runs_three_ps_either_side(tmp_path):
    """The middle point of the NOR4's setup table at tt, then A falling 3 ps before and after that time."""
    setup = table_value(tmp_path, "setup_rising_clk")

    # CLK rises from 1 ns
    clk_middle = 1e-9 + RAMP / 2
    copies, measures = [], []
    for name, shift in (("held", None), ("early", 3e-12), ("late", -3e-12)):
        data = "0" if shift is None else edge(clk_middle - (setup + shift), 1.2, 0)
        copies.append(COPY.format(name=name, data=data))
        measures.append(MEASURES.format(name=name, stop=f"{STOP - 1e-12:.6e}"))
    figures = plain_figures(tmp_path, "NOR4 input A falling on each side of its setup time, and held low",
                            edge(clk_middle, 0, 1.2), copies, measures)

    # A Y that never rises leaves its measure failed, and so counts as late.
    reference = figures["y_held"] - figures["clkd_held"]
    assert 50e-12 < reference < 200e-12

    def right(name):
        if f"y_{name}" not in figures:
            return False
        in_time = figures[f"y_{name}"] - figures[f"clkd_{name}"] <= constraints.LATE_SHARE * reference
        return in_time and figures[f"end_{name}"] >= constraints.HIGH_SHARE * 1.2

    assert right("early"), f"A falling 3 ps before the setup of {setup * 1e12:.1f} ps gave a wrong Y"
    assert not right("late"), f"A falling 3 ps after the setup of {setup * 1e12:.1f} ps still gave a right Y"


def test_hold_against_plain_runs_three_ps_either_side(tmp_path):
    """A falling 3 ps after and before its hold time against the rise of CLK. Y must stay below 10% of VDD
    while CLKD is high. CLKD stays high to the end of the run and Y cannot rise before it, so we judge Y from
    the rise of CLK on."""
    hold = table_value(tmp_path, "hold_rising_clk")

    # CLK rises from 1 ns
    clk_middle = 1e-9 + RAMP / 2
    copies, measures = [], []
    for name, shift in (("late", 3e-12), ("early", -3e-12)):
        copies.append(COPY.format(name=name, data=edge(clk_middle + hold + shift, 1.2, 0)))
        measures.append(f".meas tran clkd_{name} when v(clkd_{name})=0.6 rise=1\n"
                        f".meas tran end_{name} find v(clkd_{name}) at={STOP - 1e-12:.6e}\n"
                        f".meas tran peak_{name} max v(y_{name}) from=1e-9 to={STOP - 1e-12:.6e}\n")
    figures = plain_figures(tmp_path, "NOR4 input A falling on each side of its hold time after CLK rises",
                            edge(clk_middle, 0, 1.2), copies, measures)

    def right(name):
        assert figures[f"clkd_{name}"] > clk_middle and figures[f"end_{name}"] > 0.9 * 1.2
        return figures[f"peak_{name}"] < 0.1 * 1.2

    assert right("late"), f"A falling 3 ps after the hold of {hold * 1e12:.1f} ps let Y rise"
    assert not right("early"), f"A falling 3 ps before the hold of {hold * 1e12:.1f} ps still kept Y low"


def test_hold_against_the_fall_of_clk_in_plain_runs_three_ps_either_side(tmp_path):
    """A rising 3 ps after and before its hold time against the fall of CLK. Y has settled high in the
    evaluate phase by 1.2 ns, and from then on it must not fall through 90% of VDD before CLKD does."""
    hold = table_value(tmp_path, "hold_falling_clk")

    # CLK high from 0.2 ns to 1.6 ns
    fall_middle = 1.6e-9 + RAMP / 2
    clk = f"pwl(0 0 0.2n 0 {0.2e-9 + RAMP:.6e} 1.2 1.6n 1.2 {1.6e-9 + RAMP:.6e} 0)"
    copies, measures = [], []
    for name, shift in (("late", 3e-12), ("early", -3e-12)):
        copies.append(COPY.format(name=name, data=edge(fall_middle + hold + shift, 0, 1.2)))
        measures.append(f".meas tran clkd_{name} when v(clkd_{name})=0.6 fall=1\n"
                        f".meas tran settled_{name} find v(y_{name}) at=1.2n\n"
                        f".meas tran dip_{name} when v(y_{name})=1.08 fall=1 td=1.2n\n")
    figures = plain_figures(tmp_path, "NOR4 input A rising on each side of its hold time after CLK falls", clk,
                            copies, measures)

    # Y falls with CLKD in any case, so a dip that is not found is a broken run and no pass.
    def right(name):
        assert figures[f"clkd_{name}"] > fall_middle
        return figures[f"settled_{name}"] > 0.9 * 1.2 and figures[f"dip_{name}"] >= figures[f"clkd_{name}"]

    assert right("late"), f"A rising 3 ps after the hold of {hold * 1e12:.1f} ps pulled Y down"
    assert not right("early"), f"A rising 3 ps before the hold of {hold * 1e12:.1f} ps still left Y high"


def test_setup_against_clkd_in_plain_runs_three_ps_either_side(tmp_path):
    """A rising 3 ps before and after its setup time against CLKD, which has a source of its own here, with
    CLK high from 0.2 ns. Y must stay below 10% of VDD."""
    setup = table_value(tmp_path, "setup_rising_clkd")

    # CLKD rises from 1 ns
    clkd_middle = 1e-9 + RAMP / 2
    copies = [f"vclkd clkd 0 {edge(clkd_middle, 0, 1.2)}"]
    measures = []
    for name, shift in (("early", 3e-12), ("late", -3e-12)):
        copies.append(f"vdata_{name} a_{name} 0 {edge(clkd_middle - (setup + shift), 0, 1.2)}\n"
                      f"xgate_{name} a_{name} 0 0 0 clk clkd y_{name} vdd 0 lipipe_doenor4_1\n"
                      f"cload_{name} y_{name} 0 5f\n")
        measures.append(f".meas tran peak_{name} max v(y_{name}) from=0.5n to={STOP - 1e-12:.6e}\n")
    figures = plain_figures(tmp_path, "NOR4 input A rising on each side of its setup time before CLKD rises",
                            edge(0.2e-9 + RAMP / 2, 0, 1.2), copies, measures)

    early, late = figures["peak_early"], figures["peak_late"]
    assert early < 0.1 * 1.2, f"A rising 3 ps before the setup of {setup * 1e12:.1f} ps let Y rise"
    assert late >= 0.1 * 1.2, f"A rising 3 ps after the setup of {setup * 1e12:.1f} ps still kept Y low"


# bracket guesses

def test_guess_from_the_points_already_found():
    grid = constraints.points(NOR2)
    assert constraints.foreseen(grid, 0) is None
    assert constraints.foreseen(grid, 1) == "constraint_0"
    assert constraints.foreseen(grid, 3) == "constraint_0"
    assert constraints.foreseen(grid, 4) == "(constraint_1 + constraint_3 - constraint_0)"
    assert constraints.foreseen([(0.08, 0.08)], 0) is None
