"""Clock rate of the static rival, one kit flip-flop and two NOR2 a stage, read from the kit's Liberty.

A stage starts at the flip-flop's rising clock edge, passes two sg13g2_nor2_1 in series and must meet the
flip-flop's setup time. We follow each edge of Q through the stage, inverting it at each NOR2 and taking each
input slew from the output transition before it, and the period is that of the slower of the two paths.
"""

import argparse
import pathlib
import sys
from dataclasses import dataclass

from lipipe import kit
from lipipe.characterise import liberty


# operating point
FLIP_FLOP = "sg13g2_dfrbp_1"  # of the kit flip-flops tried, the one that gives the architecture's tt and ss rates
GATE = "sg13g2_nor2_1"
GATE_INPUT = "A"  # B held low, since A is the slower input along this stage at tt and ss
CLOCK_SLEW = 0.3294  # ns, the middle of the kit's seven slews, since the clock tree is not drawn
FANOUT = 1  # every net drives one input, so its wire is the kit's default wire load at fanout one

# units the tables must be in
TIME_UNIT = "1ns"
LOAD_UNIT = ["1", "pf"]

OTHER = {"rise": "fall", "fall": "rise"}


class RivalError(RuntimeError):
    pass


@dataclass
class Stage:
    """The terms of one path through the stage in ns, named by the edge of Q that launches it."""
    corner: str
    launch: str
    clock_to_q: float
    first_gate: float
    second_gate: float
    setup: float

    @property
    def period(self):
        return self.clock_to_q + self.first_gate + self.second_gate + self.setup

    @property
    def rate(self):
        """GHz, from the period in ns."""
        return 1 / self.period


def check_units(library):
    time_unit = library.attributes.get("time_unit")
    load_unit = library.attributes.get("capacitive_load_unit")
    if time_unit != TIME_UNIT or load_unit != LOAD_UNIT:
        raise liberty.LibertyError(f"the tables must be in {TIME_UNIT} and {','.join(LOAD_UNIT)}, "
                                   f"and the library gives time_unit {time_unit} and capacitive_load_unit {load_unit}")


def wire_capacitance(library):
    """The wire of a net with FANOUT inputs under the library's default wire load, in pF."""
    name = library.attributes.get("default_wire_load")
    if name is None:
        raise liberty.LibertyError("the library has no default_wire_load")
    loads = library.find("wire_load", name)
    if len(loads) != 1:
        raise liberty.LibertyError(f"the library has {len(loads)} wire_load groups named {name}, where one is needed")
    lengths = {}
    for values in loads[0].occurrences.get("fanout_length", []):
        if len(values) != 2:
            raise liberty.LibertyError(f"wire_load {name} has a fanout_length of {len(values)} values")
        lengths[float(values[0])] = float(values[1])

    # Beyond its listed fanouts a timer extrapolates by the slope; we never do, so the fanout must be listed.
    if FANOUT not in lengths:
        raise liberty.LibertyError(f"wire_load {name} lists no length for fanout {FANOUT}")
    if "capacitance" not in loads[0].attributes:
        raise liberty.LibertyError(f"wire_load {name} has no capacitance")
    return float(loads[0].attributes["capacitance"]) * lengths[FANOUT]


def pin_capacitance(library, cell, pin):
    cells = library.find("cell", cell)
    if not cells:
        raise liberty.LibertyError(f"the library has no cell {cell}")
    pins = cells[0].find("pin", pin)
    if not pins:
        raise liberty.LibertyError(f"{cell} has no pin {pin}")
    if "capacitance" not in pins[0].attributes:
        raise liberty.LibertyError(f"{cell} pin {pin} has no capacitance")
    return float(pins[0].attributes["capacitance"])


def lookup(library, cell, pin, related, kind, timing_type, **variables):
    """An entry of a table, with each value put on the axis its template names."""
    table = liberty.timing_table(library, cell, pin, related, kind, timing_type)

    # The kit's constraint template puts the constrained pin's slew first, so axes are read from the template.
    template = liberty.timing_groups(library, cell, pin, related, timing_type)[0].find(kind)[0].arguments[0]
    templates = [group for group in library.groups
                 if group.kind == "lu_table_template" and group.arguments[:1] == [template]]
    if len(templates) != 1:
        raise liberty.LibertyError(f"{cell} {kind} of {pin} uses template {template}, "
                                   f"and the library has {len(templates)} of that name")
    axes = [templates[0].attributes.get(f"variable_{n}") for n in (1, 2)]
    if sorted(axes, key=str) != sorted(variables, key=str):
        raise liberty.LibertyError(f"template {template} has variables {axes}, where {sorted(variables)} are needed")
    return table.lookup(variables[axes[0]], variables[axes[1]])


def path(library, corner, launch, clock_slew, wire):
    gate_load = pin_capacitance(library, GATE, GATE_INPUT) + wire
    data_load = pin_capacitance(library, FLIP_FLOP, "D") + wire

    # flip-flop
    edge = launch
    point = {"input_net_transition": clock_slew, "total_output_net_capacitance": gate_load}
    clock_to_q = lookup(library, FLIP_FLOP, "Q", "CLK", f"cell_{edge}", "rising_edge", **point)
    slew = lookup(library, FLIP_FLOP, "Q", "CLK", f"{edge}_transition", "rising_edge", **point)

    # two NOR2
    delays = []
    for load in (gate_load, data_load):
        edge = OTHER[edge]
        point = {"input_net_transition": slew, "total_output_net_capacitance": load}
        delays.append(lookup(library, GATE, "Y", GATE_INPUT, f"cell_{edge}", "combinational", **point))
        slew = lookup(library, GATE, "Y", GATE_INPUT, f"{edge}_transition", "combinational", **point)

    # setup of the edge that arrives at D
    point = {"constrained_pin_transition": slew, "related_pin_transition": clock_slew}
    setup = lookup(library, FLIP_FLOP, "D", "CLK", f"{edge}_constraint", "setup_rising", **point)
    return Stage(corner, launch, clock_to_q, delays[0], delays[1], setup)


def stage(path_name, corner, clock_slew=CLOCK_SLEW):
    """The slower of the two paths through one stage, from the Liberty file at path_name."""
    try:
        text = pathlib.Path(path_name).read_text()
    except OSError as error:
        raise RivalError(f"cannot read {path_name}: {error.strerror}") from None
    try:
        library = liberty.parse(text)
        check_units(library)
        wire = wire_capacitance(library)
        paths = [path(library, corner, launch, clock_slew, wire) for launch in ("rise", "fall")]
    except liberty.LibertyError as error:
        raise RivalError(f"{path_name}: {error}") from None
    return max(paths, key=lambda found: found.period)


def line(found):
    terms = [("clock to Q", found.clock_to_q), ("first NOR2", found.first_gate),
             ("second NOR2", found.second_gate), ("setup", found.setup), ("period", found.period)]
    shown = "  ".join(f"{name} {value * 1000:6.1f} ps" for name, value in terms)
    return f"{found.corner}  Q {found.launch:4}  {shown}  rate {found.rate:.3f} GHz"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lipipe.rival")
    parser.add_argument("corners", nargs="*", default=list(kit.STDCELL_LIBERTY), help="tt, ss or ff (default all three)")
    args = parser.parse_args(argv)
    try:
        for corner in args.corners:
            print(line(stage(kit.stdcell_liberty(corner), corner)))
    except (RivalError, kit.KitError) as error:
        print(f"rival: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
