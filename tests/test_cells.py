import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import DBU, ROOT, SCHEMATICS
from lipipe import cells, lef, template
from lipipe.lef import read_pininfo
from lipipe.rules import rules
from lipipe.verilog import MODELS, write_verilog

RAILS = ("VDD", "VSS")


# registry

def test_unknown_cell():
    with pytest.raises(KeyError) as error:
        cells.get("nosuchcell")
    message = error.value.args[0]
    assert "unknown cell 'nosuchcell'" in message
    assert all(name in message for name in cells.CELLS)


def test_unknown_cell_on_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lipipe", "gds", str(tmp_path), "nosuchcell"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown cell 'nosuchcell'" in result.stderr
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_cell_builds_with_its_ports(built, name):
    canvas = built(name).canvas
    assert canvas.name == name
    assert template.check_width(canvas.width) >= 1
    assert sorted(canvas.pins) == sorted(read_pininfo(SCHEMATICS / f"{name}.cdl", name))


# Via1 landings of the DOE gates

def landing_spans(region, x):
    """Lowest and highest Via1 landing on Metal1, as (bottom, top) in database units, in each piece
    of region that holds one centred on x, with the landing either way round."""
    return [span for half, height in lef.landings("Metal1", DBU) for span in lef.landing_spans(region, x, half, height)]


def clear_landing(spans, others, space):
    """Whether one of spans stands at least space from some span of each list in others."""
    return any(all(any(bottom - other_top >= space or other_bottom - top >= space
                       for other_bottom, other_top in other) for other in others)
               for bottom, top in spans)


def pin_region(*boxes):
    result = db.Region()
    for box in boxes:
        result.insert(db.DBox(*box).to_itype(DBU))
    return result.merged()


# Two pins 0.21 um wide on the track at x = 0.48 um, each holding a landing 0.29 um high.
@pytest.mark.parametrize("first, second, clear", [
    ((1.00, 1.29), (1.50, 1.79), True),
    ((1.00, 1.29), (1.49, 1.78), False),
    ((1.50, 1.79), (1.00, 1.29), True),
    ((1.49, 1.78), (1.00, 1.29), False),
    ((1.00, 1.80), (2.00, 2.29), True),
], ids=["apart", "one grid short", "apart reversed", "one grid short reversed", "far end of a tall pin"])
def test_clear_landing_at_metal2_space(first, second, clear):
    space = round(rules().metal2_space / DBU)
    spans = [landing_spans(pin_region((0.375, low, 0.585, high)), 480) for low, high in (first, second)]
    assert all(spans)
    assert clear_landing(spans[0], [spans[1]], space) is clear
    assert clear_landing(spans[1], [spans[0]], space) is clear


def test_no_landing_is_never_clear():
    space = round(rules().metal2_space / DBU)
    narrow = pin_region((0.40, 1.00, 0.56, 1.60))
    assert landing_spans(narrow, 480) == []
    assert landing_spans(db.Region(), 480) == []
    assert not clear_landing([], [[(1000, 1290)]], space)
    assert not clear_landing([(1000, 1290)], [[]], space)


# CLKD's landings on the high track once stood closer than Metal2 space to the inputs' landings on
# the same Metal2 tracks, and the detailed router found no access pattern (DRT-0085) in any row.
@pytest.mark.parametrize("name", ["lipipe_doenor2_1", "lipipe_doenor4_1"])
def test_clkd_landing_clear_of_other_pins(built, name):
    canvas = built(name).canvas
    pins = {}
    for net, shapes in canvas.pins.items():
        for metal, box in shapes:
            if metal == "Metal1" and net not in RAILS:
                pins.setdefault(net, []).append(box)
    clkd = pin_region(*pins.pop("CLKD"))
    others = [pin_region(*boxes) for boxes in pins.values()]
    assert others
    space = round(rules().metal2_space / DBU)
    pitch = round(template.METAL2_PITCH / DBU)
    clear = []
    for x in range(0, round(canvas.width / DBU) + 1, pitch):
        crowded = [spans for spans in (landing_spans(other, x) for other in others) if spans]
        if clear_landing(landing_spans(clkd, x), crowded, space):
            clear.append(x * DBU)
    assert clear, f"{name}: every Via1 landing of CLKD crowds another pin's landing on its Metal2 track"


