import pytest

from conftest import CASES
from lipipe import kit, rival
from lipipe.characterise import liberty

STAGE = CASES / "rival_stage.lib"

# rates of architecture.md, section "Two-phase timing", and how near ours must come
ARCHITECTURE_RATES = {"tt": 2.07, "ss": 1.34}
AGREEMENT = 0.03


def edited(tmp_path, old, new):
    text = STAGE.read_text()
    assert old in text, f"{old!r} is not in {STAGE.name}"
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# kit corners

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_kit_rate_matches_architecture(corner):
    found = rival.stage(kit.stdcell_liberty(corner), corner)
    assert found.rate == pytest.approx(ARCHITECTURE_RATES[corner], rel=AGREEMENT)


def test_kit_fast_corner_is_fastest():
    rates = {corner: rival.stage(kit.stdcell_liberty(corner), corner).rate for corner in ("ss", "tt", "ff")}
    assert rates["ss"] < rates["tt"] < rates["ff"]


def test_kit_wire_and_first_term():
    """The kit's default wire load 1k gives 9.93 units of 0.0002 pF at fanout one, and clock to Q is the
    Q cell_rise entry of the flip-flop at the clock slew and that load."""
    library = liberty.parse(kit.stdcell_liberty("tt").read_text())
    wire = rival.wire_capacitance(library)
    assert wire == pytest.approx(0.0002 * 9.93)

    load = rival.pin_capacitance(library, rival.GATE, rival.GATE_INPUT) + wire
    table = liberty.timing_table(library, rival.FLIP_FLOP, "Q", "CLK", "cell_rise", "rising_edge")
    found = rival.stage(kit.stdcell_liberty("tt"), "tt")
    assert found.launch == "rise"
    assert found.clock_to_q == pytest.approx(table.lookup(rival.CLOCK_SLEW, load))


def test_command_prints_a_line_a_corner(capsys):
    assert rival.main(["tt", "ss", "ff"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == ["tt", "ss", "ff"]
    assert all(line.endswith("GHz") for line in lines)


def test_command_fails_without_the_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert rival.main(["tt"]) == 2
    assert "no kit at" in capsys.readouterr().err


def test_command_refuses_an_unknown_corner(capsys):
    assert rival.main(["nocorner"]) == 2
    assert "there is no corner nocorner" in capsys.readouterr().err


# hand calculation

def test_hand_calculation_at_grid_points():
    """Every lookup of rival_stage.lib lands on a grid point. The gate load is A's 3 fF plus 10 x 0.2 fF of
    wire, 5 fF, and the data load is D's 1 fF plus the wire, 3 fF. All transitions are 20 ps."""
    found = rival.stage(STAGE, "case")
    clock_to_q = 0.3  # Q cell_rise at 0.3294 ns and 5 fF
    first_gate = 0.05  # Y cell_fall from A at 20 ps and 5 fF
    second_gate = 0.04  # Y cell_rise from A at 20 ps and 3 fF
    setup = 0.07  # D setup rise_constraint at 20 ps on D and 0.3294 ns on CLK
    assert (found.launch, found.clock_to_q, found.first_gate, found.second_gate, found.setup) == pytest.approx(
        ("rise", clock_to_q, first_gate, second_gate, setup))
    assert found.period == pytest.approx(0.46)
    assert found.rate == pytest.approx(1 / 0.46)


# slower path

@pytest.mark.parametrize("case, launch, other", [
    ("rival_stage.lib", "rise", 0.25 + 0.06 + 0.03 + 0.06),
    ("rival_stage_fall.lib", "fall", 0.25 + 0.06 + 0.03 + 0.06),
])
def test_slower_path_in_both_orders(case, launch, other):
    """The two cases swap rise and fall, so the slower path starts at Q rise in one and at Q fall in the other."""
    library = liberty.parse((CASES / case).read_text())
    wire = rival.wire_capacitance(library)
    faster = rival.path(library, "case", rival.OTHER[launch], rival.CLOCK_SLEW, wire)
    assert faster.period == pytest.approx(other)

    found = rival.stage(CASES / case, "case")
    assert found.launch == launch
    assert found.period == pytest.approx(0.46)


# reading the template's axes

def test_constraint_axes_follow_the_template(tmp_path):
    """With the template's variables swapped, the setup entry is read with the clock slew along index_1."""
    path = edited(tmp_path, "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                  "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;")
    found = rival.stage(path, "case")
    assert found.setup == pytest.approx(0.09 + (0.3294 - 0.02) / (0.5 - 0.02) * (0.2 - 0.09))


# failures

def test_missing_setup_fails():
    with pytest.raises(rival.RivalError, match="0 setup_rising groups on D related to CLK"):
        rival.stage(CASES / "rival_no_setup.lib", "case")


def test_garbled_file_fails():
    with pytest.raises(rival.RivalError, match="rival_garbled.lib: cannot read Liberty"):
        rival.stage(CASES / "rival_garbled.lib", "case")


def test_missing_file_fails(tmp_path):
    with pytest.raises(rival.RivalError, match="cannot read"):
        rival.stage(tmp_path / "absent.lib", "case")


@pytest.mark.parametrize("old, new, message", [
    ("cell_fall (delay_2x2)", "cell_fell (delay_2x2)", "has 0 cell_fall tables"),
    ('"0.2, 0.3" \\', '"0.2, 0.3x" \\', "no number"),
    ('  default_wire_load : "1k";\n', "", "no default_wire_load"),
    ("    fanout_length (1, 10);\n", "", "no length for fanout 1"),
    ("    capacitance : 0.0002;\n", "", "wire_load 1k has no capacitance"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "must be in 1ns"),
    ("variable_2 : related_pin_transition", "variable_2 : input_net_transition", "has variables"),
    ("pin (D) {\n      direction : input;\n      capacitance : 0.001;",
     "pin (D) {\n      direction : input;", "pin D has no capacitance"),
])
def test_broken_term_fails(tmp_path, old, new, message):
    with pytest.raises(rival.RivalError, match=message):
        rival.stage(edited(tmp_path, old, new), "case")


def test_clock_slew_just_past_the_grid_fails():
    assert rival.stage(STAGE, "case", clock_slew=0.3294).period == pytest.approx(0.46)
    with pytest.raises(rival.RivalError, match="0.3295 lies outside index_1"):
        rival.stage(STAGE, "case", clock_slew=0.3295)


# reader

def test_reader_keeps_each_fanout_length():
    library = liberty.parse(STAGE.read_text())
    load = library.find("wire_load", "1k")[0]
    assert load.occurrences["fanout_length"] == [["1", "10"], ["5", "50"]]
    assert load.attributes["fanout_length"] == ["5", "50"]
