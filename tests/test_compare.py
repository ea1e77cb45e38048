import dataclasses
import json
import shutil

import pytest

from conftest import CASES, ROOT, SCHEMATICS
from lipipe import compare, kit
from lipipe.characterise import corners, edge, measure, ngspice, reference

EXTRACTED = ROOT / "build" / "reference" / "extracted"

DOE, DOMINO = compare.DOE, compare.DOMINO
NOR4, OR4 = reference.NOR4, reference.OR4


def typical():
    return next(corner for corner in corners.read_corners() if corner.name == "tt")


def corner_named(name):
    return {item.name: item for item in corners.read_corners()}[name]


def require_netlists(*names):
    missing = [name for name in names if not (EXTRACTED / f"{name}.spice").is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing in {EXTRACTED.relative_to(ROOT)}; run make compare, whose "
                    "signoff extract writes our cells and the kit cells to build/reference/extracted, first")


def schematic_netlists(folder):
    """The domino gate from its CDL and sg13g2_or4_1 from the kit's, as NAME.spice for the benches."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, cdl in ((DOMINO, SCHEMATICS / f"{DOMINO}.cdl"), (OR4, None)):
        shutil.copy(reference.cdl_netlist(folder / "cdl", name, cdl=cdl), folder / f"{name}.spice")
    return folder


# energy against C·V²

def test_energy_against_hand_calculation(tmp_path):
    """Runs the energy bench at tt and sets the DOE gate's supply energy beside C·V² of its nets."""
    bench = reference.ENERGY_BENCHES[DOE]
    require_netlists(*bench.netlists)
    corner = typical()
    job = reference.energy_job(corner, EXTRACTED, bench)
    figures = measure.read_figures(ngspice.run(job.deck, tmp_path / "bench", name="energy"), job.expected)
    reference.check_steady(figures, bench, "energy bench")

    estimate = compare.energy_estimate(EXTRACTED / f"{DOE}.spice", corner, tmp_path / "stack")
    compare.energy_check(estimate, figures["doe_supply_fj"] * 1e-15)


@pytest.mark.parametrize("ratio", [0.671, 1.499])
def test_energy_ratio_inside_band(ratio):
    assert compare.energy_check(ratio * 30e-15, 30e-15) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.669, 1.501, 0.5, 2.0])
def test_energy_ratio_just_outside_band(ratio):
    with pytest.raises(compare.CompareError, match="outside 0.67 to 1.5"):
        compare.energy_check(ratio * 30e-15, 30e-15)


def test_energy_estimate_needs_a_labelled_node(tmp_path):
    netlist = tmp_path / "lipipe_doenor4_1.spice"
    netlist.write_text(".subckt lipipe_doenor4_1 A B C D CLK CLKD Y VDD VSS\nC1 Y VSS 1f\n.ends\n")
    with pytest.raises(Exception, match="no capacitor on net NOD"):
        compare.energy_estimate(netlist, typical(), tmp_path / "stack")


def test_domino_energy_against_hand_calculation(tmp_path):
    """Runs the domino bench at tt on the extractions and sets the gate's supply energy beside C·V² of its nets."""
    bench = reference.ENERGY_BENCHES[DOMINO]
    require_netlists(*bench.netlists)
    corner = typical()
    job = reference.energy_job(corner, EXTRACTED, bench)
    figures = measure.read_figures(ngspice.run(job.deck, tmp_path / "bench", name="energy"), job.expected)
    reference.check_steady(figures, bench, "domino bench")
    reference.check_levels(figures, bench, corner.vdd, "domino bench")

    estimate = compare.domino_energy_estimate(EXTRACTED / f"{DOMINO}.spice", corner, tmp_path / "stack")
    compare.energy_check(estimate, figures["dom_supply_fj"] * 1e-15, "domino gate")


def test_domino_energy_estimate_needs_the_doe_input(tmp_path):
    with pytest.raises(Exception, match="MNA of lipipe_domor4_1 is not the DOE gate's MNA"):
        compare.domino_energy_estimate(tmp_path / "none.spice", typical(), tmp_path / "stack",
                                       schematic=CASES / "compare_domino_wide_input.cdl")


