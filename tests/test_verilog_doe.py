import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT
from lipipe import signoff_vectors
from lipipe.signoff_vectors import CYCLE, doe_vectors
from lipipe.verilog import DOE_GATES, NO_DELAYS, doe_inputs, write_verilog

NOR2 = "lipipe_doenor2_1"
NOR4 = "lipipe_doenor4_1"
CONFIG = ROOT / "signoff" / "lipipe.toml"

# The hold phase keeps Y in the good model. This patch drops it there.
GOOD_NAND = "nand (YB, NOD, CLKD);"
HOLD_BUG_NAND = "nand (YB, NOD, CLKD, CLK);"
HOLD_BUG_NOTE = ("// Deliberate test bug, written by tests/test_verilog_doe.py: Y is dropped in the hold phase\n"
                 "// (CLK low, CLKD high). The bench must fail on this copy.\n")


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


def simulate(model, name, vectors, folder):
    """Y after each vector, as '0', '1' or 'x'."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed for this test and was not found"
    source = folder / "bench.v"
    source.write_text(bench(name, doe_inputs(DOE_GATES[name]), vectors))
    program = folder / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-Wall", "-o", str(program), str(source), str(model)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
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
def test_written_without_delays(models, name):
    text = models[name].read_text()
    assert text.splitlines()[0] == "// Generated by python -m lipipe verilog from lipipe/verilog.py."
    assert "specify" not in text
    assert NO_DELAYS in text


def test_delay_cell_keeps_its_delays(models):
    text = models["lipipe_cdly"].read_text()
    assert "with delays from lipipe_tt.lib and lipipe_ss.lib" in text.splitlines()[0]
    assert re.search(r"\(CLK => CLKD\) = \([\d.:]+, [\d.:]+\);", text)
    assert NO_DELAYS not in text


def test_both_gates_compile_together(models, tmp_path):
    program = tmp_path / "both.vvp"
    compiled = subprocess.run(["iverilog", "-Wall", "-o", str(program), str(models[NOR2]), str(models[NOR4])],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr


@pytest.mark.parametrize("count", [0, 9])
def test_input_count_out_of_range(count):
    with pytest.raises(ValueError, match="inputs"):
        doe_inputs(count)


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
