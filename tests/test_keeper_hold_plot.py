import importlib.util

import numpy
import pytest

from conftest import CASES, ROOT
from lipipe.schematic import SchematicError

SCRIPT = ROOT / "doc" / "plots" / "keeper_hold.py"
spec = importlib.util.spec_from_file_location("keeper_hold", SCRIPT)
keeper_hold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(keeper_hold)

VDD = 1.08
STOP = 1002.05e-9
CLK_RISE = 2.025e-9
NOD = "v(xor4.nod)"


def case(name):
    return CASES / f"domino_{name}"


# keeper in the schematic

def test_keeper_length_of_the_committed_schematic():
    assert keeper_hold.keeper_length() == pytest.approx(1.0)


def test_keeper_length_of_a_case():
    assert keeper_hold.keeper_length(case("keeper_sized.cdl")) == pytest.approx(1.5)


@pytest.mark.parametrize("name, count", [("keeper_removed.cdl", 0), ("keeper_split.cdl", 2)])
def test_schematic_without_one_keeper(name, count):
    with pytest.raises(keeper_hold.HoldError, match=f"has {count} keeper devices on X from NOD to VDD, not one"):
        keeper_hold.keeper_length(case(name))


def test_missing_schematic(tmp_path):
    with pytest.raises(keeper_hold.HoldError, match="no schematic at"):
        keeper_hold.keeper_length(tmp_path / "lipipe_domor4_1.cdl")


# keeper in the extracted netlist

def test_keeper_removed_from_the_case():
    path = case("hold_extracted.spice")
    text = path.read_text()
    stripped, removed = keeper_hold.remove_keeper(text, 1.0, str(path))
    assert removed == "X0"
    kept = text.splitlines()
    assert stripped.splitlines() == [line for line in kept if not line.startswith("X0 ")]
    assert len(stripped.splitlines()) == len(kept) - 1
    assert "Cw35 X nod" in stripped


def test_keeper_removed_from_the_extracted_cell():
    path = keeper_hold.EXTRACTED / "lipipe_domor4_1.spice"
    if not path.is_file():
        pytest.fail(f"no {path}; run signoff extract signoff/lipipe.toml lipipe_domor4_1 first")
    stripped, removed = keeper_hold.remove_keeper(path.read_text(), keeper_hold.keeper_length(), str(path))
    devices = keeper_hold.extracted_devices(stripped, "stripped")
    assert len(devices) == 10
    assert not [device for device in devices if device[3] == "x"]


@pytest.mark.parametrize("name, count", [("hold_extracted_no_keeper.spice", 0), ("hold_extracted_two_keepers.spice", 2),
                                         ("hold_extracted_long_keeper.spice", 0)])
def test_netlist_without_one_keeper(name, count):
    path = case(name)
    with pytest.raises(keeper_hold.HoldError, match=f"{count} PMOS devices on X from nod to VDD with L = 1 um"):
        keeper_hold.remove_keeper(path.read_text(), 1.0, str(path))


def test_keeper_length_other_than_the_schematics():
    path = case("hold_extracted.spice")
    with pytest.raises(keeper_hold.HoldError, match="0 PMOS devices"):
        keeper_hold.remove_keeper(path.read_text(), 1.5, str(path))


def test_garbled_netlist():
    path = case("hold_extracted_garbled.spice")
    with pytest.raises(SchematicError, match="'1uu' is not a number"):
        keeper_hold.remove_keeper(path.read_text(), 1.0, str(path))


def test_netlist_of_another_cell():
    text = case("hold_extracted.spice").read_text().replace("lipipe_domor4_1", "lipipe_domor2_1")
    with pytest.raises(keeper_hold.HoldError, match="no .subckt lipipe_domor4_1"):
        keeper_hold.remove_keeper(text, 1.0, "case")


def test_netlist_with_an_unknown_line():
    text = case("hold_extracted.spice").read_text().replace("Cw35 X nod", "Lw35 X nod")
    with pytest.raises(keeper_hold.HoldError, match="'Lw35' is neither a device nor wiring"):
        keeper_hold.remove_keeper(text, 1.0, "case")


def test_device_line_cut_short():
    text = case("hold_extracted.spice").read_text().replace("X9 foot B nod VSS sg13_lv_nmos", "X9 foot B nod")
    with pytest.raises(keeper_hold.HoldError, match="fewer than four nets and a model"):
        keeper_hold.remove_keeper(text, 1.0, "case")


