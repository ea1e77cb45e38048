import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import CASES, ROOT
from lipipe import signoff_vectors
from lipipe.characterise import liberty
from lipipe.characterise.library import CELLS
from lipipe.signoff_vectors import CYCLE, doe_vectors
from lipipe.verilog import CORNERS, DOE_GATES, MODELS, NO_DELAYS, doe_inputs, doe_specify, write_verilog

NOR2 = "lipipe_doenor2_1"
NOR4 = "lipipe_doenor4_1"
CONFIG = ROOT / "signoff" / "lipipe.toml"

# The hold phase keeps Y in the good model. This patch drops it there.
GOOD_NAND = "nand (YB, NOD, CLKD);"
HOLD_BUG_NAND = "nand (YB, NOD, CLKD, CLK);"
HOLD_BUG_NOTE = ("// Deliberate test bug, written by tests/test_verilog_doe.py: Y is dropped in the hold phase\n"
                 "// (CLK low, CLKD high). The bench must fail on this copy.\n")

# This patch is meant for signoff's faults check, which applies it to the committed models, so we do too.
PRECHARGE_BUG = ROOT / "tests" / "faults" / "doe_hold_through_precharge.patch"


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog")
    return {path.stem: path for path in write_verilog(folder, ROOT / "lib")}


# Icarus Verilog bench

def parse_vector(vector):
    """{pin: level} and whether the vector is judged, from signoff's form such as '? CLK=0 A=1'."""
    words = vector.split()
    judged = not (words and words[0] == "?")
    levels = {}
    for word in words[0 if judged else 1:]:
        pin, _, level = word.partition("=")
        assert pin and level in ("0", "1", "x"), f"vector {vector!r} is garbled"
        levels[pin] = level
    return levels, judged


def bench(name, inputs, vectors):
    """Every pin starts low, as signoff's vectors assume, and Y is printed after each vector."""
    pins = [*inputs, "CLK", "CLKD"]
    lines = ["`timescale 1ns/1ps", "module bench;", f"\treg {', '.join(pins)};", "\twire Y;",
             f"\t{name} dut ({', '.join(f'.{pin}({pin})' for pin in pins)}, .Y(Y));", "", "\tinitial begin",
             "\t\t" + " ".join(f"{pin} = 1'b0;" for pin in pins) + " #1;"]
    for number, vector in enumerate(vectors):
        levels, _ = parse_vector(vector)
        assert set(levels) <= set(pins), f"vector {vector!r} names a pin that {name} lacks"
        lines.append("\t\t" + " ".join(f"{pin} = 1'b{level};" for pin, level in levels.items()))
        lines.append(f'\t\t#1 $display("step {number} Y=%b", Y);')
    lines += ["\tend", "endmodule", ""]
    return "\n".join(lines)


