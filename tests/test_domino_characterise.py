import itertools

import pytest

from conftest import CASES, ROOT
from test_doe_characterise import apply, leakage_results, typical
from lipipe import kit
from lipipe.characterise import constraints, doe, domino, liberty, measure, ngspice
from lipipe.characterise import edge as input_edge
from lipipe.characterise import library as cell_list
from lipipe.characterise.deck import Point

OR4 = cell_list.CELLS["lipipe_domor4_1"]
NOR2 = cell_list.CELLS["lipipe_doenor2_1"]
EXTRACTED = ROOT / "build" / "extracted" / "lipipe_domor4_1.spice"
SCHEMATIC = ROOT / "cells" / "lipipe_domor4_1.cdl"
CHECKS = {check.name: check for check in constraints.DOMINO_CHECKS}
PREFIX = "tt/lipipe_domor4_1"
VDD = 1.2


def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} missing; run signoff extract on the cells first")
    return [EXTRACTED]


def run_for():
    return domino.DominoRun(OR4, typical(), [EXTRACTED], SCHEMATIC)


# state table

def next_node(clock, inputs, node):
    """NOD after one step, by the gate's rules."""
    if not clock:
        return 1
    if any(inputs):
        return 0
    return node


def test_statetable_follows_the_gate():
    table = domino.statetable(OR4)
    assert table.inputs == ["CLK", *OR4.inputs] and table.states == ["NOD"]
    for clock, node, *inputs in itertools.product((0, 1), repeat=2 + len(OR4.inputs)):
        assert apply(table.rows, [clock, *inputs], node) == next_node(clock, inputs, node)


def test_statetable_row_that_does_not_follow_the_gate():
    rows = domino.statetable(OR4).rows
    rows[-1] = rows[-1].replace(": N", ": H")
    assert apply(rows, [1, 0, 0, 0, 0], 0) != next_node(1, (0, 0, 0, 0), 0)


def test_statetable_rows_that_disagree():
    rows = domino.statetable(OR4).rows + ["H L L L H : - : H"]
    with pytest.raises(AssertionError, match="matches rows giving"):
        apply(rows, [1, 0, 0, 0, 1], 1)


def test_statetable_text():
    text = liberty.write(liberty.Library("x", "tt", 1.2, 25, [liberty.Cell(
        OR4.name, 21.77, [liberty.Pin("NOD", "internal", internal_node="NOD")],
        statetable=domino.statetable(OR4))], "a test"))
    assert 'statetable ("CLK A B C D", "NOD") {' in text
    assert 'table : "L - - - - : - : H, \\\n' in text
    assert "H L L L L : - : N\";" in text


# states and decks

def test_side_states_are_each_input_alone_and_all_of_them():
    assert domino.side_states(OR4) == (("A",), ("B",), ("C",), ("D",), ("A", "B", "C", "D"))


def test_leakage_states_are_distinct_and_named():
    conditions = [doe.when(state) for state in domino.leakage_states(OR4)]
    assert conditions == ["!A&!B&!C&!CLK&!D", "A&B&C&!CLK&D", "!A&!B&!C&CLK&!D", "A&!B&!C&CLK&!D"]


def test_late_conditions():
    assert [domino.late_condition(OR4, pin) for pin in OR4.inputs] == [
        "CLK&!B&!C&!D", "CLK&!A&!C&!D", "CLK&!A&!B&!D", "CLK&!A&!B&!C"]


def test_decks_drive_clk_alone_and_load_x():
    run = run_for()
    jobs = run.jobs()
    assert len(jobs) == len(run.sides) + 1 + 2 * len(OR4.inputs) + len(run.states)
    for name, text, _ in jobs:
        assert "CLKD" not in text and "clkd" not in text, name
        if "leakage" not in name:
            assert "cload X 0 1f" in text, name
    clock = dict((name, text) for name, text, _ in jobs)[f"{PREFIX}/clock_ABCD"]
    assert all(f"v_{pin} {pin.upper()} 0 pwl(0 1.2 1 1.2)" in clock for pin in "abcd")
    single = dict((name, text) for name, text, _ in jobs)[f"{PREFIX}/clock_C"]
    assert "v_c C 0 pwl(0 1.2 1 1.2)" in single and "v_a A 0 pwl(0 0 1 0)" in single


