"""Comparison of the DOE NOR4 with the kit's sg13g2_nor4_1, written to doc/results/doe_nor4_comparison.rst.

It reads our Liberty of the DOE gate, the Liberty and bench figures that python -m
lipipe.characterise.reference left in build/reference, both LEFs and the kit's own Liberty. A figure
that cannot be read is left out with its reason, and the script then ends with an error.
"""

import argparse
import json
import pathlib
import sys

from lipipe import kit
from lipipe.characterise import corners as corner_list
from lipipe.characterise import handcalc, liberty
from lipipe.characterise import library as cell_list
from lipipe.characterise import reference

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "results" / "doe_nor4_comparison.rst"
GENERATOR = "python -m lipipe.compare"

DOE = "lipipe_doenor4_1"
KIT = reference.KIT_CELL_NAME

# the middle of our grid, where both gates are compared
SLEW, LOAD = cell_list.SLEWS[2], cell_list.LOADS[2]

# a point of the kit's 7 x 7 grid inside ours, where our deck runs on the kit cell's two netlists
KIT_SLEW, KIT_LOAD = reference.GRID_POINT.slew, reference.GRID_POINT.load
GRID_LABELS = (("A to Y delay, Y rising", "cell_rise"), ("A to Y slew, Y rising", "rise_transition"),
               ("A to Y delay, Y falling", "cell_fall"), ("A to Y slew, Y falling", "fall_transition"))

# nets of the DOE NOR4 that its supply charges in two cycles of A's pattern, and how many times
FULL_SWING = ("NOD", "KB", "YB", "Y")
PARTIAL_SWING = {"FOOT": 1, "PRE1": 1, "PRE2": 1, "MID": 2}
BENCH_LOAD = 5e-15

# operating point against transient; evaluation with the inputs low is not settled within the transient
LEAKAGE_CHECKED = (("DOE precharge", "doe_precharge"), ("DOE evaluation, A high", "doe_evaluate_a"),
                   ("kit cell, inputs low", "kit_low"))
LEAKAGE_BAND = (0.9, 1.1)

DOE_STATES = {"doe_precharge": "precharge, inputs low", "doe_evaluate_low": "evaluation, inputs low",
              "doe_evaluate_a": "evaluation, A high"}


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


def attempt(read):
    try:
        return read()
    except CompareError as error:
        return Missing(str(error))


# checks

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

    full = sum(load(net) for net in FULL_SWING) + BENCH_LOAD
    partial = sum(count * load(net) for net, count in PARTIAL_SWING.items())
    return corner.vdd * (full * corner.vdd + partial * stack.foot_precharged) / 2


def energy_check(estimate, simulated):
    try:
        return handcalc.check_ratio(estimate, simulated)
    except handcalc.HandCalcError as error:
        raise CompareError(f"DOE gate energy: {error}") from None


def leakage_check(operating_point, transient, where, band=LEAKAGE_BAND):
    if operating_point <= 0 or transient <= 0:
        raise CompareError(f"{where}: leakage must be positive, operating point {operating_point:g} pW, "
                           f"transient {transient:g} pW")
    ratio = transient / operating_point
    if not band[0] <= ratio <= band[1]:
        raise CompareError(f"{where}: the transient's {transient:.4g} pW is {ratio:.3f} of the operating "
                           f"point's {operating_point:.4g} pW, outside {band[0]} to {band[1]}")
    return ratio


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


# the table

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