def compile_models(program, *sources, options=()):
    """Compiles with every warning on; the Domino tests use it too."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed for this test and was not found"
    compiled = subprocess.run(["iverilog", "-Wall", *options, "-o", str(program), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return compiled


def simulate(model, name, vectors, folder):
    """Y after each vector, as '0', '1' or 'x'."""
    source = folder / "bench.v"
    source.write_text(bench(name, doe_inputs(DOE_GATES[name]), vectors))
    program = folder / "bench.vvp"
    compile_models(program, source, model)
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    found = re.findall(r"^step (\d+) Y=(\S+)$", run.stdout, re.MULTILINE)
    assert [int(number) for number, _ in found] == list(range(len(vectors))), run.stdout
    return [level for _, level in found]


def expected_outputs(inputs, vectors):
    """Y for each vector of doe_vectors, by phase: 0 in precharge and at the start of evaluation,
    the NOR of the inputs in evaluation and hold."""
    step = 1 + len(CYCLE)
    expected = []
    for start in range(0, len(vectors), step):
        levels, _ = parse_vector(vectors[start])
        nor = "0" if "1" in (levels[pin] for pin in inputs) else "1"
        expected += ["0", "0", nor, nor, "0"]
    return expected


def misses(vectors, got, expected):
    return [(number, vectors[number], seen, wanted)
            for number, (seen, wanted) in enumerate(zip(got, expected)) if seen != wanted]


# phases for every input value

@pytest.mark.parametrize("name", [NOR2, NOR4])
def test_every_input_value_through_the_phases(models, tmp_path, name):
    inputs = doe_inputs(DOE_GATES[name])
    vectors = doe_vectors(inputs)
    got = simulate(models[name], name, vectors, tmp_path)
    assert misses(vectors, got, expected_outputs(inputs, vectors)) == []


def test_hold_bug_is_caught(models, tmp_path):
    text = models[NOR2].read_text()
    assert text.count(GOOD_NAND) == 1, "the deliberate bug no longer applies to the model"
    patched = tmp_path / f"{NOR2}_hold_bug.v"
    patched.write_text(HOLD_BUG_NOTE + text.replace(GOOD_NAND, HOLD_BUG_NAND))

    vectors = doe_vectors(doe_inputs(2))
    got = simulate(patched, NOR2, vectors, tmp_path)
    # only the hold phase after A=0 B=0 evaluates to 1
    assert misses(vectors, got, expected_outputs(doe_inputs(2), vectors)) == [(3, "CLK=0", "0", "1")]


def plant_precharge_bug(folder):
    """The committed DOE models with the precharge bug, patched as signoff plants it."""
    for name in DOE_GATES:
        (folder / "verilog").mkdir(exist_ok=True)
        shutil.copy(ROOT / "verilog" / f"{name}.v", folder / "verilog")
    # no fuzz, so that a model written again with other lines around the output stage shows here
    run = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(PRECHARGE_BUG)], cwd=folder,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: folder / "verilog" / f"{name}.v" for name in DOE_GATES}


def test_precharge_bug_applies_to_the_committed_models(tmp_path):
    assert PRECHARGE_BUG.read_text().startswith("Deliberate test bug")
    for name, path in plant_precharge_bug(tmp_path).items():
        assert (ROOT / "verilog" / f"{name}.v").read_text() != path.read_text(), f"{name} was not patched"


@pytest.mark.parametrize("name", [NOR2, NOR4])
def test_precharge_bug_is_caught(tmp_path, name):
    inputs = doe_inputs(DOE_GATES[name])
    vectors = doe_vectors(inputs)
    got = simulate(plant_precharge_bug(tmp_path)[name], name, vectors, tmp_path)
    # Y stays high from CLKD falling after the all-zero value until CLKD rises on the next value
    assert misses(vectors, got, expected_outputs(inputs, vectors)) == [
        (4, "CLKD=0", "1", "0"), (5, vectors[5], "1", "0"), (6, "CLK=1", "1", "0")]


# dynamic node

@pytest.mark.parametrize("case, vectors, expected", [
    ("an input rising in evaluation discharges NOD for good",
     ["CLK=1", "CLKD=1", "A=1", "A=0", "CLK=0", "CLKD=0"], "010000"),
    ("an input that falls before CLKD rises is still captured",
     ["A=1", "CLK=1", "A=0", "CLKD=1", "CLK=0", "CLKD=0"], "000000"),
    ("the hold phase ignores the inputs",
     ["CLK=1", "CLKD=1", "CLK=0", "B=1", "CLKD=0"], "01110"),
    ("NOD does not precharge until CLKD falls too",
     ["B=1", "CLK=1", "CLKD=1", "CLK=0", "B=0", "CLKD=0", "CLK=1", "CLKD=1"], "00000001"),
    ("a short CLK pulse that CLKD never follows precharges again",
     ["A=1", "CLK=1", "CLK=0", "A=0", "CLK=1", "CLKD=1"], "000001"),
])
def test_dynamic_node(models, tmp_path, case, vectors, expected):
    assert "".join(simulate(models[NOR2], NOR2, vectors, tmp_path)) == expected, case


@pytest.mark.parametrize("case, vectors, expected", [
    ("an unknown input in evaluation makes Y unknown, and precharge clears it",
     ["CLK=1", "CLKD=1", "A=x", "CLK=0", "CLKD=0", "A=0", "CLK=1", "CLKD=1"], "01xx0001"),
    ("an unknown input cannot lift a discharged node", ["B=1", "CLK=1", "CLKD=1", "B=x"], "0000"),
    ("an unknown CLK keeps a high node while the inputs are low", ["CLK=1", "CLKD=1", "CLK=x"], "011"),
    ("an unknown CLK with a high input may discharge", ["A=1", "CLKD=1", "CLK=x"], "01x"),
    ("an unknown CLKD keeps a high node", ["CLKD=x", "CLKD=1"], "x1"),
    ("an unknown CLKD may precharge a low node",
     ["A=1", "CLK=1", "CLKD=1", "CLK=0", "CLKD=x", "CLKD=1"], "0000xx"),
])
def test_unknown_levels(models, tmp_path, case, vectors, expected):
    assert "".join(simulate(models[NOR2], NOR2, vectors, tmp_path)) == expected, case


# writer

@pytest.mark.parametrize("name", sorted(DOE_GATES))
def test_written_with_delays(models, name):
    text = models[name].read_text()
    assert "with delays from lipipe_ff.lib, lipipe_tt.lib and lipipe_ss.lib" in text.splitlines()[0]
    assert text.count("\tspecify\n") == 1
    assert NO_DELAYS not in text


def test_delay_cell_keeps_its_delays(models):
    text = models["lipipe_cdly"].read_text()
    assert "with delays from lipipe_ff.lib, lipipe_tt.lib and lipipe_ss.lib" in text.splitlines()[0]
    assert re.search(r"\(CLK => CLKD\) = \([\d.:]+, [\d.:]+\);", text)
    assert NO_DELAYS not in text


def test_writer_without_the_fast_corner(tmp_path):
    """tt and ss alone do not make a model, since min comes from ff."""
    for corner in ("tt", "ss"):
        shutil.copy(CASES / f"verilog_doenor2_{corner}.lib", tmp_path / f"lipipe_{corner}.lib")
    with pytest.raises(liberty.LibertyError, match=r"^no Liberty at \S+/lipipe_ff.lib; the models take min:typ:max "
                                                  "from ff, tt, ss, so run make lib first$"):
        write_verilog(tmp_path / "out", tmp_path)
    assert not (tmp_path / "out").exists()


def test_both_gates_compile_together(models, tmp_path):
    program = tmp_path / "both.vvp"
    compiled = subprocess.run(["iverilog", "-Wall", "-o", str(program), str(models[NOR2]), str(models[NOR4])],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr


@pytest.mark.parametrize("count", [0, 9])
def test_input_count_out_of_range(count):
    with pytest.raises(ValueError, match="inputs"):
        doe_inputs(count)


# DOE specify block, from a NOR2 Liberty whose entries step by 10 ps along the input transition
# and 1 ps along the other index, so a neighbour of the middle entry differs in the last digits.
# Each middle entry differs between ff, tt and ss, so that two corners swapped show.

def case_libraries():
    return {corner: liberty.parse((CASES / f"verilog_doenor2_{corner}.lib").read_text()) for corner in CORNERS}


def specify_lines(libraries):
    block = doe_specify(CELLS[NOR2], libraries)
    return [line.strip() for line in block.splitlines() if line.strip() and not line.strip().startswith("//")]


def table_group(library, pin, related, timing_type):
    pin_group = library.find("cell", NOR2)[0].find("pin", pin)[0]
    return next(group for group in pin_group.find("timing") if group.attributes["related_pin"] == related
                and group.attributes["timing_type"] == timing_type)


def set_middle(library, pin, related, timing_type, kind, value):
    table = table_group(library, pin, related, timing_type).find(kind)[0]
    rows = [row.split(",") for row in table.attributes["values"]]
    rows[1][1] = f" {value}"
    table.attributes["values"] = [",".join(row) for row in rows]


def test_specify_takes_the_middle_entries():
    assert specify_lines(case_libraries()) == [
        "specify",
        "(CLKD => Y) = (0.041:0.061:0.091, 0.031:0.051:0.081);",
        "(A => Y) = (0.051:0.071:0.111);",
        "(B => Y) = (0.053:0.073:0.113);",
        "(CLK => Y) = (0.021:0.041:0.061);",
        "$setuphold (posedge CLK, negedge A, -0.01:-0.02:-0.03, 0.046:0.056:0.076);",
        "$hold (negedge CLK, posedge A, -0.004:-0.014:-0.024);",
        "$setup (posedge A, posedge CLKD, 0.021:0.031:0.041);",
        "$setuphold (posedge CLK, negedge B, -0.008:-0.018:-0.028, 0.048:0.058:0.078);",
        "$hold (negedge CLK, posedge B, -0.002:-0.012:-0.022);",
        "$setup (posedge B, posedge CLKD, 0.023:0.033:0.043);",
        "endspecify",
    ]


@pytest.mark.parametrize("changes, line", [
    ([("A", "CLK", "setup_rising", "fall_constraint", 0.007)],
     "$setuphold (posedge CLK, negedge A, -0.01:0.007:-0.03, 0.046:0.056:0.076);"),
    ([("A", "CLK", "setup_rising", "fall_constraint", 0.012), ("A", "CLK", "hold_rising", "fall_constraint", -0.006)],
     "$setuphold (posedge CLK, negedge A, -0.01:0.012:-0.03, 0.046:-0.006:0.076);"),
    ([("B", "CLK", "hold_falling", "rise_constraint", 0.009)], "$hold (negedge CLK, posedge B, -0.002:0.009:-0.022);"),
    ([("B", "CLKD", "setup_rising", "rise_constraint", -0.004)],
     "$setup (posedge B, posedge CLKD, 0.023:-0.004:0.043);"),
])
def test_limit_of_the_other_sign(changes, line):
    libraries = case_libraries()
    for change in changes:
        set_middle(libraries["tt"], *change)
    assert line in specify_lines(libraries)


@pytest.mark.parametrize("corner, hold", [("ff", 0.046), ("tt", 0.056), ("ss", 0.076)])
@pytest.mark.parametrize("margin", [0.0001, 0])
def test_falling_input_window(corner, hold, margin):
    """A falling input's setup of minus its hold leaves no window, and one 0.1 ps later does."""
    libraries = case_libraries()
    set_middle(libraries[corner], "A", "CLK", "setup_rising", "fall_constraint", round(margin - hold, 4))
    if margin:
        specify_lines(libraries)
    else:
        with pytest.raises(liberty.LibertyError, match=f"of A falling leave no window at {corner}"):
            specify_lines(libraries)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin, related, timing_type, message", [
    ("Y", "CLKD", "falling_edge", "0 falling_edge groups on Y related to CLKD"),
    ("Y", "B", "combinational", "0 combinational groups on Y related to B"),
    ("Y", "CLK", "combinational", "0 combinational groups on Y related to CLK"),
    ("A", "CLK", "hold_rising", "0 hold_rising groups on A related to CLK"),
    ("B", "CLKD", "setup_rising", "0 setup_rising groups on B related to CLKD"),
])
def test_missing_arc(corner, pin, related, timing_type, message):
    libraries = case_libraries()
    pin_group = libraries[corner].find("cell", NOR2)[0].find("pin", pin)[0]
    pin_group.groups.remove(table_group(libraries[corner], pin, related, timing_type))
    with pytest.raises(liberty.LibertyError, match=f"^{corner}: {NOR2} has {message}"):
        specify_lines(libraries)


