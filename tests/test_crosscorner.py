import os
import shutil

import pytest

from conftest import CASES, ROOT
from lipipe import crosscorner
from lipipe.characterise import measure, ngspice
from lipipe.crosscorner import CrossCornerError, Point, Result

EXTRACTED = ROOT / "build" / "extracted"

# The cases are the log of sf, 25 C, 1.2 V from run_points: as it was, cut after margin_rise_ps, and with tdis_ps spoiled.
GOOD = CASES / "crosscorner_good.out"
GARBLED = CASES / "crosscorner_garbled.out"
TRUNCATED = CASES / "crosscorner_truncated.out"

# figures of a working bias, delay cell and NOR4 at sf, 25 C, 1.2 V
TDIS_RANGE = (30.0, 150.0)
DCLK_RANGE = (30.0, 870.0)


def result(point=Point("sf", 25, 1.2), rise=20.0, fall=20.0):
    figures = {"dclk_rise_ps": 100.0, "dclk_fall_ps": 100.0, "tdis_ps": 60.0, "margin_rise_ps": rise,
               "margin_fall_ps": fall}
    return Result(point, figures)


def require_netlists():
    missing = [cell for cell in crosscorner.CELLS if not (EXTRACTED / f"{cell}.spice").is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing in build/extracted; run make extract first")


# the committed report

def test_report_matches_sources():
    """Fails after any source changes until make sweep has written the report again."""
    assert crosscorner.REPORT.is_file(), "no report; run make sweep"
    assert crosscorner.report_hash(crosscorner.REPORT.read_text()) == crosscorner.source_hash()


@pytest.mark.parametrize("rows", [0, 2])
def test_report_with_other_than_one_hash(rows):
    line = f"| {crosscorner.HASH_ROW} | {'0' * 64} |\n"
    with pytest.raises(CrossCornerError, match=f"states {rows} source hashes"):
        crosscorner.report_hash("title\n" + line * rows)


def copy_sources(folder):
    for name in crosscorner.SOURCES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, folder / name)


def test_changed_source_changes_the_hash(tmp_path):
    copy_sources(tmp_path)
    before = crosscorner.source_hash(tmp_path)
    path = tmp_path / "lipipe" / "rows.py"
    path.write_text(path.read_text() + "\n")
    assert crosscorner.source_hash(tmp_path) != before


def test_missing_source_fails(tmp_path):
    copy_sources(tmp_path)
    (tmp_path / "benches" / "dclk_margin.sp").unlink()
    with pytest.raises(CrossCornerError, match="cannot hash benches/dclk_margin.sp"):
        crosscorner.source_hash(tmp_path)


# margins

@pytest.mark.parametrize("margin, negative", [(-0.001, True), (0.001, False)])
def test_negative_margin(margin, negative):
    for rise, fall in ((margin, 20.0), (20.0, margin)):
        found = crosscorner.negative_margins([result(rise=rise, fall=fall)])
        assert bool(found) == negative


@pytest.mark.parametrize("name", ["margin_rise_ps", "margin_fall_ps"])
@pytest.mark.parametrize("first, second", [(5.0, -2.0), (-2.0, 5.0)])
def test_least_margin(name, first, second):
    edge = "rise" if name == "margin_rise_ps" else "fall"
    results = [result(Point("sf", -40, 1.08), **{edge: first}), result(Point("fs", 125, 1.32), **{edge: second})]
    assert crosscorner.least(results, name).figures[name] == -2.0


def test_report_names_the_negative_margin():
    run = {"state": {"commit": "abc1234", "changed_sources": [], "other_changes": 0}, "source_hash": "0" * 64,
           "netlist_hash": "1" * 64, "workers": 1, "seconds": 1.0, "stale": []}
    text = crosscorner.document([result(rise=-0.4), result(Point("fs", 25, 1.2))], run)
    assert "The study fails" in text
    assert "- rise margin at sf, 25 C, 1.2 V: -0.4 ps" in text