def test_schematic_without_a_clock_pin():
    with pytest.raises(domino.DominoError, match="no pin CLK"):
        domino.DominoRun(OR4, typical(), [], CASES / "domino_no_clock.cdl")


# reading figures

def edge_figures(index, edge, final, delay=80e-12, slew=30e-12, supply=-20e-15, charge=6e-15):
    sign = 1 if edge == "rise" else -1
    return {f"delay_{edge}_{index}": delay, f"slew_{edge}_{index}": slew, f"supply_{edge}_{index}": supply,
            f"input_{edge}_{index}": -sign * charge, f"final_{edge}_{index}": final}


@pytest.mark.parametrize("edge, final, settled", [
    ("rise", VDD - 0.0239, True), ("rise", VDD - 0.0241, False),
    ("fall", 0.0239, True), ("fall", 0.0241, False),
])
def test_output_just_inside_and_past_its_rail(edge, final, settled):
    figures = edge_figures(0, edge, final)
    if settled:
        assert run_for().edge(figures, 0, edge, "here")["final"] == final
    else:
        with pytest.raises(domino.DominoError, match="X ends at"):
            run_for().edge(figures, 0, edge, "here")


@pytest.mark.parametrize("quantity", ["delay", "slew"])
def test_edge_that_took_no_time(quantity):
    figures = edge_figures(0, "fall", 0.0, **{quantity: 0.0})
    with pytest.raises(domino.DominoError, match=f"{quantity} is 0"):
        run_for().edge(figures, 0, "fall", "here")


@pytest.mark.parametrize("node, held", [(0.119, True), (0.121, False)])
def test_discharged_node_just_inside_and_past_its_state(node, held):
    run = run_for()
    if held:
        assert len(run.leakage(leakage_results(run, node, state=3))) == len(run.states)
    else:
        with pytest.raises(domino.DominoError, match="NOD sits at 0.121 V in state 'evaluation, first input high'"):
            run.leakage(leakage_results(run, node, state=3))


def test_state_that_draws_no_power():
    run = run_for()
    with pytest.raises(domino.DominoError, match="draws no power"):
        run.leakage(leakage_results(run, power=0.0))


def test_garbled_output():
    text = (CASES / "domino_garbled.out").read_text()
    with pytest.raises(measure.MeasureError, match="delay_rise_1 is not a number"):
        measure.parse_figures(text, [f"{quantity}_{edge}_{index}" for index in range(2) for edge in ("rise", "fall")
                                     for quantity in ("delay", "slew", "supply", "input", "final")])


def test_truncated_output():
    text = (CASES / "domino_truncated.out").read_text()
    with pytest.raises(measure.MeasureError, match="without supply_fall_1, input_fall_1, final_fall_1;"):
        measure.parse_figures(text, [f"{quantity}_{edge}_{index}" for index in range(2) for edge in ("rise", "fall")
                                     for quantity in ("delay", "slew", "supply", "input", "final")])


# whole cell from made-up figures

def clock_figures(run, delay_ps):
    """One clock job's figures with delay_ps(index, edge) at each point."""
    figures = {}
    for index, _ in enumerate(run.points):
        for edge, final in (("rise", VDD), ("fall", 0.0)):
            figures.update(edge_figures(index, edge, final, delay=delay_ps(index, edge) * 1e-12))
    return figures