def test_repeated_arc():
    libraries = case_libraries()
    pin_group = libraries["ss"].find("cell", NOR2)[0].find("pin", "A")[0]
    pin_group.groups.append(table_group(libraries["ss"], "A", "CLK", "setup_rising"))
    with pytest.raises(liberty.LibertyError, match="^ss: .* has 2 setup_rising groups on A related to CLK"):
        specify_lines(libraries)


@pytest.mark.parametrize("position, corner", list(enumerate(CORNERS)))
@pytest.mark.parametrize("pin, related, timing_type, kind, pattern", [
    ("Y", "CLKD", "rising_edge", "cell_rise", r"\(CLKD => Y\) = \(([^,]+), "),
    ("Y", "CLKD", "falling_edge", "cell_fall", r"\(CLKD => Y\) = \([^,]+, ([^)]+)\);"),
    ("Y", "B", "combinational", "cell_fall", r"\(B => Y\) = \(([^)]+)\);"),
    ("A", "CLK", "hold_rising", "fall_constraint", r"\$setuphold \(posedge CLK, negedge A, [^,]+, ([^)]+)\);"),
    ("B", "CLKD", "setup_rising", "rise_constraint", r"\$setup \(posedge B, posedge CLKD, ([^)]+)\);"),
])
def test_each_corner_fills_its_place(position, corner, pin, related, timing_type, kind, pattern):
    """min comes from ff, typ from tt and max from ss: a value changed in one file moves that place alone."""
    libraries = case_libraries()
    before = re.search(pattern, "\n".join(specify_lines(libraries))).group(1).split(":")
    set_middle(libraries[corner], pin, related, timing_type, kind, 0.777)
    after = re.search(pattern, "\n".join(specify_lines(libraries))).group(1).split(":")
    assert after == [("0.777" if place == position else value) for place, value in enumerate(before)]