def gather(doe_lib_dir, record, reference_dir, lef_dir, corners, folder):
    """Every entry of the document, figures or Missing."""
    names = [corner.name for corner in corners]
    entries = {"area": {}, "rise": {}, "fall": {}, "energy": {}, "leakage": {}, "states": {}, "breakdown": {},
               "kit": {}, "kit_leakage": {}, "checks": {}}
    entries["area"][DOE] = attempt(lambda: macro_area(pathlib.Path(lef_dir) / f"{DOE}.lef", DOE))
    entries["area"][KIT] = attempt(lambda: macro_area(kit.kit_file(reference.KIT_LEF), KIT))

    for corner in corners:
        name = corner.name
        doe_library = attempt(lambda: read_library(pathlib.Path(doe_lib_dir) / f"lipipe_{name}.lib"))
        kit_library = attempt(lambda: read_library(pathlib.Path(reference_dir) / record["corners"][name]["liberty"]))
        theirs = attempt(lambda: read_library(kit.stdcell_liberty(name)))

        def from_library(library, read):
            return library if isinstance(library, Missing) else attempt(lambda: read(library))

        for edge, kind, timing_type in (("rise", "cell_rise", "rising_edge"), ("fall", "cell_fall", "falling_edge")):
            entries[edge][(DOE, name)] = from_library(
                doe_library, lambda lib: arc_value(lib, DOE, "Y", "CLKD", timing_type, kind, SLEW, LOAD))
            entries[edge][(KIT, name)] = from_library(
                kit_library, lambda lib: arc_value(lib, KIT, "Y", "A", "combinational", kind, SLEW, LOAD))

        entries["energy"][(DOE, name)] = attempt(lambda: figure(record, name, "energy", "doe_supply_fj"))
        entries["energy"][(KIT, name)] = attempt(lambda: figure(record, name, "energy", "kit_supply_fj"))
        entries["breakdown"][name] = {key: attempt(lambda: figure(record, name, "energy", key))
                                      for key in reference.ENERGY_FIGURES}

        # leakage: the DOE gate's from its Liberty once that has it, else from the reference run's deck
        kit_leakage = from_library(kit_library, lambda lib: leakage_states(lib, KIT))
        entries["leakage"][(KIT, name)] = (kit_leakage if isinstance(kit_leakage, Missing) else kit_leakage[1])
        entries["states"][(KIT, name)] = kit_leakage
        doe_leakage = from_library(doe_library, lambda lib: leakage_states(lib, DOE))
        if isinstance(doe_leakage, Missing):
            deck = {DOE_STATES[key]: attempt(lambda: figure(record, name, "leakage", f"{key}_op_pw"))
                    for key in DOE_STATES}
            values = list(deck.values())
            average = (next(value for value in values if isinstance(value, Missing))
                       if any(isinstance(value, Missing) for value in values) else sum(values) / len(values))
            doe_leakage = (deck, average)
            entries["doe_leakage_source"] = "the reference run's leakage deck, until the DOE Liberty has leakage"
        else:
            entries["doe_leakage_source"] = "our Liberty"
        entries["leakage"][(DOE, name)] = doe_leakage[1]
        entries["states"][(DOE, name)] = doe_leakage

        # our kit cell against the kit's Liberty
        rows = []
        for label, kind in GRID_LABELS:
            kits = from_library(theirs, lambda lib: 1000 * arc_value(lib, KIT, "Y", "A", "combinational", kind,
                                                                      KIT_SLEW, KIT_LOAD))
            cdl = attempt(lambda: figure(record, name, "grid_point", "cdl", kind))
            extracted = attempt(lambda: figure(record, name, "grid_point", "extracted", kind))
            rows.append((label, kits, cdl, extracted, difference_of(cdl, kits), difference_of(extracted, cdl)))
        if not isinstance(theirs, Missing):
            conditions = attempt(lambda: check_conditions(theirs, corner))
            if isinstance(conditions, Missing):
                rows = [row[:4] + (conditions, conditions) for row in rows]
        entries["kit"][name] = rows

        ours = from_library(kit_library, lambda lib: leakage_states(lib, KIT)[1])
        kits = from_library(theirs, lambda lib: attribute_number(cell_group(lib, KIT), "cell_leakage_power", KIT))
        entries["kit_leakage"][name] = (ours, kits, difference_of(ours, kits))

        # checks against a second simulation and a hand calculation
        checks = []
        for label, key in LEAKAGE_CHECKED:
            def leak():
                return leakage_check(figure(record, name, "leakage", f"{key}_op_pw"),
                                     figure(record, name, "leakage", f"{key}_tran_pw"), f"{name} {label}")
            checks.append((f"leakage, {label}, transient over operating point", attempt(leak)))

        def energy():
            netlist = pathlib.Path(reference_dir) / "extracted" / f"{DOE}.spice"
            try:
                estimate = energy_estimate(netlist, corner, pathlib.Path(folder) / name)
            except handcalc.HandCalcError as error:
                raise CompareError(f"DOE gate energy hand calculation: {error}") from None
            return energy_check(estimate, figure(record, name, "energy", "doe_supply_fj") * 1e-15)
        checks.append(("DOE gate energy, C·V² over simulation", attempt(energy)))
        entries["checks"][name] = checks
    entries["names"] = names
    doe_lib_dir = pathlib.Path(doe_lib_dir).resolve()
    entries["doe_lib"] = doe_lib_dir.relative_to(ROOT) if doe_lib_dir.is_relative_to(ROOT) else doe_lib_dir
    return entries


def check_conditions(library, corner):
    """The kit's library must be at the corner's supply and temperature."""
    for key, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        value = attribute_number(library, key, f"library {library.arguments[0]}")
        if abs(value - wanted) > 1e-6:
            raise CompareError(f"library {library.arguments[0]} has {key} {value:g}, corner {corner.name} {wanted:g}")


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


