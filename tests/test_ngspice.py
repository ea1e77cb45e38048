import numpy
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


# wrdata files

STOP = 1e-9


def write_waves(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:g}" for value in row) for row in rows) + "\n")


def test_waves_read_back(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, ["time", "v(clk)", "v(x)"], [(time, 0.5, 1.0) for time in numpy.linspace(0, STOP, 200)])
    waves = ngspice.read_wrdata(path, ["v(clk)", "v(x)"], STOP)
    assert waves["v(x)"].shape == (200,)
    assert waves["time"][-1] == pytest.approx(STOP)


def test_missing_waves(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="ngspice wrote no"):
        ngspice.read_wrdata(tmp_path / "waves.txt", ["v(clk)"], STOP)


@pytest.mark.parametrize("names", [["time", "v(clkd)"], ["time", "v(clk)", "v(x)"], ["v(clk)", "time"]])
def test_waves_with_other_vectors(tmp_path, names):
    path = tmp_path / "waves.txt"
    write_waves(path, names, [(time,) + (0.5,) * (len(names) - 1) for time in numpy.linspace(0, STOP, 200)])
    with pytest.raises(ngspice.NgspiceError, match="not time and"):
        ngspice.read_wrdata(path, ["v(clk)"], STOP)


@pytest.mark.parametrize("end, count", [(0.99 * STOP, 200), (STOP, 99)])
def test_waves_that_end_early(tmp_path, end, count):
    path = tmp_path / "waves.txt"
    write_waves(path, ["time", "v(clk)"], [(time, 0.5) for time in numpy.linspace(0, end, count)])
    with pytest.raises(ngspice.NgspiceError, match="ends before 1 ns"):
        ngspice.read_wrdata(path, ["v(clk)"], STOP)


@pytest.mark.parametrize("body", ["0 0.5\n1e-12 garbled\n", "0 0.5\n1e-12 0.5 0.7\n"])
def test_garbled_waves(tmp_path, body):
    path = tmp_path / "waves.txt"
    path.write_text("time v(clk)\n" + body)
    with pytest.raises(ngspice.NgspiceError, match="is garbled"):
        ngspice.read_wrdata(path, ["v(clk)"], STOP)
