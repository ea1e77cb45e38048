"""The input edge of our characterisation decks, shaped like the output of a kit driver.

The kit's Liberty tables fit an input edge that a kit cell drives, and a straight ramp of the same 20% to 80% time
makes a gate up to 14% faster on a falling output. So every deck of the characteriser drives its pins with one
edge, written as time and share of swing under [models] `waveform` in signoff/lipipe.toml, where the arcs check
of the sign-off reads it too. Times are in units of the edge's own 20% to 80% time, so a table slew of s ns
stretches the edge by s. `python -m lipipe.characterise.edge` simulates the kit inverter pair that the edge comes
from and prints the line for the configuration.
"""

import argparse
import bisect
import pathlib
import sys
import tomllib
from dataclasses import dataclass
from functools import cache

from lipipe import kit
from lipipe.characterise import measure, ngspice
from lipipe.characterise.corners import CONFIG, ROOT
from lipipe.characterise.liberty import number

# the kit's thresholds, as shares of the supply
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8


class EdgeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Edge:
    """A rising edge as (time, share of swing) points, from (0, 0) to share 1, both rising throughout."""
    points: tuple

    def __post_init__(self):
        if len(self.points) < 2:
            raise EdgeError("the edge needs at least two points")
        times = [time for time, _ in self.points]
        shares = [share for _, share in self.points]
        if self.points[0] != (0, 0) or shares[-1] != 1:
            raise EdgeError(f"the edge must start at [0, 0] and end at share 1, not {list(self.points[0])} "
                            f"and {shares[-1]:g}")
        for before, after in zip(self.points, self.points[1:]):
            if not (after[0] > before[0] and after[1] > before[1]):
                raise EdgeError(f"the edge must rise in time and share from point to point, and "
                                f"{list(before)} is followed by {list(after)}")

    def crossing(self, share):
        """Time in edge units at which the edge reaches share, by straight lines between the points."""
        if not 0 <= share <= 1:
            raise EdgeError(f"a share of {share:g} lies outside the swing")
        shares = [value for _, value in self.points]
        index = bisect.bisect_left(shares, share)
        if shares[index] == share:
            return self.points[index][0]
        (t0, s0), (t1, s1) = self.points[index - 1], self.points[index]
        return t0 + (share - s0) * (t1 - t0) / (s1 - s0)

    def scale(self, slew):
        """Seconds per edge unit for a 20% to 80% time of slew ns."""
        if slew <= 0:
            raise EdgeError(f"a slew of {slew:g} ns is no edge")
        return slew * 1e-9 / (self.crossing(SLEW_HIGH) - self.crossing(SLEW_LOW))

    def length(self, slew):
        """Whole time of the edge, 0 to 100%, in s."""
        return self.points[-1][0] * self.scale(slew)

    def until(self, share, slew):
        """Time from the edge's start until it reaches share, in s."""
        return self.crossing(share) * self.scale(slew)

    def values(self, start, slew, before, after):
        """(time, level) pairs of one edge from level before to level after, starting at start s."""
        scale = self.scale(slew)
        return [(start + time * scale, before + share * (after - before)) for time, share in self.points]


def wave(vdd, slew, *starts, high=False, shape=None):
    """PWL values, as ngspice's alter takes them, that start at a rail and toggle at each start time, each edge
    the configured one unless another shape is given."""
    shape = shape or configured()
    level = vdd if high else 0.0
    pairs = [(0.0, level)]
    for start in starts:
        other = 0.0 if level else vdd
        pairs += shape.values(start, slew, level, other)
        level = other
    for (before, _), (after, _) in zip(pairs, pairs[1:]):
        if after <= before:
            raise EdgeError(f"edges at {', '.join(f'{start:g}' for start in starts)} s overlap at {slew:g} ns")
    return "[ " + " ".join(f"{number(time)} {number(value)}" for time, value in pairs) + " ]"


# the configuration's edge

def from_table(value, where):
    if not isinstance(value, list) or not all(isinstance(point, list) and len(point) == 2 for point in value):
        raise EdgeError(f"{where}: waveform must be a list of [time, share] pairs")
    try:
        return Edge(tuple((float(time), float(share)) for time, share in value))
    except (TypeError, ValueError):
        raise EdgeError(f"{where}: waveform holds a value that is not a number") from None
    except EdgeError as error:
        raise EdgeError(f"{where}: {error}") from None


