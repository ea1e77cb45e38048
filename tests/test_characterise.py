import math
import re

import pytest

from conftest import CASES, ROOT
from lipipe import kit
from lipipe.characterise import corners, deck, handcalc, liberty, measure, ngspice, tables
from lipipe.characterise import library as cell_list
from lipipe.characterise import run as characteriser
from lipipe.lef import read_pininfo
from lipipe.verilog import middle_entry

CDLY = cell_list.CELLS["lipipe_cdly"]
PORTS = list(read_pininfo(ROOT / "cells" / "lipipe_cdly.cdl", "lipipe_cdly"))
EXTRACTED = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("lipipe_cdly", "lipipe_bias")]
COMMITTED = {corner: ROOT / "lib" / f"lipipe_{corner}.lib" for corner in ("ff", "tt", "ss")}
TWO_POINTS = CASES / "characterise_arc_two_points.out"


def extracted():
    missing = [str(path.relative_to(ROOT)) for path in EXTRACTED if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing; run signoff extract on the cells first")
    return EXTRACTED


def typical():
    return next(corner for corner in corners.read_corners() if corner.name == "tt")


def committed(corner):
    if not COMMITTED[corner].is_file():
        pytest.fail(f"{COMMITTED[corner].relative_to(ROOT)} missing; write it with make lib and commit it to lib/")
    return liberty.parse(COMMITTED[corner].read_text())


# bends

def test_midpoints_are_geometric():
    assert tables.midpoints([0.01, 0.04, 0.16]) == pytest.approx([0.02, 0.08])


@pytest.mark.parametrize("index", [[0.01], [0.02, 0.01], [0.0, 0.01], [0.01, 0.01, 0.02]])
def test_index_that_cannot_be_split(index):
    with pytest.raises(tables.TableError, match="must rise strictly"):
        tables.midpoints(index)


@pytest.mark.parametrize("off, bends", [(0.0199, False), (0.0201, True)])
def test_bend_just_inside_and_past_the_share(off, bends):
    # a straight line through (1, 1) and (3, 3) holds 2 at x = 2
    y = 2 / (1 - off)
    assert (tables.bend_score(1, 3, 1, 3, 2, y) > 1) == bends


@pytest.mark.parametrize("off, bends", [(0.00099, False), (0.00101, True)])
def test_bend_just_inside_and_past_the_floor(off, bends):
    # near zero the 1 ps floor governs, not the share
    assert (tables.bend_score(1, 3, 0.0, 0.0, 2, off) > 1) == bends


def test_midpoint_outside_its_interval():
    with pytest.raises(tables.TableError, match="is not between"):
        tables.bend_score(1, 3, 1, 3, 3.5, 3.5)


@pytest.mark.parametrize("scores, chosen", [
    ([3.0, 2.0, 0.5], [0]),
    ([2.0, 3.0, 0.5], [1]),
    ([0.5, 0.9, 1.0], []),
])
def test_worst_interval_chosen_first(scores, chosen):
    assert tables.chosen_intervals(scores, limit=1) == chosen


def test_interval_scores_take_the_worst_line():
    index = [1.0, 4.0]
    straight, bent = [1.0, 4.0], [1.0, 4.0]
    # the second line's midpoint lies 10% above its chord, the first one's on it
    scores = tables.interval_scores(index, [straight, bent], [[2.0], [2.2]])
    assert scores[0] == pytest.approx(0.2 / (0.02 * 2.2))
    reversed_order = tables.interval_scores(index, [bent, straight], [[2.2], [2.0]])
    assert reversed_order == scores


def test_interval_scores_need_matching_lines():
    with pytest.raises(tables.TableError, match="does not match the index"):
        tables.interval_scores([1.0, 4.0], [[1.0, 2.0, 3.0]], [[1.5]])


def test_refined_index_keeps_order():
    assert tables.refined([1.0, 4.0, 16.0], [1]) == pytest.approx([1.0, 4.0, 8.0, 16.0])


# slowest side state

def test_slowest_side_state_in_both_orders():
    fast = [[1.0, 5.0], [3.0, 2.0]]
    slow = [[2.0, 4.0], [3.5, 1.0]]
    expected = [[2.0, 5.0], [3.5, 2.0]]
    assert tables.slowest([fast, slow]) == expected
    assert tables.slowest([slow, fast]) == expected


def test_side_states_of_different_shapes():
    with pytest.raises(tables.TableError, match="different shapes"):
        tables.slowest([[[1.0, 2.0]], [[1.0]]])


def test_no_side_state():
    with pytest.raises(tables.TableError, match="no side state"):
        tables.slowest([])


# reading a run

def arc_figures(text):
    _, expected = deck.arc_deck(CDLY, PORTS, CDLY.arcs[0], {}, typical(), [deck.Point(0.08, 0.005),
                                deck.Point(0.03, 0.006)], EXTRACTED)
    return measure.parse_figures(text, expected)


def test_two_point_run_reads():
    figures = arc_figures(TWO_POINTS.read_text())
    values = characteriser.point_figures(figures, 1, "rise")
    assert values["delay"] == pytest.approx(2.915422e-10)
    assert values["slew"] == pytest.approx(5.309948e-11)


def test_truncated_run_fails():
    text = TWO_POINTS.read_text()
    cut = text[:text.index("delay_fall_1")]
    with pytest.raises(measure.MeasureError, match="ends without delay_fall_1"):
        arc_figures(cut)


def test_failed_measure_fails():
    text = re.sub(r"final_fall_1\s+=.*", "Error: measure  final_fall_1  find(AT) : out of interval\n"
                  " meas tran final_fall_1 find v(CLKD) failed!", TWO_POINTS.read_text())
    with pytest.raises(measure.MeasureError, match="reports a failure"):
        arc_figures(text)


def test_garbled_figure_fails():
    text = re.sub(r"(slew_rise_1\s+=\s+)\S+", r"\1nan", TWO_POINTS.read_text())
    with pytest.raises(measure.MeasureError, match="slew_rise_1 is not a number|slew_rise_1 is nan"):
        arc_figures(text)


def test_empty_run_fails():
    with pytest.raises(measure.MeasureError, match="is empty"):
        arc_figures("")


@pytest.mark.parametrize("final, settled", [(1.2 * 0.9801, True), (1.2 * 0.9799, False)])
def test_settling_just_inside_and_past_the_limit(final, settled):
    values = {"delay": 3e-10, "slew": 5e-11, "supply": -1e-14, "input": -4e-15, "final": final}
    if settled:
        characteriser.check_point(values, 1.2, "rise", "case")
    else:
        with pytest.raises(characteriser.CharacteriseError, match="not at 1.2 V"):
            characteriser.check_point(values, 1.2, "rise", "case")


def test_output_that_never_moved():
    values = {"delay": -1e-12, "slew": 5e-11, "supply": 0.0, "input": 0.0, "final": 0.0}
    with pytest.raises(characteriser.CharacteriseError, match="delay is"):
        characteriser.check_point(values, 1.2, "fall", "case")


def test_unknown_sense():
    with pytest.raises(ValueError, match="unknown timing sense"):
        deck.output_edge("non_unate", "rise")


# Liberty tables

def test_lookup_on_and_between_entries():
    table = liberty.Table([1.0, 2.0], [10.0, 20.0], [[1.0, 3.0], [5.0, 11.0]])
    assert table.lookup(2.0, 10.0) == 5.0
    assert table.lookup(1.5, 15.0) == pytest.approx(5.0)


@pytest.mark.parametrize("x, y", [(0.999, 10.0), (2.001, 10.0), (1.0, 9.99), (1.0, 20.01)])
def test_lookup_just_past_each_table_limit(x, y):
    table = liberty.Table([1.0, 2.0], [10.0, 20.0], [[1.0, 3.0], [5.0, 11.0]])
    with pytest.raises(liberty.LibertyError, match="lies outside"):
        table.lookup(x, y)


def test_committed_liberty_round_trip():
    library = committed("tt")
    table = liberty.timing_table(library, "lipipe_cdly", "CLKD", "CLK", "cell_rise")

    # A bend in the table adds points to the first grid and takes none away.
    assert all(any(math.isclose(value, index) for index in table.index_1) for value in CDLY.slews)
    assert all(any(math.isclose(value, index) for index in table.index_2) for value in CDLY.loads)
    assert table.index_1[0] == CDLY.slews[0]


def first_rise_entry(text):
    """The first value of the first cell_rise table, as it stands in the file."""
    start = text.index("cell_rise")
    return re.search(r'values \( \\\n\s*"([0-9.]+), ', text[start:]).group(1)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.rsplit("}", 1)[0], "ends inside a group"),
    (lambda text: text.replace(first_rise_entry(text), "0.2x", 1), "no number"),
    (lambda text: text.replace(f'"{first_rise_entry(text)}, ', '"', 1), r"is not \d+ x \d+"),
    (lambda text: text.replace("library (lipipe_tt)", "libary (lipipe_tt)", 1), "starts with a library group"),
])
def test_garbled_liberty_fails(edit, message):
    text = edit(COMMITTED["tt"].read_text())
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.timing_table(liberty.parse(text), "lipipe_cdly", "CLKD", "CLK", "cell_rise")


