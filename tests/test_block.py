import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from lipipe import kit

PLACEMENT = ROOT / "block" / "placement.tcl"
CELLS = ("lipipe_bias", "lipipe_cdly", "lipipe_doenor2_1", "lipipe_doenor4_1")

# three rows of 60 sites, the lowest unflipped, from (2.40, 3.78) um
FLOORPLAN = """\
read_lef {tech}
read_lef {cells}
{ours}
read_verilog {verilog}
link_design placement_tiny
initialize_floorplan -die_area {{0 0 33.6 18.9}} -core_area {{2.4 3.78 31.2 15.12}} -site CoreSite
source {placement}
foreach inst [[ord::get_db_block] getInsts] {{
  set box [$inst getBBox]
  puts "placed [$inst getName] [$inst getOrient] [$inst getPlacementStatus] [$box xMin] [$box yMin] [$box xMax]"
}}
"""


def place(tmp_path, table, environment=None):
    """Runs the placement script on the tiny floorplan; returns the exit code, the output and the placed instances."""
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on the PATH"
    lef = kit.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef"
    script = tmp_path / "floorplan.tcl"
    script.write_text(FLOORPLAN.format(
        tech=lef / "sg13g2_tech.lef", cells=lef / "sg13g2_stdcell.lef",
        ours="\n".join(f"read_lef {ROOT / 'lef' / cell}.lef" for cell in CELLS),
        verilog=CASES / "placement_tiny.v", placement=PLACEMENT))

    env = dict(os.environ)
    if table is not None:
        env["LIPIPE_PLACEMENT"] = str(table)
    else:
        env.pop("LIPIPE_PLACEMENT", None)
    env.update(environment or {})
    run = subprocess.run([openroad, "-exit", "-no_init", "-no_splash", str(script)], env=env,
                         capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr

    placed = {}
    for line in output.splitlines():
        if line.startswith("placed "):
            name, orient, status, x, y, right = line.split()[1:]
            placed[name] = (orient, status, int(x), int(y), int(right))
    return run.returncode, output, placed


def site(number):
    return 2400 + 480 * number


# every orientation

def test_table_places_every_orientation(tmp_path):
    code, output, placed = place(tmp_path, CASES / "placement_all.place")
    assert code == 0, output
    assert "placement table: 9 instances placed FIRM" in output
    assert "placement table: lipipe_cdly stands in R0, MY, MX, R180" in output
    assert "placement table: lipipe_doenor2_1 stands in R0, MY, MX, R180" in output

    assert placed["delay_1"] == ("R0", "FIRM", site(0), 3780, site(12))
    assert placed["delay_2"] == ("MY", "FIRM", site(12), 3780, site(24))
    assert placed["delay_4"] == ("R180", "FIRM", site(12), 7560, site(24))
    assert placed["nor_4"] == ("R180", "FIRM", site(43), 7560, site(60))
    assert placed["inv"] == ("R0", "FIRM", site(0), 11340, site(3))


def test_missing_orientation_fails(tmp_path):
    code, output, _ = place(tmp_path, CASES / "placement_no_r180.place")
    assert code != 0
    assert "lipipe_doenor2_1 is not placed in R180" in output
    assert "lipipe_cdly is not placed" not in output


# faults of the table

@pytest.mark.parametrize("case, message", [
    ("garbled_fields", r"placement_garbled_fields.place:9: expected instance, row, site and orientation"),
    ("garbled_site", r"placement_garbled_site.place:9: row and site must be whole numbers from 0, found '1' and '2x'"),
    ("garbled_orientation", r"placement_garbled_orientation.place:9: orientation R90 is not one of"),
    ("site_off_core", r"nor_4 would take sites 44 to 60, off the core's 60 sites"),
    ("row_off_core", r"row 3 is off the core, which has 3 rows"),
    ("missing_instance", r"the netlist has no instance nor_5"),
    ("wrong_row", r"delay_3 cannot stand R0 in row 1, which takes MX R180"),
    ("overlap", r"delay_2 overlaps delay_1 in row 0"),
    ("overlap_reversed", r"delay_2 overlaps delay_1 in row 0"),
    ("repeated", r"placement_repeated.place:13: delay_1 is already placed on line 2"),
    ("empty", r"placement_empty.place holds no instance"),
])
def test_faulty_table_fails(tmp_path, case, message):
    code, output, placed = place(tmp_path, CASES / f"placement_{case}.place")
    assert code != 0
    assert re.search(message, output), output
    assert all(status != "FIRM" for _, status, *_ in placed.values())


def test_missing_table_fails(tmp_path):
    code, output, _ = place(tmp_path, tmp_path / "absent.place")
    assert code != 0
    assert "absent.place does not exist" in output


def test_unset_table_fails(tmp_path):
    code, output, _ = place(tmp_path, None)
    assert code != 0
    assert "LIPIPE_PLACEMENT names no file" in output