# The energies that each gate needs besides its own supply; CLKD's charge is part of the delay cell's supply.
DRIVERS = {DOE: ("clk_doe_fj", "a_doe_fj", "dly_supply_fj", "clk_dly_fj"), KIT: ("a_kit_fj",)}


def with_drivers(entries, cell, name):
    """A gate's own energy per cycle plus its drivers', or the first Missing among them."""
    parts = [entries["energy"][(cell, name)]] + [entries["breakdown"][name][key] for key in DRIVERS[cell]]
    missing = [part for part in parts if isinstance(part, Missing)]
    return missing[0] if missing else sum(parts)


def document(entries, record):
    names = entries["names"]
    run = record["run"]
    changes = (f", with uncommitted changes to {', '.join(run['changed_files'])}" if run["changed_files"] else "")
    lines = [f".. Generated by {GENERATOR} from build/reference/figures.json; changes made here are lost on the next run.",
             "", "DOE NOR4 against sg13g2_nor4_1", "==============================", "",
             f"We compare ``{DOE}``, the four-input DOE gate, with the kit's static ``{KIT}`` at the same input "
             f"slew and load, {SLEW:g} ns from 20% to 80% and {LOAD * 1000:g} fF, which is the middle point of our "
             "characterisation grid. Both gates are simulated on their netlists from ``signoff extract`` with the "
             "kit's models.", "",
             "Run", "---", "",
             f"The figures come from ``{record['generator']}`` on commit {run['commit']}{changes}. It ran "
             f"{record['workers']} ngspice processes at once and took {record['total_s']} s, "
             f"{record['characterise_s']} s of which characterised the kit cell. The DOE gate's delays come from "
             f"our Liberty in ``{entries['doe_lib']}``, written by ``python -m lipipe lib``.", "",
             "Comparison", "----------", "",
             "The DOE gate's output moves on CLKD, so its delay is CLKD to Y, while the kit gate's is A to Y. "
             "Energy is the gate's own supply energy per cycle at 400 MHz with A alternating from cycle to cycle "
             "and the other inputs low, and leakage is the average over the states below.", ""]

    header = ["Figure", "Unit"] + [f"{cell} {name}" for cell in (DOE, KIT) for name in names]
    rows = [["area", "um²"] + [cell_text(entries["area"][cell]) for cell in (DOE, KIT) for _ in names]]
    for key, label in (("rise", "delay, Y rising"), ("fall", "delay, Y falling")):
        rows.append([label, "ps"] + [cell_text(value * 1000 if not isinstance(value, Missing) else value)
                                     for value in (entries[key][(cell, name)] for cell in (DOE, KIT)
                                                   for name in names)])
    rows.append(["energy per cycle", "fJ"] + [cell_text(entries["energy"][(cell, name)]) for cell in (DOE, KIT)
                                              for name in names])
    rows.append(["energy per cycle, with drivers", "fJ"] + [cell_text(with_drivers(entries, cell, name))
                                                            for cell in (DOE, KIT) for name in names])
    rows.append(["leakage, average", "pW"] + [cell_text(entries["leakage"][(cell, name)]) for cell in (DOE, KIT)
                                              for name in names])
    lines += grid(header, rows) + [""]
    lines += ["The second energy row adds what the drivers put into the gate's pins. For the DOE gate that is CLK and "
              "A, and its own ``lipipe_cdly`` with the CLK that drives it, since the delay cell drives CLKD. The "
              "shared ``lipipe_bias`` is left out.", ""]

    lines += ["Energy per cycle", "----------------", "",
              "Each driver's energy is VDD times the charge it puts into its pin from the start of a rising edge to "
              "the start of the next falling one. The CLKD pin is driven by ``lipipe_cdly``, so its share is also "
              "part of the delay cell's supply energy. One ``lipipe_bias`` serves many delay cells, so its static "
              "power is given apart.", ""]
    labels = [("doe_supply_fj", "DOE gate, own supply", "fJ"), ("clk_doe_fj", "DOE gate, CLK driver", "fJ"),
              ("clkd_doe_fj", "DOE gate, CLKD from lipipe_cdly", "fJ"), ("a_doe_fj", "DOE gate, A driver", "fJ"),
              ("dly_supply_fj", "lipipe_cdly, own supply", "fJ"), ("clk_dly_fj", "lipipe_cdly, CLK driver", "fJ"),
              ("bias_power_uw", "lipipe_bias, static power", "uW"), ("kit_supply_fj", f"{KIT}, own supply", "fJ"),
              ("a_kit_fj", f"{KIT}, A driver", "fJ")]
    rows = [[label, unit] + [cell_text(entries["breakdown"][name][key]) for name in names]
            for key, label, unit in labels]
    lines += grid(["Figure", "Unit"] + names, rows) + [""]

    lines += ["Leakage by state", "----------------", "",
              f"The DOE gate's states come from {entries['doe_leakage_source']}, and the kit gate's from our "
              "Liberty of it. Values are in pW.", ""]
    rows = []
    for cell in (DOE, KIT):
        states = [entries["states"][(cell, name)] for name in names]
        if any(isinstance(item, Missing) for item in states):
            rows.append([cell, "all"] + ["missing"] * len(names))
            continue
        for when in states[0][0]:
            rows.append([cell, when] + [cell_text(item[0].get(when, Missing("state absent"))) for item in states])
    lines += grid(["Cell", "State"] + names, rows) + [""]

    lines += ["Our kit cell against the kit's Liberty", "--------------------------------------", "",
              f"At {KIT_SLEW:g} ns and {KIT_LOAD * 1000:g} fF, a point of the kit's grid inside ours, our arc deck "
              "runs on the kit's own CDL of the cell and on our extraction of its layout, with the input edge of "
              "every deck of ours. The kit's figures come from its typical 1.20 V 25 C and slow 1.08 V 125 C "
              "libraries. The CDL figures must lie within "
              + " and ".join(f"{share * 100:g}% of the kit's at {corner}"
                             for corner, share in reference.GRID_TOLERANCE.items())
              + ", which tests/test_compare.py checks. The last column is what our extraction of the kit's layout "
              "changes against the CDL. The extraction gives a drain that two transistors share only its shared "
              "area, while the kit's SPICE netlist gives each transistor a whole drain, and the CDL gives the same "
              "figures as that netlist (tests/test_compare.py). So in the extraction Y and the nodes of the PMOS "
              "stack carry less junction capacitance (Y's four NMOS drains have 0.56 um² of diffusion there and "
              "1.01 um² in the kit's SPICE netlist), which outweighs the wiring. Note that the tables above compare "
              "both gates on their extractions, where the kit cell's delays are shorter than in the kit's own "
              "Liberty by about the last column's share.", ""]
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

    lines += ["Checks", "------", "",
              "Signoff simulates neither the energy per cycle nor the kit cell's leakage, so one figure of each "
              "kind is checked here. The DOE gate's leakage states are simulated again by signoff itself. The DOE "
              "gate's supply energy is set beside C·V² of its nets, taken from the extracted netlist and the "
              f"model cards, and must lie within {handcalc.BAND[0]} to {handcalc.BAND[1]} of it. Three leakage "
              "states are simulated again by a transient that walks through them, and must agree with the "
              f"operating point within {LEAKAGE_BAND[0]} to {LEAKAGE_BAND[1]}. Evaluation with the inputs low is "
              "left out, because CLKD's edge lifts NOD above VDD and the supply current has not settled by the "
              "end of that phase of the transient.", ""]
    rows = [[name, label, cell_text(value)] for name in names for label, value in entries["checks"][name]]
    lines += grid(["Corner", "Check", "Ratio"], rows) + [""]

    missing = missing_entries(entries)
    if missing:
        lines += ["Missing figures", "---------------", "", "These entries could not be read and are left out.", ""]
        seen = []
        for where, reason in missing:
            if reason not in seen:
                seen.append(reason)
                lines.append(f"- {reason}")
        lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n", missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lipipe.compare")
    parser.add_argument("--doe-lib", type=pathlib.Path, default=ROOT / "build" / "lib",
                        help="folder of our lipipe_CORNER.lib with the DOE gate (default build/lib)")
    parser.add_argument("--reference", type=pathlib.Path, default=reference.BUILD,
                        help="folder of the reference run (default build/reference)")
    parser.add_argument("--lef", type=pathlib.Path, default=ROOT / "lef")
    parser.add_argument("--out", type=pathlib.Path, default=OUTPUT)
    args = parser.parse_args(argv)

    try:
        record = read_figures(args.reference / "figures.json")
        corners = reference.compared_corners()
        entries = gather(args.doe_lib, record, args.reference, args.lef, corners, args.reference / "handcalc")
    except (CompareError, corner_list.CornerError, kit.KitError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2
    text, missing = document(entries, record)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    for where, reason in missing:
        print(f"compare: {where}: {reason}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