def test_missing_arc():
    with pytest.raises(liberty.LibertyError, match="no arc from VBN to CLKD"):
        liberty.timing_table(committed("tt"), "lipipe_cdly", "CLKD", "VBN", "cell_rise")


# Verilog timing

def test_verilog_delays_are_the_middle_entries():
    text = (ROOT / "verilog" / "lipipe_cdly.v").read_text()
    match = re.search(r"\(CLK => CLKD\) = \(([\d.:]+), ([\d.:]+)\);", text)
    assert match, "no specify delay for CLK to CLKD"
    rise, fall = ([float(value) for value in group.split(":")] for group in match.groups())
    for delays, kind in ((rise, "cell_rise"), (fall, "cell_fall")):
        entries = [middle_entry(liberty.timing_table(committed(corner), "lipipe_cdly", "CLKD", "CLK", kind), CDLY)
                   for corner in ("ff", "tt", "ss")]
        assert delays == pytest.approx(entries, abs=1e-4)


def test_middle_entry_missing_from_the_table():
    table = liberty.Table([0.01, 0.5], [0.0005, 0.03], [[1.0, 2.0], [3.0, 4.0]])
    with pytest.raises(liberty.LibertyError, match="has no entry at"):
        middle_entry(table, CDLY)


def doe_entries(name, pin, related, timing_type, kind, point):
    """The table's entry at point, read as a timer reads it, at ff (min), tt (typ) and ss (max)."""
    return [liberty.timing_table(committed(corner), name, pin, related, kind, timing_type).lookup(*point)
            for corner in ("ff", "tt", "ss")]