# bench

def test_bench_read():
    body, transient = keeper_hold.bench_lines()
    assert transient == ["10p", "1002.05n", "0", "1n"]
    assert not [line for line in body if line.lower().startswith((".tran", ".meas", ".end"))]
    assert "cx x 0 10f" in body


@pytest.mark.parametrize("name, message", [("hold_bench_other_instance.sp", "no instance xor4 of lipipe_domor4_1"),
                                           ("hold_bench_two_transients.sp", "has 2 .tran lines")])
def test_bench_not_of_the_expected_form(name, message):
    with pytest.raises(keeper_hold.HoldError, match=message):
        keeper_hold.bench_lines(case(name))


def test_missing_bench(tmp_path):
    with pytest.raises(keeper_hold.HoldError, match="no bench at"):
        keeper_hold.bench_lines(tmp_path / "keeper_hold.sp")


# limit

def test_locked_limit():
    assert keeper_hold.hold_limit() == 0.12


@pytest.mark.parametrize("name, message", [("hold_limits_no_row.toml", "no single row keeper_hold"),
                                           ("hold_limits_garbled.toml", "cannot read the limits")])
def test_limits_not_read(name, message):
    with pytest.raises(keeper_hold.HoldError, match=message):
        keeper_hold.hold_limit(case(name))


# figures from drawn waveforms

def drawn_waves(x_points=(), nod_points=()):
    """CLK rising at 2 ns, X at 0 and NOD at VDD, with straight segments through the given (time, level) points."""
    corners = [2e-9, 2.05e-9, *[point[0] for point in (*x_points, *nod_points)]]
    time = numpy.union1d(numpy.linspace(0, STOP, 20001), corners)
    clk = numpy.interp(time, [0, 2e-9, 2.05e-9, STOP], [0, 0, VDD, VDD])
    x = numpy.interp(time, [0, *[point[0] for point in x_points], STOP],
                     [0, *[point[1] for point in x_points], x_points[-1][1] if x_points else 0])
    nod = numpy.interp(time, [0, *[point[0] for point in nod_points], STOP],
                       [VDD, *[point[1] for point in nod_points], nod_points[-1][1] if nod_points else VDD])
    return {"time": time, "v(clk)": clk, "v(x)": x, NOD: nod}


def test_figures_against_hand_values():
    # X ramps from 0 at 100 ns to 1.08 V at 200 ns, so it passes 0.108 V at 110 ns
    waves = drawn_waves(x_points=[(100e-9, 0.0), (200e-9, VDD)], nod_points=[(50e-9, VDD), (150e-9, 0.3)])
    figures = keeper_hold.hold_figures(waves, VDD)
    assert figures["clk_rise"] == pytest.approx(CLK_RISE, abs=1e-12)
    assert figures["x_crossing"] == pytest.approx(110e-9 - CLK_RISE, abs=1e-11)
    assert figures["x_peak"] == pytest.approx(VDD)
    assert figures["nod_droop"] == pytest.approx(VDD - 0.3)


@pytest.mark.parametrize("level, crosses", [(0.1079, False), (0.1081, True)])
def test_x_just_below_and_past_ten_percent(level, crosses):
    waves = drawn_waves(x_points=[(300e-9, 0.0), (400e-9, level), (500e-9, 0.0)])
    figures = keeper_hold.hold_figures(waves, VDD)
    assert (figures["x_crossing"] is not None) == crosses


@pytest.mark.parametrize("points", [[(200e-9, 0.05), (400e-9, 0.08)], [(200e-9, 0.08), (400e-9, 0.05)]])
def test_highest_x_in_either_order(points):
    waves = drawn_waves(x_points=[(100e-9, 0.0), points[0], (300e-9, 0.0), points[1], (500e-9, 0.0)])
    assert keeper_hold.hold_figures(waves, VDD)["x_peak"] == pytest.approx(0.08)


@pytest.mark.parametrize("points", [[(200e-9, 1.0), (400e-9, 0.9)], [(200e-9, 0.9), (400e-9, 1.0)]])
def test_lowest_nod_in_either_order(points):
    waves = drawn_waves(nod_points=[(100e-9, VDD), points[0], (300e-9, VDD), points[1], (500e-9, VDD)])
    assert keeper_hold.hold_figures(waves, VDD)["nod_droop"] == pytest.approx(VDD - 0.9)


