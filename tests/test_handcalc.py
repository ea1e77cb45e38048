import re
import tomllib

import pytest

from conftest import CASES, ROOT
from lipipe.characterise import handcalc, ngspice
from lipipe.characterise.measure import read_figures

BENCH = ROOT / "benches" / "bias.sp"
DOE_BENCH = ROOT / "benches" / "doe_timing.sp"
LIMITS = ROOT / "signoff" / "lipipe.limits.toml"
EXTRACTED = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("lipipe_bias", "lipipe_cdly")]
DOE_EXTRACTED = EXTRACTED + [ROOT / "build" / "extracted" / f"{cell}.spice"
                             for cell in ("lipipe_doenor2_1", "lipipe_doenor4_1")]


def corner_named(name):
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    return next(corner for corner in corners if corner["name"] == name)


def typical_corner():
    return corner_named("tt")


def bench_deck(corner, netlists, bench=BENCH):
    """A bench with the header that signoff would give it."""
    title, *body = bench.read_text().splitlines()
    header = [f".lib cornerMOSlv.lib mos_{corner['process']}",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    header += [f".include {path}" for path in netlists]
    return "\n".join([title, *header, *body]) + "\n"


# hand estimate against ngspice

def test_first_stage_fall_against_ngspice(tmp_path):
    """Runs the bias bench once at tt on the extracted cells and compares S1's fall with the estimate."""
    missing = [str(path.relative_to(ROOT)) for path in EXTRACTED if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing; run signoff extract on the cells first")

    corner = typical_corner()
    log = ngspice.run(bench_deck(corner, EXTRACTED), tmp_path, name="bias")
    figures = read_figures(log, ["s1_fall_ps", "vbn_v"])
    stack = handcalc.starved_stack(corner["process"], corner["temp"], corner["vdd"], figures["vbn_v"],
                                   tmp_path / "stack")

    # Extracted devices carry pre_layout=0, so the estimate takes the card's post-layout overlap.
    load = handcalc.node_load(corner["process"], handcalc.wiring_capacitance(EXTRACTED[1]), pre_layout=0)
    middle = handcalc.node_load(corner["process"], handcalc.wiring_capacitance(EXTRACTED[1], "N1"), pre_layout=0,
                                net="N1")
    estimate = handcalc.stage_delay(load, middle, stack, corner["vdd"], clock_edge(BENCH))

    handcalc.check_ratio(estimate, figures["s1_fall_ps"] * 1e-12)


def clock_edge(bench):
    """Rise time of the bench's CLK source."""
    match = re.search(r"^vclk\s+clk\s+0\s+pulse\(\s*\S+\s+\S+\s+\S+\s+(\S+)", bench.read_text(), re.MULTILINE)
    if not match:
        pytest.fail(f"{bench.relative_to(ROOT)} has no pulse source vclk on net clk")
    return handcalc.spice_number(match.group(1))


def test_nor4_discharge_against_ngspice(tmp_path):
    """Runs the DOE timing bench once at tt on the extracted cells and compares the NOR4's t_dis with the estimate."""
    missing = [str(path.relative_to(ROOT)) for path in DOE_EXTRACTED if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing; run signoff extract on the cells first")

    corner = typical_corner()
    log = ngspice.run(bench_deck(corner, DOE_EXTRACTED, DOE_BENCH), tmp_path, name="doe_timing")
    figures = read_figures(log, ["nor4_tdis_ps", "nor4_keeper_threshold_v", "nor4_nod_cap_ff"])
    stack = handcalc.discharge_stack(corner["process"], corner["temp"], corner["vdd"], tmp_path / "stack")

    # The bench's copy of the keeper inverter must have the schematic's sizes.
    assert figures["nor4_keeper_threshold_v"] == pytest.approx(stack.threshold, abs=1e-3)

    netlist = DOE_EXTRACTED[-1]
    node_wiring = handcalc.wiring_capacitance(netlist, "NOD", handcalc.DOE_CELL)
    foot_wiring = handcalc.wiring_capacitance(netlist, "FOOT", handcalc.DOE_CELL)
    node = handcalc.dynamic_node_load(corner["process"], node_wiring, pre_layout=0)
    foot = handcalc.dynamic_node_load(corner["process"], foot_wiring, pre_layout=0, net="FOOT", against=("CLK",))
    estimate = handcalc.discharge_time(node, foot, stack, corner["vdd"], clock_edge(DOE_BENCH))
    handcalc.check_ratio(estimate, figures["nor4_tdis_ps"] * 1e-12, handcalc.DISCHARGE_BAND)

    # The bench's figure is the precharge's supply charge over NOD's swing, and so also holds FOOT's share.
    precharged = node.total + foot.total * stack.foot_precharged / corner["vdd"]
    handcalc.check_ratio(precharged, figures["nor4_nod_cap_ff"] * 1e-15, handcalc.DISCHARGE_BAND)


def test_stack_follows_the_corner(tmp_path):
    typical, slow = corner_named("tt"), corner_named("ss")
    fast_stack = handcalc.discharge_stack(typical["process"], typical["temp"], typical["vdd"], tmp_path / "tt")
    slow_stack = handcalc.discharge_stack(slow["process"], slow["temp"], slow["vdd"], tmp_path / "ss")
    assert slow_stack.current < fast_stack.current
    assert slow_stack.threshold < fast_stack.threshold
    for stack, corner in ((fast_stack, typical), (slow_stack, slow)):
        assert 0 < stack.foot_on < stack.foot_precharged < corner["vdd"]


# discharge estimate

STACK = handcalc.Stack(threshold=0.6, current=100e-6, foot_on=0.1, foot_precharged=0.7)


def load(total):
    return handcalc.NodeLoad(gate=total, overlap=0.0, junction=0.0, wiring=0.0)


def test_discharge_time_adds_foot_and_a_quarter_edge():
    estimate = handcalc.discharge_time(load(10e-15), load(5e-15), STACK, 1.2, 40e-12)
    assert estimate == pytest.approx((10e-15 * 0.6 + 5e-15 * 0.6) / 100e-6 + 10e-12)


def test_foot_below_the_stack_adds_nothing():
    low = handcalc.Stack(threshold=0.6, current=100e-6, foot_on=0.7, foot_precharged=0.1)
    estimate = handcalc.discharge_time(load(10e-15), load(5e-15), low, 1.2, 40e-12)
    assert estimate == pytest.approx(10e-15 * 0.6 / 100e-6 + 10e-12)


@pytest.mark.parametrize("threshold", [0.0, 1.2, 1.3])
def test_threshold_outside_the_supply(threshold):
    stack = handcalc.Stack(threshold=threshold, current=100e-6, foot_on=0.1, foot_precharged=0.7)
    with pytest.raises(handcalc.HandCalcError, match="not between 0 and 1.2 V"):
        handcalc.discharge_time(load(10e-15), load(5e-15), stack, 1.2, 40e-12)


def test_no_stack_current():
    stack = handcalc.Stack(threshold=0.6, current=0.0, foot_on=0.1, foot_precharged=0.7)
    with pytest.raises(handcalc.HandCalcError, match="stack current must be positive"):
        handcalc.discharge_time(load(10e-15), load(5e-15), stack, 1.2, 40e-12)


@pytest.mark.parametrize("ratio", [0.601, 1.599])
def test_discharge_ratio_inside_band(ratio):
    assert handcalc.check_ratio(ratio * 60e-12, 60e-12, handcalc.DISCHARGE_BAND) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.599, 1.601])
def test_discharge_ratio_just_outside_band(ratio):
    with pytest.raises(handcalc.HandCalcError, match="outside 0.6 to 1.6"):
        handcalc.check_ratio(ratio * 60e-12, 60e-12, handcalc.DISCHARGE_BAND)


# dynamic node from the schematic

def test_overlap_to_a_net_moving_against_counts_twice():
    apart = handcalc.dynamic_node_load(against=())
    against = handcalc.dynamic_node_load(against=("KB",))
    devices = handcalc.schematic_devices(handcalc.DOE_SCHEMATIC, handcalc.DOE_CELL)
    extra = 0.0
    for name in ("MPK", "MPI", "MNI"):
        device = handcalc.find_device(devices, name, handcalc.DOE_SCHEMATIC)
        extra += handcalc.overlap_capacitance(handcalc.model_card(device.model), device.width)
    assert against.overlap - apart.overlap == pytest.approx(extra)
    assert against.gate == apart.gate


def test_dynamic_node_without_drain():
    with pytest.raises(handcalc.HandCalcError, match="no drain of lipipe_doenor4_1 is on net SPARE"):
        handcalc.dynamic_node_load(net="SPARE")


def schematic_variant(folder, old, new):
    """The NOR4 schematic with one line changed."""
    text = handcalc.DOE_SCHEMATIC.read_text()
    if old not in text:
        pytest.fail(f"the NOR4 schematic has no {old!r}")
    path = folder / "lipipe_doenor4_1.cdl"
    path.write_text(text.replace(old, new))
    return path


def test_garbled_footer_width(tmp_path):
    footer = "MNF FOOT CLK VSS VSS sg13_lv_nmos m=1 w="
    schematic = schematic_variant(tmp_path, footer, footer + "1.7x")
    with pytest.raises(handcalc.HandCalcError, match="is not a number"):
        handcalc.dynamic_node_load(schematic=schematic)


def test_schematic_without_footer(tmp_path):
    schematic = schematic_variant(tmp_path, "MNF FOOT CLK", "* MNF FOOT CLK")
    with pytest.raises(handcalc.HandCalcError, match="no device MNF"):
        handcalc.discharge_stack("tt", 25, 1.2, tmp_path / "stack", schematic=schematic)


# comparison band

@pytest.mark.parametrize("ratio", [0.671, 1.0, 1.499])
def test_ratio_inside_band(ratio):
    assert handcalc.check_ratio(ratio * 100e-12, 100e-12) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.669, 1.501])