def made_up_results(run, slower=None, quiet_high=0.0):
    """Every job of the cell. All side states rise in 100 ps and fall in 60 ps, but slower maps a side state to
    the point where it is 7 ps slower on both edges."""
    results = leakage_results(run)
    slower = slower or {}
    for high in run.sides:
        def delay(index, edge, high=high):
            return (100.0 if edge == "rise" else 60.0) + 7.0 * (slower.get(high) == index)
        results[run.clock_job(high)] = clock_figures(run, delay)
    quiet = {}
    for index, _ in enumerate(OR4.slews):
        quiet.update({f"supply_rise_{index}": 3e-15, f"input_rise_{index}": -5e-15, f"supply_fall_{index}": -4e-15,
                      f"input_fall_{index}": 5e-15, f"high_{index}": quiet_high})
    results[f"{run.prefix()}/quiet"] = quiet
    for pin in OR4.inputs:
        late = {}
        for index, _ in enumerate(run.points):
            late.update(edge_figures(index, "rise", VDD, delay=90e-12))
        results[f"{run.prefix()}/late_{pin}"] = late
        charges = {}
        for index, _ in enumerate(OR4.slews):
            charges.update({f"supply_rise_{index}": -2e-15, f"input_rise_{index}": -1.1e-15,
                            f"supply_fall_{index}": -0.5e-15, f"input_fall_{index}": 1e-15,
                            f"supply_evaluation_{index}": -1e-15, f"input_evaluation_{index}": -1.5e-15})
        results[f"{run.prefix()}/input_{pin}"] = charges
    return results


def cell_text(run, results):
    cell = run.liberty_cell(results, 21.7728)
    return liberty.write(liberty.Library("lipipe_tt", "tt", VDD, 25, [cell], "a test"))


def test_cell_reads_like_the_doe_gates():
    run = run_for()
    library = liberty.parse(cell_text(run, made_up_results(run)))
    cell = library.find("cell", OR4.name)[0]
    assert [pin.arguments[0] for pin in cell.find("pin")] == ["A", "B", "C", "D", "CLK", "X", "NOD"]
    x = cell.find("pin", "X")[0]
    assert x.attributes["state_function"] == "!NOD"
    arcs = [(group.attributes["related_pin"], group.attributes["timing_type"], group.attributes.get("when"),
             sorted(table.kind for table in group.groups)) for group in x.find("timing")]
    assert arcs == [("CLK", "rising_edge", "A|B|C|D", ["cell_rise", "rise_transition"]),
                    ("CLK", "falling_edge", None, ["cell_fall", "fall_transition"])] + [
        (pin, "combinational", domino.late_condition(OR4, pin), ["cell_rise", "rise_transition"]) for pin in "ABCD"]
    assert [group.attributes["when"] for group in cell.find("leakage_power")] == [
        doe.when(state) for state in run.states]
    assert cell.find("pin", "CLK")[0].attributes["clock"] == "true"


@pytest.mark.parametrize("first, second", [(("A",), ("A", "B", "C", "D")), (("A", "B", "C", "D"), ("D",))])
def test_each_entry_is_the_slowest_side_state(first, second):
    """Point 0 is slower in one side state and point 1 in another; each entry keeps its own slowest."""
    run = run_for()
    results = made_up_results(run, slower={first: 0, second: 1})
    found = run.clock_figures(results, run.leakage(results))
    for edge, base in (("rise", 0.100), ("fall", 0.060)):
        rows = run.slowest(found, edge, "delay").values
        assert rows[0][0] == pytest.approx(base + 0.007) and rows[0][1] == pytest.approx(base + 0.007)
        assert rows[0][2] == pytest.approx(base)


@pytest.mark.parametrize("high, kept", [(0.119, True), (0.121, False)])
def test_quiet_clock_just_inside_and_past_a_low_x(high, kept):
    run = run_for()
    results = made_up_results(run, quiet_high=high)
    if kept:
        cell_text(run, results)
    else:
        with pytest.raises(domino.DominoError, match="X rose to 0.121 V with every input low"):
            cell_text(run, results)


def test_clock_charge_is_the_mean_of_a_quiet_and_a_moving_edge():
    """5 fC on a quiet edge and 6 fC on one that moves X, over 1.2 V."""
    run = run_for()
    clock = liberty.parse(cell_text(run, made_up_results(run))).find("cell", OR4.name)[0].find("pin", "CLK")[0]
    assert float(clock.attributes["rise_capacitance"]) == pytest.approx(5.5e-15 / VDD * 1e12)
    assert [float(value) for value in clock.attributes["rise_capacitance_range"]] == pytest.approx(
        [5e-15 / VDD * 1e12, 6e-15 / VDD * 1e12])


