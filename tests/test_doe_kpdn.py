import importlib.util
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "benches" / "doe_kpdn.py"
NOR4 = "lipipe_doenor4_1"

spec = importlib.util.spec_from_file_location("doe_kpdn", SCRIPT)
doe_kpdn = importlib.util.module_from_spec(spec)
spec.loader.exec_module(doe_kpdn)


def case(name):
    return CASES / f"doe_kpdn_{name}.cdl"


# hand calculation

def test_against_hand_calculation():
    # footer 2 x 0.6 um, inputs 4 x 0.6 um, keeper 0.3/1.5 um
    path_width = 1 / (1 / 1.2 + 1 / 2.4)
    assert doe_kpdn.kpdn(case("nor4"), NOR4) == pytest.approx((0.3 / 1.5) / (path_width / 0.13))
    assert doe_kpdn.kpdn(case("nor4"), NOR4) == pytest.approx(0.0325)


def test_committed_schematics():
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["nor4_kpdn", "nor2_kpdn", "or4_kpdn"]
    assert all(0 < float(line.split(" = ")[1]) < 1 for line in lines)


# schematics that must stop the script

def test_pull_down_just_past_minimum_length():
    with pytest.raises(doe_kpdn.SchematicError, match="MNB of lipipe_doenor4_1 is 0.131 um long"):
        doe_kpdn.kpdn(case("long_input"), NOR4)


def test_garbled_width():
    with pytest.raises(doe_kpdn.SchematicError, match="'0.3x' is not a number"):
        doe_kpdn.kpdn(case("garbled"), NOR4)


def test_no_keeper():
    with pytest.raises(doe_kpdn.SchematicError, match="has no keeper on KB"):
        doe_kpdn.kpdn(case("no_keeper"), NOR4)


def test_input_without_device():
    with pytest.raises(doe_kpdn.SchematicError, match="input D of lipipe_doenor4_1 drives no NMOS"):
        doe_kpdn.kpdn(case("open_input"), NOR4)


def test_keeper_lengths_differ():
    with pytest.raises(doe_kpdn.SchematicError, match="keeper devices of lipipe_doenor4_1 differ in length"):
        doe_kpdn.kpdn(case("split_keeper"), NOR4)


def test_other_cell():
    with pytest.raises(doe_kpdn.SchematicError, match="no .SUBCKT lipipe_doenor2_1"):
        doe_kpdn.kpdn(case("nor4"), "lipipe_doenor2_1")


def test_missing_schematic(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no schematic at" in result.stderr


# Domino OR4, keeper on X

OR4 = "lipipe_domor4_1"


def domino(name):
    return CASES / f"domino_{name}.cdl"


def test_domino_against_hand_calculation():
    # the NOR4 case's sizes, so the same 0.0325, with one precharge device and the keeper on X
    assert doe_kpdn.kpdn(domino("keeper_sized"), OR4, "X") == pytest.approx(0.0325)


def test_domino_keeper_in_two_devices():
    assert doe_kpdn.kpdn(domino("keeper_split"), OR4, "X") == pytest.approx(0.0325)


def test_committed_domino():
    # footer 1.48 um, inputs 4 x 0.74 um, keeper 0.3/1.0 um
    path_width = 1 / (1 / 1.48 + 1 / 2.96)
    expected = (0.3 / 1.0) / (path_width / 0.13)
    result = subprocess.run([sys.executable, str(SCRIPT), "--gates", "or4"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "or4_kpdn"
    assert float(value) == pytest.approx(expected, rel=1e-3)


def test_gates_printed_in_the_order_asked():
    result = subprocess.run([sys.executable, str(SCRIPT), "--gates", "or4,nor2"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == ["or4_kpdn", "nor2_kpdn"]


def test_domino_without_keeper():
    with pytest.raises(doe_kpdn.SchematicError, match="lipipe_domor4_1 has no keeper on X from NOD to VDD"):
        doe_kpdn.kpdn(domino("keeper_removed"), OR4, "X")


@pytest.mark.parametrize("path, cell, gate", [(case("nor4"), NOR4, "X"), (domino("keeper_sized"), OR4, "KB")])
def test_keeper_on_the_other_gate_is_not_taken(path, cell, gate):
    with pytest.raises(doe_kpdn.SchematicError, match=f"has no keeper on {gate}"):
        doe_kpdn.kpdn(path, cell, gate)


@pytest.mark.parametrize("gates", ["or5", "or4,or4", ""])
def test_unknown_gate(gates):
    result = subprocess.run([sys.executable, str(SCRIPT), "--gates", gates], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "must name each of nor4, nor2, or4 at most once" in result.stderr


def test_domino_schematic_missing(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "--gates", "or4"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert f"no schematic at {tmp_path / 'lipipe_domor4_1.cdl'}" in result.stderr