def written_triples(text, pattern):
    match = re.search(pattern, text)
    assert match, f"no line matches {pattern}"
    return [[float(value) for value in group.split(":")] for group in match.groups()]


@pytest.mark.parametrize("name", ["lipipe_doenor2_1", "lipipe_doenor4_1"])
def test_doe_verilog_timing_is_the_middle_entries(name):
    cell = cell_list.CELLS[name]
    text = (ROOT / "verilog" / f"{name}.v").read_text()
    delay = cell.middle
    middle = cell.constraint_slews[len(cell.constraint_slews) // 2]
    constraint = (middle, middle)
    value = r"([-+\d.e:]+)"
    checks = [
        (rf"\(CLKD => Y\) = \({value}, {value}\);",
         [("Y", "CLKD", "rising_edge", "cell_rise", delay), ("Y", "CLKD", "falling_edge", "cell_fall", delay)]),
    ]
    for related in (*cell.inputs, "CLK"):
        checks.append((rf"\({related} => Y\) = \({value}\);", [("Y", related, "combinational", "cell_fall", delay)]))
    for pin in cell.inputs:
        checks += [
            (rf"\$setuphold \(posedge CLK, negedge {pin}, {value}, {value}\);",
             [(pin, "CLK", "setup_rising", "fall_constraint", constraint),
              (pin, "CLK", "hold_rising", "fall_constraint", constraint)]),
            (rf"\$hold \(negedge CLK, posedge {pin}, {value}\);",
             [(pin, "CLK", "hold_falling", "rise_constraint", constraint)]),
            (rf"\$setup \(posedge {pin}, posedge CLKD, {value}\);",
             [(pin, "CLKD", "setup_rising", "rise_constraint", constraint)]),
        ]
    for pattern, tables in checks:
        for written, table in zip(written_triples(text, pattern), tables, strict=True):
            assert written == pytest.approx(doe_entries(name, *table), abs=1e-4), (pattern, table)


# second simulations and hand estimates

def test_five_ps_step_against_one_ps():
    """One point of the table at the 5 ps maximum step against the same point at 1 ps."""
    point = deck.Point(0.08, 0.005)
    results = {}
    for step in (5e-12, 1e-12):
        text, expected = deck.arc_deck(CDLY, PORTS, CDLY.arcs[0], {}, typical(), [point], extracted(),
                                       max_step=step)
        results[step] = measure.read_figures(ngspice.run(text, ROOT / "build" / "tests" / f"step_{step:g}",
                                                         name="deck"), expected)
    for name in ("delay_rise_0", "delay_fall_0", "slew_rise_0", "slew_fall_0"):
        coarse, fine = results[5e-12][name], results[1e-12][name]
        assert abs(coarse - fine) <= max(0.01 * fine, 0.5e-12), name


def test_table_between_points_against_ngspice():
    """The bias bench's point, 30 ps and 6 fF, read between entries and simulated."""
    point = deck.Point(0.03, 0.006)
    text, expected = deck.arc_deck(CDLY, PORTS, CDLY.arcs[0], {}, typical(), [point], extracted())
    figures = measure.read_figures(ngspice.run(text, ROOT / "build" / "tests" / "between", name="deck"), expected)
    for kind, name in (("cell_rise", "delay_rise_0"), ("cell_fall", "delay_fall_0"),
                       ("rise_transition", "slew_rise_0"), ("fall_transition", "slew_fall_0")):
        table = liberty.timing_table(committed("tt"), "lipipe_cdly", "CLKD", "CLK", kind)
        read, simulated = table.lookup(point.slew, point.load), figures[name] * 1e9
        assert abs(read - simulated) <= max(0.05 * simulated, 0.002), kind


LEAKAGE_DECK = """\
* lipipe_cdly leakage with ideal bias sources
.lib {models} mos_tt
.include {cell}
.include {bias}
.temp 25
vbias VDDBIAS 0 1.2
xbias LEVELN LEVELP VDDBIAS 0 lipipe_bias
vdd VDD 0 1.2
vn VBN 0 0
vp VBP 0 0
vclk CLK 0 0
xcell CLK VBN VBP CLKD VDD 0 lipipe_cdly
.control
op
let n = v(leveln)
let p = v(levelp)
alter vn dc = $&n
alter vp dc = $&p
op
let low = -i(vdd) * 1.2
print low
alter vclk dc = 1.2
op
let high = -(i(vdd) + i(vclk)) * 1.2
print high
.endc
.end
"""


def test_leakage_against_ideal_bias_sources():
    """The bias cell drives two probes only, and the delay cell gets its levels from ideal sources. A high CLK
    feeds gate current too, so its source counts."""
    netlists = extracted()
    text = LEAKAGE_DECK.format(models=kit.models_dir() / "cornerMOSlv.lib", cell=netlists[0],
                               bias=netlists[1])
    figures = measure.read_figures(ngspice.run(text, ROOT / "build" / "tests" / "leakage", name="deck"),
                                   ["low", "high"])
    cell = committed("tt").find("cell", "lipipe_cdly")[0]
    states = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.find("leakage_power")}
    assert states["!CLK"] == pytest.approx(figures["low"] * 1e12, rel=0.01)
    assert states["CLK"] == pytest.approx(figures["high"] * 1e12, rel=0.01)