def test_pin_that_took_no_charge():
    run = run_for()
    results = made_up_results(run)
    results[f"{run.prefix()}/input_B"]["input_evaluation_3"] = 0.0
    with pytest.raises(domino.DominoError, match="tt/lipipe_domor4_1: B took no charge on some edge"):
        cell_text(run, results)


# constraints

def test_domino_checks_and_their_loads():
    assert constraints.checks_of(OR4) == constraints.DOMINO_CHECKS
    assert constraints.checks_of(NOR2) == constraints.CHECKS
    assert [constraints.load_of(OR4, check) for check in constraints.DOMINO_CHECKS] == [0.0005, 0.0005, 0.03]
    assert {constraints.load_of(NOR2, check) for check in constraints.CHECKS} == {0.005}


def test_unknown_load_and_layout():
    odd = constraints.Check("odd", "hold_rising", "CLK", "rise", "fall", "low", load="nominal")
    with pytest.raises(ValueError, match="unknown load 'nominal'"):
        constraints.load_of(OR4, odd)
    turned = constraints.Check("turned", "setup_falling", "CLKD", "fall", "fall", "low")
    with pytest.raises(ValueError, match="relates to the fall of CLKD, which has no layout"):
        constraints.layout(turned, VDD, 0.08, 0.08, 1e-9)


def test_domino_constraint_decks():
    decks = {name: text for name, text, _ in constraints.jobs(OR4, typical(), [EXTRACTED], PREFIX)}
    assert len(decks) == len(OR4.inputs) * len(constraints.DOMINO_CHECKS)
    for text in decks.values():
        assert "lipipe_cdly" not in text and "vclkd" not in text and "save X CLK" in text
    assert "cload X 0 5e-16" in decks[f"{PREFIX}/A_setup_rising_clk"]
    assert "cload X 0 3e-14" in decks[f"{PREFIX}/A_hold_rising_clk_heavy"]
    # the hold's reference run keeps A high, where X rises
    assert "alter @vdata[pwl] = [ 0 1.2 1 1.2 ]" in decks[f"{PREFIX}/A_hold_rising_clk"]
    assert "max v(X)" in decks[f"{PREFIX}/B_setup_rising_clk"]


def grid_figures(values_ps):
    """One check's job over the whole grid, with proven brackets and the given limits by point."""
    figures = {f"reference_{index}": 120e-12 for index in range(3)}
    for index, value in enumerate(values_ps):
        figures.update({f"pass_end_{index}": 1.0, f"fail_end_{index}": 0.0, f"constraint_{index}": value * 1e-12})
    return figures


def middle_figures(value_ps):
    return {"reference_0": 120e-12, "pass_end_0": 1.0, "fail_end_0": 0.0, "constraint_0": value_ps * 1e-12}


def constraint_results(setup, light, heavy):
    """Jobs of every input, the others 1 ps from A at the middle point."""
    grids = {"setup_rising_clk": setup, "hold_rising_clk": light, "hold_rising_clk_heavy": heavy}
    results = {}
    for check in constraints.DOMINO_CHECKS:
        results[constraints.job_name(PREFIX, "A", check)] = grid_figures(grids[check.name])
        for pin in "BCD":
            results[constraints.job_name(PREFIX, pin, check)] = middle_figures(grids[check.name][4] + 1.0)
    return results


SETUP = [-50.0 - index for index in range(9)]
LIGHT = [100.0 + 10 * index for index in range(9)]


@pytest.mark.parametrize("heavier", [0, 8])
def test_hold_keeps_the_longer_load_at_each_point(heavier):
    """The heavy load's hold is 5 ps longer at one point and 5 ps shorter at the others, in either place."""
    heavy = [value - 5.0 for value in LIGHT]
    heavy[heavier] = LIGHT[heavier] + 5.0
    found = constraints.read(OR4, typical(), constraint_results(SETUP, LIGHT, heavy), PREFIX)
    assert [(check.related, check.timing_type) for check in found["A"]] == [("CLK", "setup_rising"),
                                                                              ("CLK", "hold_rising")]
    hold = [value for row in found["A"][1].fall.values for value in row]
    expected = [value / 1000 for value in LIGHT]
    expected[heavier] += 0.005
    assert hold == pytest.approx(expected)
    assert found["C"][1].fall.values[1][1] == pytest.approx(LIGHT[4] / 1000 + 0.001)


