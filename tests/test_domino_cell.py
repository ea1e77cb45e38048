import shutil
import subprocess
import sys

import pytest

from conftest import DBU, ROOT, gds_region
from lipipe import cells
from lipipe.schematic import read_devices

NAME = "lipipe_domor4_1"

# The patch is meant for signoff's faults check, which applies it to a copy of the project, so we do too.
KEEPER_BUG = ROOT / "tests" / "faults" / "keeper_removed.patch"


def gate_lengths(gds):
    """Lengths in um of the gates of a written layout, across the vertical poly columns."""
    gates = gds_region(gds, NAME, "GatPoly") & gds_region(gds, NAME, "Activ")
    return sorted(round(shape.bbox().width() * DBU, 3) for shape in gates.merged().each())


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """A copy of the generators and schematics with the keeper-removed patch, and its layout."""
    copy = tmp_path_factory.mktemp("keeper_removed")
    shutil.copytree(ROOT / "lipipe", copy / "lipipe", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", copy / "cells")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(KEEPER_BUG)], cwd=copy, check=True)
    result = subprocess.run([sys.executable, "-m", "lipipe", "gds", str(copy / "gds"), NAME], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return copy


def test_keeper_is_drawn(tmp_path):
    devices = read_devices(ROOT / "cells" / f"{NAME}.cdl", NAME)
    keeper = devices["MPK"]
    assert (keeper.gate, {keeper.drain, keeper.source}) == ("X", {"NOD", "VDD"})
    cells.build(NAME).write(tmp_path / f"{NAME}.gds")
    assert gate_lengths(tmp_path / f"{NAME}.gds").count(keeper.l) == 1


def test_keeper_removed_patch_says_so():
    assert KEEPER_BUG.read_text().startswith("Deliberate test bug")


def test_keeper_removed_patch_drops_the_keeper(patched):
    devices = read_devices(patched / "cells" / f"{NAME}.cdl", NAME)
    assert "MPK" not in devices
    assert all(device.l == pytest.approx(0.13) for device in devices.values())
    lengths = gate_lengths(patched / "gds" / f"{NAME}.gds")
    assert lengths and max(lengths) == pytest.approx(0.13)
