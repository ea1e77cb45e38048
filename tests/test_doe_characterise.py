import itertools
import re

import pytest

from conftest import ROOT
from lipipe.characterise import corners, doe, liberty, measure, ngspice
from lipipe.characterise import library as cell_list
from lipipe.characterise import edge as input_edge
from lipipe.characterise.deck import Point

NOR2 = cell_list.CELLS["lipipe_doenor2_1"]
NOR4 = cell_list.CELLS["lipipe_doenor4_1"]
COMMITTED = {corner: ROOT / "lib" / f"lipipe_{corner}.lib" for corner in ("tt", "ss")}


def typical():
    return next(corner for corner in corners.read_corners() if corner.name == "tt")


def run_for(cell):
    return doe.DoeRun(cell, typical(), [ROOT / "build" / "extracted" / f"{cell.name}.spice"],
                      ROOT / "cells" / f"{cell.name}.cdl")


# state table

def next_node(clock, delayed, inputs, node):
    """NOD after one step, by the gate's rules."""
    if not clock and not delayed:
        return 1
    if clock and any(inputs):
        return 0
    return node


def apply(rows, levels, node):
    """NOD after one step from the statetable's input levels, by its rows; every row that matches must agree.
    The Domino tests use it too."""
    results = set()
    for row in rows:
        pattern, _, output = (part.strip() for part in row.split(":"))
        if all(symbol == "-" or (symbol == "H") == bool(level) for symbol, level in zip(pattern.split(), levels)):
            results.add({"H": 1, "L": 0, "N": node}[output])
    assert len(results) == 1, f"{levels} with NOD {node} matches rows giving {results}"
    return results.pop()


@pytest.mark.parametrize("cell", [NOR2, NOR4], ids=lambda cell: cell.name)
def test_statetable_follows_the_gate(cell):
    table = doe.statetable(cell)
    assert table.inputs == ["CLK", "CLKD", *cell.inputs] and table.states == ["NOD"]
    for clock, delayed, node, *inputs in itertools.product((0, 1), repeat=3 + len(cell.inputs)):
        assert apply(table.rows, [clock, delayed, *inputs], node) == next_node(clock, delayed, inputs, node)


def test_statetable_row_that_does_not_follow_the_gate():
    rows = doe.statetable(NOR2).rows
    rows[-1] = rows[-1].replace(": N", ": H")
    assert apply(rows, [1, 0, 0, 0], 0) != next_node(1, 0, (0, 0), 0)


def test_statetable_rows_that_disagree():
    rows = doe.statetable(NOR2).rows + ["H - H H : - : H"]
    with pytest.raises(AssertionError, match="matches rows giving"):
        apply(rows, [1, 0, 1, 1], 1)


def test_statetable_text():
    text = liberty.write(liberty.Library("x", "tt", 1.2, 25, [liberty.Cell(
        "lipipe_doenor2_1", 30.8, [liberty.Pin("NOD", "internal", internal_node="NOD")],
        statetable=doe.statetable(NOR2))], "a test"))
    assert 'statetable ("CLK CLKD A B", "NOD") {' in text
    assert 'table : "L L - - : - : H, \\\n' in text
    assert "H - L L : - : N\";" in text
    group = liberty.parse(text).find("cell", "lipipe_doenor2_1")[0].find("statetable")[0]
    assert group.arguments == ["CLK CLKD A B", "NOD"]


# deck pieces

def test_wave_toggles_at_each_edge():
    """Each edge takes the configured shape, from the rail it leaves at its start time."""
    edge = input_edge.configured()
    values = [float(word) for word in doe.wave(1.2, 0.1, 1e-9, 3e-9).strip("[ ]").split()]
    pairs = list(zip(values[0::2], values[1::2]))
    count = len(edge.points)
    assert pairs[0] == (0, 0) and len(pairs) == 1 + 2 * count
    assert pairs[1] == (1e-9, 0) and pairs[count] == pytest.approx((1e-9 + edge.length(0.1), 1.2))
    assert pairs[count + 1] == (3e-9, 1.2) and pairs[-1] == pytest.approx((3e-9 + edge.length(0.1), 0))
    assert doe.wave(1.2, 0.1) == "[ 0 0 ]"


def test_edge_times_step_by_edge_and_settling():
    point = Point(0.06, 0.005)
    times = doe.edge_times(point, 1.0, count=2)
    assert times[1] - times[0] == pytest.approx(input_edge.configured().length(0.06) + 1e-9)
    assert len(times) == 3


def test_unknown_fall_state():
    with pytest.raises(doe.DoeError, match="unknown side state"):
        doe.clkd_deck(NOR2, ["A", "B", "CLK", "CLKD", "Y", "VDD", "VSS"], "clock_low", typical(), [], [])