def test_domino_energy_estimate_needs_a_labelled_node(tmp_path):
    netlist = tmp_path / "lipipe_domor4_1.spice"
    netlist.write_text(".subckt lipipe_domor4_1 A B C D CLK X VDD VSS\nC1 X VSS 1f\nC2 nod VSS 1f\n.ends\n")
    with pytest.raises(Exception, match="no capacitor on net FOOT"):
        compare.domino_energy_estimate(netlist, typical(), tmp_path / "stack")


def test_domino_energy_bench_on_the_schematics(tmp_path):
    """The domino bench at tt on both CDLs: it settles, X of both gates switches, and every figure is there."""
    bench = reference.ENERGY_BENCHES[DOMINO]
    corner = typical()
    job = reference.energy_job(corner, schematic_netlists(tmp_path / "netlists"), bench)
    figures = measure.read_figures(ngspice.run(job.deck, tmp_path / "bench", name="energy"), job.expected)
    reference.check_steady(figures, bench, "domino bench")
    reference.check_levels(figures, bench, corner.vdd, "domino bench")
    assert all(figures[name] > 0 for name in bench.figures)


def test_bench_without_its_file(tmp_path):
    with pytest.raises(reference.ReferenceRunError, match="no bench at"):
        reference.bench_deck(tmp_path / "energy_or4.sp", typical(), [])


def test_bench_output_without_a_level(tmp_path):
    """The domino bench's job expects X's levels, so an output that lacks one fails."""
    job = reference.energy_job(typical(), schematic_netlists(tmp_path), reference.ENERGY_BENCHES[DOMINO])
    assert job.expected[-4:] == ["x_dom_high_v", "x_dom_low_v", "x_kit_high_v", "x_kit_low_v"]
    printed = "\n".join(f"{name} = 1" for name in job.expected if name != "x_dom_low_v")
    with pytest.raises(measure.MeasureError, match="ends without x_dom_low_v"):
        measure.parse_figures(printed, job.expected)


# start-up and output levels

@pytest.mark.parametrize("cell", [DOE, DOMINO])
def test_steady_bench(cell):
    bench = reference.ENERGY_BENCHES[cell]
    reference.check_steady({f"{bench.supply}_early_fj": 28.6, f"{bench.supply}_late_fj": 28.6 * 1.0099}, bench,
                           "bench")


@pytest.mark.parametrize("cell", [DOE, DOMINO])
@pytest.mark.parametrize("early, late", [(28.6, 28.6 * 1.0102), (28.6 * 1.0102, 28.6)])
def test_start_up_not_settled(cell, early, late):
    bench = reference.ENERGY_BENCHES[cell]
    with pytest.raises(reference.ReferenceRunError, match=f"{cell} draws .* so it has not settled"):
        reference.check_steady({f"{bench.supply}_early_fj": early, f"{bench.supply}_late_fj": late}, bench, "bench")


LEVELS = {"x_dom_high_v": 1.2, "x_dom_low_v": 0.0, "x_kit_high_v": 1.2, "x_kit_low_v": 0.0}


def test_levels_just_inside_their_rails():
    reference.check_levels(dict(LEVELS, x_dom_high_v=1.081, x_kit_low_v=0.119), reference.ENERGY_BENCHES[DOMINO],
                           1.2, "case")


@pytest.mark.parametrize("name, level", [("x_dom_high_v", 1.079), ("x_dom_low_v", 0.121), ("x_kit_high_v", 0.0),
                                         ("x_kit_low_v", 1.2)])
def test_level_just_past_its_rail(name, level):
    with pytest.raises(reference.ReferenceRunError, match=f"{name} is"):
        reference.check_levels(dict(LEVELS, **{name: level}), reference.ENERGY_BENCHES[DOMINO], 1.2, "case")


# leakage

def test_leakage_deck_against_transient(tmp_path):
    """Runs the DOE leakage deck at tt; the states hold NOD where they should, and the transient agrees."""
    require_netlists(DOE, NOR4)
    corner = typical()
    job = reference.leakage_job(corner, EXTRACTED, reference.DOE_LEAKAGE)
    figures = measure.read_figures(ngspice.run(job.deck, tmp_path, name="leakage"), job.expected)
    reference.check_states(figures, reference.DOE_LEAKAGE, corner.vdd, "leakage deck")
    for label, key in compare.DOE_NOR4.checked:
        compare.leakage_check(figures[f"{key}_op_pw"], figures[f"{key}_tran_pw"], label)


