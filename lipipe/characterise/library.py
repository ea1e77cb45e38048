"""What the characteriser measures on each cell of the library."""

from dataclasses import dataclass
from typing import ClassVar

# index grids, input transition in ns by output load in pF
SLEWS = (0.01, 0.03, 0.08, 0.2, 0.5)
LOADS = (0.0005, 0.002, 0.005, 0.012, 0.03)


# Arcs key the characteriser's tables, so they hash by identity.
@dataclass(frozen=True, eq=False)
class Arc:
    related: str
    output: str
    sense: str
    # levels of the other inputs; each is simulated and the slowest kept
    side_states: tuple = ({},)


@dataclass(frozen=True)
class TimedCell:
    name: str
    functions: dict
    arcs: tuple
    leakage_states: tuple
    bias_pins: tuple = ()
    fixture: tuple = ()
    subcircuits: tuple = ()
    slews: tuple = SLEWS
    loads: tuple = LOADS
    settle_ns: float = 3.0

    @property
    def middle(self):
        """Slew and load at the middle of the first grid, which a refined index still holds."""
        return self.slews[len(self.slews) // 2], self.loads[len(self.loads) // 2]


# constraint grids, clock transition by data transition in ns
CONSTRAINT_SLEWS = (0.01, 0.08, 0.5)


@dataclass(frozen=True)
class DynamicCell:
    """A footed dynamic gate whose inputs pull its node NOD down while CLK is high."""
    name: str
    inputs: tuple
    slews: tuple = SLEWS
    loads: tuple = LOADS
    constraint_slews: tuple = CONSTRAINT_SLEWS
    fixture: tuple = ()
    subcircuits: tuple = ()
    settle_ns: float = 1.0

    @property
    def middle(self):
        return self.slews[len(self.slews) // 2], self.loads[len(self.loads) // 2]

    @property
    def constraint_middle(self):
        """Clock and input transition at the middle of the constraint grid."""
        slew = self.constraint_slews[len(self.constraint_slews) // 2]
        return slew, slew


@dataclass(frozen=True)
class DoeCell(DynamicCell):
    """A DOE gate. NOD precharges while CLK and CLKD are both low, falls while CLK and any input
    are high, and holds otherwise; Y is CLKD and NOD."""
    clocks: ClassVar[tuple] = ("CLK", "CLKD")
    output: ClassVar[str] = "Y"


@dataclass(frozen=True)
class DominoCell(DynamicCell):
    """A Domino gate. NOD precharges while CLK is low, falls while CLK and any input are high,
    and is kept otherwise; X is the inverse of NOD."""
    clocks: ClassVar[tuple] = ("CLK",)
    output: ClassVar[str] = "X"


@dataclass(frozen=True)
class PlainCell:
    """A cell that gets area and pin directions only."""
    name: str
    reason: str


# The bias cell has its own supply in every deck, so that its 50 to 100 uA stay out of
# the delay cell's leakage and energy.
BIAS_FIXTURE = (
    "vbias VDDBIAS 0 {vdd}",
    "xbias VBN VBP VDDBIAS 0 lipipe_bias",
)

CELLS = {
    "lipipe_bias": PlainCell("lipipe_bias", "its outputs are analog bias levels"),
    "lipipe_cdly": TimedCell(
        name="lipipe_cdly",
        functions={"CLKD": "CLK"},
        arcs=(Arc("CLK", "CLKD", "positive_unate"),),
        leakage_states=({"CLK": 0}, {"CLK": 1}),
        bias_pins=("VBN", "VBP"),
        fixture=BIAS_FIXTURE,
        subcircuits=("lipipe_bias",),
    ),
    "lipipe_doenor2_1": DoeCell("lipipe_doenor2_1", ("A", "B")),
    "lipipe_doenor4_1": DoeCell("lipipe_doenor4_1", ("A", "B", "C", "D")),
    "lipipe_domor4_1": DominoCell("lipipe_domor4_1", ("A", "B", "C", "D")),
}


def when(state):
    """Liberty condition of a state, such as !A&B."""
    return "&".join(("" if level else "!") + pin for pin, level in sorted(state.items()))