def test_schematic_without_a_clock_pin(tmp_path):
    schematic = tmp_path / "lipipe_doenor2_1.cdl"
    schematic.write_text(".SUBCKT lipipe_doenor2_1 A B CLK Y VDD VSS\n*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B\n"
                         ".ENDS\n")
    with pytest.raises(doe.DoeError, match="no pin CLKD"):
        doe.DoeRun(NOR2, typical(), [], schematic)


def test_leakage_states_are_distinct_and_named():
    states = doe.leakage_states(NOR4)
    conditions = [doe.when(state) for state in states]
    assert len(set(conditions)) == len(conditions)
    assert "!A&!B&!C&CLK&CLKD&!D" in conditions


# reading figures

def edge_figures(index, edge, final, delay=50e-12, slew=40e-12):
    return {f"delay_{edge}_{index}": delay, f"slew_{edge}_{index}": slew, f"supply_{edge}_{index}": -1e-15,
            f"input_{edge}_{index}": 1e-15, f"final_{edge}_{index}": final}


@pytest.mark.parametrize("final, settled", [(1.2 - 0.0239, True), (1.2 - 0.0241, False)])
def test_rising_output_just_inside_and_past_its_rail(final, settled):
    run = run_for(NOR2)
    figures = edge_figures(0, "rise", final)
    if settled:
        assert run.edge(figures, 0, "rise", "here")["final"] == final
    else:
        with pytest.raises(doe.DoeError, match="Y ends at"):
            run.edge(figures, 0, "rise", "here")


@pytest.mark.parametrize("final, settled", [(0.0239, True), (0.0241, False)])
def test_falling_output_just_inside_and_past_its_rail(final, settled):
    run = run_for(NOR2)
    figures = edge_figures(0, "fall", final)
    if settled:
        run.edge(figures, 0, "fall", "here")
    else:
        with pytest.raises(doe.DoeError, match="Y ends at"):
            run.edge(figures, 0, "fall", "here")


@pytest.mark.parametrize("quantity", ["delay", "slew"])
def test_edge_that_took_no_time(quantity):
    figures = edge_figures(0, "rise", 1.2, **{quantity: 0.0})
    with pytest.raises(doe.DoeError, match=f"{quantity} is 0"):
        run_for(NOR2).edge(figures, 0, "rise", "here")


def leakage_results(run, node=None, power=250e-12, state=0):
    """Every leakage job of a DOE or Domino run, with NOD at node in the given state if node is set."""
    results = {}
    for number, each in enumerate(run.states):
        level = run.corner.vdd if each.node else 0.0
        results[f"{run.prefix()}/leakage_{number}"] = {"leakage": power, "v(xcell.nod)": level}
    if node is not None:
        results[f"{run.prefix()}/leakage_{state}"]["v(xcell.nod)"] = node
    return results


@pytest.mark.parametrize("node, held", [(1.2 - 0.119, True), (1.2 - 0.121, False)])
def test_node_just_inside_and_past_its_state(node, held):
    run = run_for(NOR2)
    if held:
        assert len(run.leakage(leakage_results(run, node))) == len(run.states)
    else:
        with pytest.raises(doe.DoeError, match="NOD sits at"):
            run.leakage(leakage_results(run, node))


def test_state_that_draws_no_power():
    run = run_for(NOR2)
    with pytest.raises(doe.DoeError, match="draws no power"):
        run.leakage(leakage_results(run, power=0.0))


@pytest.mark.parametrize("charges", [[1.5e-3, 2.5e-3], [2.5e-3, 1.5e-3]])
def test_span_holds_the_least_and_greatest_charge(charges):
    assert run_for(NOR2).span("A", charges) == (1.5e-3, 2.5e-3)


@pytest.mark.parametrize("charges", [[1.5e-3, 0.0], [0.0, 1.5e-3], [1.5e-3, -1e-9]])
def test_span_with_an_edge_that_took_no_charge(charges):
    with pytest.raises(doe.DoeError, match="tt/lipipe_doenor2_1: A took no charge on some edge"):
        run_for(NOR2).span("A", charges)


def test_garbled_leakage_output():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.parse_figures("leakage = 2.5e-1O\nv(xcell.nod) = 1.2\n", ["leakage", "v(xcell.nod)"])


def test_truncated_leakage_output():
    with pytest.raises(measure.MeasureError, match="without v"):
        measure.parse_figures("leakage = 2.5e-10\n", ["leakage", "v(xcell.nod)"])


# late arcs against a second simulation

def committed_table(corner, cell, related, kind):
    return liberty.timing_table(liberty.parse(COMMITTED[corner].read_text()), cell, "Y", related, kind,
                                "combinational")


# A plain deck written apart from doe.py: both clocks rise first, then A rises at the middle
# slew, and Y falls through the NAND as NOD discharges. The CLK arc raises A in the hold phase
# and then CLK. Each edge is the configured input edge, as in every characterisation deck.
SECOND_DECK = """\
* late arc {related} of lipipe_doenor2_1, second simulation
.lib {models} mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
vclkd clkd 0 pwl(0 0 {clkd})
vclk clk 0 pwl(0 0 {clk})
va a 0 pwl(0 0 {a})
x a 0 clk clkd y vdd 0 lipipe_doenor2_1
cy y 0 5f
.control
tran 1p 4n 0 1p
meas tran delay trig v({node}) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran slew trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
.endc
.end
"""


