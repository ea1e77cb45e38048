import json

import pytest

from conftest import CASES, ROOT
from lipipe import compare, kit
from lipipe.characterise import corners, edge, measure, ngspice, reference

EXTRACTED = ROOT / "build" / "reference" / "extracted"


def typical():
    return next(corner for corner in corners.read_corners() if corner.name == "tt")


def require_netlists(*names):
    missing = [name for name in names if not (EXTRACTED / f"{name}.spice").is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing in {EXTRACTED.relative_to(ROOT)}; run signoff extract "
                    "signoff/lipipe.toml with the cells and sg13g2_nor4_1 --to build/reference/extracted first")


# energy against C·V²

def test_energy_against_hand_calculation(tmp_path):
    """Runs the energy bench at tt and sets the DOE gate's supply energy beside C·V² of its nets."""
    require_netlists(*reference.ENERGY_NETLISTS)
    corner = typical()
    job = reference.energy_job(corner, EXTRACTED)
    figures = measure.read_figures(ngspice.run(job.deck, tmp_path / "bench", name="energy"), job.expected)
    reference.check_steady(figures, "energy bench")

    estimate = compare.energy_estimate(EXTRACTED / f"{compare.DOE}.spice", corner, tmp_path / "stack")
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


# start-up

def test_steady_bench():
    reference.check_steady({"doe_supply_early_fj": 28.6, "doe_supply_late_fj": 28.6 * 1.0099}, "bench")


@pytest.mark.parametrize("early, late", [(28.6, 28.6 * 1.0102), (28.6 * 1.0102, 28.6)])
def test_start_up_not_settled(early, late):
    with pytest.raises(reference.ReferenceRunError, match="has not settled"):
        reference.check_steady({"doe_supply_early_fj": early, "doe_supply_late_fj": late}, "bench")


# leakage

def test_leakage_deck_against_transient(tmp_path):
    """Runs the leakage deck at tt; the states hold NOD where they should, and the transient agrees."""
    require_netlists(compare.DOE, compare.KIT)
    corner = typical()
    job = reference.leakage_job(corner, EXTRACTED)
    figures = measure.read_figures(ngspice.run(job.deck, tmp_path, name="leakage"), job.expected)
    reference.check_states(figures, corner.vdd, "leakage deck")
    for label, key in compare.LEAKAGE_CHECKED:
        compare.leakage_check(figures[f"{key}_op_pw"], figures[f"{key}_tran_pw"], label)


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
        reference.check_states(figures, 1.2, "case")


def test_states_just_inside_their_rails():
    figures = {"doe_precharge_nod_v": 1.081, "doe_evaluate_low_nod_v": 1.2, "doe_evaluate_a_nod_v": 0.119}
    reference.check_states(figures, 1.2, "case")


def test_state_just_past_its_rail():
    figures = {"doe_precharge_nod_v": 1.2, "doe_evaluate_low_nod_v": 1.2, "doe_evaluate_a_nod_v": 0.121}
    with pytest.raises(reference.ReferenceRunError, match="evaluate_a"):
        reference.check_states(figures, 1.2, "case")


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
    value = compare.arc_value(library, compare.DOE, "Y", "CLKD", "rising_edge", "cell_rise", 0.08, 0.005)
    assert value == pytest.approx(0.2)


def test_edge_arc_missing(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text(edge_arc(0.1, "A")))
    library = compare.read_library(path)
    with pytest.raises(compare.CompareError, match=r"CLKD to Y \(falling_edge\) cell_fall: no such table"):
        compare.arc_value(library, compare.DOE, "Y", "CLKD", "falling_edge", "cell_fall", 0.08, 0.005)


def test_point_outside_the_table(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text(edge_arc(0.1, "A")))
    library = compare.read_library(path)
    with pytest.raises(compare.CompareError, match="lies outside index_1"):
        compare.arc_value(library, compare.DOE, "Y", "CLKD", "rising_edge", "cell_rise", 0.6, 0.005)


def test_leakage_states_and_average(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text(edge_arc(0.1, "A")))
    states, average = compare.leakage_states(compare.read_library(path), compare.DOE)
    assert states == {"!CLK": 100.0, "CLK": 300.0}
    assert average == 200.0


