import pytest

from conftest import CASES
from lipipe.characterise import measure, ngspice


def run_case(name, folder):
    return ngspice.run((CASES / f"ngspice_{name}.sp").read_text(), folder, name=name)


# failed runs

def test_deck_that_cannot_converge_fails_with_ngspice_message(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="[Tt]imestep too small") as failure:
        run_case("no_convergence", tmp_path)
    assert "aborted" in str(failure.value)


def test_garbled_deck_fails_with_ngspice_message(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="Error on line 3"):
        run_case("garbled", tmp_path)


def test_failed_analysis_is_caught_when_ngspice_exits_with_zero():
    text = "Circuit: * a deck\n\ntran simulation(s) aborted\nNote: Simulation executed from .control section\n"
    assert ngspice.failures(text) == ["tran simulation(s) aborted"]


# measures that find nothing

def test_missing_measure_is_left_to_the_figure_reader(tmp_path):
    log = run_case("measure_missing", tmp_path)
    with pytest.raises(measure.MeasureError, match="crossing"):
        measure.read_figures(log, ["level"])
