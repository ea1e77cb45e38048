"""Liberty text of one corner, with the kit's units and thresholds, and a reader for the tables."""

import re
from dataclasses import dataclass, field

# units and thresholds of the kit's sg13g2_stdcell libraries
HEADER = """\
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
"""


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def lookup(self, x, y):
        """Bilinear between the entries around (x, y), as a timer reads the table. It never extrapolates."""
        i, u = _bracket(self.index_1, x, "index_1")
        j, v = _bracket(self.index_2, y, "index_2")
        rows = self.values
        return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
                + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


@dataclass
class Vector:
    """A one-dimensional table, such as an input pin's energy against its own transition."""
    index_1: list
    values: list


def _bracket(index, value, name):
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{value:g} lies outside {name}, {index[0]:g} to {index[-1]:g}")
    for k in range(len(index) - 1):
        if value <= index[k + 1]:
            return k, (value - index[k]) / (index[k + 1] - index[k])
    raise LibertyError(f"{name} {index} does not rise")


@dataclass
class Timing:
    """A delay arc. An edge arc (rising_edge, falling_edge) or an arc that moves the output one way
    only leaves the other two tables out."""
    related: str
    sense: str = None
    cell_rise: Table = None
    rise_transition: Table = None
    cell_fall: Table = None
    fall_transition: Table = None
    timing_type: str = "combinational"
    when: str = None


@dataclass
class Constraint:
    """A setup or hold check of a data pin; rise and fall are the constraints on its rising and falling edge."""
    related: str
    timing_type: str
    rise: Table = None
    fall: Table = None


@dataclass
class Power:
    """Energy per edge. With no related pin and Vector tables it is an input pin's own energy."""
    related: str
    rise: Table
    fall: Table
    when: str = None


@dataclass
class Statetable:
    inputs: list
    states: list
    rows: list


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    rise_range: tuple = None
    fall_range: tuple = None
    max_transition: float = None
    function: str = None
    state_function: str = None
    internal_node: str = None
    clock: bool = False
    max_capacitance: float = None
    timings: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    powers: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    pins: list
    leakage: list = field(default_factory=list)
    comment: str = None
    statetable: Statetable = None


@dataclass
class Library:
    name: str
    conditions: str
    vdd: float
    temp: float
    cells: list
    generator: str


def number(value):
    return f"{value:.6g}"


def numbers(values):
    return ", ".join(number(value) for value in values)


def table(kind, template, data, indent):
    pad = " " * indent
    if isinstance(data, Vector):
        return [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{numbers(data.index_1)}");',
                f'{pad}  values ("{numbers(data.values)}");', f"{pad}}}"]
    rows = [f'{pad}    "{numbers(row)}"' for row in data.values]
    return ([f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{numbers(data.index_1)}");',
             f'{pad}  index_2 ("{numbers(data.index_2)}");',
             f"{pad}  values ( \\"]
            + [row + (", \\" if n < len(rows) - 1 else " \\") for n, row in enumerate(rows)]
            + [f"{pad}  );", f"{pad}}}"])


def energy_template(data):
    return "passive_energy_template" if isinstance(data, Vector) else "energy_template"


def first_tables(cells):
    """The first delay, constraint and input energy table of the library, which set its templates."""
    delay = constraint = passive = None
    for cell in cells:
        for pin in cell.pins:
            for timing in pin.timings:
                delay = delay or next((getattr(timing, kind) for kind in ("cell_rise", "cell_fall")
                                       if getattr(timing, kind) is not None), None)
            for check in pin.constraints:
                constraint = constraint or check.rise or check.fall
            for power in pin.powers:
                if isinstance(power.rise, Vector):
                    passive = passive or power.rise
    return delay, constraint, passive


def templates(cells):
    """Delay and energy templates on the first timed table's grid, and constraint and input energy
    templates where the library has such tables."""
    delay, constraint, passive = first_tables(cells)
    lines = []
    if delay is not None:
        for kind, name, first in (("lu_table_template", "delay_template", "input_net_transition"),
                                  ("power_lut_template", "energy_template", "input_transition_time")):
            lines += [f"  {kind} ({name}) {{", f"    variable_1 : {first};",
                      "    variable_2 : total_output_net_capacitance;",
                      f'    index_1 ("{numbers(delay.index_1)}");', f'    index_2 ("{numbers(delay.index_2)}");',
                      "  }"]
    if constraint is not None:
        lines += ["  lu_table_template (constraint_template) {", "    variable_1 : related_pin_transition;",
                  "    variable_2 : constrained_pin_transition;",
                  f'    index_1 ("{numbers(constraint.index_1)}");',
                  f'    index_2 ("{numbers(constraint.index_2)}");', "  }"]
    if passive is not None:
        lines += ["  power_lut_template (passive_energy_template) {", "    variable_1 : input_transition_time;",
                  f'    index_1 ("{numbers(passive.index_1)}");', "  }"]
    return lines