def test_negative_margin_fails_after_the_report(tmp_path, monkeypatch):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    for cell in crosscorner.CELLS:
        (netlists / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    monkeypatch.setattr(crosscorner, "run_points", lambda *arguments: [result(), result(fall=-0.001)])
    report = tmp_path / "report.rst"
    code = crosscorner.main(["-j", "1", "--netlists", str(netlists), "--run", str(tmp_path / "run"),
                             "--out", str(report)])
    assert code == 1
    assert "The study fails" in report.read_text()


@pytest.mark.parametrize("name", crosscorner.POSITIVE)
@pytest.mark.parametrize("value, passes", [(0.01, True), (-0.01, False)])
def test_delays_must_be_positive(name, value, passes):
    figures = dict(result().figures, **{name: value})
    if passes:
        crosscorner.check_point(figures, "sf, 25 C, 1.2 V")
    else:
        with pytest.raises(CrossCornerError, match=f"{name} is -0.01"):
            crosscorner.check_point(figures, "sf, 25 C, 1.2 V")


# logs and the bench

def expected():
    return crosscorner.bench_figures(crosscorner.read_bench())


def test_good_log():
    figures = measure.read_figures(GOOD, [name for name, _ in crosscorner.COLUMNS])
    assert figures["tdis_ps"] == 61.2805
    assert figures["margin_fall_ps"] == 24.9526


def test_garbled_log():
    with pytest.raises(measure.MeasureError, match="tdis_ps is not a number"):
        measure.read_figures(GARBLED, expected())


def test_log_missing_a_figure():
    with pytest.raises(measure.MeasureError, match="ends without margin_fall_ps"):
        measure.read_figures(TRUNCATED, expected())


def test_bench_without_a_table_figure():
    text = crosscorner.read_bench().replace(".meas tran tdis_ps", ".meas tran t_dis_ps")
    with pytest.raises(CrossCornerError, match="measures no tdis_ps"):
        crosscorner.bench_figures(text)


# netlists

def test_missing_netlist(tmp_path):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    for cell in ("lipipe_bias", "lipipe_doenor4_1"):
        (netlists / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    with pytest.raises(CrossCornerError, match="lipipe_cdly.spice"):
        crosscorner.snapshot_netlists(netlists, tmp_path / "run")


def test_missing_netlist_writes_no_report(tmp_path, capsys):
    report = tmp_path / "report.rst"
    code = crosscorner.main(["-j", "1", "--netlists", str(tmp_path / "empty"), "--run", str(tmp_path / "run"),
                             "--out", str(report)])
    assert code == 2
    assert not report.exists()
    assert "no extracted netlist" in capsys.readouterr().err


@pytest.mark.parametrize("offset, stale", [(-1.0, True), (1.0, False)])
def test_stale_netlist(tmp_path, offset, stale):
    """A netlist written a second before its generator changed is stale, and a second after is not."""
    copy_sources(tmp_path)
    generator = tmp_path / "lipipe" / "cells" / "cdly.py"
    changed = generator.stat().st_mtime
    netlists = {}
    for cell in crosscorner.CELLS:
        netlists[cell] = tmp_path / f"{cell}.spice"
        netlists[cell].write_text("")
        os.utime(netlists[cell], (changed + 10, changed + 10))
    os.utime(netlists["lipipe_cdly"], (changed + offset, changed + offset))
    for name in crosscorner.SOURCES:
        if name != "lipipe/cells/cdly.py":
            os.utime(tmp_path / name, (changed - 10, changed - 10))
    assert crosscorner.stale_sources(netlists, tmp_path) == (["lipipe/cells/cdly.py"] if stale else [])


def test_jobs_beyond_the_cores():
    with pytest.raises(SystemExit):
        crosscorner.main(["-j", str((os.cpu_count() or 1) + 1)])


# simulation

def test_broken_netlist_fails_the_run(tmp_path):
    require_netlists()
    folder = tmp_path / "extracted"
    folder.mkdir()
    for cell in ("lipipe_bias", "lipipe_doenor4_1"):
        shutil.copyfile(EXTRACTED / f"{cell}.spice", folder / f"{cell}.spice")
    (folder / "lipipe_cdly.spice").write_text(".subckt lipipe_cdly CLK VBN VBP CLKD VDD VSS\nX0 VDD VBP p1\n"
                                              ".ends lipipe_cdly\n")
    _, copies = crosscorner.snapshot_netlists(folder, tmp_path / "run" / "netlists")
    with pytest.raises(ngspice.NgspiceError, match="exited with"):
        crosscorner.run_points([Point("sf", 25, 1.2)], copies, crosscorner.read_bench(), tmp_path / "run", 1)


def test_one_point(tmp_path):
    """One job, sf at 25 C and 1.2 V, on the netlists in build/extracted."""
    require_netlists()
    _, copies = crosscorner.snapshot_netlists(EXTRACTED, tmp_path / "netlists")
    [point] = crosscorner.run_points([Point("sf", 25, 1.2)], copies, crosscorner.read_bench(), tmp_path, 1)
    figures = point.figures
    assert TDIS_RANGE[0] < figures["tdis_ps"] < TDIS_RANGE[1]
    for edge in ("rise", "fall"):
        assert DCLK_RANGE[0] < figures[f"dclk_{edge}_ps"] < DCLK_RANGE[1]
        assert figures[f"margin_{edge}_ps"] == pytest.approx(figures[f"dclk_{edge}_ps"] - figures["tdis_ps"],
                                                             abs=0.01)