def test_delay_min_is_the_ff_file():
    """The files' own middle entries of CLKD to Y rising, 41, 61 and 91 ps, stand as min:typ:max."""
    entries = {corner: liberty.timing_table(library, NOR2, "Y", "CLKD", "cell_rise", "rising_edge").lookup(0.08, 0.005)
               for corner, library in case_libraries().items()}
    assert entries == pytest.approx({"ff": 0.041, "tt": 0.061, "ss": 0.091})
    assert "(CLKD => Y) = (0.041:0.061:0.091, 0.031:0.051:0.081);" in specify_lines(case_libraries())


def test_missing_table():
    libraries = case_libraries()
    table_group(libraries["tt"], "Y", "CLKD", "rising_edge").groups.clear()
    with pytest.raises(liberty.LibertyError, match="^tt: .* rising_edge of Y related to CLKD has 0 cell_rise tables"):
        specify_lines(libraries)


def test_missing_cell():
    libraries = case_libraries()
    libraries["ss"].groups.clear()
    with pytest.raises(liberty.LibertyError, match=f"^ss: the library has no cell {NOR2}"):
        specify_lines(libraries)


def test_missing_middle_of_the_constraint_grid():
    libraries = case_libraries()
    table = table_group(libraries["tt"], "B", "CLK", "hold_falling").find("rise_constraint")[0]
    table.attributes["index_1"] = ["0.01, 0.1, 0.5"]
    with pytest.raises(liberty.LibertyError, match="rise_constraint of B .* has no entry at 0.08 and 0.08"):
        specify_lines(libraries)