def pin_lines(pin):
    lines = [f"    pin ({pin.name}) {{", f"      direction : {pin.direction};"]
    if pin.clock:
        lines.append("      clock : true;")
    if pin.function:
        lines.append(f'      function : "{pin.function}";')
    if pin.state_function:
        lines.append(f'      state_function : "{pin.state_function}";')
    if pin.internal_node:
        lines.append(f'      internal_node : "{pin.internal_node}";')
    simple = [("capacitance", pin.capacitance), ("rise_capacitance", pin.rise_capacitance),
              ("fall_capacitance", pin.fall_capacitance), ("max_transition", pin.max_transition),
              ("max_capacitance", pin.max_capacitance)]
    lines += [f"      {name} : {number(value)};" for name, value in simple if value is not None]
    ranges = [("rise_capacitance_range", pin.rise_range), ("fall_capacitance_range", pin.fall_range)]
    lines += [f"      {name} ({numbers(value)});" for name, value in ranges if value]
    for timing in pin.timings:
        lines += ["      timing () {", f'        related_pin : "{timing.related}";']
        if timing.sense:
            lines.append(f"        timing_sense : {timing.sense};")
        lines.append(f"        timing_type : {timing.timing_type};")
        if timing.when:
            lines.append(f'        when : "{timing.when}";')
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if getattr(timing, kind) is not None:
                lines += table(kind, "delay_template", getattr(timing, kind), 8)
        lines.append("      }")
    for check in pin.constraints:
        lines += ["      timing () {", f'        related_pin : "{check.related}";',
                  f"        timing_type : {check.timing_type};"]
        for kind, data in (("rise_constraint", check.rise), ("fall_constraint", check.fall)):
            if data is not None:
                lines += table(kind, "constraint_template", data, 8)
        lines.append("      }")
    for power in pin.powers:
        lines.append("      internal_power () {")
        if power.related:
            lines.append(f'        related_pin : "{power.related}";')
        if power.when:
            lines.append(f'        when : "{power.when}";')
        lines += table("rise_power", energy_template(power.rise), power.rise, 8)
        lines += table("fall_power", energy_template(power.fall), power.fall, 8)
        lines.append("      }")
    lines.append("    }")
    return lines


def cell_lines(cell):
    lines = [f"  cell ({cell.name}) {{"]
    if cell.comment:
        lines.append(f'    comment : "{cell.comment}";')
    lines += [f"    area : {number(cell.area)};",
              # Our cells need a bias or a delayed clock, so the resizer must never take them as buffers.
              "    dont_use : true;"]
    if cell.leakage:
        average = sum(value for _, value in cell.leakage) / len(cell.leakage)
        lines.append(f"    cell_leakage_power : {number(average)};")
        for when, value in cell.leakage:
            lines += ["    leakage_power () {", f"      value : {number(value)};", f'      when : "{when}";', "    }"]
    for pin in cell.pins:
        lines += pin_lines(pin)
    if cell.statetable:
        rows = cell.statetable.rows
        lines.append(f'    statetable ("{" ".join(cell.statetable.inputs)}", "{" ".join(cell.statetable.states)}") {{')
        for n, row in enumerate(rows):
            start = '      table : "' if n == 0 else " " * 15
            end = ", \\" if n < len(rows) - 1 else '";'
            lines.append(start + row + end)
        lines.append("    }")
    lines.append("  }")
    return lines


def write(library):
    lines = [f"/* Generated by {library.generator}.", "   Changes made here are lost on the next run. */", "",
             f"library ({library.name}) {{"]
    lines.append(HEADER.rstrip("\n"))

    # OpenROAD's timing reports read an undefined limit on pins without one, so every pin gets the tables' range.
    pins = [pin for cell in library.cells for pin in cell.pins]
    transitions = [pin.max_transition for pin in pins if pin.max_transition is not None]
    capacitances = [pin.max_capacitance for pin in pins if pin.max_capacitance is not None]
    if transitions and capacitances:
        lines += [f"  default_max_transition : {number(max(transitions))};",
                  f"  default_max_capacitance : {number(max(capacitances))};"]
    lines += ["  nom_process : 1;", f"  nom_temperature : {number(library.temp)};",
              f"  nom_voltage : {number(library.vdd)};",
              f"  operating_conditions ({library.conditions}) {{", "    process : 1;",
              f"    temperature : {number(library.temp)};", f"    voltage : {number(library.vdd)};", "  }",
              f"  default_operating_conditions : {library.conditions};"]
    lines += templates(library.cells)
    for cell in library.cells:
        lines += cell_lines(cell)
    lines += ["}", ""]
    return "\n".join(lines)


