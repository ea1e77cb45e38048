"""Comparisons of our gates with the kit's cells of the same function, written to doc/results.

The DOE NOR4 is set beside sg13g2_nor4_1 and the Domino OR4 beside sg13g2_or4_1, each in its own document. A
document reads our Liberty of the gate, the Liberty and bench figures that python -m lipipe.characterise.reference
left in build/reference, both LEFs and the kit's own Liberty. A figure that cannot be read is left out with its
reason, and the script then ends with an error.
"""

import argparse
import json
import pathlib
import sys
from dataclasses import dataclass

from lipipe import kit
from lipipe.cells import schematic_path
from lipipe.characterise import corners as corner_list
from lipipe.characterise import handcalc, liberty
from lipipe.characterise import library as cell_list
from lipipe.characterise import reference

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "results"
GENERATOR = "python -m lipipe.compare"

DOE = reference.DOE_CELL
DOMINO = reference.DOMINO_CELL

# the middle of our grid, where each pair of gates is compared
SLEW, LOAD = cell_list.SLEWS[2], cell_list.LOADS[2]

# a point of the kit's 7 x 7 grid inside ours, where our deck runs on the kit cell's two netlists
KIT_SLEW, KIT_LOAD = reference.GRID_POINT.slew, reference.GRID_POINT.load

# the kit cell's supply energy in every energy bench
KIT_SUPPLY = "kit_supply_fj"

# nets of the DOE NOR4 that its supply charges in two cycles of A's pattern, and how many times
FULL_SWING = ("NOD", "KB", "YB", "Y")
PARTIAL_SWING = {"FOOT": 1, "PRE1": 1, "PRE2": 1, "MID": 2}
BENCH_LOAD = 5e-15

# The same for the Domino OR4. FOOT is charged twice, as A rises in precharge and as CLK falls with A still high.
DOMINO_FULL_SWING = ("NOD", "X")
DOMINO_PARTIAL_SWING = {"FOOT": 2}

# operating point against transient, and a deck's operating point against our Liberty's of the same state
LEAKAGE_BAND = (0.9, 1.1)
LIBERTY_BAND = (0.99, 1.01)


class CompareError(RuntimeError):
    pass


class Missing:
    """A figure that could not be read, with the reason."""

    def __init__(self, reason):
        self.reason = reason

    def __repr__(self):
        return f"Missing({self.reason!r})"


# reading