def test_x_before_clk_rises_is_not_counted():
    # a bump during the precharge stays out of the peak
    waves = drawn_waves(x_points=[(0.5e-9, 0.0), (1e-9, 0.5), (1.5e-9, 0.0)])
    assert keeper_hold.hold_figures(waves, VDD)["x_peak"] < 1e-3


def test_clk_that_never_rises():
    waves = drawn_waves()
    waves["v(clk)"] = numpy.zeros_like(waves["time"])
    with pytest.raises(keeper_hold.HoldError, match="CLK never rises"):
        keeper_hold.hold_figures(waves, VDD)


# the check on both runs

def both(keeper_peak, keeperless_crossing):
    return {"keeper": {"x_peak": keeper_peak, "x_crossing": None},
            "no_keeper": {"x_peak": VDD if keeperless_crossing else 0.05, "x_crossing": keeperless_crossing}}


@pytest.mark.parametrize("peak, passes", [(0.119, True), (0.121, False)])
def test_x_with_keeper_just_inside_and_past_the_limit(peak, passes):
    figures = both(peak, 100e-9)
    if passes:
        keeper_hold.check(figures, VDD, 0.12)
    else:
        with pytest.raises(keeper_hold.HoldError, match="with the keeper X reached 0.1210 V, above the keeper_hold"):
            keeper_hold.check(figures, VDD, 0.12)


def test_keeperless_x_that_never_rises():
    with pytest.raises(keeper_hold.HoldError, match="without the keeper X stayed below 10% of VDD"):
        keeper_hold.check(both(0.005, None), VDD, 0.12)


# plot and command line

def test_plot_names_its_generator(tmp_path):
    corner = next(corner for corner in keeper_hold.read_corners() if corner.name == "ss")
    waves = {"keeper": drawn_waves(), "no_keeper": drawn_waves(x_points=[(100e-9, 0.0), (200e-9, VDD)])}
    keeperless = keeper_hold.hold_figures(waves["no_keeper"], VDD)
    output = tmp_path / "plot.svg"
    keeper_hold.draw(waves, corner, keeperless, output, "Generated by a test")
    lines = output.read_text().splitlines()
    assert lines[0].startswith("<?xml")
    assert lines[1] == "<!-- Generated by a test -->"


def test_missing_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(keeper_hold, "EXTRACTED", tmp_path)
    with pytest.raises(keeper_hold.HoldError, match="lipipe_domor4_1.spice; run signoff extract first"):
        keeper_hold.main(["--run", str(tmp_path / "run"), "--output", str(tmp_path / "out")])


def test_unknown_corner(tmp_path):
    with pytest.raises(keeper_hold.HoldError, match="no corner sf"):
        keeper_hold.main(["--corner", "sf", "--run", str(tmp_path / "run"), "--output", str(tmp_path / "out")])


def test_whole_run_at_ss(tmp_path, capsys):
    """Both runs on the extracted cell at ss: X stays near 0 V with the keeper and goes to VDD without it."""
    figures = keeper_hold.main(["--run", str(tmp_path / "run"), "--output", str(tmp_path / "out")])
    with_keeper, without = figures["keeper"], figures["no_keeper"]
    assert with_keeper["x_peak"] < 0.02
    assert without["x_peak"] > 0.9 * VDD
    assert without["x_peak"] > 50 * with_keeper["x_peak"]
    assert without["nod_droop"] > 0.9 * VDD > 100 * with_keeper["nod_droop"]
    assert 20e-9 < without["x_crossing"] < 500e-9
    assert (tmp_path / "out" / "lipipe_domor4_1_hold.svg").is_file()
    assert "X reaches 10% of VDD" in capsys.readouterr().out


def test_keeperless_gate_holds_at_ss_cold(tmp_path):
    """At ss and 25 C the slow models leak so little that X stays low without the keeper, and the script says so."""
    with pytest.raises(keeper_hold.HoldError, match="without the keeper X stayed below 10% of VDD"):
        keeper_hold.main(["--temp", "25", "--run", str(tmp_path / "run"), "--output", str(tmp_path / "out")])