def test_garbled_table():
    libraries = case_libraries()
    table = table_group(libraries["ss"], "A", "CLK", "setup_rising").find("fall_constraint")[0]
    table.attributes["values"] = table.attributes["values"][:2]
    with pytest.raises(liberty.LibertyError, match="is not 3 x 3"):
        specify_lines(libraries)


def test_specify_block_compiles(tmp_path):
    source = tmp_path / f"{NOR2}.v"
    source.write_text(MODELS[NOR2].format(specify=doe_specify(CELLS[NOR2], case_libraries())))
    compiled = compile_models(tmp_path / "nor2.vvp", source)
    assert "error" not in compiled.stderr.lower()


TIMED_BENCH = """\
`timescale 1ns/1ps
module timed;
	reg A = 0, B = 0, CLK = 0, CLKD = 0;
	wire Y;
	lipipe_doenor2_1 dut (.A(A), .B(B), .CLK(CLK), .CLKD(CLKD), .Y(Y));
	always @(Y) $display("%0.3f Y=%b", $realtime, Y);
	initial begin
		#1 CLK = 1; #1 CLKD = 1; #2 CLKD = 0; #1 CLK = 0;
		#1 CLK = 1; #1 CLKD = 1; #1 A = 1; #1 $finish;
	end
endmodule
"""