def read_library(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CompareError(f"no Liberty at {path}")
    try:
        return liberty.parse(path.read_text())
    except liberty.LibertyError as error:
        raise CompareError(f"{path}: {error}") from None


def cell_group(library, name):
    cells = library.find("cell", name)
    if not cells:
        raise CompareError(f"library {library.arguments[0]} has no cell {name}")
    return cells[0]


def attribute_number(group, name, where):
    try:
        return float(group.attributes[name])
    except KeyError:
        raise CompareError(f"{where} has no {name}") from None
    except ValueError:
        raise CompareError(f"{where} has {name} {group.attributes[name]!r}, which is no number") from None


def slowest(values, where):
    if not values:
        raise CompareError(f"{where}: no value to choose from")
    return max(values)


def arc_value(library, cell, output, related, timing_type, kind, slew, load):
    """A table read at one point. Where several arcs match (each with its own when), the slowest counts."""
    where = f"{cell} {related} to {output} ({timing_type}) {kind}"
    cell_group(library, cell)
    try:
        values = [liberty.read_table(group).lookup(slew, load)
                  for timing in liberty.timing_groups(library, cell, output, related, timing_type)
                  for group in timing.find(kind)]
    except liberty.LibertyError as error:
        raise CompareError(f"{where}: {error}") from None
    if not values:
        raise CompareError(f"{where}: no such table")
    return slowest(values, where)


def leakage_states(library, cell):
    """Leakage by condition in pW, and the average the cell states."""
    group = cell_group(library, cell)
    states = {}
    for item in group.find("leakage_power"):
        when = item.attributes.get("when")
        if when is None:
            raise CompareError(f"{cell} has a leakage_power without when")
        states[when] = attribute_number(item, "value", f"{cell} leakage_power {when}")
    average = attribute_number(group, "cell_leakage_power", cell)
    if not states or min(states.values()) <= 0 or average <= 0:
        raise CompareError(f"{cell} has no positive leakage")
    return states, average


def macro_area(path, cell):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CompareError(f"no LEF at {path}")
    try:
        return reference.macro_area(path.read_text(), cell)
    except reference.ReferenceRunError as error:
        raise CompareError(f"{path}: {error}") from None


def read_figures(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CompareError(f"no bench figures at {path}; run python -m lipipe.characterise.reference first")
    try:
        record = json.loads(path.read_text())
        record["run"]["commit"], record["corners"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CompareError(f"{path} is not a figures record of the reference run: {error}") from None
    return record


def figure(record, corner, group, *names):
    """One number of the reference run's record, under the corner, the group and the names in turn."""
    where = " ".join(names)
    try:
        value = record["corners"][corner][group]
        for name in names:
            value = value[name]
    except (KeyError, TypeError):
        raise CompareError(f"the reference run has no {group} figure {where} at {corner}") from None
    if not isinstance(value, (int, float)):
        raise CompareError(f"the reference run's {group} figure {where} at {corner} is {value!r}")
    return float(value)


def kit_liberty(record, corner, cell):
    """Path of our Liberty of a kit cell, relative to the reference run's folder."""
    try:
        path = record["corners"][corner]["liberty"][cell]
    except (KeyError, TypeError):
        raise CompareError(f"the reference run has no Liberty of {cell} at {corner}") from None
    if not isinstance(path, str):
        raise CompareError(f"the reference run's Liberty of {cell} at {corner} is {path!r}")
    return path


def attempt(read):
    try:
        return read()
    except CompareError as error:
        return Missing(str(error))


# checks

def swing_energy(corner, load, full, partial, level):
    """Supply energy per cycle of nets charged over two cycles, in J. Nets in full swing to VDD once, with the
    bench's load, and each net in partial swings to level as many times as it gives."""
    full = sum(load(net) for net in full) + BENCH_LOAD
    partial = sum(count * load(net) for net, count in partial.items())
    return corner.vdd * (full * corner.vdd + partial * level) / 2


def energy_estimate(netlist, corner, folder):
    """The DOE gate's supply energy per cycle from C·V², in J.

    Over two cycles of A's pattern the supply charges NOD, KB, YB and Y (with the bench's load) once
    through the whole swing. FOOT and the precharge pairs' middle nodes are charged once, and MID twice,
    up to one NMOS threshold below VDD, which the hand calculation's stack run gives. PRE1 and PRE2 carry
    no label in the extraction, so only their devices count.
    """
    stack = handcalc.discharge_stack(corner.process, corner.temp, corner.vdd, folder)

    def load(net):
        try:
            wiring = handcalc.wiring_capacitance(netlist, net, DOE)
        except handcalc.HandCalcError:
            if net not in ("PRE1", "PRE2"):
                raise
            wiring = 0.0
        return handcalc.dynamic_node_load(corner.process, wiring, pre_layout=0, net=net, against=()).total

    return swing_energy(corner, load, FULL_SWING, PARTIAL_SWING, stack.foot_precharged)


def domino_energy_estimate(netlist, corner, folder, schematic=None):
    """The domino gate's supply energy per cycle from C·V², in J, the same way as the DOE gate's.

    NOD and X swing once in two cycles and FOOT twice, up to one threshold of the input device below VDD. The
    hand calculation's stack run finds that level on the DOE gate's first input, so the domino's must be the
    same device.
    """
    schematic = schematic or schematic_path(DOMINO)
    ours = handcalc.find_device(handcalc.schematic_devices(schematic, DOMINO), handcalc.INPUT, schematic)
    doe = handcalc.find_device(handcalc.schematic_devices(handcalc.DOE_SCHEMATIC, DOE), handcalc.INPUT,
                               handcalc.DOE_SCHEMATIC)
    if (ours.model, ours.w, ours.l, ours.fingers, ours.multiplier) != (doe.model, doe.w, doe.l, doe.fingers,
                                                                      doe.multiplier):
        raise handcalc.HandCalcError(f"{handcalc.INPUT} of {DOMINO} is not the DOE gate's {handcalc.INPUT}, on "
                                     "which the stack run finds FOOT's level")
    stack = handcalc.discharge_stack(corner.process, corner.temp, corner.vdd, folder)

    def load(net):
        wiring = handcalc.wiring_capacitance(netlist, net, DOMINO)
        return handcalc.dynamic_node_load(corner.process, wiring, pre_layout=0, net=net, against=(),
                                          schematic=schematic, cell=DOMINO).total

    return swing_energy(corner, load, DOMINO_FULL_SWING, DOMINO_PARTIAL_SWING, stack.foot_precharged)


def energy_check(estimate, simulated, label="DOE gate"):
    try:
        return handcalc.check_ratio(estimate, simulated)
    except handcalc.HandCalcError as error:
        raise CompareError(f"{label} energy: {error}") from None


def agreement(base, other, where, band, base_name, other_name):
    """Ratio of two leakage figures of one state, which must lie inside the band."""
    if base <= 0 or other <= 0:
        raise CompareError(f"{where}: leakage must be positive, {base_name} {base:g} pW, {other_name} {other:g} pW")
    ratio = other / base
    if not band[0] <= ratio <= band[1]:
        raise CompareError(f"{where}: the {other_name}'s {other:.4g} pW is {ratio:.3f} of the {base_name}'s "
                           f"{base:.4g} pW, outside {band[0]} to {band[1]}")
    return ratio


def leakage_check(operating_point, transient, where, band=LEAKAGE_BAND):
    return agreement(operating_point, transient, where, band, "operating point", "transient")


def liberty_check(library_value, deck_value, where):
    return agreement(library_value, deck_value, where, LIBERTY_BAND, "Liberty", "deck")


def state_condition(bench, key):
    """Liberty condition of a state of a leakage deck, the inputs it does not drive held low."""
    for name, levels, _ in bench.states:
        if f"{bench.prefix}_{name}" == key:
            return cell_list.when(dict(reference.all_low(*reference.INPUTS), **levels))
    raise CompareError(f"the leakage deck of {bench.cell} has no state {key}")


def percent(ours, theirs):
    if theirs <= 0:
        raise CompareError(f"the kit's figure {theirs:g} is not positive")
    return (ours - theirs) / theirs * 100


def difference_of(ours, theirs):
    if isinstance(ours, Missing) or isinstance(theirs, Missing):
        return Missing("a figure is missing")
    return attempt(lambda: percent(ours, theirs))


def largest_difference(differences):
    """The difference furthest from zero, with its sign."""
    if not differences:
        raise CompareError("no difference to report")
    return max(differences, key=abs)


def check_conditions(library, corner):
    """The kit's library must be at the corner's supply and temperature."""
    for key, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        value = attribute_number(library, key, f"library {library.arguments[0]}")
        if abs(value - wanted) > 1e-6:
            raise CompareError(f"library {library.arguments[0]} has {key} {value:g}, corner {corner.name} {wanted:g}")


# the pairs

@dataclass(frozen=True, eq=False)
class Comparison:
    """One of our gates beside a kit cell of the same function.

    Our gate's delays are read from its edge arcs on clock, and the kit cell's from A. Its energy figures are those
    of its bench in reference.ENERGY_BENCHES, with supply as its own and drivers naming what each gate's drivers add.
    states maps the figures of its leakage deck to their labels, and checked lists the deck's states whose transient
    must agree with the operating point, and liberty_checked those that must agree with our Liberty. The paragraphs
    in text may name {energy_band}, {leakage_band} and {liberty_band}."""
    name: str
    title: str
    cell: str
    kit: str
    description: str
    label: str
    output: str
    clock: str
    supply: str
    drivers: dict
    breakdown: tuple
    states: dict
    checked: tuple
    text: dict
    liberty_checked: tuple = ()
    states_from_liberty: bool = False
    energy_estimate: object = None

    @property
    def kit_output(self):
        return reference.KIT_CELLS[self.kit].arcs[0].output

    @property
    def path(self):
        return f"{self.name}_comparison.rst"


DOE_NOR4 = Comparison(
    name="doe_nor4", title="DOE NOR4 against sg13g2_nor4_1", cell=DOE, kit=reference.NOR4,
    description="the four-input DOE gate", label="DOE gate", output="Y", clock="CLKD", supply="doe_supply_fj",
    # CLKD's charge is part of the delay cell's supply energy.
    drivers={DOE: ("clk_doe_fj", "a_doe_fj", "dly_supply_fj", "clk_dly_fj"), reference.NOR4: ("a_kit_fj",)},
    breakdown=(("doe_supply_fj", "DOE gate, own supply", "fJ"), ("clk_doe_fj", "DOE gate, CLK driver", "fJ"),
               ("clkd_doe_fj", "DOE gate, CLKD from lipipe_cdly", "fJ"), ("a_doe_fj", "DOE gate, A driver", "fJ"),
               ("dly_supply_fj", "lipipe_cdly, own supply", "fJ"), ("clk_dly_fj", "lipipe_cdly, CLK driver", "fJ"),
               ("bias_power_uw", "lipipe_bias, static power", "uW"),
               ("kit_supply_fj", f"{reference.NOR4}, own supply", "fJ"),
               ("a_kit_fj", f"{reference.NOR4}, A driver", "fJ")),
    states={"doe_precharge": "precharge, inputs low", "doe_evaluate_low": "evaluation, inputs low",
            "doe_evaluate_a": "evaluation, A high"},
    # Evaluation with the inputs low is not settled within the transient.
    checked=(("DOE precharge", "doe_precharge"), ("DOE evaluation, A high", "doe_evaluate_a"),
             ("kit cell, inputs low", "kit_low")),
    states_from_liberty=True,
    energy_estimate=energy_estimate,
    text={
        "comparison": "The DOE gate's output moves on CLKD, so its delay is CLKD to Y, while the kit gate's is A to Y. "
                      "Energy is the gate's own supply energy per cycle at 400 MHz with A alternating from cycle to "
                      "cycle and the other inputs low, and leakage is the average over the states below.",
        "drivers": "The second energy row adds what the drivers put into the gate's pins. For the DOE gate that is "
                   "CLK and A, and its own ``lipipe_cdly`` with the CLK that drives it, since the delay cell drives "
                   "CLKD. The shared ``lipipe_bias`` is left out.",
        "energy": "Each driver's energy is VDD times the charge it puts into its pin from the start of a rising edge "
                  "to the start of the next falling one. The CLKD pin is driven by ``lipipe_cdly``, so its share is "
                  "also part of the delay cell's supply energy. One ``lipipe_bias`` serves many delay cells, so its "
                  "static power is given apart.",
        "leakage": "",
        "kit": " The extraction gives a drain that two transistors share only its shared area, while the kit's SPICE "
               "netlist gives each transistor a whole drain, and the CDL gives the same figures as that netlist "
               "(tests/test_compare.py). So in the extraction Y and the nodes of the PMOS stack carry less junction "
               "capacitance (Y's four NMOS drains have 0.56 um² of diffusion there and 1.01 um² in the kit's SPICE "
               "netlist), which outweighs the wiring. Note that the tables above compare both gates on their "
               "extractions, where the kit cell's delays are shorter than in the kit's own Liberty by about the "
               "last column's share.",
        "checks": "Signoff simulates neither the energy per cycle nor the kit cell's leakage, so one figure of each "
                  "kind is checked here. The DOE gate's leakage states are simulated again by signoff itself. The "
                  "DOE gate's supply energy is set beside C·V² of its nets, taken from the extracted netlist and the "
                  "model cards, and must lie within {energy_band} of it. Three leakage states are simulated again "
                  "by a transient that walks through them, and must agree with the operating point within "
                  "{leakage_band}. Evaluation with the inputs low is left out, because CLKD's edge lifts NOD above "
                  "VDD and the supply current has not settled by the end of that phase of the transient.",
    },
)

DOMINO_OR4 = Comparison(
    name="domor4", title="Domino OR4 against sg13g2_or4_1", cell=DOMINO, kit=reference.OR4,
    description="the Domino OR4 with footer and keeper", label="domino gate", output="X", clock="CLK",
    supply="dom_supply_fj",
    drivers={DOMINO: ("clk_dom_fj", "a_dom_fj"), reference.OR4: ("a_kit_fj",)},
    breakdown=(("dom_supply_fj", "domino gate, own supply", "fJ"), ("clk_dom_fj", "domino gate, CLK driver", "fJ"),
               ("a_dom_fj", "domino gate, A driver", "fJ"), ("kit_supply_fj", f"{reference.OR4}, own supply", "fJ"),
               ("a_kit_fj", f"{reference.OR4}, A driver", "fJ")),
    states={"dom_precharge_low": "precharge, inputs low", "dom_evaluate_low": "evaluation, inputs low",
            "dom_evaluate_a": "evaluation, A high", "dom_precharge_a": "precharge, A high"},
    checked=(("domino precharge, inputs low", "dom_precharge_low"),
             ("domino evaluation, inputs low", "dom_evaluate_low"),
             ("domino evaluation, A high", "dom_evaluate_a"), ("domino precharge, A high", "dom_precharge_a"),
             ("kit cell, inputs low", "kit_low")),
    liberty_checked=(("domino precharge, inputs low", "dom_precharge_low"),
                     ("domino evaluation, inputs low", "dom_evaluate_low"),
                     ("domino evaluation, A high", "dom_evaluate_a")),
    energy_estimate=domino_energy_estimate,
    text={
        "comparison": "The domino gate's X rises after CLK rises when an input is high, and falls after CLK falls, "
                      "so its delays are CLK to X, while the kit gate's are A to X. The two rows therefore time "
                      "different events. The domino gate's inputs must be settled before CLK rises, and its X is "
                      "low for the whole precharge half of every cycle, whereas the kit gate's X follows A at any "
                      "time and holds its value. Energy is the gate's own supply energy per cycle at 400 MHz with A "
                      "alternating from cycle to cycle and the other inputs low, and leakage is the average over "
                      "the states below.",
        "drivers": "The second energy row adds what the drivers put into the gate's pins, CLK and A for the domino "
                   "gate and A for the kit gate.",
        "energy": "Each driver's energy is VDD times the charge it puts into its pin from the start of a rising edge "
                  "to the start of the next falling one. With A alternating, X of either gate rises and falls once "
                  "in two cycles, so both outputs and their 5 fF do the same work. The domino gate precharges in "
                  "every cycle, though. CLK drives its precharge device and footer in every cycle whatever the "
                  "inputs do, and in each cycle with A high NOD is discharged and charged again.",
        "leakage": " Each of the domino gate's states counts the power that a source held high drives into the "
                   "gate, as our Liberty does for the kit gate.",
        "kit": " As for ``sg13g2_nor4_1`` in ``doe_nor4_comparison.rst``, the tables above compare both gates on "
               "their extractions, so the kit gate's delays there differ from the kit's own Liberty by about the "
               "last column's share.",
        "checks": "Signoff simulates neither the energy per cycle nor the kit cell's leakage, so both are checked "
                  "here. The domino gate's supply energy is set beside C·V² of NOD, X with the bench's load, and "
                  "FOOT, which is charged twice in two cycles to one threshold below VDD. The capacitances come "
                  "from the extracted netlist and the model cards, and the estimate must lie within {energy_band} "
                  "of the simulation. The domino gate's four leakage states are simulated again by a transient "
                  "that walks through them in the order of the table above, with the kit cell beside it, and each "
                  "must agree with its operating point within {leakage_band}. Precharge with A high is read 10 us "
                  "after CLK falls, because FOOT then floats and creeps up through A's device for microseconds. "
                  "The other three states are also in our Liberty of the domino gate, from the characteriser's own "
                  "leakage decks, and the operating points must agree with those within {liberty_band}. "
                  "The energy bench itself stops the run when X of either gate is not high late in an evaluation "
                  "with A high and low in the next, or when the domino gate's supply energy differs by more than "
                  "1% between the bench's two halves.",
    },
)

COMPARISONS = {comparison.name: comparison for comparison in (DOE_NOR4, DOMINO_OR4)}


def grid_labels(output):
    return ((f"A to {output} delay, {output} rising", "cell_rise"),
            (f"A to {output} slew, {output} rising", "rise_transition"),
            (f"A to {output} delay, {output} falling", "cell_fall"),
            (f"A to {output} slew, {output} falling", "fall_transition"))


def shown_path(path):
    path = pathlib.Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def gather(comparison, lib_dir, record, reference_dir, lef_dir, corners, folder):
    """Every entry of one document, figures or Missing."""
    cell, kit_cell, kit_output = comparison.cell, comparison.kit, comparison.kit_output
    names = [corner.name for corner in corners]
    entries = {"area": {}, "rise": {}, "fall": {}, "energy": {}, "leakage": {}, "states": {}, "breakdown": {},
               "kit": {}, "kit_leakage": {}, "checks": {}}
    entries["area"][cell] = attempt(lambda: macro_area(pathlib.Path(lef_dir) / f"{cell}.lef", cell))
    entries["area"][kit_cell] = attempt(lambda: macro_area(kit.kit_file(reference.KIT_LEF), kit_cell))

    for corner in corners:
        name = corner.name
        ours = attempt(lambda: read_library(pathlib.Path(lib_dir) / f"lipipe_{name}.lib"))
        kit_library = attempt(lambda: read_library(pathlib.Path(reference_dir) / kit_liberty(record, name, kit_cell)))
        theirs = attempt(lambda: read_library(kit.stdcell_liberty(name)))

        def from_library(library, read):
            return library if isinstance(library, Missing) else attempt(lambda: read(library))

        for edge, kind, timing_type in (("rise", "cell_rise", "rising_edge"), ("fall", "cell_fall", "falling_edge")):
            entries[edge][(cell, name)] = from_library(
                ours, lambda lib: arc_value(lib, cell, comparison.output, comparison.clock, timing_type, kind, SLEW,
                                            LOAD))
            entries[edge][(kit_cell, name)] = from_library(
                kit_library, lambda lib: arc_value(lib, kit_cell, kit_output, "A", "combinational", kind, SLEW, LOAD))

        entries["energy"][(cell, name)] = attempt(lambda: figure(record, name, "energy", cell, comparison.supply))
        entries["energy"][(kit_cell, name)] = attempt(lambda: figure(record, name, "energy", cell, KIT_SUPPLY))
        entries["breakdown"][name] = {key: attempt(lambda: figure(record, name, "energy", cell, key))
                                      for key in reference.ENERGY_BENCHES[cell].figures}

        # leakage: the DOE gate's from its Liberty once that has it, the others' from the reference run's deck
        kit_leakage = from_library(kit_library, lambda lib: leakage_states(lib, kit_cell))
        entries["leakage"][(kit_cell, name)] = (kit_leakage if isinstance(kit_leakage, Missing) else kit_leakage[1])
        entries["states"][(kit_cell, name)] = kit_leakage
        our_leakage = (from_library(ours, lambda lib: leakage_states(lib, cell)) if comparison.states_from_liberty
                       else Missing("not read from our Liberty"))
        if isinstance(our_leakage, Missing):
            deck = {label: attempt(lambda: figure(record, name, "leakage", cell, f"{key}_op_pw"))
                    for key, label in comparison.states.items()}
            values = list(deck.values())
            average = (next(value for value in values if isinstance(value, Missing))
                       if any(isinstance(value, Missing) for value in values) else sum(values) / len(values))
            our_leakage = (deck, average)
            entries["leakage_source"] = ("the reference run's leakage deck, until our Liberty has its leakage"
                                         if comparison.states_from_liberty else "the reference run's leakage deck")
        else:
            entries["leakage_source"] = "our Liberty"
        entries["leakage"][(cell, name)] = our_leakage[1]
        entries["states"][(cell, name)] = our_leakage

        # our kit cell against the kit's Liberty
        rows = []
        for label, kind in grid_labels(kit_output):
            kits = from_library(theirs, lambda lib: 1000 * arc_value(lib, kit_cell, kit_output, "A", "combinational",
                                                                      kind, KIT_SLEW, KIT_LOAD))
            cdl = attempt(lambda: figure(record, name, "grid_point", kit_cell, "cdl", kind))
            extracted = attempt(lambda: figure(record, name, "grid_point", kit_cell, "extracted", kind))
            rows.append((label, kits, cdl, extracted, difference_of(cdl, kits), difference_of(extracted, cdl)))
        if not isinstance(theirs, Missing):
            conditions = attempt(lambda: check_conditions(theirs, corner))
            if isinstance(conditions, Missing):
                rows = [row[:4] + (conditions, conditions) for row in rows]
        entries["kit"][name] = rows

        kit_average = from_library(kit_library, lambda lib: leakage_states(lib, kit_cell)[1])
        kits = from_library(theirs, lambda lib: attribute_number(cell_group(lib, kit_cell), "cell_leakage_power",
                                                                 kit_cell))
        entries["kit_leakage"][name] = (kit_average, kits, difference_of(kit_average, kits))

        # checks against a second simulation and a hand calculation
        checks = []
        for label, key in comparison.checked:
            def leak():
                return leakage_check(figure(record, name, "leakage", cell, f"{key}_op_pw"),
                                     figure(record, name, "leakage", cell, f"{key}_tran_pw"), f"{name} {label}")
            checks.append((f"leakage, {label}, transient over operating point", attempt(leak)))

        for label, key in comparison.liberty_checked:
            def against():
                if isinstance(ours, Missing):
                    raise CompareError(ours.reason)
                states = leakage_states(ours, cell)[0]
                when = state_condition(reference.LEAKAGE_BENCHES[cell], key)
                if when not in states:
                    raise CompareError(f"our Liberty of {cell} at {name} has no leakage state {when}")
                return liberty_check(states[when], figure(record, name, "leakage", cell, f"{key}_op_pw"),
                                     f"{name} {label}")
            checks.append((f"leakage, {label}, deck over our Liberty", attempt(against)))

        if comparison.energy_estimate:
            def energy():
                netlist = pathlib.Path(reference_dir) / "extracted" / f"{cell}.spice"
                try:
                    estimate = comparison.energy_estimate(netlist, corner, pathlib.Path(folder) / name)
                except handcalc.HandCalcError as error:
                    raise CompareError(f"{comparison.label} energy hand calculation: {error}") from None
                return energy_check(estimate, figure(record, name, "energy", cell, comparison.supply) * 1e-15,
                                    comparison.label)
            checks.append((f"{comparison.label} energy, C·V² over simulation", attempt(energy)))
        entries["checks"][name] = checks
    entries["names"] = names
    entries["lib"] = shown_path(lib_dir)
    entries["figures"] = shown_path(pathlib.Path(reference_dir) / "figures.json")
    return entries


def missing_entries(entries):
    found = []

    def walk(value, where):
        if isinstance(value, Missing):
            found.append((where, value.reason))
        elif isinstance(value, dict):
            for key, item in value.items():
                walk(item, f"{where} {' '.join(key) if isinstance(key, tuple) else key}")
        elif isinstance(value, (list, tuple)):
            for item in value:
                walk(item, where)

    for key, value in entries.items():
        walk(value, key)
    return found


def with_drivers(entries, comparison, cell, name):
    """A gate's own energy per cycle plus its drivers', or the first Missing among them."""
    parts = [entries["energy"][(cell, name)]] + [entries["breakdown"][name][key] for key in comparison.drivers[cell]]
    missing = [part for part in parts if isinstance(part, Missing)]
    return missing[0] if missing else sum(parts)


# the document

def cell_text(value, digits=3):
    if isinstance(value, Missing):
        return "missing"
    return f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"


def grid(header, rows):
    """An RST grid table."""
    table = [header] + [[str(item) for item in row] for row in rows]
    widths = [max(len(row[k]) for row in table) for k in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    lines = [rule, "| " + " | ".join(item.ljust(width) for item, width in zip(header, widths)) + " |",
             rule.replace("-", "=")]
    for row in table[1:]:
        lines += ["| " + " | ".join(item.ljust(width) for item, width in zip(row, widths)) + " |", rule]
    return lines


def heading(title, mark):
    return [title, mark * len(title), ""]


def document(comparison, entries, record):
    names = entries["names"]
    run = record["run"]
    cell, kit_cell = comparison.cell, comparison.kit
    pair = (cell, kit_cell)
    text = {key: paragraph.format(energy_band=f"{handcalc.BAND[0]} to {handcalc.BAND[1]}",
                                  leakage_band=f"{LEAKAGE_BAND[0]} to {LEAKAGE_BAND[1]}",
                                  liberty_band=f"{LIBERTY_BAND[0]} to {LIBERTY_BAND[1]}")
            for key, paragraph in comparison.text.items()}
    changes = (f", with uncommitted changes to {', '.join(run['changed_files'])}" if run["changed_files"] else "")
    lines = [f".. Generated by {GENERATOR} from {entries['figures']}; changes made here are lost on the next run.",
             "", *heading(comparison.title, "="),
             f"We compare ``{cell}``, {comparison.description}, with the kit's static ``{kit_cell}`` at the same "
             f"input slew and load, {SLEW:g} ns from 20% to 80% and {LOAD * 1000:g} fF, which is the middle point of "
             "our characterisation grid. Both gates are simulated on their netlists from ``signoff extract`` with the "
             "kit's models.", "",
             *heading("Run", "-"),
             f"The figures come from ``{record['generator']}`` on commit {run['commit']}{changes}. It ran "
             f"{record['workers']} ngspice processes at once and took {record['total_s']} s, "
             f"{record['characterise_s']} s of which characterised the kit cells. The {comparison.label}'s delays "
             f"come from our Liberty in ``{entries['lib']}``, written by ``python -m lipipe lib``.", "",
             *heading("Comparison", "-"), text["comparison"], ""]

    header = ["Figure", "Unit"] + [f"{item} {name}" for item in pair for name in names]
    rows = [["area", "um²"] + [cell_text(entries["area"][item]) for item in pair for _ in names]]
    for key, label in (("rise", f"delay, {comparison.output} rising"), ("fall", f"delay, {comparison.output} falling")):
        rows.append([label, "ps"] + [cell_text(value * 1000 if not isinstance(value, Missing) else value)
                                     for value in (entries[key][(item, name)] for item in pair for name in names)])
    rows.append(["energy per cycle", "fJ"] + [cell_text(entries["energy"][(item, name)]) for item in pair
                                              for name in names])
    rows.append(["energy per cycle, with drivers", "fJ"] + [cell_text(with_drivers(entries, comparison, item, name))
                                                            for item in pair for name in names])
    rows.append(["leakage, average", "pW"] + [cell_text(entries["leakage"][(item, name)]) for item in pair
                                              for name in names])
    lines += grid(header, rows) + ["", text["drivers"], ""]

    lines += heading("Energy per cycle", "-") + [text["energy"], ""]
    rows = [[label, unit] + [cell_text(entries["breakdown"][name][key]) for name in names]
            for key, label, unit in comparison.breakdown]
    lines += grid(["Figure", "Unit"] + names, rows) + [""]

    lines += heading("Leakage by state", "-")
    lines += [f"The {comparison.label}'s states come from {entries['leakage_source']}, and the kit gate's from our "
              f"Liberty of it.{text['leakage']} Values are in pW.", ""]
    rows = []
    for item in pair:
        states = [entries["states"][(item, name)] for name in names]
        if any(isinstance(state, Missing) for state in states):
            rows.append([item, "all"] + ["missing"] * len(names))
            continue
        for when in states[0][0]:
            rows.append([item, when] + [cell_text(state[0].get(when, Missing("state absent"))) for state in states])
    lines += grid(["Cell", "State"] + names, rows) + [""]

    lines += heading("Our kit cell against the kit's Liberty", "-")
    lines += [f"At {KIT_SLEW:g} ns and {KIT_LOAD * 1000:g} fF, a point of the kit's grid inside ours, our arc deck "
              "runs on the kit's own CDL of the cell and on our extraction of its layout, with the input edge of "
              "every deck of ours. The kit's figures come from its typical 1.20 V 25 C and slow 1.08 V 125 C "
              "libraries. The CDL figures must lie within "
              + " and ".join(f"{share * 100:g}% of the kit's at {corner}"
                             for corner, share in reference.GRID_TOLERANCE.items())
              + ", which tests/test_compare.py checks. The last column is what our extraction of the kit's layout "
              "changes against the CDL." + text["kit"], ""]
    rows = []
    for name in names:
        for label, kits, cdl, extracted, cdl_difference, extracted_difference in entries["kit"][name]:
            rows.append([name, label, cell_text(kits), cell_text(cdl), cell_text(extracted),
                         cell_text(cdl_difference, 2), cell_text(extracted_difference, 2)])
    lines += grid(["Corner", "Figure (ps)", "Kit", "CDL", "Extracted", "CDL over kit (%)",
                   "Extracted over CDL (%)"], rows) + [""]
    lines += ["The kit cell's average leakage in our Liberty, against the kit's.", ""]
    rows = [[name, *(cell_text(value, digits) for value, digits in zip(entries["kit_leakage"][name], (3, 3, 2)))]
            for name in names]
    lines += grid(["Corner", "Ours (pW)", "Kit (pW)", "Difference (%)"], rows) + [""]

    lines += heading("Checks", "-") + [text["checks"], ""]
    rows = [[name, label, cell_text(value)] for name in names for label, value in entries["checks"][name]]
    lines += grid(["Corner", "Check", "Ratio"], rows) + [""]

    missing = missing_entries(entries)
    if missing:
        lines += heading("Missing figures", "-") + ["These entries could not be read and are left out.", ""]
        seen = []
        for where, reason in missing:
            if reason not in seen:
                seen.append(reason)
                lines.append(f"- {reason}")
        lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n", missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lipipe.compare")
    parser.add_argument("--lib", type=pathlib.Path, default=ROOT / "build" / "lib",
                        help="folder of our lipipe_CORNER.lib with the compared gates (default build/lib)")
    parser.add_argument("--reference", type=pathlib.Path, default=reference.BUILD,
                        help="folder of the reference run (default build/reference)")
    parser.add_argument("--lef", type=pathlib.Path, default=ROOT / "lef")
    parser.add_argument("--out", type=pathlib.Path, default=OUTPUT,
                        help="folder for the documents, NAME_comparison.rst (default doc/results)")
    parser.add_argument("--only", choices=sorted(COMPARISONS), action="append",
                        help="write this comparison alone; may be given more than once")
    args = parser.parse_args(argv)

    try:
        record = read_figures(args.reference / "figures.json")
        corners = reference.compared_corners()
        documents = []
        for name in args.only or COMPARISONS:
            comparison = COMPARISONS[name]
            entries = gather(comparison, args.lib, record, args.reference, args.lef, corners,
                             args.reference / "handcalc")
            documents.append((comparison, *document(comparison, entries, record)))
    except (CompareError, corner_list.CornerError, kit.KitError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2

    args.out.mkdir(parents=True, exist_ok=True)
    failed = False
    for comparison, text, missing in documents:
        path = args.out / comparison.path
        path.write_text(text)
        print(f"wrote {path}")
        for where, reason in missing:
            print(f"compare: {comparison.name}: {where}: {reason}", file=sys.stderr)
        failed = failed or bool(missing)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
