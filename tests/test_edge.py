import pytest

from conftest import CASES
from lipipe.characterise import edge

RAMP = edge.Edge(((0.0, 0.0), (1.0, 1.0)))


# a straight ramp, by hand

def test_straight_ramp_takes_a_slew_over_sixty_percent():
    assert RAMP.scale(0.06) == pytest.approx(0.1e-9)
    assert RAMP.length(0.06) == pytest.approx(0.1e-9)
    assert RAMP.until(0.5, 0.06) == pytest.approx(0.05e-9)


def test_edge_values_run_from_one_level_to_the_other():
    [(start, high), (end, low)] = RAMP.values(1e-9, 0.06, 1.2, 0.0)
    assert (start, high, low) == (1e-9, 1.2, 0.0)
    assert end == pytest.approx(1.1e-9)


def test_configured_edge_spans_one_unit_from_20_to_80_percent():
    shape = edge.configured()
    assert shape.crossing(0.8) - shape.crossing(0.2) == pytest.approx(1.0, abs=1e-9)
    assert shape.until(0.8, 0.1) - shape.until(0.2, 0.1) == pytest.approx(0.1e-9)


def test_crossing_between_points():
    shape = edge.Edge(((0.0, 0.0), (1.0, 0.5), (3.0, 1.0)))
    assert shape.crossing(0.25) == pytest.approx(0.5)
    assert shape.crossing(0.75) == pytest.approx(2.0)
    with pytest.raises(edge.EdgeError, match="outside the swing"):
        shape.crossing(1.01)


# waves

def test_wave_starts_high_when_asked():
    assert edge.wave(1.2, 0.06, 1e-9, high=True, shape=RAMP) == "[ 0 1.2 1e-09 1.2 1.1e-09 0 ]"


def test_edges_that_overlap():
    with pytest.raises(edge.EdgeError, match="overlap"):
        edge.wave(1.2, 0.06, 1e-9, 1.05e-9, shape=RAMP)


def test_no_slew():
    with pytest.raises(edge.EdgeError, match="no edge"):
        RAMP.scale(0.0)


# the configuration

@pytest.mark.parametrize("points, message", [
    (((0.0, 0.0),), "at least two points"),
    (((0.1, 0.0), (1.0, 1.0)), "must start at"),
    (((0.0, 0.0), (1.0, 0.9)), "end at share 1"),
    (((0.0, 0.0), (0.5, 0.5), (0.5, 0.7), (1.0, 1.0)), "rise in time"),
])
def test_edge_that_does_not_rise(points, message):
    with pytest.raises(edge.EdgeError, match=message):
        edge.Edge(points)


@pytest.mark.parametrize("case, message", [
    ("edge_no_models", "no waveform under"),
    ("edge_garbled", "list of"),
    ("edge_backwards", "rise in time and share"),
    ("edge_word", "not a number"),
    ("edge_absent", "cannot read"),
])
def test_configuration_without_a_good_waveform(case, message):
    with pytest.raises(edge.EdgeError, match=message):
        edge.read(CASES / f"{case}.toml")


# the kit inverter pair, simulated again

def test_configured_edge_is_the_kit_driver(tmp_path):
    """The committed waveform must be what the kit inverter pair gives now, to the printed digit."""
    simulated = edge.driver_edge(tmp_path)
    configured = edge.configured()
    assert [share for _, share in simulated.points] == [share for _, share in configured.points]
    for (time, share), (committed, _) in zip(simulated.points, configured.points):
        assert time == pytest.approx(committed, abs=0.0015), share


def test_driver_edges_are_read_in_order():
    with pytest.raises(edge.EdgeError, match="do not rise"):
        edge.normalised([1.0, 2.0, 1.5] + [3.0 + index for index in range(len(edge.SHARES) - 3)])