@pytest.mark.parametrize("corner, changes", [
    ("min", ["2.041 Y=1", "4.031 Y=0", "7.041 Y=1", "8.051 Y=0"]),
    ("typ", ["2.061 Y=1", "4.051 Y=0", "7.061 Y=1", "8.071 Y=0"]),
    ("max", ["2.091 Y=1", "4.081 Y=0", "7.091 Y=1", "8.111 Y=0"]),
])
def test_specify_delays_in_icarus(tmp_path, corner, changes):
    """Y rises and falls after CLKD by its rising and falling edge arcs, and falls after A by the late arc."""
    model = tmp_path / f"{NOR2}.v"
    model.write_text(MODELS[NOR2].format(specify=doe_specify(CELLS[NOR2], case_libraries())))
    source = tmp_path / "timed.v"
    source.write_text(TIMED_BENCH)
    program = tmp_path / "timed.vvp"
    compiled = subprocess.run(["iverilog", "-gspecify", "-T", corner, "-o", str(program), str(source), str(model)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    # Y leaves x at time 0 as every input settles at once, so the check starts after CLK first rises
    found = re.findall(r"^(\S+) (Y=\S)$", run.stdout, re.MULTILINE)
    assert [f"{time} {level}" for time, level in found if float(time) > 1] == changes


# vectors

@pytest.mark.parametrize("count", [1, 2, 4, 8])
def test_vectors_visit_every_value_and_phase(count):
    inputs = doe_inputs(count)
    vectors = doe_vectors(inputs)
    assert len(vectors) == 5 * 2 ** count

    state = dict.fromkeys([*inputs, "CLK", "CLKD"], "0")
    values, phases = set(), set()
    for vector in vectors:
        levels, judged = parse_vector(vector)
        assert judged
        if set(levels) & set(inputs):
            assert (state["CLK"], state["CLKD"]) == ("0", "0"), f"{vector!r} changes an input outside precharge"
        state.update(levels)
        values.add(tuple(state[pin] for pin in inputs))
        phases.add((state["CLK"], state["CLKD"]))
    assert len(values) == 2 ** count
    assert phases == {("1", "0"), ("1", "1"), ("0", "1"), ("0", "0")}


@pytest.mark.parametrize("inputs, message", [
    ([], "at least one input"),
    (["A", "A"], "repeat a name"),
    (["A", "CLK"], "take a clock"),
])
def test_garbled_inputs(inputs, message):
    with pytest.raises(ValueError, match=message):
        doe_vectors(inputs)


@pytest.mark.parametrize("name", sorted(DOE_GATES))
def test_configuration_holds_these_vectors(name):
    entries = [cell for cell in tomllib.loads(CONFIG.read_text()).get("cell", []) if cell["name"] == name]
    assert len(entries) == 1, f"signoff/lipipe.toml needs one [[cell]] entry for {name}; print it with " \
                              "python -m lipipe.signoff_vectors"
    assert entries[0].get("precharge") == signoff_vectors.PRECHARGE
    assert entries[0].get("vectors") == doe_vectors(doe_inputs(DOE_GATES[name]))