@pytest.mark.parametrize("hold, refused", [(49.9, True), (50.1, False)])
def test_domino_setup_and_hold_that_overlap(hold, refused):
    """Setup -50 ps at the first point. The window is judged on the longer hold, here the heavy load's, so a
    light hold 1 ps shorter does not count."""
    light = [hold - 1.0] + LIGHT[1:]
    heavy = [hold] + LIGHT[1:]
    results = constraint_results(SETUP, light, heavy)
    if refused:
        with pytest.raises(constraints.ConstraintError, match="leave no window"):
            constraints.read(OR4, typical(), results, PREFIX)
    else:
        constraints.read(OR4, typical(), results, PREFIX)


def test_reference_delay_of_the_hold_that_is_not_positive():
    results = constraint_results(SETUP, LIGHT, LIGHT)
    results[constraints.job_name(PREFIX, "A", CHECKS["hold_rising_clk_heavy"])]["reference_2"] = 0.0
    with pytest.raises(constraints.ConstraintError, match="X rose before CLK in reference run 2"):
        constraints.read(OR4, typical(), results, PREFIX)


def test_missing_heavy_hold_job():
    results = constraint_results(SETUP, LIGHT, LIGHT)
    del results[constraints.job_name(PREFIX, "D", CHECKS["hold_rising_clk_heavy"])]
    with pytest.raises(constraints.ConstraintError, match="D_hold_rising_clk_heavy has no figures"):
        constraints.read(OR4, typical(), results, PREFIX)


# second simulation

def edge_text(middle, first, last, slew=0.08):
    """pwl points of the configured edge from first to last, crossing 50% at middle."""
    shape = input_edge.configured()
    start = middle - shape.until(0.5, slew)
    return " ".join(f"{time:.6e} {level:.4g}" for time, level in shape.values(start, slew, first, last))


# CLK to X with A high, and A falling at a time of its own on three copies, written apart from domino.py
PLAIN_DECK = """\
* {title}
.lib {models} mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
vclk clk 0 pwl(0 0 {clk})
{copies}
.control
tran 1p {stop} 0 1p
{measures}
.endc
.end
"""

COPY = """\
va_{name} a_{name} 0 pwl({data})
xgate_{name} a_{name} 0 0 0 clk x_{name} vdd 0 lipipe_domor4_1
cx_{name} x_{name} 0 {load}
"""


def plain_figures(tmp_path, title, clk, copies, measures, stop=3e-9):
    text = PLAIN_DECK.format(title=title, models=kit.models_dir() / "cornerMOSlv.lib", netlist=extracted()[0],
                             clk=clk, copies="\n".join(copies), stop=f"{stop:.6e}", measures="\n".join(measures))
    log = ngspice.run(text, tmp_path / "plain", name="plain")
    return measure.read_figures(log, [line.split()[2] for line in measures])


def test_clock_arcs_against_a_second_simulation(tmp_path):
    """The clock deck's CLK to X both ways at 80 ps and 5 fF with A high, against a plain run."""
    run = run_for()
    text, expected = domino.clock_deck(OR4, run.ports, ("A",), typical(), [Point(0.08, 0.005)], extracted())
    ours = measure.read_figures(ngspice.run(text, tmp_path / "deck", name="deck"), expected)

    rise, fall = 1e-9, 2.5e-9
    clk = f"{edge_text(rise, 0, 1.2)} {edge_text(fall, 1.2, 0)}"
    measures = ["meas tran x_rise when v(x_a)=0.6 rise=1", "meas tran x_fall when v(x_a)=0.6 fall=1",
                "meas tran x_low when v(x_a)=0.24 rise=1", "meas tran x_high when v(x_a)=0.96 rise=1"]
    figures = plain_figures(tmp_path, "OR4 clocked once with A high", clk,
                            [COPY.format(name="a", data="0 1.2 1 1.2", load="5f")], measures, stop=4e-9)
    assert ours["delay_rise_0"] == pytest.approx(figures["x_rise"] - rise, rel=0.01, abs=1e-12)
    assert ours["delay_fall_0"] == pytest.approx(figures["x_fall"] - fall, rel=0.01, abs=1e-12)
    assert ours["slew_rise_0"] == pytest.approx(figures["x_high"] - figures["x_low"], rel=0.01, abs=1e-12)


