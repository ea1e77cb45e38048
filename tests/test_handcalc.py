import tomllib

import pytest

from conftest import CASES, ROOT
from lipipe.characterise import handcalc, ngspice
from lipipe.characterise.measure import read_figures

BENCH = ROOT / "benches" / "bias.sp"
LIMITS = ROOT / "signoff" / "lipipe.limits.toml"
EXTRACTED = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("lipipe_bias", "lipipe_cdly")]


def typical_corner():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    return next(corner for corner in corners if corner["name"] == "tt")


def bench_deck(corner, netlists):
    """The bias bench with the header that signoff would give it."""
    title, *body = BENCH.read_text().splitlines()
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
    log = ngspice.run(bench_deck(corner, EXTRACTED), tmp_path, name="bias", timeout=120)
    figures = read_figures(log, ["s1_fall_ps", "bias_supply_ua"])

    # Extracted devices carry pre_layout=0, so the estimate takes the card's post-layout overlap.
    wiring = handcalc.wiring_capacitance(EXTRACTED[1])
    load = handcalc.node_load(corner["process"], wiring=wiring, pre_layout=0)
    estimate = handcalc.stage_delay(load, figures["bias_supply_ua"] * 1e-6, corner["vdd"])

    handcalc.check_ratio(estimate, figures["s1_fall_ps"] * 1e-12)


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


def test_no_bias_current():
    load = handcalc.NodeLoad(gate=4e-15, overlap=1e-15, junction=1e-15, wiring=1e-15)
    with pytest.raises(handcalc.HandCalcError, match="must be positive"):
        handcalc.stage_delay(load, 0.0, 1.2)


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