def test_domino_leakage_deck_on_the_schematics(tmp_path):
    """The domino's four states at tt on both CDLs, each by operating point and by the transient's walk."""
    corner = typical()
    job = reference.leakage_job(corner, schematic_netlists(tmp_path / "netlists"), reference.DOMINO_LEAKAGE)
    figures = measure.read_figures(ngspice.run(job.deck, tmp_path / "deck", name="leakage"), job.expected)
    reference.check_states(figures, reference.DOMINO_LEAKAGE, corner.vdd, "domino leakage deck")
    for label, key in compare.DOMINO_OR4.checked:
        compare.leakage_check(figures[f"{key}_op_pw"], figures[f"{key}_tran_pw"], label)


def test_domino_walk():
    """CLK rises into evaluation and falls again for the last state; A rises once."""
    bench = reference.DOMINO_LEAKAGE
    assert reference.walk(bench, "CLK", "1.2", 0.0) == "pwl(0 0 20n 0 20.05n 1.2 140n 1.2 140.05n 0)"
    assert reference.walk(bench, "A", "1.2", 0.0) == "pwl(0 0 80n 0 80.05n 1.2)"


def test_domino_deck_counts_its_high_inputs(tmp_path):
    deck = reference.leakage_job(typical(), schematic_netlists(tmp_path), reference.DOMINO_LEAKAGE).deck
    assert "let dom_precharge_low_op_pw = -i(vdd_dom) * 1.2 * 1e12" in deck
    assert "let dom_evaluate_a_op_pw = -(i(vdd_dom) + i(vclk) + i(va)) * 1.2 * 1e12" in deck
    assert "let dom_precharge_a_op_pw = -(i(vdd_dom) + i(va)) * 1.2 * 1e12" in deck


def test_leakage_deck_with_a_phase_too_few(tmp_path):
    bench = dataclasses.replace(reference.DOMINO_LEAKAGE, phase_ends=(20.0, 80.0, 140.0))
    with pytest.raises(reference.ReferenceRunError, match="has 4 states and 3 phases"):
        reference.leakage_job(typical(), schematic_netlists(tmp_path), bench)


@pytest.mark.parametrize("ratio", [0.9901, 1.0099])
def test_deck_inside_the_liberty_band(ratio):
    assert compare.liberty_check(200.0, 200.0 * ratio, "case") == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.9899, 1.0101])
def test_deck_just_outside_the_liberty_band(ratio):
    with pytest.raises(compare.CompareError, match="the deck's .* of the Liberty's 200 pW, outside 0.99 to 1.01"):
        compare.liberty_check(200.0, 200.0 * ratio, "case")


def test_state_conditions_of_the_domino_deck():
    bench = reference.DOMINO_LEAKAGE
    assert compare.state_condition(bench, "dom_precharge_a") == "A&!B&!C&!CLK&!D"
    assert compare.state_condition(bench, "dom_evaluate_low") == "!A&!B&!C&CLK&!D"
    with pytest.raises(compare.CompareError, match="has no state dom_precharge"):
        compare.state_condition(bench, "dom_precharge")


@pytest.mark.parametrize("ratio", [0.901, 1.099])
def test_leakage_inside_band(ratio):
    assert compare.leakage_check(200.0, 200.0 * ratio, "case") == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.899, 1.101])
def test_leakage_just_outside_band(ratio):
    with pytest.raises(compare.CompareError, match="outside 0.9 to 1.1"):
        compare.leakage_check(200.0, 200.0 * ratio, "case")


def test_leakage_not_positive():
    with pytest.raises(compare.CompareError, match="must be positive"):
        compare.leakage_check(200.0, -9000.0, "case")


def test_state_with_nod_on_the_wrong_rail():
    figures = {"doe_precharge_nod_v": 1.2, "doe_evaluate_low_nod_v": 0.0, "doe_evaluate_a_nod_v": 0.0}
    with pytest.raises(reference.ReferenceRunError, match="NOD is at 0 V in state evaluate_low"):
        reference.check_states(figures, reference.DOE_LEAKAGE, 1.2, "case")


def test_states_just_inside_their_rails():
    figures = {"doe_precharge_nod_v": 1.081, "doe_evaluate_low_nod_v": 1.2, "doe_evaluate_a_nod_v": 0.119}
    reference.check_states(figures, reference.DOE_LEAKAGE, 1.2, "case")


