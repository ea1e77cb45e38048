import pytest

from conftest import CASES
from lipipe.characterise import corners

TT = corners.Corner("tt", "tt", 1.2, 25.0)
SS = corners.Corner("ss", "ss", 1.08, 125.0)
FF = corners.Corner("ff", "ff", 1.32, -40.0)


def case(name):
    return CASES / f"corners_{name}.toml"


# the project's configuration

def test_corners_of_the_configuration():
    """The limits file's tt and ss, with the lib that lipipe.toml adds, and lipipe.toml's own ff."""
    assert corners.read_corners() == [TT, SS, FF]
    assert [corner.models for corner in corners.read_corners()] == ["mos_tt", "mos_ss", "mos_ff"]


def test_limits_file_alone():
    assert corners.read_corners(corners.LIMITS) == [TT, SS]


# includes

def test_include_and_added_corner():
    """tt and ss that only add lib stay one corner each; ff with its own process, vdd and temp is a third."""
    assert corners.read_corners(case("added")) == [TT, SS, FF]


def test_included_corner_given_again_with_its_own_values():
    """As for signoff, a key set again to the same value adds nothing."""
    assert corners.read_corners(case("repeated")) == [TT, SS]


def test_added_corner_without_process():
    with pytest.raises(corners.CornerError, match=r"^tests/cases/corners_no_process.toml: corner ff has no process$"):
        corners.read_corners(case("no_process"))


def test_name_given_twice_in_one_file():
    with pytest.raises(corners.CornerError, match="^tests/cases/corners_twice.toml names corner ff twice$"):
        corners.read_corners(case("twice"))


def test_included_corner_overridden():
    with pytest.raises(corners.CornerError, match="corner tt sets vdd to 1.3, which tests/cases/corners_limits.toml "
                                                  "already sets to 1.2"):
        corners.read_corners(case("overridden"))


def test_missing_include():
    with pytest.raises(corners.CornerError, match="corners_missing_include.toml includes "
                                                  "tests/cases/corners_not_there.toml, but there is no "):
        corners.read_corners(case("missing_include"))


def test_garbled_toml():
    with pytest.raises(corners.CornerError, match="^tests/cases/corners_garbled.toml is not TOML"):
        corners.read_corners(case("garbled"))


def test_garbled_include():
    with pytest.raises(corners.CornerError, match="^tests/cases/corners_garbled.toml is not TOML"):
        corners.read_corners(case("garbled_include"))


def test_include_loop():
    with pytest.raises(corners.CornerError, match="corners_loop.toml includes tests/cases/corners_loop.toml in a loop"):
        corners.read_corners(case("loop"))


def test_include_relative_to_the_root(tmp_path):
    """Include paths are the project root's, as signoff reads them, not the including file's."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(case("limits").read_text())
    top = tmp_path / "signoff" / "top.toml"
    top.write_text('include = "signoff/limits.toml"\n')
    assert corners.read_corners(top, root=tmp_path) == [TT, SS]
    top.write_text('include = "limits.toml"\n')
    with pytest.raises(corners.CornerError, match="includes limits.toml, but there is no"):
        corners.read_corners(top, root=tmp_path)


# one file

def test_missing_configuration(tmp_path):
    with pytest.raises(corners.CornerError, match="no configuration at"):
        corners.read_corners(tmp_path / "lipipe.toml")


@pytest.mark.parametrize("text, message", [
    ("[[corner]\nname = 'tt'", "is not TOML"),
    ("kind = 'cells'", "names no corner"),
    ("include = 3", "include is 3, not a path or a list of paths"),
    ("corner = 'tt'", "corner is not a list of"),
    ("[[corner]]\nprocess = 'tt'\nvdd = 1.2\ntemp = 25", "corner 1 has no name"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2", "has no temp"),
    ("[[corner]]\nname = 'tt'\nprocess = 'nokit'\nvdd = 1.2\ntemp = 25", "which the kit's MOS library does not name"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 12\ntemp = 25", "not a thin-oxide supply"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = true\ntemp = 25", "not a thin-oxide supply"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2\ntemp = 250", "has temp 250"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2\ntemp = 25\n" * 2, "names corner tt twice"),
])
def test_garbled_file(tmp_path, text, message):
    path = tmp_path / "lipipe.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError, match=message):
        corners.read_corners(path, root=tmp_path)