def test_ratio_just_outside_band(ratio):
    with pytest.raises(handcalc.HandCalcError, match="outside 0.67 to 1.5"):
        handcalc.check_ratio(ratio * 100e-12, 100e-12)


def test_negative_delay():
    with pytest.raises(handcalc.HandCalcError, match="must be positive"):
        handcalc.check_ratio(80e-12, -100e-12)


DELAY_LOAD = handcalc.NodeLoad(gate=4e-15, overlap=1e-15, junction=1e-15, wiring=1e-15)
MIDDLE_LOAD = handcalc.NodeLoad(gate=0.0, overlap=1e-15, junction=1e-15, wiring=0.0)


def test_no_stack_current_in_the_delay_cell():
    with pytest.raises(handcalc.HandCalcError, match="must be positive"):
        handcalc.stage_delay(DELAY_LOAD, MIDDLE_LOAD, handcalc.Starved(0.0, 0.2), 1.2, 40e-12)


def test_stage_delay_takes_off_the_middle_node():
    estimate = handcalc.stage_delay(DELAY_LOAD, MIDDLE_LOAD, handcalc.Starved(100e-6, 0.2), 1.2, 40e-12)
    assert estimate == pytest.approx((7e-15 * 0.6 - 2e-15 * 0.2) / 100e-6 + 10e-12)