def test_state_just_past_its_rail():
    figures = {"doe_precharge_nod_v": 1.2, "doe_evaluate_low_nod_v": 1.2, "doe_evaluate_a_nod_v": 0.121}
    with pytest.raises(reference.ReferenceRunError, match="evaluate_a"):
        reference.check_states(figures, reference.DOE_LEAKAGE, 1.2, "case")


def test_domino_precharge_with_nod_low():
    figures = {"dom_precharge_low_nod_v": 1.2, "dom_evaluate_low_nod_v": 1.2, "dom_evaluate_a_nod_v": 0.0,
               "dom_precharge_a_nod_v": 1.079}
    with pytest.raises(reference.ReferenceRunError, match="NOD is at 1.08 V in state precharge_a"):
        reference.check_states(figures, reference.DOMINO_LEAKAGE, 1.2, "case")


# Liberty

def edge_arc(value, when):
    return f"""
      timing () {{
        related_pin : "CLKD";
        timing_type : rising_edge;
        when : "{when}";
        cell_rise (delay_template) {{
          index_1 ("0.01, 0.5");
          index_2 ("0.0005, 0.03");
          values ("{value}, {value}", "{value}, {value}");
        }}
      }}"""


def library_text(*arcs):
    return f"""library (case) {{
  cell (lipipe_doenor4_1) {{
    area : 30.8448;
    cell_leakage_power : 200;
    leakage_power () {{ value : 100; when : "!CLK"; }}
    leakage_power () {{ value : 300; when : "CLK"; }}
    pin (Y) {{
      direction : output;{''.join(arcs)}
    }}
  }}
}}
"""


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_slowest_edge_arc_in_both_orders(tmp_path, first, second):
    path = tmp_path / "case.lib"
    path.write_text(library_text(edge_arc(first, "A"), edge_arc(second, "!A")))
    library = compare.read_library(path)
    value = compare.arc_value(library, DOE, "Y", "CLKD", "rising_edge", "cell_rise", 0.08, 0.005)
    assert value == pytest.approx(0.2)


def test_edge_arc_missing(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text(edge_arc(0.1, "A")))
    library = compare.read_library(path)
    with pytest.raises(compare.CompareError, match=r"CLKD to Y \(falling_edge\) cell_fall: no such table"):
        compare.arc_value(library, DOE, "Y", "CLKD", "falling_edge", "cell_fall", 0.08, 0.005)


def test_point_outside_the_table(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text(edge_arc(0.1, "A")))
    library = compare.read_library(path)
    with pytest.raises(compare.CompareError, match="lies outside index_1"):
        compare.arc_value(library, DOE, "Y", "CLKD", "rising_edge", "cell_rise", 0.6, 0.005)


def test_leakage_states_and_average(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text(edge_arc(0.1, "A")))
    states, average = compare.leakage_states(compare.read_library(path), DOE)
    assert states == {"!CLK": 100.0, "CLK": 300.0}
    assert average == 200.0


def test_cell_absent(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text().replace("lipipe_doenor4_1", "lipipe_doenor2_1"))
    with pytest.raises(compare.CompareError, match="has no cell lipipe_doenor4_1"):
        compare.leakage_states(compare.read_library(path), DOE)


def test_missing_library(tmp_path):
    with pytest.raises(compare.CompareError, match="no Liberty at"):
        compare.read_library(tmp_path / "lipipe_tt.lib")


def test_truncated_library():
    with pytest.raises(compare.CompareError, match="ends inside a group"):
        compare.read_library(CASES / "compare_truncated.lib")


def test_garbled_table():
    library = compare.read_library(CASES / "compare_garbled.lib")
    with pytest.raises(compare.CompareError, match="no number"):
        compare.arc_value(library, DOE, "Y", "CLKD", "rising_edge", "cell_rise", 0.08, 0.005)


def test_domino_clock_arcs_and_not_its_combinational_one():
    """The case's CLK to X combinational arc is far slower than its rising_edge arc, and must not be read."""
    library = compare.read_library(CASES / "compare_domino.lib")
    rise = compare.arc_value(library, DOMINO, "X", "CLK", "rising_edge", "cell_rise", 0.08, 0.005)
    fall = compare.arc_value(library, DOMINO, "X", "CLK", "falling_edge", "cell_fall", 0.08, 0.005)
    assert rise == pytest.approx(0.1 + 0.2 * 0.07 / 0.49 + 0.1 * 0.0045 / 0.0295)
    assert fall == pytest.approx(0.05)