def limit(tmp_path, name):
    """The characteriser's value of one check at the middle point of the OR4's A at tt, in s."""
    text, expected = constraints.table_deck(OR4, typical(), extracted(), "A", CHECKS[name], [(0.08, 0.08)])
    return measure.read_figures(ngspice.run(text, tmp_path / name, name="deck"), expected)["constraint_0"]


def test_setup_against_plain_runs_three_ps_either_side(tmp_path):
    """A falling 3 ps before and after its setup time against the rise of CLK, 0.5 fF on X. X must stay below
    10% of VDD."""
    setup = limit(tmp_path, "setup_rising_clk")
    middle = 1e-9
    copies, measures = [], []
    for name, shift in (("early", 3e-12), ("late", -3e-12)):
        copies.append(COPY.format(name=name, data=edge_text(middle - (setup + shift), 1.2, 0), load="0.5f"))
        measures.append(f"meas tran peak_{name} max v(x_{name}) from=0.5n to=2.9n")
    figures = plain_figures(tmp_path, "OR4 input A falling on each side of its setup time", edge_text(middle, 0, 1.2),
                            copies, measures)
    assert figures["peak_early"] < 0.1 * VDD, f"A falling 3 ps before the setup of {setup * 1e12:.1f} ps raised X"
    assert figures["peak_late"] >= 0.1 * VDD, f"A falling 3 ps after the setup of {setup * 1e12:.1f} ps kept X low"


def test_hold_against_plain_runs_three_ps_either_side(tmp_path):
    """A falling 3 ps after and before its hold time, 0.5 fF on X. X must cross 50% within 1.1 times its delay
    with A held high, and end above 90% of VDD."""
    hold = limit(tmp_path, "hold_rising_clk")
    middle = 1e-9
    copies, measures = [], []
    for name, data in (("held", "0 1.2 1 1.2"), ("late", edge_text(middle + hold + 3e-12, 1.2, 0)),
                       ("early", edge_text(middle + hold - 3e-12, 1.2, 0))):
        copies.append(COPY.format(name=name, data=data, load="0.5f"))
        measures += [f"meas tran cross_{name} when v(x_{name})=0.6 rise=1",
                     f"meas tran end_{name} find v(x_{name}) at=2.9n"]
    figures = plain_figures(tmp_path, "OR4 input A falling on each side of its hold time", edge_text(middle, 0, 1.2),
                            copies[:2], measures[:4])
    reference = figures["cross_held"] - middle
    assert 50e-12 < reference < 200e-12
    assert figures["cross_late"] - middle <= constraints.LATE_SHARE * reference
    assert figures["end_late"] >= constraints.HIGH_SHARE * VDD

    # A falling early may leave X low for good, so its crossing is looked for apart
    text = PLAIN_DECK.format(title="OR4 input A falling 3 ps before its hold time",
                             models=kit.models_dir() / "cornerMOSlv.lib", netlist=extracted()[0],
                             clk=edge_text(middle, 0, 1.2), copies=copies[2], stop="3e-09",
                             measures="meas tran end_early find v(x_early) at=2.9n\n"
                                      f"meas tran level_early find v(x_early) at={middle + 1.1 * reference:.6e}")
    early = measure.read_figures(ngspice.run(text, tmp_path / "early", name="plain"), ["end_early", "level_early"])
    in_time = early["level_early"] >= 0.5 * VDD and early["end_early"] >= constraints.HIGH_SHARE * VDD
    assert not in_time, f"A falling 3 ps before the hold of {hold * 1e12:.1f} ps still raised X in time"