@pytest.mark.parametrize("related", ["A", "CLK"])
def test_late_arc_against_a_second_simulation(related, tmp_path):
    from lipipe import kit
    if related == "A":
        edges = {"clk": 0.2e-9, "clkd": 1.0e-9, "a": 2.0e-9}
    else:
        edges = {"clkd": 0.2e-9, "a": 1.0e-9, "clk": 2.0e-9}
    values = {name: " ".join(f"{when:.5g} {level:.4g}" for when, level in
                             input_edge.configured().values(time, 0.08, 0.0, 1.2))
              for name, time in edges.items()}
    text = SECOND_DECK.format(related=related, node=related.lower(), models=kit.models_dir() / "cornerMOSlv.lib",
                              netlist=ROOT / "build" / "extracted" / "lipipe_doenor2_1.spice", **values)
    figures = measure.read_figures(ngspice.run(text, tmp_path), ["delay", "slew"])
    for kind, name in (("cell_fall", "delay"), ("fall_transition", "slew")):
        table = committed_table("tt", "lipipe_doenor2_1", related, kind)
        expected = table.lookup(0.08, 0.005)
        assert figures[name] * 1e9 == pytest.approx(expected, rel=0.05, abs=0.002), (related, kind)


def test_committed_late_arcs_only_pull_down():
    text = COMMITTED["tt"].read_text()
    start = text.index("cell (lipipe_doenor4_1)")
    body = text[start:text.index("\n  cell (", start + 1) if "\n  cell (" in text[start + 1:] else len(text)]
    for related in ("A", "B", "C", "D", "CLK"):
        match = re.search(rf'related_pin : "{related}";\n\s*timing_sense : negative_unate;', body)
        assert match, f"no late arc from {related}"


# side states of the CLKD fall

def side_results(run, delay_ps):
    """Side-state jobs whose points all fall with the given delay."""
    figures = {}
    for index, _ in enumerate(run.side_points):
        figures.update(edge_figures(index, "fall", 0.0, delay=delay_ps * 1e-12))
    return {f"{run.prefix()}/clkd_{state}": dict(figures) for state in doe.FALL_STATES[1:]}


def hold_found(run, delay_ps=50.0):
    count = len(run.points)
    return {"delay": {"fall": [delay_ps * 1e-3] * count}, "slew": {"fall": [0.040] * count}}


@pytest.mark.parametrize("state", doe.FALL_STATES[1:])
@pytest.mark.parametrize("delay, slower", [(51.49, False), (51.51, True)])
def test_side_state_just_inside_and_past_the_hold_phase(state, delay, slower):
    """50 ps in the hold phase allows 50 * 1.01 + 1 = 51.5 ps."""
    run = run_for(NOR2)
    results = side_results(run, 50.0)
    results[f"{run.prefix()}/clkd_{state}"].update(edge_figures(1, "fall", 0.0, delay=delay * 1e-12))
    if slower:
        with pytest.raises(doe.DoeError, match=f"clkd_{state}: the CLKD fall's delay"):
            run.check_side_states(results, hold_found(run))
    else:
        run.check_side_states(results, hold_found(run))


def test_side_state_faster_than_the_hold_phase_passes():
    run = run_for(NOR2)
    results = side_results(run, 30.0)
    run.check_side_states(results, hold_found(run))


# CLKD's own energy when the gate evaluates 0

def discharged_results(run, low):
    figures = {}
    for index, _ in enumerate(NOR2.slews):
        figures.update({f"supply_rise_{index}": 1e-15, f"input_rise_{index}": -5e-15,
                        f"supply_fall_{index}": -20e-15, f"input_fall_{index}": 5e-15, f"low_{index}": 0.0})
    figures["low_2"] = low
    return {f"{run.prefix()}/clkd_discharged": figures}


@pytest.mark.parametrize("low, kept", [(0.119, True), (0.121, False)])
def test_discharged_cycle_just_inside_and_past_a_low_y(low, kept):
    run = run_for(NOR2)
    leakage = {state.name: 250e-12 for state in run.states}
    if kept:
        power = run.discharged_power(discharged_results(run, low), leakage)
        assert power.related is None and power.when == "A|B"
        times = doe.edge_times(Point(NOR2.slews[0], NOR2.middle[1]), NOR2.settle_ns)
        expected = 20e-15 * 1.2 - 250e-12 * (times[5] - times[4])
        assert power.fall.values[0] == pytest.approx(expected * 1e12, rel=1e-9)
    else:
        with pytest.raises(doe.DoeError, match="in a cycle that evaluates 0"):
            run.discharged_power(discharged_results(run, low), leakage)
