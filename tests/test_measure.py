import pytest

from conftest import CASES
from lipipe.characterise.measure import MeasureError, parse_figures, read_figures

BIAS_FIGURES = ["vbn_v", "vbp_v", "dclk_rise_ps", "dclk_fall_ps", "s1_fall_ps", "bias_supply_ua"]


def case(name):
    return CASES / f"test_measure_{name}.out"


# good outputs

def test_meas_lines():
    figures = read_figures(case("good"), BIAS_FIGURES)
    assert figures["dclk_rise_ps"] == 503.341
    assert figures["vbn_v"] == 0.6445486
    assert figures["bias_supply_a"] == -5.089447e-05


def test_print_lines_after_recovered_gmin_stepping():
    figures = read_figures(case("print"), ["keeper_threshold_v", "t_dis_ps", "t_out_fall_ps"])
    assert figures["keeper_threshold_v"] == 0.5450069
    assert figures["t_dis_ps"] == 149.7518


def test_repeat_within_printing_precision():
    figures = read_figures(case("repeated_close"), BIAS_FIGURES)
    assert figures["bias_supply_ua"] == 50.8945


# bad outputs

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no ngspice output"):
        read_figures(tmp_path / "run.log", BIAS_FIGURES)


def test_empty_output():
    with pytest.raises(MeasureError, match="is empty"):
        read_figures(case("empty"), BIAS_FIGURES)


def test_truncated_output():
    with pytest.raises(MeasureError, match="ends without vbn_v, vbp_v, bias_supply_ua"):
        read_figures(case("truncated"), BIAS_FIGURES)


def test_garbled_number():
    with pytest.raises(MeasureError, match="vbp_v is not a number"):
        read_figures(case("garbled"), BIAS_FIGURES)


def test_failed_measure():
    with pytest.raises(MeasureError, match="reports a failure: Error: measure  s1_fall_s"):
        read_figures(case("failed"), BIAS_FIGURES)


def test_failed_value_without_error_line():
    with pytest.raises(MeasureError, match="s1_fall_ps .*failed"):
        read_figures(case("failed_value"), BIAS_FIGURES)


def test_repeat_with_another_value():
    with pytest.raises(MeasureError, match="bias_supply_ua is 50.8955 here and 50.8945 before"):
        read_figures(case("repeated"), BIAS_FIGURES)


def test_no_expected_names():
    with pytest.raises(ValueError):
        parse_figures(case("good").read_text(), [])
