import importlib.util

import numpy
import pytest

from conftest import CASES, ROOT
from lipipe.characterise import liberty

SCRIPT = ROOT / "doc" / "plots" / "doe_waveform.py"
spec = importlib.util.spec_from_file_location("doe_waveform", SCRIPT)
doe_waveform = importlib.util.module_from_spec(spec)
spec.loader.exec_module(doe_waveform)

VDD = 1.2
EDGE = 50e-12
DELAY = 300e-12
TOUT_RISE = 100e-12
TOUT_FALL = 90e-12
SUPPLY = -1e-6
NOR2 = "lipipe_doenor2_1"
LIBRARY = CASES / "doe_waveform_nor2.lib"


# drawn waveforms

def pulses(time, starts, width, delay=0.0):
    """0 to VDD pulses with straight 50 ps edges, each starting at one of starts plus delay."""
    values = numpy.zeros_like(time)
    for start in starts:
        begin = start + delay
        corners = [begin, begin + EDGE, begin + width, begin + width + EDGE]
        values += numpy.interp(time, corners, [0, VDD, VDD, 0], left=0, right=0)
    return values


def drawn_waves(bumps=None, dips=None):
    """The script's waves for gate 2: A high in odd cycles, Y the NOR of A under CLKD.

    bumps and dips map a cycle to a list of (offset after CLK rises, level) that Y passes through."""
    time = numpy.arange(0, doe_waveform.STOP + 1e-12, 1e-12)
    period = doe_waveform.PERIOD
    cycles = range(1, 6)
    clock_starts = [doe_waveform.FIRST_RISE + (cycle - 1) * period - EDGE / 2 for cycle in cycles]
    clk = pulses(time, clock_starts, period / 2)
    clkd = pulses(time, clock_starts, period / 2, DELAY)
    a = pulses(time, [k * 2 * period for k in range(3)], period - EDGE)
    low_cycles = [start for cycle, start in zip(cycles, clock_starts) if cycle % 2 == 0]
    y = numpy.zeros_like(time)
    for start in low_cycles:
        y += pulses(time, [start], period / 2 + TOUT_FALL - TOUT_RISE, DELAY + TOUT_RISE)
    for cycle, points in (bumps or {}).items():
        for offset, level in points:
            middle = clock_starts[cycle - 1] + EDGE / 2 + offset
            y += numpy.interp(time, [middle - 20e-12, middle, middle + 20e-12], [0, level, 0], left=0, right=0)
    for cycle, points in (dips or {}).items():
        for offset, level in points:
            middle = clock_starts[cycle - 1] + EDGE / 2 + offset
            y -= numpy.interp(time, [middle - 20e-12, middle, middle + 20e-12], [0, VDD - level, 0], left=0, right=0)
    return {"time": time, "v(clk)": clk, "v(a)": a, "v(clkd2)": clkd, "v(x2.nod)": VDD - y, "v(y2)": y,
            "i(vdd2)": numpy.full_like(time, SUPPLY)}


def test_figures_against_hand_values():
    figures = doe_waveform.edge_figures(drawn_waves(), "2", VDD)
    assert [entry["cycle"] for entry in figures] == [4]
    entry = figures[0]

    # straight 50 ps ramps take 30 ps from 20% to 80%
    assert entry["clkd_rise_slew"] == pytest.approx(30e-12, abs=0.1e-12)
    assert entry["clkd_fall_slew"] == pytest.approx(30e-12, abs=0.1e-12)
    assert entry["tout_rise"] == pytest.approx(TOUT_RISE, abs=0.1e-12)
    assert entry["tout_fall"] == pytest.approx(TOUT_FALL, abs=0.1e-12)

    # 1 uA over the windows: CLKD rise - 150 ps to CLK fall - 50 ps, and CLKD fall - 150 ps to A rise - 50 ps,
    # counted from the rise of CLK
    period = doe_waveform.PERIOD
    rise_window = (period / 2 - 50e-12) - (DELAY - 150e-12)
    fall_window = (period - doe_waveform.FIRST_RISE + EDGE / 2 - 50e-12) - (period / 2 + DELAY - 150e-12)
    assert (rise_window, fall_window) == pytest.approx((1.05e-9, 0.575e-9))
    load = doe_waveform.LOAD * VDD * VDD
    assert entry["energy_rise"] == pytest.approx(VDD * 1e-6 * rise_window - load, abs=0.01e-15)
    assert entry["energy_fall"] == pytest.approx(VDD * 1e-6 * fall_window, abs=0.01e-15)