# Verilog

def verilog_ports(text, name):
    """Port order and {port: direction} of one module."""
    header = re.search(rf"module\s+{name}\s*\(([^)]*)\)\s*;", text)
    assert header, f"no module {name}"
    order = [port.strip() for port in header.group(1).split(",") if port.strip()]
    directions = {}
    for direction, names in re.findall(r"^\s*(input|output|inout)\s+([^;]+);", text, re.MULTILINE):
        for port in names.split(","):
            directions[port.strip()] = direction
    return order, directions


@pytest.fixture(scope="module")
def verilog_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog")
    return {path.stem: path for path in write_verilog(folder, ROOT / "lib")}


def test_verilog_files(verilog_files):
    assert sorted(verilog_files) == sorted(cells.CELLS)
    for path in verilog_files.values():
        text = path.read_text()
        assert text.splitlines()[0].startswith("// Generated by python -m lipipe verilog")
        assert "`timescale" in text
    assert "specify" in verilog_files["lipipe_cdly"].read_text()
    assert "specify" not in verilog_files["lipipe_bias"].read_text()


@pytest.mark.parametrize("name", sorted(MODELS))
def test_verilog_ports_follow_schematic(verilog_files, name):
    info = read_pininfo(SCHEMATICS / f"{name}.cdl", name)
    order, directions = verilog_ports(verilog_files[name].read_text(), name)
    words = {"I": "input", "O": "output", "B": "inout"}
    assert order == [net for net in info if net not in RAILS]
    assert directions == {net: words[letter] for net, letter in info.items() if net not in RAILS}


def test_verilog_command(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lipipe", "verilog", str(tmp_path), "--lib", "lib"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{name}.v" for name in MODELS)


def test_verilog_without_liberty(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lipipe", "verilog", str(tmp_path / "out"),
                             "--lib", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no Liberty at" in result.stderr


def test_verilog_without_the_fast_corner(tmp_path):
    for corner in ("tt", "ss"):
        shutil.copy(ROOT / "lib" / f"lipipe_{corner}.lib", tmp_path)
    result = subprocess.run([sys.executable, "-m", "lipipe", "verilog", str(tmp_path / "out"),
                             "--lib", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert f"no Liberty at {tmp_path / 'lipipe_ff.lib'};" in result.stderr
    assert "lipipe_tt.lib" not in result.stderr and "lipipe_ss.lib" not in result.stderr


BENCH = """\
`timescale 1ns/10ps
module bench;
	reg CLK;
	wire CLKD, VBN, VBP;

	lipipe_bias bias (.VBN(VBN), .VBP(VBP));
	lipipe_cdly delay (.CLK(CLK), .VBN(VBN), .VBP(VBP), .CLKD(CLKD));

	initial begin
		CLK = 0;
		#1 $display("CLK=%b CLKD=%b VBN=%b VBP=%b", CLK, CLKD, VBN, VBP);
		CLK = 1;
		#1 $display("CLK=%b CLKD=%b VBN=%b VBP=%b", CLK, CLKD, VBN, VBP);
		CLK = 0;
		#1 $display("CLK=%b CLKD=%b VBN=%b VBP=%b", CLK, CLKD, VBN, VBP);
	end
endmodule
"""


def test_verilog_behaviour(verilog_files, tmp_path):
    """CLKD follows CLK with the bias outputs floating, in Icarus Verilog."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed for this test and was not found"
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH)
    program = tmp_path / "bench.vvp"
    sources = [str(verilog_files[name]) for name in sorted(verilog_files)]
    compiled = subprocess.run(["iverilog", "-o", str(program), str(bench), *sources],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = [line for line in run.stdout.splitlines() if line.startswith("CLK=")]
    assert lines == [
        "CLK=0 CLKD=0 VBN=z VBP=z",
        "CLK=1 CLKD=1 VBN=z VBP=z",
        "CLK=0 CLKD=0 VBN=z VBP=z",
    ]