def read(path=CONFIG):
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise EdgeError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise EdgeError(f"{path} is not TOML: {error}") from None
    waveform = data.get("models", {}).get("waveform")
    if waveform is None:
        raise EdgeError(f"{path} declares no waveform under [models]")
    return from_table(waveform, str(path))


@cache
def configured():
    return read(CONFIG)


# the kit inverter pair

# The first inverter takes a straight ramp at the kit's second slew index, and the second drives the kit's
# second load index. The shape hardly depends on either, and we tried 5 to 20 fF on the second inverter.
DRIVER_SLEW = 0.0966
DRIVER_LOAD = 0.0234
DRIVER_CELL = "sg13g2_inv_1"
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The output starts and ends with a slow approach to the rails, so the edge is read from 0.5% to 99.5%
# of the swing, and those two points stand for the rails.
SHARES = (0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.995)
DRIVER_START = 0.2e-9
DRIVER_HIGH = 2e-9
DRIVER_STOP = 4.5e-9

DRIVER_DECK = """\
* two {cell} in series, the second with {load} pF, at tt
.lib {models} mos_tt
.include {spice}
.temp 25
vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} {start} {ramp} {ramp} {high} 10)
xfirst b a vdd 0 {cell}
xsecond y b vdd 0 {cell}
cload y 0 {load}p
.control
tran 0.1p {stop} 0 0.5p
{measures}
.endc
.end
"""


def driver_deck(vdd):
    measures = []
    for index, share in enumerate(SHARES):
        # The input rises first, so Y rises first.
        measures.append(f"meas tran rise_{index} when v(y)={number(share * vdd)} rise=1")
        measures.append(f"meas tran fall_{index} when v(y)={number((1 - share) * vdd)} fall=1")
    ramp = DRIVER_SLEW * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    text = DRIVER_DECK.format(cell=DRIVER_CELL, load=number(DRIVER_LOAD), models=kit.models_dir() / "cornerMOSlv.lib",
                              spice=kit.kit_file(KIT_SPICE), vdd=number(vdd), start=number(DRIVER_START),
                              ramp=number(ramp), high=number(DRIVER_HIGH), stop=number(DRIVER_STOP),
                              measures="\n".join(measures))
    names = [f"{edge}_{index}" for index in range(len(SHARES)) for edge in ("rise", "fall")]
    return text, names


def normalised(times):
    """Crossing times of SHARES as edge units from the first, with the 20% to 80% time as the unit."""
    low, high = times[SHARES.index(SLEW_LOW)], times[SHARES.index(SLEW_HIGH)]
    if not all(after > before for before, after in zip(times, times[1:])) or high <= low:
        raise EdgeError(f"the driver's crossings {', '.join(f'{time:.4g}' for time in times)} s do not rise")
    return [(time - times[0]) / (high - low) for time in times]


def shape(rise_times, fall_times):
    """One edge from the driver's two: the mean of their normalised times, aligned at 20%."""
    rise, fall = normalised(rise_times), normalised(fall_times)
    low = SHARES.index(SLEW_LOW)
    mean = [((r - rise[low]) + (f - fall[low])) / 2 for r, f in zip(rise, fall)]
    times = [round(time - mean[0], 3) for time in mean]
    shares = [0.0, *SHARES[1:-1], 1.0]
    return Edge(tuple(zip(times, shares)))


def driver_edge(folder, vdd=1.2):
    text, names = driver_deck(vdd)
    figures = measure.read_figures(ngspice.run(text, folder, name="driver"), names)
    rise = [figures[f"rise_{index}"] for index in range(len(SHARES))]
    fall = [figures[f"fall_{index}"] for index in range(len(SHARES))]
    return shape(rise, fall)


def toml_line(edge):
    return "waveform = [" + ", ".join(f"[{time:g}, {share:g}]" for time, share in edge.points) + "]"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lipipe.characterise.edge")
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build" / "edge", help="run folder")
    args = parser.parse_args(argv)
    try:
        edge = driver_edge(args.run)
    except (EdgeError, measure.MeasureError, ngspice.NgspiceError, kit.KitError) as error:
        print(f"edge: {error}", file=sys.stderr)
        return 2
    print(toml_line(edge))
    return 0


if __name__ == "__main__":
    sys.exit(main())