def test_middle_node_larger_than_the_charge():
    with pytest.raises(handcalc.HandCalcError, match="N1 holds more charge"):
        handcalc.stage_delay(DELAY_LOAD, MIDDLE_LOAD, handcalc.Starved(100e-6, 2.2), 1.2, 40e-12)


@pytest.mark.parametrize("vbn", [0.0, 1.2])
def test_bias_outside_the_supply(vbn, tmp_path):
    with pytest.raises(handcalc.HandCalcError, match="not between 0 and 1.2 V"):
        handcalc.starved_stack("tt", 25, 1.2, vbn, tmp_path)


def test_starved_stack_follows_the_bias(tmp_path):
    low = handcalc.starved_stack("tt", 25, 1.2, 0.6, tmp_path / "low")
    high = handcalc.starved_stack("tt", 25, 1.2, 0.8, tmp_path / "high")
    assert 0 < low.current < high.current
    assert all(0 < stack.middle < 1.2 for stack in (low, high))


# wiring from the extracted netlist

def test_missing_netlist(tmp_path):
    with pytest.raises(handcalc.HandCalcError, match="no netlist at"):
        handcalc.wiring_capacitance(tmp_path / "lipipe_cdly.spice")


def test_wiring_sums_every_capacitor_on_the_net():
    wiring = handcalc.wiring_capacitance(CASES / "test_handcalc_wiring.spice")
    assert wiring == pytest.approx(0.25e-15 + 5e-16 + 1.5e-16)


def test_wiring_garbled_value():
    with pytest.raises(handcalc.HandCalcError, match="not a SPICE number"):
        handcalc.wiring_capacitance(CASES / "test_handcalc_garbled.spice")


def test_wiring_net_absent():
    with pytest.raises(handcalc.HandCalcError, match="no capacitor on net S9"):
        handcalc.wiring_capacitance(CASES / "test_handcalc_wiring.spice", net="S9")


# kit models

def test_slow_corner_oxide_is_thicker():
    typical = handcalc.model_card("sg13_lv_nmos", "tt")
    slow = handcalc.model_card("sg13_lv_nmos", "ss")
    assert handcalc.oxide_capacitance(typical) / handcalc.oxide_capacitance(slow) == pytest.approx(1.04)


def test_post_layout_overlap_is_shorter():
    schematic = handcalc.model_card("sg13_lv_pmos", "tt", pre_layout=1)
    extracted = handcalc.model_card("sg13_lv_pmos", "tt", pre_layout=0)
    assert extracted["lov"] < schematic["lov"]


def test_expression_with_unknown_name():
    with pytest.raises(handcalc.HandCalcError, match="names unknown"):
        handcalc.evaluate("'2.0*unknown'", {})