# the kit's own Liberty

def test_kit_library_at_its_corner():
    library = compare.read_library(kit.stdcell_liberty("tt"))
    compare.check_conditions(library, typical())
    with pytest.raises(compare.CompareError, match="nom_voltage 1.2, corner ss 1.08"):
        compare.check_conditions(library, corner_named("ss"))


def test_comparison_stays_at_tt_and_ss():
    """The configuration adds ff, which the comparison's table and the kit's Liberty names leave out."""
    assert "ff" in [corner.name for corner in corners.read_corners()]
    assert [corner.name for corner in reference.compared_corners()] == ["tt", "ss"]
    assert set(reference.COMPARED) <= set(kit.STDCELL_LIBERTY)


def test_comparison_without_one_of_its_corners():
    with pytest.raises(corners.CornerError, match="has no corner ss, which the comparison"):
        reference.compared_corners(CASES / "corners_tt_only.toml")


@pytest.mark.parametrize("differences", [[-12.0, 5.0], [5.0, -12.0]])
def test_largest_difference_in_both_orders(differences):
    assert compare.largest_difference(differences) == -12.0


def test_percent_of_a_kit_figure_that_is_not_positive():
    with pytest.raises(compare.CompareError, match="not positive"):
        compare.percent(0.1, 0.0)


# areas and ports

@pytest.mark.parametrize("cell, width", [(NOR4, 2.88), (OR4, 3.84)])
def test_kit_area(cell, width):
    assert compare.macro_area(kit.kit_file(reference.KIT_LEF), cell) == pytest.approx(width * 3.78)


def test_lef_without_size():
    with pytest.raises(compare.CompareError, match="has no SIZE"):
        compare.macro_area(CASES / "compare_no_size.lef", DOE)


def test_lef_without_the_macro():
    with pytest.raises(compare.CompareError, match="no MACRO sg13g2_or4_1"):
        compare.macro_area(CASES / "compare_no_size.lef", OR4)


@pytest.mark.parametrize("cell, output", [(NOR4, "Y"), (OR4, "X")])
def test_kit_ports_follow_the_extraction(cell, output):
    require_netlists(cell)
    ports = reference.kit_ports(EXTRACTED / f"{cell}.spice", cell)
    assert list(ports) == [output, "A", "B", "C", "D", "VDD", "VSS"]
    assert ports[output] == "O" and ports["A"] == "I"


def test_kit_ports_in_another_order():
    with pytest.raises(reference.ReferenceRunError, match="orders the ports of sg13g2_nor4_1 as A B C D Y"):
        reference.kit_ports(CASES / "compare_reordered.spice", NOR4)


@pytest.mark.parametrize("cell, instance", [(NOR4, "xcell Y A B C D VDD 0 sg13g2_nor4_1"),
                                            (OR4, "xcell X A B C D VDD 0 sg13g2_or4_1")])
def test_kit_cell_jobs(cell, instance):
    """Each kit cell builds the same jobs as our cells: one deck an arc and the static deck."""
    require_netlists(cell)
    run = reference.KitCellRun(reference.KIT_CELLS[cell], typical(), EXTRACTED)
    jobs = run.first_jobs()
    output = reference.KIT_CELLS[cell].arcs[0].output
    assert [job.name.split("/")[-1] for job in jobs] == [f"{pin}_{output}_0_1" for pin in "ABCD"] + ["static"]
    assert instance in jobs[0].deck
    assert "v_b B 0 0" in jobs[0].deck
    assert len(reference.KIT_CELLS[cell].leakage_states) == 16


def test_or4_arcs_are_positive():
    cell = reference.KIT_CELLS[OR4]
    assert cell.functions == {"X": "A|B|C|D"}
    assert {arc.sense for arc in cell.arcs} == {"positive_unate"}
    assert cell.arcs[0].side_states == ({"B": 0, "C": 0, "D": 0},)


# bench figures

def test_missing_figures(tmp_path):
    with pytest.raises(compare.CompareError, match="no bench figures"):
        compare.read_figures(tmp_path / "figures.json")


