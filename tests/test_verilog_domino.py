import itertools
import re
import subprocess

import pytest

from conftest import CASES
from test_verilog_doe import compile_models
from lipipe.characterise import liberty
from lipipe.characterise.library import CELLS
from lipipe.verilog import CORNERS, DOMINO_GATES, MODELS, doe_inputs, domino_specify

OR4 = "lipipe_domor4_1"
INPUTS = doe_inputs(DOMINO_GATES[OR4])

# The output inverter of the good model, and a patch that drives X from the inputs alone.
GOOD_INVERTER = "not (X, NOD);"
STATIC_BUG = "or (X, A, B, C, D);"


def case_libraries():
    return {corner: liberty.parse((CASES / f"domino_verilog_{corner}.lib").read_text()) for corner in CORNERS}


def model_text(libraries=None):
    return MODELS[OR4].format(specify=domino_specify(CELLS[OR4], libraries or case_libraries()))


# Icarus Verilog bench

def bench(vectors):
    """Every pin starts low, and X is printed after each vector, such as 'A=1 CLK=1'."""
    pins = [*INPUTS, "CLK"]
    lines = ["`timescale 1ns/1ps", "module bench;", f"\treg {', '.join(pins)};", "\twire X;",
             f"\t{OR4} dut ({', '.join(f'.{pin}({pin})' for pin in pins)}, .X(X));", "", "\tinitial begin",
             "\t\t" + " ".join(f"{pin} = 1'b0;" for pin in pins) + " #1;"]
    for number, vector in enumerate(vectors):
        levels = dict(word.split("=") for word in vector.split())
        assert set(levels) <= set(pins) and set(levels.values()) <= {"0", "1", "x"}, f"vector {vector!r} is garbled"
        lines.append("\t\t" + " ".join(f"{pin} = 1'b{level};" for pin, level in levels.items()))
        lines.append(f'\t\t#1 $display("step {number} X=%b", X);')
    lines += ["\tend", "endmodule", ""]
    return "\n".join(lines)


def simulate(text, vectors, folder):
    """X after each vector, as one string of '0', '1' and 'x'."""
    model = folder / f"{OR4}.v"
    model.write_text(text)
    source = folder / "bench.v"
    source.write_text(bench(vectors))
    program = folder / "bench.vvp"
    compile_models(program, source, model)
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    found = re.findall(r"^step (\d+) X=(\S+)$", run.stdout, re.MULTILINE)
    assert [int(number) for number, _ in found] == list(range(len(vectors))), run.stdout
    return "".join(level for _, level in found)


def cycles():
    """Each input value set in precharge, then CLK up and down: X is 0, the OR of the inputs, then 0."""
    vectors, expected = [], ""
    for levels in itertools.product("01", repeat=len(INPUTS)):
        vectors += [" ".join(f"{pin}={level}" for pin, level in zip(INPUTS, levels)), "CLK=1", "CLK=0"]
        expected += "0" + ("1" if "1" in levels else "0") + "0"
    return vectors, expected


# phases

def test_every_input_value_through_the_phases(tmp_path):
    vectors, expected = cycles()
    assert simulate(model_text(), vectors, tmp_path) == expected


def test_static_bug_is_caught(tmp_path):
    """A model whose X follows the inputs in precharge too shows at each value with an input high."""
    text = model_text()
    assert text.count(GOOD_INVERTER) == 1, "the deliberate bug no longer applies to the model"
    vectors, expected = cycles()
    got = simulate(text.replace(GOOD_INVERTER, STATIC_BUG), vectors, tmp_path)
    wrong = [number for number, (seen, wanted) in enumerate(zip(got, expected)) if seen != wanted]
    # 15 values have an input high, and each is wrong while CLK is low before and after evaluation
    assert len(wrong) == 2 * 15


@pytest.mark.parametrize("case, vectors, expected", [
    ("an input rising in evaluation raises X, and its fall leaves X high",
     ["CLK=1", "A=1", "A=0", "CLK=0"], "0110"),
    ("an input that falls before CLK rises is not seen", ["B=1", "B=0", "CLK=1"], "000"),
    ("X holds through a second input's edges", ["C=1", "CLK=1", "D=1", "C=0", "D=0", "CLK=0"], "011110"),
    ("precharge clears X whatever the inputs", ["A=1", "CLK=1", "CLK=0", "CLK=1", "A=0", "CLK=0", "CLK=1"],
     "0101100"),
])
def test_dynamic_node(tmp_path, case, vectors, expected):
    assert simulate(model_text(), vectors, tmp_path) == expected, case