# Y in a cycle that evaluates 0

@pytest.mark.parametrize("level, passes", [(0.119, True), (0.121, False)])
def test_y_just_inside_and_past_the_low_limit(level, passes):
    waves = drawn_waves(bumps={3: [(600e-12, level)]})
    if passes:
        doe_waveform.edge_figures(waves, "2", VDD)
    else:
        with pytest.raises(doe_waveform.WaveformError, match="cycle 3, A high: Y of gate 2 reached 0.121"):
            doe_waveform.edge_figures(waves, "2", VDD)


@pytest.mark.parametrize("points", [[(400e-12, 0.05), (700e-12, 0.13)], [(400e-12, 0.13), (700e-12, 0.05)]])
def test_highest_bump_decides_in_either_order(points):
    with pytest.raises(doe_waveform.WaveformError, match="reached 0.130"):
        doe_waveform.edge_figures(drawn_waves(bumps={5: points}), "2", VDD)


# Y in a cycle that evaluates 1

@pytest.mark.parametrize("level, passes", [(1.081, True), (1.079, False)])
def test_y_just_inside_and_past_the_high_limit(level, passes):
    waves = drawn_waves(dips={4: [(900e-12, level)]})
    if passes:
        doe_waveform.edge_figures(waves, "2", VDD)
    else:
        with pytest.raises(doe_waveform.WaveformError, match="cycle 4, A low: Y of gate 2 fell to 1.079"):
            doe_waveform.edge_figures(waves, "2", VDD)


@pytest.mark.parametrize("points", [[(800e-12, 1.0), (1000e-12, 1.1)], [(800e-12, 1.1), (1000e-12, 1.0)]])
def test_lowest_dip_decides_in_either_order(points):
    with pytest.raises(doe_waveform.WaveformError, match="fell to 1.000"):
        doe_waveform.edge_figures(drawn_waves(dips={4: points}), "2", VDD)


def test_y_that_never_rises():
    waves = drawn_waves()
    waves["v(y2)"] = numpy.zeros_like(waves["time"])
    with pytest.raises(doe_waveform.WaveformError, match="A low: Y of gate 2 fell to 0.000"):
        doe_waveform.edge_figures(waves, "2", VDD)


def test_clkd_that_never_falls():
    waves = drawn_waves()
    time = waves["time"]
    waves["v(clkd2)"] = numpy.where(time > 11e-9, VDD, waves["v(clkd2)"])
    with pytest.raises(doe_waveform.WaveformError, match="no CLKD fall after"):
        doe_waveform.edge_figures(waves, "2", VDD)


# crossings and phases

def test_crossings_interpolate_between_points():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    values = numpy.array([0.0, 1.0, 0.5, 0.0])
    assert doe_waveform.crossings(time, values, 0.6, "rise") == pytest.approx([0.6])
    assert doe_waveform.crossings(time, values, 0.6, "fall") == pytest.approx([1.8])


def test_phases_follow_the_clocks():
    waves = drawn_waves()
    spans = doe_waveform.phases(waves["time"], waves["v(clk)"], waves["v(clkd2)"], VDD)
    names = [name for name, *_ in spans]
    assert names[:5] == ["precharge", "evaluation", "output open", "hold", "precharge"]
    evaluation = next(span for span in spans if span[0] == "evaluation")
    assert evaluation[2] - evaluation[1] == pytest.approx(DELAY, abs=1e-12)
    assert spans[0][1] == doe_waveform.WINDOW[0] and spans[-1][2] == doe_waveform.WINDOW[1]


# Liberty