def test_garbled_figures(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text('{"run": {"commit": "abc"}, "corners": ')
    with pytest.raises(compare.CompareError, match="not a figures record"):
        compare.read_figures(path)


def test_figure_that_is_no_number():
    record = {"run": {"commit": "abc"}, "corners": {"tt": {"energy": {DOE: {"doe_supply_fj": "28.6x"}}}}}
    with pytest.raises(compare.CompareError, match="is '28.6x'"):
        compare.figure(record, "tt", "energy", DOE, "doe_supply_fj")


def test_missing_doe_delays_are_listed(tmp_path):
    """Without our DOE Liberty the delays are left out with the reason, and never filled in."""
    path = ROOT / "build" / "reference" / "figures.json"
    if not path.is_file():
        pytest.fail("build/reference/figures.json missing; run python -m lipipe.characterise.reference first")
    record = json.loads(path.read_text())
    entries = compare.gather(compare.DOE_NOR4, tmp_path / "none", record, ROOT / "build" / "reference",
                             ROOT / "lef", reference.compared_corners(), tmp_path / "stack")
    text, missing = compare.document(compare.DOE_NOR4, entries, record)
    assert any("no Liberty at" in reason for _, reason in missing)
    assert isinstance(entries["rise"][(DOE, "tt")], compare.Missing)
    assert "Missing figures" in text


def domino_record(**leakage):
    """A record of a reference run with the domino's leakage deck only."""
    states = {"dom_precharge_low_op_pw": 160.0, "dom_evaluate_low_op_pw": 240.0, "dom_evaluate_a_op_pw": 220.0,
              "dom_precharge_a_op_pw": 180.0}
    states.update(leakage)
    return {"generator": "python -m lipipe.characterise.reference", "workers": 2, "total_s": 1,
            "characterise_s": 1, "run": {"commit": "abc", "changed_files": []},
            "corners": {name: {"leakage": {DOMINO: dict(states)}} for name in ("tt", "ss")}}


def domino_entries(tmp_path, record):
    for name in ("tt", "ss"):
        shutil.copy(CASES / "compare_domino.lib", tmp_path / f"lipipe_{name}.lib")
    return compare.gather(compare.DOMINO_OR4, tmp_path, record, tmp_path, tmp_path, reference.compared_corners(),
                          tmp_path / "stack")


def test_domino_document_from_a_partial_run(tmp_path):
    """Delays come from our Liberty, leakage from the deck's four states, and the rest is listed as missing."""
    record = domino_record()
    entries = domino_entries(tmp_path, record)
    assert entries["rise"][(DOMINO, "tt")] == pytest.approx(0.1438, rel=1e-3)
    assert entries["fall"][(DOMINO, "ss")] == pytest.approx(0.05)
    assert entries["leakage"][(DOMINO, "tt")] == pytest.approx(200.0)
    assert isinstance(entries["energy"][(DOMINO, "tt")], compare.Missing)
    assert isinstance(entries["rise"][(OR4, "tt")], compare.Missing)
    checks = dict(entries["checks"]["tt"])
    assert checks["leakage, domino precharge, inputs low, deck over our Liberty"] == pytest.approx(1.0)
    assert checks["leakage, domino evaluation, inputs low, deck over our Liberty"] == pytest.approx(1.0)
    assert "has no leakage state A&!B&!C&CLK&!D" in checks["leakage, domino evaluation, A high, deck over our "
                                                           "Liberty"].reason
    text, missing = compare.document(compare.DOMINO_OR4, entries, record)
    assert "| delay, X rising " in text and "| precharge, A high " in text
    assert any("no energy figure lipipe_domor4_1 dom_supply_fj at tt" in reason for _, reason in missing)
    assert any("no Liberty of sg13g2_or4_1 at tt" in reason for _, reason in missing)


def test_domino_leakage_with_a_state_missing(tmp_path):
    record = domino_record()
    del record["corners"]["ss"]["leakage"][DOMINO]["dom_precharge_a_op_pw"]
    entries = domino_entries(tmp_path, record)
    assert entries["leakage"][(DOMINO, "tt")] == pytest.approx(200.0)
    assert isinstance(entries["leakage"][(DOMINO, "ss")], compare.Missing)


def test_record_of_an_older_run(tmp_path):
    """A record written before the domino was added holds no figure by cell, and every one is missing."""
    record = compare.read_figures(CASES / "compare_old_record.json")
    entries = compare.gather(compare.DOE_NOR4, tmp_path, record, tmp_path, ROOT / "lef",
                             reference.compared_corners(), tmp_path / "stack")
    assert isinstance(entries["energy"][(DOE, "tt")], compare.Missing)
    assert isinstance(entries["kit"]["tt"][0][2], compare.Missing)


def test_command_without_a_record(tmp_path, capsys):
    assert compare.main(["--reference", str(tmp_path), "--out", str(tmp_path / "out")]) == 2
    assert "no bench figures" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_command_writes_the_chosen_document(tmp_path):
    """A partial run writes its document with the missing figures listed, and ends with 1."""
    record = domino_record()
    (tmp_path / "figures.json").write_text(json.dumps(record))
    for name in ("tt", "ss"):
        shutil.copy(CASES / "compare_domino.lib", tmp_path / f"lipipe_{name}.lib")
    assert compare.main(["--lib", str(tmp_path), "--reference", str(tmp_path), "--lef", str(tmp_path),
                         "--out", str(tmp_path / "out"), "--only", "domor4"]) == 1
    assert [path.name for path in (tmp_path / "out").iterdir()] == ["domor4_comparison.rst"]


def driver_entries(**breakdown):
    keys = {key: 1.0 for comparison in compare.COMPARISONS.values() for keys in comparison.drivers.values()
            for key in keys}
    keys.update(breakdown)
    return {"energy": {(DOE, "tt"): 28.0, (NOR4, "tt"): 9.0, (DOMINO, "tt"): 18.0, (OR4, "tt"): 12.0},
            "breakdown": {"tt": keys}}


def test_energy_with_drivers_adds_each_gate_its_own():
    entries = driver_entries(dly_supply_fj=38.0, a_kit_fj=2.0, clk_dom_fj=8.0)
    assert compare.with_drivers(entries, compare.DOE_NOR4, DOE, "tt") == pytest.approx(28.0 + 1.0 + 1.0 + 38.0 + 1.0)
    assert compare.with_drivers(entries, compare.DOE_NOR4, NOR4, "tt") == pytest.approx(9.0 + 2.0)
    assert compare.with_drivers(entries, compare.DOMINO_OR4, DOMINO, "tt") == pytest.approx(18.0 + 8.0 + 1.0)
    assert compare.with_drivers(entries, compare.DOMINO_OR4, OR4, "tt") == pytest.approx(12.0 + 2.0)


def test_energy_with_a_missing_driver():
    entries = driver_entries(clk_doe_fj=compare.Missing("no CLK driver figure"),
                             clk_dom_fj=compare.Missing("no CLK driver figure"))
    assert isinstance(compare.with_drivers(entries, compare.DOE_NOR4, DOE, "tt"), compare.Missing)
    assert isinstance(compare.with_drivers(entries, compare.DOMINO_OR4, DOMINO, "tt"), compare.Missing)
    assert compare.with_drivers(entries, compare.DOE_NOR4, NOR4, "tt") == pytest.approx(10.0)


# the kit's grid point

def kit_tables(cell, corner):
    library = compare.read_library(kit.stdcell_liberty(corner))
    output = reference.KIT_CELLS[cell].arcs[0].output
    return {table: 1000 * compare.arc_value(library, cell, output, "A", "combinational", table,
                                            compare.KIT_SLEW, compare.KIT_LOAD)
            for table in reference.GRID_TABLES}


@pytest.mark.parametrize("cell", [NOR4, OR4])
@pytest.mark.parametrize("corner", sorted(reference.GRID_TOLERANCE))
def test_kit_grid_point_on_its_cdl_matches_its_liberty(tmp_path, cell, corner):
    """Our arc deck on the kit's CDL of the cell gives the kit's four figures at its grid point."""
    found = reference.KIT_CELLS[cell]
    job = reference.grid_point_job(found, corner_named(corner), reference.cdl_netlist(tmp_path, cell), "cdl")
    ours = reference.grid_point_figures(measure.read_figures(ngspice.run(job.deck, tmp_path, name="grid"),
                                                             job.expected), found)
    assert reference.grid_misfits(ours, kit_tables(cell, corner), reference.GRID_TOLERANCE[corner]) == []


def test_kit_spice_netlist_gives_the_cdl_figures(tmp_path):
    """The kit's SPICE netlist gives each transistor a whole drain and source, and the CDL none; at tt both give the
    same figures for sg13g2_nor4_1, so the CDL's devices take whole drains too."""
    cell = reference.KIT_CELLS[NOR4]
    figures = {}
    for label, path in (("cdl", reference.cdl_netlist(tmp_path, NOR4)), ("spice", kit.kit_file(edge.KIT_SPICE))):
        job = reference.grid_point_job(cell, typical(), path, label)
        figures[label] = reference.grid_point_figures(
            measure.read_figures(ngspice.run(job.deck, tmp_path / label, name="grid"), job.expected), cell)
    assert reference.grid_misfits(figures["spice"], figures["cdl"], 0.002) == []


def test_grid_tables_follow_the_sense():
    """A rising A gives the NOR's Y its fall and the OR's X its rise."""
    assert reference.grid_tables(reference.KIT_CELLS[NOR4])["delay_rise_0"] == "cell_fall"
    assert reference.grid_tables(reference.KIT_CELLS[OR4])["delay_rise_0"] == "cell_rise"
    assert reference.grid_tables(reference.KIT_CELLS[OR4])["slew_fall_0"] == "fall_transition"


GRID = {"cell_rise": 408.7, "rise_transition": 441.9, "cell_fall": 132.1, "fall_transition": 102.1}


@pytest.mark.parametrize("share", [1.0301, 0.9699])
def test_grid_figure_just_past_the_tolerance(share):
    ours = dict(GRID, cell_fall=GRID["cell_fall"] * share)
    assert reference.grid_misfits(ours, GRID, 0.03) == [f"cell_fall {ours['cell_fall']:.4g} ps against the "
                                                        "kit's 132.1 ps"]


@pytest.mark.parametrize("share", [1.0299, 0.9701])
def test_grid_figure_just_inside_the_tolerance(share):
    assert reference.grid_misfits(dict(GRID, rise_transition=GRID["rise_transition"] * share), GRID, 0.03) == []


def test_grid_figure_missing():
    with pytest.raises(reference.ReferenceRunError, match="no figure for rise_transition"):
        reference.grid_misfits({key: value for key, value in GRID.items() if key != "rise_transition"}, GRID, 0.03)
    with pytest.raises(reference.ReferenceRunError, match="grid point run of sg13g2_or4_1 printed no slew_fall_0"):
        reference.grid_point_figures({"delay_rise_0": 1e-10, "slew_rise_0": 1e-10, "delay_fall_0": 1e-10},
                                     reference.KIT_CELLS[OR4])


def test_cdl_netlist_turns_transistors_into_instances(tmp_path):
    text = reference.cdl_netlist(tmp_path, NOR4).read_text()
    assert text.splitlines()[0].split() == [".SUBCKT", "sg13g2_nor4_1", "Y", "A", "B", "C", "D", "VDD", "VSS"]
    devices = [line for line in text.splitlines() if line[:1] in "MX"]
    assert len(devices) == 8 and all(line.startswith("X") for line in devices)


def test_cdl_netlist_of_the_domino(tmp_path):
    text = reference.cdl_netlist(tmp_path, DOMINO, cdl=SCHEMATICS / f"{DOMINO}.cdl").read_text()
    assert text.splitlines()[0].split()[1:] == [DOMINO, "A", "B", "C", "D", "CLK", "X", "VDD", "VSS"]
    assert not [line for line in text.splitlines() if line.startswith("M")]


def test_cdl_without_the_cell(tmp_path):
    with pytest.raises(reference.ReferenceRunError, match="has no .SUBCKT sg13g2_or4_1"):
        reference.cdl_netlist(tmp_path, OR4, cdl=CASES / "other_cell.cdl")


def test_grid_point_figure_missing_or_not_a_number():
    record = {"run": {"commit": "abc"}, "corners": {"tt": {"grid_point": {OR4: {"cdl": {"cell_rise": 180.6}}}}}}
    assert compare.figure(record, "tt", "grid_point", OR4, "cdl", "cell_rise") == 180.6
    with pytest.raises(compare.CompareError, match="no grid_point figure sg13g2_or4_1 extracted cell_rise at tt"):
        compare.figure(record, "tt", "grid_point", OR4, "extracted", "cell_rise")
    with pytest.raises(compare.CompareError, match="figure sg13g2_or4_1 cdl at tt is"):
        compare.figure(record, "tt", "grid_point", OR4, "cdl")