@pytest.mark.parametrize("case, vectors, expected", [
    ("an unknown input in evaluation makes X unknown, and precharge clears it",
     ["CLK=1", "A=x", "CLK=0", "A=0", "CLK=1"], "0x000"),
    ("an unknown input cannot lift a discharged node", ["B=1", "CLK=1", "B=x"], "011"),
    ("an unknown CLK keeps a high node while the inputs are low", ["CLK=1", "CLK=x"], "00"),
    ("an unknown CLK with an input high may discharge", ["C=1", "CLK=x"], "0x"),
    ("an unknown CLK may precharge a low node", ["D=1", "CLK=1", "D=0", "CLK=x"], "011x"),
])
def test_unknown_levels(tmp_path, case, vectors, expected):
    assert simulate(model_text(), vectors, tmp_path) == expected, case


def test_compiles_beside_the_doe_gates(tmp_path):
    sources = []
    for name in ("lipipe_doenor2_1", "lipipe_doenor4_1", OR4):
        path = tmp_path / f"{name}.v"
        path.write_text(MODELS[name].format(specify="") if name != OR4 else model_text())
        sources.append(path)
    compile_models(tmp_path / "all.vvp", *sources)


# specify block, from an OR4 Liberty whose entries step by 10 ps along the input transition and
# 1 ps along the other index. Each middle entry differs between ff, tt and ss and between inputs.

def specify_lines(libraries):
    block = domino_specify(CELLS[OR4], libraries)
    return [line.strip() for line in block.splitlines() if line.strip() and not line.strip().startswith("//")]


def pin_group(library, pin):
    return library.find("cell", OR4)[0].find("pin", pin)[0]


def table_group(library, pin, related, timing_type):
    return next(group for group in pin_group(library, pin).find("timing")
                if group.attributes["related_pin"] == related
                and group.attributes.get("timing_type", "combinational") == timing_type)


def set_middle(library, pin, related, timing_type, kind, value):
    table = table_group(library, pin, related, timing_type).find(kind)[0]
    rows = [row.split(",") for row in table.attributes["values"]]
    middle = len(rows) // 2
    rows[middle][middle] = f" {value}"
    table.attributes["values"] = [",".join(row) for row in rows]


def test_specify_takes_the_middle_entries():
    assert specify_lines(case_libraries()) == [
        "specify",
        "(CLK => X) = (0.072:0.092:0.122, 0.052:0.067:0.087);",
        "(A => X) = (0.062:0.082:0.112);",
        "(B => X) = (0.064:0.084:0.114);",
        "(C => X) = (0.066:0.086:0.116);",
        "(D => X) = (0.068:0.088:0.118);",
        "$setuphold (posedge CLK, negedge A, -0.06:-0.08:-0.11, 0.08:0.1:0.13);",
        "$setuphold (posedge CLK, negedge B, -0.059:-0.079:-0.109, 0.081:0.101:0.131);",
        "$setuphold (posedge CLK, negedge C, -0.058:-0.078:-0.108, 0.082:0.102:0.132);",
        "$setuphold (posedge CLK, negedge D, -0.057:-0.077:-0.107, 0.083:0.103:0.133);",
        "endspecify",
    ]


@pytest.mark.parametrize("position, corner", list(enumerate(CORNERS)))
@pytest.mark.parametrize("pin, related, timing_type, kind, pattern", [
    ("X", "CLK", "rising_edge", "cell_rise", r"\(CLK => X\) = \(([^,]+), "),
    ("X", "CLK", "falling_edge", "cell_fall", r"\(CLK => X\) = \([^,]+, ([^)]+)\);"),
    ("X", "C", "combinational", "cell_rise", r"\(C => X\) = \(([^)]+)\);"),
    ("B", "CLK", "setup_rising", "fall_constraint", r"\$setuphold \(posedge CLK, negedge B, ([^,]+), "),
    ("D", "CLK", "hold_rising", "fall_constraint", r"\$setuphold \(posedge CLK, negedge D, [^,]+, ([^)]+)\);"),
])
def test_each_corner_fills_its_place(position, corner, pin, related, timing_type, kind, pattern):
    """min comes from ff, typ from tt and max from ss: a value changed in one file moves that place alone."""
    libraries = case_libraries()
    before = re.search(pattern, "\n".join(specify_lines(libraries))).group(1).split(":")
    set_middle(libraries[corner], pin, related, timing_type, kind, 0.777)
    after = re.search(pattern, "\n".join(specify_lines(libraries))).group(1).split(":")
    assert after == [("0.777" if place == position else value) for place, value in enumerate(before)]