def liberty_energy(corner, kind, slew, load):
    cell = committed(corner).find("cell", "lipipe_cdly")[0]
    power = cell.find("pin", "CLKD")[0].find("internal_power")[0]
    return liberty.read_table(power.find(kind)[0]).lookup(slew, load) * 1e-12


def test_energy_against_cv2():
    """Each edge's internal energy against C·V² of the nets it charges, at the heaviest load.

    A rising CLK lets S1 fall and charges CLKD's own capacitance from the supply, and a
    falling CLK charges S1. The load's C·V² is taken out of the rising edge, so a load
    counted twice or on the wrong edge is off by up to 43 fJ here.
    """
    netlist = extracted()[0]
    vdd = typical().vdd
    charged = {"rise_power": ("CLKD",), "fall_power": ("S1",)}
    estimates, tabled = {}, {}
    for kind, nets in charged.items():
        capacitance = sum(handcalc.node_load("tt", handcalc.wiring_capacitance(netlist, net=net), pre_layout=0,
                                             net=net).total for net in nets)
        estimates[kind] = capacitance * vdd * vdd
        tabled[kind] = liberty_energy("tt", kind, CDLY.slews[0], CDLY.loads[-1])
        handcalc.check_ratio(estimates[kind], tabled[kind])
    assert (estimates["rise_power"] < estimates["fall_power"]) == (tabled["rise_power"] < tabled["fall_power"])


def test_capacitance_is_charge_over_swing():
    pin = committed("tt").find("cell", "lipipe_cdly")[0].find("pin", "CLK")[0]
    low, high = (float(value) for value in pin.attributes["rise_capacitance_range"])
    assert low <= float(pin.attributes["rise_capacitance"]) <= high
    assert math.isclose(float(pin.attributes["capacitance"]),
                        (float(pin.attributes["rise_capacitance"]) + float(pin.attributes["fall_capacitance"])) / 2,
                        rel_tol=1e-4)


def test_default_limits_are_the_table_range():
    library = committed("ss")
    assert float(library.attributes["default_max_transition"]) == max(CDLY.slews)
    assert float(library.attributes["default_max_capacitance"]) == max(CDLY.loads)
