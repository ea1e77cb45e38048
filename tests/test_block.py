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
                         capture_output=True, text=True)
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


# pin access report

REPORT = ROOT / "block" / "report_access.tcl"

# two rows of 25 sites with the block's tracks, routed on one thread
ROUTE = """\
read_lef {tech}
read_lef {cells}
read_lef {cdly}
read_verilog {verilog}
link_design report_tiny
initialize_floorplan -die_area {{0 0 16.8 15.12}} -core_area {{2.4 3.78 14.4 11.34}} -site CoreSite
source {tracks}
source {placement}
place_pins -hor_layers Metal3 -ver_layers Metal2
set_routing_layers -signal Metal2-Metal5
global_route
set_thread_count 1
detailed_route -verbose 0
write_db {odb}
"""


def openroad_run(script, env=None):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on the PATH"
    run = subprocess.run([openroad, "-exit", "-no_init", "-no_splash", str(script)], env=env,
                         capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    """The four delay cells of report_tiny.v placed by their table and routed once."""
    folder = tmp_path_factory.mktemp("routed")
    lef = kit.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef"
    odb = folder / "report_tiny.odb"
    script = folder / "route.tcl"
    script.write_text(ROUTE.format(
        tech=lef / "sg13g2_tech.lef", cells=lef / "sg13g2_stdcell.lef", cdly=ROOT / "lef" / "lipipe_cdly.lef",
        verilog=CASES / "report_tiny.v", tracks=ROOT / "block" / "tracks.tcl", placement=PLACEMENT, odb=odb))
    env = dict(os.environ, LIPIPE_PLACEMENT=str(CASES / "report_tiny.place"))
    code, output = openroad_run(script, env)
    assert code == 0 and odb.is_file(), output
    return odb


def report(tmp_path, odb, change=""):
    """Runs the report on the routed database after a change made in Tcl."""
    script = tmp_path / "report.tcl"
    script.write_text(f"read_db {odb}\nset block [ord::get_db_block]\n{change}\nsource {REPORT}\n")
    return openroad_run(script)


def test_report_lists_every_pin(tmp_path, routed):
    code, output = report(tmp_path, routed)
    assert code == 0, output
    lines = re.findall(r"pin access: (delay_\d) +lipipe_cdly +(\w+) +(\w+) +\S+ +(\d+) access points", output)
    assert len(lines) == 16
    assert {orient for _, orient, _, _ in lines} == {"R0", "MY", "MX", "R180"}
    assert all(int(count) > 0 for *_, count in lines)
    total = sum(int(count) for *_, count in lines)
    assert f"pin access: 4 lipipe instances, 16 signal pins, {total} access points, 0 faults" in output


@pytest.mark.parametrize("change, message", [
    ("[$block findInst delay_2] setPinAccessIdx 9", "delay_2/CLKD has no access point"),
    ("[[$block findInst delay_2] findITerm CLK] clearPrefAccessPoints", "delay_2/CLK has no preferred access point"),
    ("[[$block findInst delay_3] findITerm CLK] disconnect", "delay_3/CLK is on no net"),
    ("odb::dbWire_destroy [[$block findNet clkd_1] getWire]", "delay_1/CLKD is on clkd_1, which has no routed wire"),
    ("set inst [$block findInst delay_4]\n$inst setPlacementStatus PLACED\n$inst setOrient MX",
     "lipipe_cdly stands in no R180 instance"),
    ("set inst [$block findInst delay_1]\n$inst setPlacementStatus PLACED\nlassign [$inst getLocation] x y\n"
     "$inst setLocation $x [expr {$y + 100}]", "delay_1/VBN is reached off the Metal3 tracks"),
    ("odb::dbTrackGrid_destroy [$block findTrackGrid [[ord::get_db_tech] findLayer Metal3]]",
     "pin access: no Metal3 track grid"),
])
def test_report_fails(tmp_path, routed, change, message):
    code, output = report(tmp_path, routed, change)
    assert code != 0
    assert message in output, output