@pytest.mark.parametrize("corner, hold", [("ff", 0.082), ("tt", 0.102), ("ss", 0.132)])
@pytest.mark.parametrize("margin", [0.0001, 0])
def test_falling_input_window(corner, hold, margin):
    """C's setup of minus its hold leaves no window, and one 0.1 ps later does."""
    libraries = case_libraries()
    set_middle(libraries[corner], "C", "CLK", "setup_rising", "fall_constraint", round(margin - hold, 4))
    if margin:
        specify_lines(libraries)
    else:
        with pytest.raises(liberty.LibertyError, match=f"of C falling leave no window at {corner}"):
            specify_lines(libraries)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin, related, timing_type, message", [
    ("X", "CLK", "rising_edge", "0 rising_edge groups on X related to CLK"),
    ("X", "CLK", "falling_edge", "0 falling_edge groups on X related to CLK"),
    ("X", "D", "combinational", "0 combinational groups on X related to D"),
    ("A", "CLK", "setup_rising", "0 setup_rising groups on A related to CLK"),
    ("B", "CLK", "hold_rising", "0 hold_rising groups on B related to CLK"),
])
def test_missing_arc(corner, pin, related, timing_type, message):
    libraries = case_libraries()
    pin_group(libraries[corner], pin).groups.remove(table_group(libraries[corner], pin, related, timing_type))
    with pytest.raises(liberty.LibertyError, match=f"^{corner}: {OR4} has {message}"):
        specify_lines(libraries)


def test_repeated_arc():
    libraries = case_libraries()
    pin_group(libraries["tt"], "A").groups.append(table_group(libraries["tt"], "A", "CLK", "hold_rising"))
    with pytest.raises(liberty.LibertyError, match="^tt: .* has 2 hold_rising groups on A related to CLK"):
        specify_lines(libraries)


def test_late_arc_without_a_rise_table():
    libraries = case_libraries()
    group = table_group(libraries["ff"], "X", "B", "combinational")
    group.groups = [table for table in group.groups if table.kind != "cell_rise"]
    with pytest.raises(liberty.LibertyError, match="^ff: .* combinational of X related to B has 0 cell_rise tables"):
        specify_lines(libraries)


def test_garbled_table():
    libraries = case_libraries()
    table = table_group(libraries["ss"], "D", "CLK", "hold_rising").find("fall_constraint")[0]
    table.attributes["values"] = table.attributes["values"][:2]
    with pytest.raises(liberty.LibertyError, match="is not 3 x 3"):
        specify_lines(libraries)


def test_missing_cell():
    libraries = case_libraries()
    libraries["tt"].groups.clear()
    with pytest.raises(liberty.LibertyError, match=f"^tt: the library has no cell {OR4}"):
        specify_lines(libraries)


TIMED_BENCH = """\
`timescale 1ns/1ps
module timed;
	reg A = 0, B = 0, C = 0, D = 0, CLK = 0;
	wire X;
	lipipe_domor4_1 dut (.A(A), .B(B), .C(C), .D(D), .CLK(CLK), .X(X));
	always @(X) $display("%0.3f X=%b", $realtime, X);
	initial begin
		#1 A = 1; #1 CLK = 1; #1 CLK = 0; #1 A = 0;
		#1 CLK = 1; #1 B = 1; #1 $finish;
	end
endmodule
"""


@pytest.mark.parametrize("corner, changes", [
    ("min", ["2.072 X=1", "3.052 X=0", "6.064 X=1"]),
    ("typ", ["2.092 X=1", "3.067 X=0", "6.084 X=1"]),
    ("max", ["2.122 X=1", "3.087 X=0", "6.114 X=1"]),
])
def test_specify_delays_in_icarus(tmp_path, corner, changes):
    """X rises and falls after CLK by its edge arcs, and rises after B by its late arc."""
    model = tmp_path / f"{OR4}.v"
    model.write_text(model_text())
    source = tmp_path / "timed.v"
    source.write_text(TIMED_BENCH)
    program = tmp_path / "timed.vvp"
    compile_models(program, source, model, options=("-gspecify", "-T", corner))
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    found = re.findall(r"^(\S+) (X=\S)$", run.stdout, re.MULTILINE)
    assert [f"{time} {level}" for time, level in found if float(time) > 1] == changes