SLEWS = {"cell_rise": 0.055, "cell_fall": 0.055}


def test_liberty_read_between_entries():
    # the middle of each two-by-two table is the mean of its four entries
    found = doe_waveform.liberty_delays(LIBRARY, NOR2, SLEWS, 0.011)
    assert found["cell_rise"] == pytest.approx(0.08)
    assert found["cell_fall"] == pytest.approx(0.07)
    assert found["rise_power"] == pytest.approx(0.0025)
    assert found["fall_power"] == pytest.approx(0.013)


def test_liberty_without_the_cell():
    with pytest.raises(doe_waveform.WaveformError, match="has no cell lipipe_doenor4_1"):
        doe_waveform.liberty_delays(LIBRARY, "lipipe_doenor4_1", SLEWS, 0.011)


def test_liberty_without_pin_y(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(LIBRARY.read_text().replace("pin (Y)", "pin (Z)"))
    with pytest.raises(doe_waveform.WaveformError, match="has no pin Y"):
        doe_waveform.liberty_delays(path, NOR2, SLEWS, 0.011)


def test_liberty_without_the_falling_arc(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(LIBRARY.read_text().replace("timing_type : falling_edge", "timing_type : combinational"))
    with pytest.raises(doe_waveform.WaveformError, match="lacks a CLKD edge arc"):
        doe_waveform.liberty_delays(path, NOR2, SLEWS, 0.011)


def test_liberty_with_two_energy_groups(tmp_path):
    text = LIBRARY.read_text()
    start = text.index("      internal_power ()")
    end = text.index("\n    }\n  }\n}")
    path = tmp_path / "case.lib"
    path.write_text(text[:end] + "\n" + text[start:end] + text[end:])
    with pytest.raises(doe_waveform.WaveformError, match="has 2 CLKD energy groups"):
        doe_waveform.liberty_delays(path, NOR2, SLEWS, 0.011)


def test_liberty_read_outside_its_tables():
    with pytest.raises(liberty.LibertyError, match="outside index_2"):
        doe_waveform.liberty_delays(LIBRARY, NOR2, SLEWS, 0.03)


def test_truncated_liberty(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(LIBRARY.read_text()[:600])
    with pytest.raises(liberty.LibertyError):
        doe_waveform.liberty_delays(path, NOR2, SLEWS, 0.011)


# command line

def test_missing_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(doe_waveform, "EXTRACTED", tmp_path)
    for cell in doe_waveform.CELLS[:-1]:
        (tmp_path / f"{cell}.spice").write_text("* placeholder\n")
    with pytest.raises(doe_waveform.WaveformError, match="lipipe_doenor4_1.spice; run signoff extract first"):
        doe_waveform.main(["--run", str(tmp_path / "run"), "--output", str(tmp_path / "out")])


def test_unknown_corner(tmp_path):
    with pytest.raises(doe_waveform.WaveformError, match="no corner sf"):
        doe_waveform.main(["--corner", "sf", "--run", str(tmp_path / "run"), "--output", str(tmp_path / "out")])


# plot

def test_plot_names_its_generator(tmp_path):
    corner = next(corner for corner in doe_waveform.read_corners() if corner.name == "tt")
    output = tmp_path / "plot.svg"
    doe_waveform.draw(drawn_waves(), "2", NOR2, corner, output, "Generated by a test")
    lines = output.read_text().splitlines()
    assert lines[0].startswith("<?xml")
    assert lines[1] == "<!-- Generated by a test -->"


def test_whole_run_at_tt(tmp_path, capsys):
    """The script simulates, reads and draws at tt, with our committed Liberty beside the run."""
    doe_waveform.main(["--run", str(tmp_path / "run"), "--output", str(tmp_path / "out"),
                       "--liberty", str(ROOT / "lib" / "lipipe_tt.lib")])
    printed = capsys.readouterr().out
    assert printed.count("of the run), fall") == len(doe_waveform.GATES)
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == [f"{cell}_waveform.svg" for cell in
                                                                          sorted(doe_waveform.GATES)]