def test_cell_absent(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(library_text().replace("lipipe_doenor4_1", "lipipe_doenor2_1"))
    with pytest.raises(compare.CompareError, match="has no cell lipipe_doenor4_1"):
        compare.leakage_states(compare.read_library(path), compare.DOE)


def test_missing_library(tmp_path):
    with pytest.raises(compare.CompareError, match="no Liberty at"):
        compare.read_library(tmp_path / "lipipe_tt.lib")


def test_truncated_library():
    with pytest.raises(compare.CompareError, match="ends inside a group"):
        compare.read_library(CASES / "compare_truncated.lib")


def test_garbled_table():
    library = compare.read_library(CASES / "compare_garbled.lib")
    with pytest.raises(compare.CompareError, match="no number"):
        compare.arc_value(library, compare.DOE, "Y", "CLKD", "rising_edge", "cell_rise", 0.08, 0.005)


# the kit's own Liberty

def test_kit_library_at_its_corner():
    library = compare.read_library(kit.stdcell_liberty("tt"))
    compare.check_conditions(library, typical())
    slow = next(corner for corner in corners.read_corners() if corner.name == "ss")
    with pytest.raises(compare.CompareError, match="nom_voltage 1.2, corner ss 1.08"):
        compare.check_conditions(library, slow)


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

def test_kit_area():
    assert compare.macro_area(kit.kit_file(reference.KIT_LEF), compare.KIT) == pytest.approx(2.88 * 3.78)


def test_lef_without_size():
    with pytest.raises(compare.CompareError, match="has no SIZE"):
        compare.macro_area(CASES / "compare_no_size.lef", compare.DOE)


def test_lef_without_the_macro():
    with pytest.raises(compare.CompareError, match="no MACRO sg13g2_nor4_1"):
        compare.macro_area(CASES / "compare_no_size.lef", compare.KIT)


def test_kit_ports_follow_the_extraction():
    require_netlists(compare.KIT)
    ports = reference.kit_ports(EXTRACTED / f"{compare.KIT}.spice")
    assert list(ports) == ["Y", "A", "B", "C", "D", "VDD", "VSS"]
    assert ports["Y"] == "O" and ports["A"] == "I"


def test_kit_ports_in_another_order():
    with pytest.raises(reference.ReferenceRunError, match="orders the ports of sg13g2_nor4_1 as A B C D Y"):
        reference.kit_ports(CASES / "compare_reordered.spice")


def test_kit_cell_jobs():
    """The kit cell builds the same jobs as our cells: one deck an arc and the static deck."""
    require_netlists(compare.KIT)
    run = reference.KitCellRun(reference.KIT_CELL, typical(), EXTRACTED)
    jobs = run.first_jobs()
    assert [job.name.split("/")[-1] for job in jobs] == ["A_Y_0_1", "B_Y_0_1", "C_Y_0_1", "D_Y_0_1", "static"]
    assert "xcell Y A B C D VDD 0 sg13g2_nor4_1" in jobs[0].deck
    assert "v_b B 0 0" in jobs[0].deck
    assert len(reference.KIT_CELL.leakage_states) == 16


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
    record = {"run": {"commit": "abc"}, "corners": {"tt": {"energy": {"doe_supply_fj": "28.6x"}}}}
    with pytest.raises(compare.CompareError, match="is '28.6x'"):
        compare.figure(record, "tt", "energy", "doe_supply_fj")


def test_missing_doe_delays_are_listed(tmp_path):
    """Without our DOE Liberty the delays are left out with the reason, and never filled in."""
    record = json.loads((ROOT / "build" / "reference" / "figures.json").read_text()) \
        if (ROOT / "build" / "reference" / "figures.json").is_file() else None
    if record is None:
        pytest.fail("build/reference/figures.json missing; run python -m lipipe.characterise.reference first")
    entries = compare.gather(tmp_path / "none", record, ROOT / "build" / "reference", ROOT / "lef",
                             reference.compared_corners(), tmp_path / "stack")
    text, missing = compare.document(entries, record)
    assert any("no Liberty at" in reason for _, reason in missing)
    assert isinstance(entries["rise"][(compare.DOE, "tt")], compare.Missing)
    assert "Missing figures" in text


def driver_entries(**breakdown):
    keys = {key: 1.0 for keys in compare.DRIVERS.values() for key in keys}
    keys.update(breakdown)
    return {"energy": {(compare.DOE, "tt"): 28.0, (compare.KIT, "tt"): 9.0}, "breakdown": {"tt": keys}}


def test_energy_with_drivers_adds_each_gate_its_own():
    entries = driver_entries(dly_supply_fj=38.0, a_kit_fj=2.0)
    assert compare.with_drivers(entries, compare.DOE, "tt") == pytest.approx(28.0 + 1.0 + 1.0 + 38.0 + 1.0)
    assert compare.with_drivers(entries, compare.KIT, "tt") == pytest.approx(9.0 + 2.0)


def test_energy_with_a_missing_driver():
    entries = driver_entries(clk_doe_fj=compare.Missing("no CLK driver figure"))
    assert isinstance(compare.with_drivers(entries, compare.DOE, "tt"), compare.Missing)
    assert compare.with_drivers(entries, compare.KIT, "tt") == pytest.approx(10.0)


# the kit's grid point

def kit_tables(corner):
    library = compare.read_library(kit.stdcell_liberty(corner))
    return {table: 1000 * compare.arc_value(library, compare.KIT, "Y", "A", "combinational", table,
                                            compare.KIT_SLEW, compare.KIT_LOAD)
            for table in reference.GRID_TABLES.values()}


@pytest.mark.parametrize("corner", sorted(reference.GRID_TOLERANCE))
def test_kit_grid_point_on_its_cdl_matches_its_liberty(tmp_path, corner):
    """Our arc deck on the kit's CDL of sg13g2_nor4_1 gives the kit's four figures at its grid point."""
    found = {item.name: item for item in corners.read_corners()}[corner]
    job = reference.grid_point_job(found, reference.cdl_netlist(tmp_path), "cdl")
    ours = reference.grid_point_figures(measure.read_figures(ngspice.run(job.deck, tmp_path, name="grid"),
                                                             job.expected))
    assert reference.grid_misfits(ours, kit_tables(corner), reference.GRID_TOLERANCE[corner]) == []


def test_kit_spice_netlist_gives_the_cdl_figures(tmp_path):
    """The kit's SPICE netlist gives each transistor a whole drain and source, and the CDL none; at tt both give the
    same figures, so the CDL's devices take whole drains too."""
    found = {item.name: item for item in corners.read_corners()}["tt"]
    figures = {}
    for label, path in (("cdl", reference.cdl_netlist(tmp_path)), ("spice", kit.kit_file(edge.KIT_SPICE))):
        job = reference.grid_point_job(found, path, label)
        figures[label] = reference.grid_point_figures(
            measure.read_figures(ngspice.run(job.deck, tmp_path / label, name="grid"), job.expected))
    assert reference.grid_misfits(figures["spice"], figures["cdl"], 0.002) == []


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
    with pytest.raises(reference.ReferenceRunError, match="printed no slew_fall_0"):
        reference.grid_point_figures({"delay_rise_0": 1e-10, "slew_rise_0": 1e-10, "delay_fall_0": 1e-10})


def test_cdl_netlist_turns_transistors_into_instances(tmp_path):
    text = reference.cdl_netlist(tmp_path).read_text()
    assert text.splitlines()[0].split() == [".SUBCKT", "sg13g2_nor4_1", "Y", "A", "B", "C", "D", "VDD", "VSS"]
    devices = [line for line in text.splitlines() if line[:1] in "MX"]
    assert len(devices) == 8 and all(line.startswith("X") for line in devices)


def test_cdl_without_the_cell(tmp_path):
    with pytest.raises(reference.ReferenceRunError, match="has no .SUBCKT sg13g2_nor4_1"):
        reference.cdl_netlist(tmp_path, cdl=CASES / "other_cell.cdl")


def test_grid_point_figure_missing_or_not_a_number():
    record = {"run": {"commit": "abc"}, "corners": {"tt": {"grid_point": {"cdl": {"cell_rise": 409.2}}}}}
    assert compare.figure(record, "tt", "grid_point", "cdl", "cell_rise") == 409.2
    with pytest.raises(compare.CompareError, match="no grid_point figure extracted cell_rise at tt"):
        compare.figure(record, "tt", "grid_point", "extracted", "cell_rise")
    with pytest.raises(compare.CompareError, match="figure cdl at tt is"):
        compare.figure(record, "tt", "grid_point", "cdl")