# reading

class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    # A complex attribute such as fanout_length can repeat, and attributes keeps only its last values.
    occurrences: dict = field(default_factory=dict)

    def find(self, kind, argument=None):
        return [group for group in self.groups
                if group.kind == kind and (argument is None or group.arguments[:1] == [argument])]


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.DOTALL)


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"cannot read Liberty at character {position}: {text[position:position + 40]!r}")
            return
        position = match.end()
        comment, string, mark, continuation, word = match.groups()
        if string is not None:
            yield ("string", string[1:-1])
        elif mark is not None:
            yield ("mark", mark)
        elif word is not None:
            yield ("word", word)


def parse(text):
    """The library group of a Liberty text, with groups, simple and complex attributes."""
    stream = list(tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyError("Liberty ends inside a group")
        token = stream[position]
        if expected is not None and token[1] != expected:
            raise LibertyError(f"expected {expected!r} and found {token[1]!r}")
        position += 1
        return token

    def arguments():
        values = []
        take("(")
        while stream[position][1] != ")":
            kind, value = take()
            if kind != "mark":
                values.append(value)
            elif value != ",":
                raise LibertyError(f"unexpected {value!r} in a list")
        take(")")
        return values

    def body(group):
        while True:
            kind, name = take()
            if name == "}":
                return group
            if kind == "mark":
                raise LibertyError(f"unexpected {name!r}")
            if stream[position][1] == ":":
                take(":")
                group.attributes[name] = take()[1]
                if position < len(stream) and stream[position][1] == ";":
                    take(";")
            elif stream[position][1] == "(":
                values = arguments()
                if position < len(stream) and stream[position][1] == "{":
                    take("{")
                    group.groups.append(body(Group(name, values)))
                else:
                    group.attributes[name] = values
                    group.occurrences.setdefault(name, []).append(values)
                    if position < len(stream) and stream[position][1] == ";":
                        take(";")
            else:
                raise LibertyError(f"{name!r} is neither an attribute nor a group")

    kind, name = take()
    if name != "library":
        raise LibertyError(f"a Liberty file starts with a library group, not {name!r}")
    values = arguments()
    take("{")
    library = body(Group("library", values))
    if position != len(stream):
        raise LibertyError("text follows the library group")
    return library


def read_table(group):
    """A table group as a Table of floats, with its shape checked."""
    try:
        index_1 = [float(value) for value in group.attributes["index_1"][0].split(",")]
        index_2 = [float(value) for value in group.attributes["index_2"][0].split(",")]
        rows = [[float(value) for value in row.split(",")] for row in group.attributes["values"]]
    except KeyError as missing:
        raise LibertyError(f"table {group.kind} has no {missing.args[0]}") from None
    except ValueError as error:
        raise LibertyError(f"table {group.kind} holds a word that is no number: {error}") from None
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"table {group.kind} is not {len(index_1)} x {len(index_2)}")
    return Table(index_1, index_2, rows)


def timing_groups(library, cell, pin, related, timing_type=None):
    """A pin's timing groups that relate to related, and are of timing_type where one is given."""
    cells = library.find("cell", cell)
    if not cells:
        raise LibertyError(f"the library has no cell {cell}")
    pins = cells[0].find("pin", pin)
    if not pins:
        raise LibertyError(f"{cell} has no pin {pin}")
    return [group for group in pins[0].find("timing") if group.attributes.get("related_pin") == related
            and timing_type in (None, group.attributes.get("timing_type", "combinational"))]


def timing_table(library, cell, pin, related, kind, timing_type=None):
    """The table of that kind in the timing group of pin that relates to related. With a timing type, exactly
    one group of that type must relate to it; without one, the first group that relates to it is read."""
    groups = timing_groups(library, cell, pin, related, timing_type)
    if timing_type is None and not groups:
        raise LibertyError(f"{cell} has no arc from {related} to {pin}")
    if timing_type is not None and len(groups) != 1:
        raise LibertyError(f"{cell} has {len(groups)} {timing_type} groups on {pin} related to {related}, "
                           "where one is needed")
    found = groups[0].find(kind)
    if len(found) != 1:
        where = f"{related} to {pin}" if timing_type is None else f"{timing_type} of {pin} related to {related}"
        raise LibertyError(f"{cell} {where} has {len(found)} {kind} tables")
    return read_table(found[0])
