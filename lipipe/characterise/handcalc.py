"""Hand estimates of the starved stage of lipipe_cdly and of a DOE gate's discharge, t = C·ΔV/I.

A rising CLK discharges net S1 of lipipe_cdly through MN1 in series with the NMOS starver, whose
gate sits at VBN. I is the saturation current of copies of those two devices at the bias bench's
VBN with the drain at VDD, ΔV is VDD/2, and a quarter of CLK's edge is added, because MN1 reaches
its full current only at the top of the edge. C is the restoring inverter's gates at the model's
oxide capacitance per area, the gate-drain overlap of MN1 and MP1 counted twice because CLK moves
against S1, their drain junctions at zero bias, and the wiring of S1 read from the extracted netlist.
N1, between the two devices, sits at 0 V before the edge, so the charge it takes up to its level in
the copies never passes the starver and is taken off.

The DOE gate's discharge time t_dis is estimated the same way. NOD must fall from VDD to the keeper
inverter's threshold and FOOT from one threshold below VDD, and the footer and one input in series
remove that charge at their saturation current, plus a quarter of CLK's edge. The threshold, the
current and FOOT's voltages come from a short operating-point run of copies of those devices.
"""

import ast
import operator
import pathlib
import re
from dataclasses import dataclass

from lipipe import kit
from lipipe.characterise import measure, ngspice
from lipipe.cells import schematic_path
from lipipe.schematic import SchematicError, read_devices

EPSILON_0 = 8.8541878128e-12

SCHEMATIC = schematic_path("lipipe_cdly")
CELL = "lipipe_cdly"
NET = "S1"

DOE_CELL = "lipipe_doenor4_1"
DOE_SCHEMATIC = schematic_path(DOE_CELL)
DYNAMIC_NET = "NOD"
FOOTER = "MNF"
INPUT = "MNA"
KEEPER_INVERTER = ("MPI", "MNI")

# The keeper inverter's output rises while NOD falls, so overlaps towards it count twice.
AGAINST_NOD = ("KB",)

MODEL_CARDS = "sg13g2_moslv_parm.lib"
DEVICE_SUBCIRCUITS = "sg13g2_moslv_mod.lib"
CORNER_LIBRARY = "cornerMOSlv.lib"
CARDS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}

# pass band of estimate over simulation, wide enough for a hand model and narrow enough to catch a factor of 2
BAND = (0.67, 1.5)
DISCHARGE_BAND = (0.6, 1.6)


class HandCalcError(RuntimeError):
    pass


# numbers and expressions

SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise HandCalcError(f"not a SPICE number: {text!r}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression, names):
    """A model card's quoted arithmetic, with the corner's parameters and pre_layout as names."""

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise HandCalcError(f"model expression {expression!r} names {node.id}, which is not set")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise HandCalcError(f"model expression {expression!r} is more than arithmetic")

    try:
        tree = ast.parse(expression.strip().strip("'"), mode="eval")
    except SyntaxError:
        raise HandCalcError(f"model expression {expression!r} does not parse") from None
    return walk(tree)


# kit models

def corner_parameters(corner):
    """The .param lines of one section (mos_tt, mos_ss) of the kit's MOS corner library."""
    text = (kit.models_dir() / CORNER_LIBRARY).read_text()
    section = re.search(rf"^\.LIB\s+mos_{corner}\s*$(.*?)^\.ENDL\s+mos_{corner}\s*$", text,
                        re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not section:
        raise HandCalcError(f"{CORNER_LIBRARY} has no section mos_{corner}")
    parameters = {}
    for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", section.group(1), re.MULTILINE):
        parameters[name] = spice_number(value)
    return parameters


def model_card(device, corner="tt", pre_layout=1):
    """Evaluated parameters of the PSP card behind one of the kit's MOS subcircuits."""
    name = CARDS.get(device)
    if name is None:
        raise HandCalcError(f"no model card known for {device}")
    text = (kit.models_dir() / MODEL_CARDS).read_text()
    match = re.search(rf"^\.model\s+{name}\s+\S+.*?\n((?:\+.*\n)+)", text, re.MULTILINE)
    if not match:
        raise HandCalcError(f"{MODEL_CARDS} has no card {name}")

    names = dict(corner_parameters(corner), pre_layout=float(pre_layout))
    raw = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", match.group(1)))
    card = {}
    for key in ("toxo", "toxovo", "epsroxo", "lov", "cjorbot", "cjorsti", "cjorgat"):
        if key not in raw:
            raise HandCalcError(f"card {name} has no {key}")
        card[key] = evaluate(raw[key], names)
    return card


def source_drain_extension(device):
    """z1 of the kit's subcircuit, from which it sizes AD and PD when the netlist gives none."""
    text = (kit.models_dir() / DEVICE_SUBCIRCUITS).read_text()
    match = re.search(rf"^\.subckt\s+{device}\b.*?\n((?:\+.*\n)+)", text, re.MULTILINE | re.IGNORECASE)
    found = match and re.search(r"\bz1\s*=\s*(\S+)", match.group(1))
    if not found:
        raise HandCalcError(f"{DEVICE_SUBCIRCUITS} gives no z1 for {device}")
    return spice_number(found.group(1))


# netlists

def subcircuit_lines(path, cell):
    """Lines of one .subckt, continuation lines joined."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise HandCalcError(f"no netlist at {path}")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    body, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif keyword == ".ends" and inside:
            return body
        elif inside and not keyword.startswith("*"):
            body.append(words)
    raise HandCalcError(f"{path} has no complete subcircuit {cell}")


def schematic_devices(path=SCHEMATIC, cell=CELL):
    try:
        return list(read_devices(path, cell).values())
    except SchematicError as error:
        raise HandCalcError(str(error)) from None


def find_device(devices, name, path):
    for device in devices:
        if device.name == name:
            return device
    raise HandCalcError(f"{path}: no device {name}")


def wiring_capacitance(netlist, net=NET, cell=CELL):
    """Sum of the extracted capacitors on one net, coupling ones taken as if to ground."""
    total, found = 0.0, False
    for words in subcircuit_lines(netlist, cell):
        if not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise HandCalcError(f"{netlist}: capacitor line {' '.join(words)!r} is short")
        if net.lower() in (words[1].lower(), words[2].lower()):
            total += spice_number(words[3])
            found = True
    if not found:
        raise HandCalcError(f"{netlist}: no capacitor on net {net} of {cell}")
    return total


# capacitances, in farads

def oxide_capacitance(card):
    """Per square metre."""
    return EPSILON_0 * card["epsroxo"] / card["toxo"]


def overlap_capacitance(card, width):
    return EPSILON_0 * card["epsroxo"] / card["toxovo"] * card["lov"] * width


def junction_capacitance(card, width, extension):
    """Drain junction at zero bias with the kit's default geometry, AD = W·z1 and PD = 2(W + z1).

    PD includes the gate edge, which the card charges at its own rate (cjorgat), so the STI side is PD - W.
    """
    area = width * extension
    perimeter = 2 * (width + extension)
    return card["cjorbot"] * area + card["cjorsti"] * (perimeter - width) + card["cjorgat"] * width


@dataclass(frozen=True)
class NodeLoad:
    gate: float
    overlap: float
    junction: float
    wiring: float

    @property
    def total(self):
        return self.gate + self.overlap + self.junction + self.wiring


def devices_on(devices, net, corner, pre_layout):
    """Devices whose gate is on a net, devices with a drain or source on it, and their model cards."""
    gates = [device for device in devices if device.gate == net]
    drains = [device for device in devices if net in (device.drain, device.source) and device.gate != net]
    cards = {}
    for device in gates + drains:
        if device.model not in cards:
            cards[device.model] = model_card(device.model, corner, pre_layout)
    return gates, drains, cards


def node_load(corner="tt", wiring=0.0, pre_layout=1, net=NET, schematic=SCHEMATIC):
    """Capacitance on a net of lipipe_cdly. Extracted devices carry pre_layout=0, which shortens the overlap."""
    gates, drains, cards = devices_on(schematic_devices(schematic), net, corner, pre_layout)
    if not drains:
        raise HandCalcError(f"{schematic}: net {net} has no driver")

    gate = sum(oxide_capacitance(cards[device.model]) * device.width * device.length for device in gates)
    overlap = sum(2 * overlap_capacitance(cards[device.model], device.width) for device in drains)
    junction = sum(junction_capacitance(cards[device.model], device.width, source_drain_extension(device.model))
                   for device in drains)
    return NodeLoad(gate, overlap, junction, wiring)


# delay

SWITCH = "MN1"
STARVER = "MNS1"

MIDDLE = "N1"

STARVED_DECK = """switch over starver of {cell}
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
vbn vbn 0 {vbn}
vstack drain 0 {vdd}
xswitch drain drain middle 0 {switch}
xstarver middle vbn 0 0 {starver}
.control
op
let stack_current_a = -i(vstack)
let middle_v = v(middle)
print stack_current_a middle_v
.endc
.end
"""


@dataclass(frozen=True)
class Starved:
    current: float
    middle: float


def starved_stack(process, temp, vdd, vbn, folder, schematic=SCHEMATIC, cell=CELL):
    """Current and N1's level in copies of the switch over the starver, the switch's gate and drain at VDD."""
    if not 0 < vbn < vdd:
        raise HandCalcError(f"VBN of {vbn:g} V is not between 0 and {vdd:g} V")
    devices = schematic_devices(schematic, cell)
    deck = STARVED_DECK.format(cell=cell, process=process, temp=temp, vdd=vdd, vbn=vbn,
                               switch=instance(find_device(devices, SWITCH, schematic)),
                               starver=instance(find_device(devices, STARVER, schematic)))
    log = ngspice.run(deck, folder, name="starved")
    figures = measure.read_figures(log, ["stack_current_a", "middle_v"])
    return Starved(figures["stack_current_a"], figures["middle_v"])


def stage_delay(load, middle, stack, vdd, clock_edge):
    """Seconds from CLK at 50% to the node at VDD/2.

    The starver carries the node's charge less what N1 holds at its level, and a quarter of CLK's edge is added.
    """
    if stack.current <= 0:
        raise HandCalcError(f"stack current must be positive, not {stack.current:g} A")
    if clock_edge < 0:
        raise HandCalcError(f"clock edge must not be negative, not {clock_edge:g} s")
    charge = load.total * (vdd / 2) - middle.total * stack.middle
    if charge <= 0:
        raise HandCalcError(f"N1 holds more charge than the node gives up ({charge:g} C)")
    return charge / stack.current + clock_edge / 4


def check_ratio(estimate, simulated, band=BAND):
    """Ratio of estimate to simulation, which must lie inside the band."""
    if estimate <= 0 or simulated <= 0:
        raise HandCalcError(f"delays must be positive: estimate {estimate:g}, simulated {simulated:g}")
    ratio = estimate / simulated
    low, high = band
    if not low <= ratio <= high:
        raise HandCalcError(f"hand estimate {estimate:g} is {ratio:.2f} of the simulated {simulated:g}, "
                            f"outside {low} to {high}")
    return ratio


# DOE gate discharge

def dynamic_node_load(corner="tt", wiring=0.0, pre_layout=1, net=DYNAMIC_NET, against=AGAINST_NOD,
                      schematic=DOE_SCHEMATIC, cell=DOE_CELL):
    """Capacitance on a net of a DOE gate while NOD falls.

    Drains and sources on the net add their junction and the overlap to their gate, and gates on it
    their oxide and both overlaps. Nets in against move the other way, so an overlap to them counts twice.
    """
    gates, drains, cards = devices_on(schematic_devices(schematic, cell), net, corner, pre_layout)
    if not drains:
        raise HandCalcError(f"{schematic}: no drain of {cell} is on net {net}")

    def sides(*nets):
        return sum(2 if other in against else 1 for other in nets)

    gate = sum(oxide_capacitance(cards[device.model]) * device.width * device.length for device in gates)
    overlap = sum(overlap_capacitance(cards[device.model], device.width) * sides(device.drain, device.source)
                  for device in gates)
    overlap += sum(overlap_capacitance(cards[device.model], device.width) * sides(device.gate) for device in drains)
    junction = sum(junction_capacitance(cards[device.model], device.width, source_drain_extension(device.model))
                   for device in drains)
    return NodeLoad(gate, overlap, junction, wiring)


# A source follower at 100 nA per square sits one threshold below its gate.
THRESHOLD_CURRENT_PER_SQUARE = 100e-9

STACK_DECK = """keeper inverter threshold and discharge stack of {cell}
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
.param vdd={vdd}
vdd vdd 0 {{vdd}}

* keeper inverter, input joined to output
xkeeper_p threshold threshold vdd vdd {keeper_p}
xkeeper_n threshold threshold 0 0 {keeper_n}

* input over footer, both on, drain at VDD
vstack drain 0 {{vdd}}
xinput drain vdd foot 0 {input}
xfooter foot vdd 0 0 {footer}

* input alone as a source follower
xfollower vdd vdd precharged 0 {input}
ifollower precharged 0 {follower_current:.4g}

.control
op
let threshold_v = v(threshold)
let stack_current_a = -i(vstack)
let foot_on_v = v(foot)
let foot_precharged_v = v(precharged)
print threshold_v stack_current_a foot_on_v foot_precharged_v
.endc
.end
"""


@dataclass(frozen=True)
class Stack:
    threshold: float
    current: float
    foot_on: float
    foot_precharged: float


def instance(device):
    return f"{device.model} w={device.width:.4g} l={device.length:.4g} ng={device.fingers}"


def discharge_stack(process, temp, vdd, folder, schematic=DOE_SCHEMATIC, cell=DOE_CELL):
    """Operating points of copies of a DOE gate's keeper inverter, footer and first input.

    They give the keeper threshold, the saturation current of input and footer in series with
    FOOT's voltage while it flows, and FOOT's voltage after the precharge, one input threshold
    below VDD.
    """
    devices = schematic_devices(schematic, cell)
    keeper_p, keeper_n = (find_device(devices, name, schematic) for name in KEEPER_INVERTER)
    first_input = find_device(devices, INPUT, schematic)
    deck = STACK_DECK.format(cell=cell, process=process, temp=temp, vdd=vdd,
                             keeper_p=instance(keeper_p), keeper_n=instance(keeper_n),
                             input=instance(first_input), footer=instance(find_device(devices, FOOTER, schematic)),
                             follower_current=THRESHOLD_CURRENT_PER_SQUARE * first_input.width / first_input.length)
    log = ngspice.run(deck, folder, name="stack")
    figures = measure.read_figures(log, ["threshold_v", "stack_current_a", "foot_on_v", "foot_precharged_v"])
    return Stack(figures["threshold_v"], figures["stack_current_a"], figures["foot_on_v"],
                 figures["foot_precharged_v"])


def discharge_time(node, foot, stack, vdd, clock_edge):
    """Seconds from CLK at 50% to NOD at the keeper threshold, t = Q/I plus a quarter of CLK's edge.

    Q is NOD's charge down to the threshold and FOOT's from where the high input left it during the
    precharge down to where the stack conducts. The footer reaches its full current only at the top
    of CLK's edge, and a current rising linearly from CLK's 50% point costs a quarter of the edge.
    """
    if stack.current <= 0:
        raise HandCalcError(f"stack current must be positive, not {stack.current:g} A")
    if not 0 < stack.threshold < vdd:
        raise HandCalcError(f"keeper threshold {stack.threshold:g} V is not between 0 and {vdd:g} V")
    if clock_edge < 0:
        raise HandCalcError(f"clock edge must not be negative, not {clock_edge:g} s")
    charge = node.total * (vdd - stack.threshold) + foot.total * max(stack.foot_precharged - stack.foot_on, 0.0)
    return charge / stack.current + clock_edge / 4
