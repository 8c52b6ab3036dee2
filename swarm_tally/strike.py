import argparse
import bisect
import importlib
import math
import re
import resource
import subprocess
import sys
import time
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from swarm_tally import FlowError, spice
from swarm_tally.spice import Device, driven, read_devices

# (τα, τβ) in ps
TAUS = ((50, 10), (100, 25), (164, 50), (250, 50))
SCREEN_FC = 25
INTERNAL_FC = 250
TOP_FC = 1000
STEPS = 10

# the operating point holds the stored value, so the first strike starts right after time zero
START_PS = 20

# a strike's slot holds the pulse (SLOT_TAUS τα), the recovery and the hold's own delay
SLOT_TAUS = 5
RECOVERY_PS = 500

# before each strike every node must be back within this share of VDD of its operating point, and at the end of a
# strike's window every storage net
RECOVERED = 0.1

# a strike whose storage nets are short at the end of its window is followed over this many doublings of the window
FOLLOWS = 3

# fixed step control: a fifth of τβ throughout, which resolves the rise of the pulse
STEP_SHARE = 0.2

# following step control: breakpoints at each strike's start and every τβ after it up to BREAKS[-1], where ngspice
# cuts its step, and FREE_STEP_PS elsewhere. Breakpoints up to 3 τβ left the CE1 series nodes of sw_trlat_1 at slow
# 2 fC below a 0.05 τβ step throughout, and up to 8 τβ agree with it.
BREAKS = (0, 1, 2, 3, 4, 5, 6, 7, 8)
FREE_STEP_PS = 100

# count bound per strike, about ten times the points that one takes
STRIKE_POINTS = 400

# a recovery stop takes the point that the breakpoint puts on a strike's start, within NEAR_PS, and fires a little
# above the limit that the waves are judged by, so that every stop is a recovery that the waves confirm
NEAR_PS = 0.01
WATCH_MARGIN = 1e-3

SOLVER = spice.SOLVER

# delay measurement: the pin steps at EDGE_PS and back WINDOW_PS later, each edge a RAMP_PS ramp. A toggle bit's
# master and slave δ both run after the falling clock edge, about 6 ns at slow, before the rising edge comes.
EDGE_PS = 100
RAMP_PS = 20
WINDOW_PS = 10000
DELAY_STEP_PS = 10

SUPPLIES = ("VDD", "VSS")
CASE = re.compile(r"strike_case (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)")
ZERO = re.compile(r"strike_zero (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)")
TRANSIENT = re.compile(r"(?m)^strike_transient (\S+) (\S+) (\S+) (\S+)\s*$")
LEVEL = re.compile(r"(?m)^strike_level (\S+) (\S+) (\S+)")
DELAY = re.compile(r"(?m)^strike_delay (\S+) (\S+) (\S+)\s*$")


@dataclass(frozen=True)
class Delay:
    """A delay between a held stage and the output, which every strike in the hold must wait for. It is measured with
    the inputs at levels and pin stepped to the other level and back, with each stored value. Each leg runs from the
    first crossing of its start to the first crossing of its end after an edge of pin, the larger where both edges
    give one, and a leg that neither edge gives fails. The legs (start to end, then each of legs) add up, and the
    larger sum of the two stored values counts."""
    levels: tuple
    pin: str
    start: str
    end: str
    legs: tuple = ()

    @property
    def path(self):
        return ((self.start, self.end), *self.legs)


@dataclass(frozen=True)
class Hold:
    """Input levels that hold the cell: 0, 1, or 'other' for the level opposite the stored value. storage, pairs of
    net and level, gives the storage nets of this hold in place of the cell's own (a flip-flop's master carries the
    stored value at one clock level and its complement at the other)."""
    name: str
    levels: tuple
    delay: Delay | None = None
    storage: tuple | None = None


@dataclass
class Subject:
    cell: str
    netlist: Path
    ports: list
    inputs: list
    outputs: list
    holds: list
    storage: dict
    devices: list = field(default_factory=list)
    # {hold: nets} of the data input stage that is open in each hold
    data: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Case:
    hold: str
    stored: int
    node: str
    tau: tuple

    @property
    def label(self):
        return f"{self.hold}:{self.stored}:{self.node}:{self.tau[0]}/{self.tau[1]}"


@dataclass(frozen=True)
class Run:
    """One strike's outcome. doublings counts the doublings of the window that the strike was followed over, short
    marks an upset by a storage net still short after the last of them, and crossing is the time in ps from the
    strike's start to an output crossing that ended the run."""
    charge: float
    upset: bool
    doublings: int = field(default=0, compare=False)
    short: bool = field(default=False, compare=False)
    crossing: float | None = field(default=None, compare=False)


@dataclass(frozen=True)
class Critical:
    """The least charge that upsets, None where nothing up to the top charge did."""
    charge: float | None
    monotonic: bool = True
    runs: int = 0

    def words(self):
        if self.charge is None:
            return f"none up to {TOP_FC} fC"
        return f"{self.charge:.0f} fC" + ("" if self.monotonic else ", not monotonic")


@dataclass(frozen=True)
class Sequence:
    """The strikes of one hold, stored value and τ pair, made one after another, each in a slot of its own."""
    hold: str
    stored: int
    tau: tuple
    slot: float
    charges: tuple

    @property
    def label(self):
        return f"{self.hold}:{self.stored}:{self.tau[0]}/{self.tau[1]}"

    def start(self, first, index):
        return START_PS + (index - first) * self.slot

    def stop(self, first):
        return self.start(first, len(self.charges))


# netlist and node classes

def _stages(devices, stop):
    """Nets joined by transistor channels, never through a supply or an input pin."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in devices:
        ends = [net for net in (device.drain, device.source) if net.upper() not in stop]
        for net in ends:
            find(net)
        if len(ends) == 2:
            parent[find(ends[0])] = find(ends[1])
    groups = {}
    for net in parent:
        groups.setdefault(find(net), set()).add(net)
    return {net: groups[find(net)] for net in parent}


def classify(devices, nets, inputs, outputs):
    """Each node struck, 'output' or 'internal'. The output set is every output, the stages that drive the
    outputs, and the nets that those stages take at their gates (nq) with the stages that drive those."""
    stop = {name.upper() for name in (*SUPPLIES, *inputs)}
    stage = _stages(devices, stop)
    found = {net: "internal" for net in nets if net.upper() not in stop}
    by_name = {net.upper(): net for net in found}
    missing = [name for name in outputs if name.upper() not in by_name]
    if missing:
        raise FlowError(f"output {missing[0]} is not a net of the cell's transistors")
    first = set()
    for name in outputs:
        first |= stage.get(by_name[name.upper()], {by_name[name.upper()]})
    driving = {device.gate for device in devices if device.drain in first or device.source in first}
    second = set()
    for net in driving:
        if net.upper() not in stop and net not in first:
            second |= stage.get(net, {net})
    for net in first | second:
        found[net] = "output"
    return found


def describe(net, devices):
    """The devices whose channels meet at a net, for nets that the extraction named."""
    touching = [device for device in devices if net in (device.drain, device.source)]
    kinds = sorted({device.kind.upper() for device in touching})
    gates = sorted({device.gate for device in touching})
    return f"{' and '.join(kinds)} channels, gates {' '.join(gates)}" if touching else "gates only"


def cell_module(cell):
    try:
        return importlib.import_module(f"swarm_tally.cells.{cell}")
    except ModuleNotFoundError:
        raise FlowError(f"no cell module swarm_tally.cells.{cell}") from None


def subject(cell, netlist, module=None):
    """What the bench needs of a cell: ports, holding input levels and the nets that set the stored value. A cell
    module with HOLDS is a flip-flop, which needs no LOGIC."""
    module = module or cell_module(cell)
    storage = getattr(module, "STORAGE", None)
    if not storage:
        raise FlowError(f"{cell} names no STORAGE nets, so it is no storage cell")
    directions = dict(module.PORTS)
    if getattr(module, "HOLDS", None) is not None:
        return flip_flop(cell, netlist, module)
    logic = module.LOGIC
    if not logic.latch:
        raise FlowError(f"{cell}: only a latch's hold is known to the strike bench")
    levels = []
    for pin in logic.inputs:
        if pin == logic.enable:
            levels.append((pin, 1 - logic.enable_level))
        elif pin == logic.data:
            levels.append((pin, "other"))
        else:
            raise FlowError(f"{cell}: input {pin} has no level in hold")
    return Subject(cell, Path(netlist), [], list(logic.inputs),
                   [pin for pin, direction in directions.items() if direction == "output"],
                   [Hold("hold", tuple(levels))], dict(storage))


def _open_stage(cell, module, hold, nets):
    """'master' or 'slave', the stage whose data input nets these are."""
    for stage, prefix in (("master", module.MASTER), ("slave", module.SLAVE)):
        if nets and all(net.upper().startswith(prefix.upper()) for net in nets):
            return stage
    raise FlowError(f"{cell}: the data nets {' '.join(nets) or '(none)'} of hold {hold} are not all of one stage")


def flip_flop(cell, netlist, module):
    """A flip-flop's holds from HOLDS, each with its own storage nets and levels from STORAGE[hold]. In the hold in
    which the slave is open, a master upset reaches the output through the slave's input stage, δ, write gate and
    output stage, so that hold waits for a delay in two legs measured with the clock pin stepped away and back: from
    the master's output to the slave's δ output after the edge that opens the master, and from the clock pin to the
    slave's output after the edge that opens the slave."""
    directions = dict(module.PORTS)
    inputs = [pin for pin, direction in directions.items() if direction == "input"]
    outputs = [pin for pin, direction in directions.items() if direction == "output"]
    holds, storage = module.HOLDS, module.STORAGE
    data = getattr(module, "DATA_NETS", None) or {}
    if not holds:
        raise FlowError(f"{cell}: HOLDS names no hold")
    for name, levels in holds.items():
        unknown = [pin for pin in levels if pin not in inputs]
        if unknown:
            raise FlowError(f"{cell}: hold {name} sets {unknown[0]}, which is no input")
        missing = [pin for pin in inputs if pin not in levels]
        if missing:
            raise FlowError(f"{cell}: input {missing[0]} has no level in hold {name}")
        wrong = [(pin, level) for pin, level in levels.items() if level not in (0, 1, "other")]
        if wrong:
            raise FlowError(f"{cell}: {wrong[0][0]} is at {wrong[0][1]!r} in hold {name}, not 0, 1 or 'other'")
        nets = storage.get(name) if isinstance(storage.get(name), dict) else None
        if not nets:
            raise FlowError(f"{cell}: STORAGE gives no storage nets of hold {name}")
        odd = [net for net, level in nets.items() if level not in (0, 1)]
        if odd:
            raise FlowError(f"{cell}: storage net {odd[0]} of hold {name} has level {nets[odd[0]]!r}, not 0 or 1")
        if name not in data:
            raise FlowError(f"{cell}: DATA_NETS gives no data input nets of hold {name}")
    if len(holds) != 2:
        raise FlowError(f"{cell}: a flip-flop holds at two clock levels, not in {len(holds)} holds")
    first, second = holds.values()
    clocks = [pin for pin in inputs if first[pin] != second[pin]]
    if len(clocks) != 1 or {first[clocks[0]], second[clocks[0]]} != {0, 1}:
        raise FlowError(f"{cell}: its holds must differ in one clock pin held at 0 and at 1, not in "
                        f"{' '.join(clocks) or 'none'}")
    clock = clocks[0]
    stages = {name: _open_stage(cell, module, name, data[name]) for name in holds}
    if sorted(stages.values()) != ["master", "slave"]:
        raise FlowError(f"{cell}: one hold must open the master and the other the slave, not "
                        f"{' and '.join(stages.values())}")
    keepers = getattr(module, "KEEPERS", None) or {}
    if set(keepers) != {"master", "slave"} or any(len(nets) != 4 for nets in keepers.values()):
        raise FlowError(f"{cell}: KEEPERS must give held, other, node and output of the master and of the slave")
    made = []
    for name, levels in holds.items():
        delay = None
        if stages[name] == "slave":
            delay = Delay(tuple(levels.items()), clock, keepers["master"][3], module.SLAVE + _delay_net(module),
                          ((clock, keepers["slave"][3]),))
        made.append(Hold(name, tuple(levels.items()), delay, tuple(storage[name].items())))
    return Subject(cell, Path(netlist), [], inputs, outputs, made, {}, data={name: tuple(data[name]) for name in holds})


def _delay_net(module):
    """The δ output of a stage built as sw_trlat_1."""
    found = getattr(module, "DELAY_NET", None)
    if found:
        return found
    from swarm_tally.cells import sw_trlat_1
    return sw_trlat_1.DELAY_NET


def storage_of(subject, hold):
    """{net: level} of the storage nets in a hold, 1 where the net carries the stored value."""
    return dict(hold.storage) if hold.storage is not None else subject.storage


def check(subject):
    ports, devices, nets = read_devices(subject.netlist, subject.cell)
    upper = [port.upper() for port in ports]
    for pin in [*subject.inputs, *subject.outputs, *SUPPLIES]:
        if pin.upper() not in upper:
            raise FlowError(f"{subject.netlist}: {subject.cell} has no {pin} pin")
    others = [port for port in ports if port.upper() not in
              {pin.upper() for pin in (*subject.inputs, *subject.outputs, *SUPPLIES)}]
    if others:
        raise FlowError(f"{subject.netlist}: {subject.cell} has pins {' '.join(others)}, which the strike bench does not drive")
    known = {net.lower() for net in nets}
    wanted = dict.fromkeys([*subject.storage, *[net for hold in subject.holds for net in storage_of(subject, hold)]])
    missing = [net for net in wanted if net.lower() not in known]
    if missing:
        raise FlowError(f"{subject.netlist}: storage net {missing[0]} of {subject.cell} is not in the netlist")
    missing = [net for nets in subject.data.values() for net in nets if net.lower() not in known]
    if missing:
        raise FlowError(f"{subject.netlist}: data input net {missing[0]} of {subject.cell} is not in the netlist")
    subject.ports = ports
    subject.devices = devices
    return classify(devices, nets, subject.inputs, subject.outputs)


def check_taus(taus):
    for alpha, beta in taus:
        if not (alpha > beta > 0):
            raise FlowError(f"τα {alpha:g} ps and τβ {beta:g} ps make no pulse: τα must be above τβ, and τβ above 0")
    return tuple(taus)


def pick_nodes(classes, names):
    """Nodes by name. A name such as x1+x5 strikes several nodes at once, each with the full charge."""
    if names in (None, ["all"]):
        return sorted(classes, key=lambda net: (classes[net] != "output", net.lower()))
    by_name = {net.lower(): net for net in classes}
    picked = []
    for name in names:
        parts = name.split("+")
        unknown = [part for part in parts if part.lower() not in by_name]
        if unknown:
            raise FlowError(f"{unknown[0] or name} is no node of the cell (nodes: {' '.join(sorted(classes))})")
        if len({part.lower() for part in parts}) < len(parts):
            raise FlowError(f"{name} names a node twice")
        picked.append("+".join(by_name[part.lower()] for part in parts))
    return picked


def parts(node):
    return node.split("+")


def node_class(classes, node):
    """A group of nodes belongs to the output set where any of its nodes does."""
    return "output" if any(classes[part] == "output" for part in parts(node)) else "internal"


# decks

def _pin_level(level):
    return "{(1-stored)*vdd}" if level == "other" else f"{{{level}*vdd}}"


def _port(port):
    return port.lower()


def _node(subject, net):
    """A port is struck at the top level, where the instance's port is the same node."""
    return _port(net) if net.upper() in {port.upper() for port in subject.ports} else f"xdut.{net.lower()}"


def _circuit(subject, levels, storage, stepped=None, seeded=False):
    """Supplies, inputs, nodesets of the stored value ({net: level} in storage) and of the nets that inverters drive
    from the held inputs, and the cell. stepped is (pin, pwl points) or None. seeded adds the nets that inverters
    drive from the storage nets, and those of a stepped pin at its first level."""
    lines = ["vsupply vdd 0 {vdd}", "vground vss 0 0"]
    held = dict(levels)
    for pin in subject.inputs:
        if stepped and pin == stepped[0]:
            lines.append(f"vin_{pin.lower()} {pin.lower()} 0 pwl({stepped[1]})")
        else:
            lines.append(f"vin_{pin.lower()} {pin.lower()} 0 {_pin_level(held[pin])}")
    for net, level in storage.items():
        lines.append(f".nodeset v(xdut.{net.lower()})={{{'stored' if level else '(1-stored)'}*vdd}}")
    if seeded or not stepped:
        levels = {pin: "(1-stored)" if level == "other" else str(level) for pin, level in held.items()}
        # a toggle bit's data input comes from its own output, so no held pin reaches its input stages and δ,
        # and an operating point that falls back on gmin stepping lands in either stored state
        if seeded:
            levels |= {net: "stored" if level else "(1-stored)" for net, level in storage.items()}
        lines += spice.driven_nodesets(subject.devices, levels, [*storage, *subject.ports])
    return lines + [f"xdut {' '.join(_port(port) for port in subject.ports)} {subject.cell}"]


def storage_nets(subject, nets, hold):
    """The nets of nets that are storage nets in hold, in the netlist's own spelling."""
    by_name = {net.lower(): net for net in nets}
    storage = storage_of(subject, hold)
    missing = [net for net in storage if net.lower() not in by_name]
    if missing:
        raise FlowError(f"storage net {missing[0]} of {subject.cell} has no level")
    return sorted((by_name[net.lower()] for net in storage), key=str.lower)


def _largest(terms, pick="max"):
    # a balanced tree of max() or min() over one source per net, which parses and runs far faster than a chain
    while len(terms) > 1:
        terms = [f"{pick}({terms[index]},{terms[index + 1]})" if index + 1 < len(terms) else terms[index]
                 for index in range(0, len(terms), 2)]
    return terms[0]


def window_ends(stop):
    """Ends of the window of a strike at START_PS and of each of its doublings, from the window's own end."""
    return [START_PS + (stop - START_PS) * 2 ** number for number in range(FOLLOWS + 1)]


def bench(subject, hold, nodes, signs, follow=True, levels=None, alone=False):
    """The circuit of every strike deck, with one source per node (one per net of a group), and the breakpoint
    source. Strike index sits in slot index - first, where first is the voltage of 'first', and a strike before first
    is off. levels ({stored: {net: level}}) adds the sources 'watch', the largest distance of any net from its level,
    and 'near', the time to the nearest strike's start. With alone set every strike is made alone at START_PS, the
    following step puts breakpoints on that slot only, and levels add instead 'storage', the largest distance of a
    storage net from its level, and 'ends', the time to the nearest end of the window or of a doubling before the
    last."""
    lines = [SOLVER, ".param stored=0 ta=50 tb=10 slot=750 first=0 " +
             " ".join(f"q{index}=0" for index in range(len(nodes))),
             *_circuit(subject, hold.levels, storage_of(subject, hold), seeded=hold.storage is not None)]
    if nodes:
        # first is a source rather than a parameter, so that alter moves the strikes without a reset
        lines.append("vfirst first 0 {first}")
    for index, node in enumerate(nodes):
        start = f"(({START_PS}+({index}-v(first))*{{slot}})*1e-12)"
        for number, net in enumerate(parts(node)):
            one, zero = signs[net]
            # current out of a node at 1, into a node at 0
            sign = f"(stored*{one}+(1-stored)*{zero})"
            # numparam pastes a braced value without brackets around it, so every one is bracketed here
            amplitude = f"({{{sign}*1e-15/((ta-tb)*1e-12)}})*v(charge{index})"
            # uramp keeps the pulse at zero before its start, and exp from overflowing for strikes far ahead
            shape = f"(exp(-uramp(time-{start})/({{ta*1e-12}}))-exp(-uramp(time-{start})/({{tb*1e-12}})))"
            lines.append(f"bstrike{index}_{number} {_node(subject, net)} 0 "
                         f"i=(v(first) < {index + 0.5} ? {amplitude}*{shape} : 0)")
        # the charge in fC is a source too, so that a bisection needs no reset between its runs
        lines.append(f"vcharge{index} charge{index} 0 {{q{index}}}")
    if nodes and (follow or alone):
        corners = ["0 0"]
        for position in range(1 if alone else len(nodes)) if follow else []:
            corners += [f"{{({START_PS}+{position}*slot+{share}*tb)*1e-12}} {number % 2}"
                        for number, share in enumerate(BREAKS)]
        if alone:
            # a point on the end of the window and of each doubling, where the storage nets are judged
            corners += [f"{{({START_PS}+{2 ** number}*slot)*1e-12}} {(number + 1) % 2}"
                        for number in range(FOLLOWS + 1)]
        lines += [f"vbreak breaks 0 pwl({' '.join(corners)})", "rbreak breaks 0 1meg"]
    if levels:
        if not alone:
            # ps from the nearest strike's start
            lines.append(f"bnear near 0 v=abs((time*1e12-{START_PS})-{{slot}}*floor((time*1e12-{START_PS})/{{slot}}"
                         "+0.5))")
        watched = storage_nets(subject, levels[0], hold) if alone else sorted(levels[0], key=str.lower)
        terms = []
        for number, net in enumerate(watched):
            level = f"{{stored*{levels[1][net]:.9g}+(1-stored)*{levels[0][net]:.9g}}}"
            lines.append(f"bdistance{number} distance{number} 0 v=abs(v({_node(subject, net)})-({level}))")
            terms.append(f"v(distance{number})")
        if alone:
            ends = [f"abs(time*1e12-{START_PS}-{2 ** number}*{{slot}})" for number in range(FOLLOWS)]
            lines += [f"bstorage storage 0 v={_largest(terms)}", f"bends ends 0 v={_largest(ends, 'min')}"]
        else:
            lines.append(f"bwatch watch 0 v={_largest(terms)}")
    return lines


def levels_control(subject, nets):
    control = []
    for stored in (0, 1):
        control += [f"alterparam stored={stored}", "reset", "op"]
        for net in nets:
            control += [f"let level = v({_node(subject, net)})", f'echo "strike_level {stored} {net} $&level"']
        control.append("destroy all")
    return control


def delay_nets(delay):
    return list(dict.fromkeys(net for leg in delay.path for net in leg))


def delay_windows():
    """(from, to) in ps after each edge of the delay's pin."""
    back = EDGE_PS + WINDOW_PS
    return [(EDGE_PS, back), (back, back + WINDOW_PS)]


def delay_deck(subject, setting, delay, storage, seeded=False):
    """A transient for each stored value with the delay's input levels and its pin stepped to the other level and
    back, each writing the waves of the delay's nets to delay_STORED."""
    level = dict(delay.levels)[delay.pin]
    if level not in (0, 1):
        raise FlowError(f"the delay's pin {delay.pin} must start at 0 or 1, not {level}")
    back = EDGE_PS + WINDOW_PS
    points = [(0, level), (EDGE_PS, level), (EDGE_PS + RAMP_PS, 1 - level), (back, 1 - level),
              (back + RAMP_PS, level)]
    pwl = " ".join(f"{at * 1e-12:.6g} {{{value}*vdd}}" for at, value in points)
    lines = [SOLVER, ".param stored=0", *_circuit(subject, delay.levels, storage, (delay.pin, pwl), seeded)]
    stop = back + WINDOW_PS
    columns = " ".join(f"v({_node(subject, net)})" for net in delay_nets(delay))
    limit = spice.bound(stop / 1000, DELAY_STEP_PS)
    control = ["set wr_singlescale", "set wr_vecnames"]
    for stored in (0, 1):
        control += [f"alterparam stored={stored}", "reset", f"stop after {limit}",
                    f"tran 1p {stop}p 0 {DELAY_STEP_PS}p", f"wrdata delay_{stored} {columns}",
                    "let reached = vecmax(time)", "let points = length(time)",
                    f'echo "strike_delay {stored} $&reached $&points"', "destroy all"]
    legs = ", ".join(f"{start} to {end}" for start, end in delay.path)
    return spice.deck(f"delay of {subject.cell} from {legs}", setting.header, subject.netlist, lines, control), stop, \
        limit


def crossings(times, wave, level, low, high):
    """Times at which wave crosses level between low and high, each between the points around it."""
    found = []
    for position in range(1, len(times)):
        before, after = wave[position - 1] - level, wave[position] - level
        if (before < 0) == (after < 0):
            continue
        at = times[position - 1] + before / (before - after) * (times[position] - times[position - 1])
        if low <= at < high:
            found.append(at)
    return found


def leg_delay(where, times, waves, leg, pin, stored, windows, level):
    """The delay of one leg (start, end) from its waves, the larger over the windows that give a pair of crossings."""
    start, end = leg
    found = []
    for low, high in windows:
        starts = crossings(times, waves[start], level, low, high)
        ends = crossings(times, waves[end], level, low, high)
        if not starts or not ends:
            continue
        if ends[0] <= starts[0]:
            raise FlowError(f"{where} from {start} to {end} with {stored} stored: {end} crosses VDD/2 at "
                            f"{ends[0]:.6g} ps, before {start} at {starts[0]:.6g} ps")
        found.append(ends[0] - starts[0])
    if not found:
        raise FlowError(f"{where} from {start} to {end} was not measured: after neither edge of {pin} with "
                        f"{stored} stored does {start} cross VDD/2 and {end} follow")
    return max(found)


def path_delay(where, delay, waves, level, windows=None):
    """(delay in ps, [each leg's larger delay]) from {stored: (times, {net: wave})}: the larger over the stored values
    of the legs' sum."""
    windows = windows or delay_windows()
    missing = [stored for stored in (0, 1) if stored not in waves]
    if missing:
        raise FlowError(f"{where} has no waves with {missing[0]} stored")
    sums, legs = [], [0.0] * len(delay.path)
    for stored in (0, 1):
        times, found = waves[stored]
        values = [leg_delay(where, times, found, leg, delay.pin, stored, windows, level) for leg in delay.path]
        sums.append(sum(values))
        legs = [max(old, new) for old, new in zip(legs, values)]
    return max(sums), legs


def _stops(subject, outputs, vdd):
    half = f"{vdd / 2:g}"
    return [f"stop when v({_port(name)}) {'lt' if level else 'gt'} {half}" for name, level in outputs.items()]


def _tran(stop_ps, step_ps, follow):
    # a stop that fired on the last step of the run before can leave a pause pending, which halts this run at its
    # first point, so such a run is started once more
    command = f"tran {1 if follow else step_ps:.6g}p {stop_ps:.9g}p 0 {step_ps:.6g}p"
    return [command, "if length(time) lt 2", "  destroy all", f"  {command}", "end"]


def _step(tau, follow):
    return FREE_STEP_PS if follow else STEP_SHARE * tau[1]


def _limit(stop_ps, strikes, tau, follow):
    """The count bound of a transient. spice.bound counts points at the step limit, and a following step adds the
    points of each strike's rise."""
    return spice.bound(stop_ps / 1000, _step(tau, follow)) + (strikes * STRIKE_POINTS if follow else 0)


def _settle(vdd):
    """A stop at the end of the window or of a doubling before the last, once every storage net is back. It fires a
    little below the limit that the run is judged by, so that every such stop is a recovery that the judgement
    confirms."""
    return f"stop when v(ends) lt {NEAR_PS:g} when v(storage) lt {RECOVERED * vdd * (1 - WATCH_MARGIN):.6g}"


def _upset_lines(outputs, vdd):
    """Vectors 'upset', 1 where any output crossed VDD/2 in the run just made, 'reached', 'points', 'distance', the
    largest distance of a storage net from its level at the run's end, and 'outcome', 1 where either upsets."""
    half = f"{vdd / 2:g}"
    lines = ["let reached = vecmax(time) * 1e12", "let points = length(time)", "let upset = 0"]
    for name, level in outputs.items():
        node = f"v({_port(name)})"
        lines.append(f"if vecmin({node}) lt {half}" if level else f"if vecmax({node}) gt {half}")
        lines += ["  let upset = 1", "end"]
    return lines + ["let distance = v(storage)[length(time) - 1]", "let outcome = upset",
                    f"if distance gt {RECOVERED * vdd:.6g}", "  let outcome = 1", "end"]


def _settings(stored, tau, slot, first):
    return [f"alterparam stored={stored}", f"alterparam ta={tau[0]}", f"alterparam tb={tau[1]}",
            f"alterparam slot={slot:.12g}", f"alterparam first={first}"]


def case_setups(cases, slots):
    """(case, source index, lines that put the case in place) for each case of [(case, source index)], grouped by
    stored value and τ pair. A reset puts a group's values in place and takes every charge off, and alter moves the
    case's strike to START_PS. The case before in the group has its charge taken off, because its strike would
    otherwise fire again in the window or a doubling of this one."""
    previous = None
    for case, index in sorted(cases, key=lambda item: (item[0].stored, item[0].tau)):
        if previous and (previous[0].stored, previous[0].tau) == (case.stored, case.tau):
            lines = [f"alter @vcharge{previous[1]}[dc] = 0"]
        else:
            lines = [*_settings(case.stored, case.tau, slots[case], index), "reset"]
        yield case, index, lines + [f"alter @vfirst[dc] = {index}"]
        previous = case, index


def run_block(subject, outputs, case, index, vdd, slot, follow):
    """One transient of strike index at the charge in the vector 'charge' (fC), alone at START_PS. It stops as soon
    as an output crosses VDD/2, or at the end of the window or of a doubling before the last once every storage net
    is back, and otherwise runs to the end of the last doubling. The lines of case_setups must come first."""
    stop = START_PS + slot
    end = window_ends(stop)[-1]
    step = _step(case.tau, follow)
    limit = _limit(end, 1, case.tau, follow)
    lines = [f"alter @vcharge{index}[dc] = $&charge", "delete all", *_stops(subject, outputs, vdd), _settle(vdd),
             f"stop after {limit}", *_tran(end, step, follow), *_upset_lines(outputs, vdd)]
    return lines + [f'echo "strike_case {case.label} $&charge $&upset $&reached $&points {stop:.9g} {limit} '
                    '$&distance"', "set outcome = $&outcome", "destroy all", "setplot const"]


def zero_block(subject, outputs, stored, hold, vdd, tau, slot, follow):
    """A run with no charge over the longest slot, which must hold the stored value."""
    stop = START_PS + slot
    step = _step(tau, follow)
    limit = _limit(stop, 1, tau, follow)
    lines = [*_settings(stored, tau, slot, 0), "reset", "delete all", *_stops(subject, outputs, vdd),
             f"stop after {limit}", *_tran(stop, step, follow), *_upset_lines(outputs, vdd)]
    return lines + [f'echo "strike_zero {hold} {stored} $&upset $&reached $&points {stop:.9g} {limit} $&distance"',
                    "destroy all", "setplot const"]


def sequence_control(subject, outputs, plan, first, nets, vdd, tag, zero=False):
    """Transients of a sequence from strike first on, in a loop bounded by the strikes left. Each transient stops at an
    output crossing or at a strike before which 'watch' lies above RECOVERED VDD, and the next one starts from the op
    at the strike after the upset or at the strike that had to wait. Each writes the waves of every net to tag_N and
    prints where it started, and Python judges it again from its waves. A zero run is one transient with every
    strike off. Returns the lines and the count bound of each transient."""
    count = len(plan.charges)
    limit = _limit(plan.stop(first), count - first, plan.tau, True)
    columns = " ".join(f"v({_node(subject, net)})" for net in nets)
    lines = [f"alterparam stored={plan.stored}", f"alterparam ta={plan.tau[0]}", f"alterparam tb={plan.tau[1]}",
             f"alterparam slot={plan.slot:.12g}", *[f"alterparam q{index}={charge:g}"
                                                    for index, charge in enumerate(plan.charges)]]
    if zero:
        stop = plan.stop(0)
        return lines + [f"alterparam first={count}", "reset", "delete all", *_stops(subject, outputs, vdd),
                        f"stop after {limit}", *_tran(stop, FREE_STEP_PS, True), f"wrdata {tag}_0 {columns}",
                        "let reached = vecmax(time) * 1e12", "let points = length(time)",
                        f'echo "strike_transient {tag}_0 0 $&reached $&points"', "destroy all"], limit
    watch = f"{RECOVERED * vdd * (1 + WATCH_MARGIN):.6g}"
    recovery = (f"stop when v(near) lt {NEAR_PS:g} when v(watch) gt {watch} "
                f"when time gt {(plan.start(0, 1) - NEAR_PS) * 1e-12:.12g}")
    command = f"tran 1p $&seconds 0 {FREE_STEP_PS:g}p"
    body = ["alter @vfirst[dc] = $first", "delete all", *_stops(subject, outputs, vdd), recovery,
            f"stop after {limit}", f"let stop = {START_PS} + ({count} - $first) * {plan.slot:.12g}",
            "let seconds = stop * 1e-12", command, "if length(time) lt 2", "  destroy all", f"  {command}", "end",
            f"wrdata {tag}_$made {columns}", "let reached = vecmax(time) * 1e12", "let points = length(time)",
            f'echo "strike_transient {tag}_$made $first $&reached $&points"',
            # the strike whose slot holds the end, and the one after it unless the run stopped on a strike's start
            f"let position = floor((reached - {START_PS}) / {plan.slot:.12g})",
            "let next = $first + position + 1",
            f"if reached lt {START_PS} + position * {plan.slot:.12g} + {NEAR_PS}", "  let next = $first + position",
            "end",
            f"if reached gt stop - {NEAR_PS}", f"  let next = {count}", "end",
            "if next lt $first + 1", "  let next = $first + 1", "end",
            "let following = $made + 1", 'set first = "$&next"', 'set made = "$&following"', "destroy all"]
    return lines + ["reset", f"set first = {first}", "set made = 0", f"repeat {count - first}",
                    f"  if $first lt {count}", *["    " + line for line in body], "  end", "end"], limit


def screen_control(subject, output_levels, cases, charges, vdd, slots, follow):
    control = []
    for case, index, setup in case_setups(cases, slots):
        block = run_block(subject, output_levels[case.stored], case, index, vdd, slots[case], follow)
        control += setup
        for charge in charges[case]:
            control += [f"let charge = {charge}", *block]
    return control


def study_control(subject, output_levels, cases, vdd, slots, follow):
    """The top charge, the screen's charges and, where the top charge upsets, bisection in STEPS steps."""
    control = []
    for case, index, setup in case_setups(cases, slots):
        block = run_block(subject, output_levels[case.stored], case, index, vdd, slots[case], follow)
        inner = ["  " + line for line in block]
        control += [*setup, f"let charge = {TOP_FC}", *block, "set top = $outcome",
                    f"let charge = {SCREEN_FC}", *block, f"let charge = {INTERNAL_FC}", *block,
                    "if $top gt 0.5", "  let lo = 0", f"  let hi = {TOP_FC}", f"  repeat {STEPS}",
                    "    let charge = (lo + hi) / 2", *["  " + line for line in inner],
                    "    if $outcome gt 0.5", "      let hi = charge", "    else", "      let lo = charge", "    end",
                    "  end", "end"]
    return control


# results

def _numbers(name, words):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise FlowError(f"{name}: unreadable result {' '.join(words)}") from None
    if not all(math.isfinite(value) for value in values):
        raise FlowError(f"{name}: unreadable result {' '.join(words)}")
    return values


def settle(where, ends, reached, crossing, distance, allowed):
    """(upset, doublings, short) of one strike from the ends of its window and of its doublings. crossing is the time
    of the first output crossing or None, and distance(end) the largest distance of a storage net from its level at
    end. The strike upsets at a crossing up to the end judged, and holds at the first end at which every storage net
    is back within allowed. One that is still short at the last end upsets, and short marks that case."""
    for number, end in enumerate(ends):
        if crossing is not None and crossing <= end:
            return True, number, False
        if spice.ended_short(reached, end, NEAR_PS):
            raise FlowError(f"{where} ended at {reached:.6g} ps, before its window's end at {end:.6g} ps")
        if distance(end) <= allowed:
            return False, number, False
    return True, len(ends) - 1, True


def _result(name, words, vdd):
    """One printed run, which must neither hit its count bound nor end before the end that decides it. The printed
    distance is that of the run's last point, and an end that the run went past had a storage net short there."""
    charge, crossed, reached, points, stop, limit, distance = _numbers(name, words)
    spice.check_bound(name, reached, round(points), round(limit), unit="ps")

    def at(end):
        return distance if reached <= end + max(1e-5 * end, NEAR_PS) else math.inf

    upset, doublings, short = settle(name, window_ends(stop), reached, reached if crossed else None, at,
                                     RECOVERED * vdd)
    return Run(charge, upset, doublings, short, reached - START_PS if crossed else None)


def parse_runs(text, vdd):
    runs, zeros = {}, {}
    for label, *words in CASE.findall(text):
        run = _result(f"{label}: the {words[0]} fC run", words, vdd)
        runs.setdefault(label, []).append(run)
    for hold, stored, *words in ZERO.findall(text):
        if not stored.isdigit():
            raise FlowError(f"{hold}: unreadable stored value {stored} of the run without charge")
        where = f"{hold} {stored}: the run without charge"
        crossed, reached, points, stop, limit, distance = _numbers(where, words)
        spice.check_end(where, reached, round(points), round(limit), stop, crossed=bool(crossed), unit="ps")
        zeros[(hold, int(stored))] = bool(crossed) or distance > RECOVERED * vdd
    return runs, zeros


def parse_transients(text):
    """{wave name: (first strike, end in ps, time points)} of every sequence transient printed."""
    return {name: tuple(_numbers(f"the transient {name}", words)) for name, *words in TRANSIENT.findall(text)}


def read_levels(text, nets):
    found = {}
    for stored, net, level in LEVEL.findall(text):
        try:
            found.setdefault(int(stored), {})[net.lower()] = float(level)
        except ValueError:
            raise FlowError(f"unreadable level {level} of {net} with {stored} stored") from None
    for stored in (0, 1):
        missing = [net for net in nets if net.lower() not in found.get(stored, {})]
        if missing:
            raise FlowError(f"no operating point level of {missing[0]} with {stored} stored")
    return {stored: {net: found[stored][net.lower()] for net in nets} for stored in (0, 1)}


def read_wave(path, columns):
    """Times in ps and the waves of wrdata's single-scale columns, which must be the vectors asked for."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no waves written")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if [name.lower() for name in names] != ["time", *[column.lower() for column in columns]]:
        raise FlowError(f"{path}: columns {' '.join(names)}, not time and {' '.join(columns)}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise FlowError(f"{path}: unreadable waves") from None
    if not rows or any(len(row) != len(names) for row in rows):
        raise FlowError(f"{path}: unreadable waves")
    return [row[0] * 1e12 for row in rows], [[row[column] for row in rows] for column in range(1, len(names))]


def first_crossing(times, outputs, vdd):
    """Time of the first point at which any output (wave, held level) lies past VDD/2, or None."""
    half = vdd / 2
    for position, at in enumerate(times):
        if any((wave[position] < half) if level else (wave[position] > half) for wave, level in outputs):
            return at
    return None


def judge_sequence(where, plan, first, times, waves, levels, storage, outputs, vdd, reached, points, limit):
    """The strikes that one transient of a sequence decides, {index: upset}, and where the next transient starts with
    the reason, or None where the sequence is done. waves and levels are per net, storage names the storage nets,
    and outputs is [(wave, held level)]. An upset belongs to the last strike started before the crossing. A strike
    whose storage nets are not all back within RECOVERED VDD of their levels at the end of its window is judged None,
    and must be made again alone and followed over the doublings of its window. A strike before which any net lies
    more than RECOVERED VDD from its operating point is not judged, and the sequence is made again from it."""
    spice.check_bound(where, reached, points, limit, unit="ps")
    crossing = first_crossing(times, outputs, vdd)
    count = len(plan.charges)
    judged = {}
    for index in range(first, count):
        start = plan.start(first, index)
        if crossing is not None and crossing <= start:
            raise FlowError(f"{where}: an output crossed VDD/2 at {crossing:.6g} ps, before the strike at "
                            f"{start:.6g} ps")
        if reached < start - NEAR_PS:
            raise FlowError(f"{where} ended at {reached:.6g} ps, before the strike at {start:.6g} ps")
        # a breakpoint puts a point on the start itself, where the pulse is still zero
        sample = bisect.bisect_right(times, start + NEAR_PS) - 1
        away = [(net, wave[sample]) for net, wave in waves.items() if abs(wave[sample] - levels[net]) > RECOVERED * vdd]
        if away:
            net, value = away[0]
            if index == first:
                raise FlowError(f"{where}: {net} is at {value:.3f} V at the first strike, not at its operating point "
                                f"level {levels[net]:.3f} V")
            return judged, index, "recovery"
        end = start + plan.slot
        if crossing is not None and crossing <= end:
            judged[index] = True
            return judged, (index + 1 if index + 1 < count else None), "upset"
        if spice.ended_short(reached, end, NEAR_PS):
            mark = "the strike" if index + 1 < count else "its window's end"
            raise FlowError(f"{where} ended at {reached:.6g} ps, before {mark} at {end:.6g} ps")
        sample = bisect.bisect_right(times, end + NEAR_PS) - 1
        short = any(abs(waves[net][sample] - levels[net]) > RECOVERED * vdd for net in storage)
        judged[index] = None if short else False
    return judged, None, None


def judge(label, runs, zero_upset):
    """Critical charge of one case from its runs in any order. Every run that holds must lie below every run
    that upsets, or the case is not monotonic and its least upsetting charge is reported."""
    if zero_upset:
        raise FlowError(f"{label}: an output moves with no charge, so the bench or the cell is broken")
    if not runs:
        raise FlowError(f"{label}: no run")
    held = [run.charge for run in runs if not run.upset]
    upset = [run.charge for run in runs if run.upset]
    if any(run.charge <= 0 for run in runs if run.upset):
        raise FlowError(f"{label}: an output moves with no charge, so the bench or the cell is broken")
    if not upset:
        if max(held) < TOP_FC:
            raise FlowError(f"{label}: no run at {TOP_FC} fC")
        return Critical(None, True, len(runs))
    monotonic = not held or max(held) < min(upset)
    return Critical(min(upset), monotonic, len(runs))


def least(criticals):
    """(label, critical) of the least critical charge, the first of equals in the given order; None when none upsets."""
    found = [(label, critical) for label, critical in criticals.items() if critical.charge is not None]
    if not criticals:
        raise FlowError("no critical charge to choose from")
    if not found:
        return None
    return min(found, key=lambda item: item[1].charge)


# runs

class Runner:
    """ngspice processes side by side, each in a folder of its own, with many transients in each. With sequence set
    the screen strikes in sequence, and with follow unset every transient keeps the fixed step limit."""

    def __init__(self, subject, setting, classes, nodes, folder, workers, sequence=True, follow=True):
        self.subject, self.setting, self.classes, self.nodes = subject, setting, classes, nodes
        self.folder, self.workers = Path(folder), workers
        self.sequence, self.follow = sequence, follow
        self.runs = self.transients = 0
        self.reruns = {"upset": 0, "recovery": 0}
        self.seconds = 0.0
        self.lock = threading.Lock()
        self.signs, self.output_levels, self.found_levels, self.delays = {}, {}, {}, {}
        # {hold: [ps of each leg of its delay]}
        self.legs = {}
        # ps from the start of each upsetting strike in sequence to the crossing
        self.crossings = {}
        # {(case label, charge): Run} of every strike followed over at least one doubling of its window
        self.followed = {}

    @property
    def nets(self):
        return sorted((net for net in self.classes if "+" not in net), key=str.lower)

    def _session(self, text, folder, allowed=None):
        found = spice.checked(text, folder, allowed=allowed)
        with self.lock:
            self.seconds += found.seconds
        log = Path(folder) / "run.log"
        return log.read_text(errors="replace") if log.is_file() else found.output

    def levels(self):
        """Each net's level in the operating point of each hold and stored value, the outputs' held levels and each
        hold's delay."""
        nets = self.nets
        by_name = {net.upper(): net for net in nets}
        half = self.setting.vdd / 2
        for hold in self.subject.holds:
            folder = self.folder / f"levels_{hold.name}"
            lines = bench(self.subject, hold, [], {}, follow=False)
            text = self._session(spice.deck(f"levels of {self.subject.cell}", self.setting.header,
                                            self.subject.netlist, lines, levels_control(self.subject, nets)), folder)
            try:
                found = self.found_levels[hold.name] = read_levels(text, nets)
            except FlowError as error:
                raise FlowError(f"{folder}/run.sp: {error} (see {folder}/run.log)") from None
            self.signs[hold.name] = {net: tuple(1 if found[stored][net] > half else -1 for stored in (1, 0))
                                     for net in nets}
            self.output_levels[hold.name] = {stored: {name: int(found[stored][by_name[name.upper()]] > half)
                                                      for name in self.subject.outputs} for stored in (0, 1)}
            first = self.subject.outputs[0]
            for stored in (0, 1):
                if self.output_levels[hold.name][stored][first] != stored:
                    raise FlowError(f"{first} is at {found[stored][by_name[first.upper()]]:.3f} V in {hold.name} with "
                                    f"{stored} stored, so the nodesets did not hold the stored value")
                self._check_storage(hold, stored, found[stored], by_name)
            self.delays[hold.name] = self.delay(hold) if hold.delay else 0.0
        return self.found_levels

    def _check_storage(self, hold, stored, found, by_name):
        """Every storage net of the hold must sit within RECOVERED VDD of its level in the operating point."""
        vdd = self.setting.vdd
        for net, level in storage_of(self.subject, hold).items():
            value = found[by_name[net.upper()]]
            wanted = vdd * (stored if level else 1 - stored)
            if abs(value - wanted) > RECOVERED * vdd:
                raise FlowError(f"storage net {net} is at {value:.3f} V in {hold.name} with {stored} stored, not at "
                                f"{wanted:.3f} V, so the nodesets did not hold the stored value")

    def delay(self, hold):
        """The hold's delay in ps, measured in the same deck at the same corner."""
        folder = self.folder / f"delay_{hold.name}"
        delay = hold.delay
        for stale in folder.glob("delay_*"):
            stale.unlink()
        text, stop, limit = delay_deck(self.subject, self.setting, delay, storage_of(self.subject, hold),
                                       hold.storage is not None)
        output = self._session(text, folder)
        where = f"{folder}/run.sp: the delay of {hold.name}"
        found = {stored: words for stored, *words in DELAY.findall(output)}
        nets = delay_nets(delay)
        columns = [f"v({_node(self.subject, net)})" for net in nets]
        waves = {}
        for stored in (0, 1):
            if str(stored) not in found:
                raise FlowError(f"{where} was not measured with {stored} stored (see {folder}/run.log)")
            reached, points = _numbers(where, found[str(stored)])
            spice.check_end(f"{where} with {stored} stored", reached * 1e12, round(points), limit, stop, unit="ps")
            times, values = read_wave(folder / f"delay_{stored}", columns)
            if len(times) != round(points):
                raise FlowError(f"{folder}/delay_{stored}: {len(times)} time points, where the transient took "
                                f"{round(points)}, so the waves are cut short")
            waves[stored] = (times, dict(zip(nets, values)))
        value, self.legs[hold.name] = path_delay(where, delay, waves, self.setting.vdd / 2)
        return value

    def slot(self, hold_name, tau):
        return round(SLOT_TAUS * tau[0] + RECOVERY_PS + self.delays[hold_name], 3)

    def _deck(self, hold, nodes, control, follow):
        return spice.deck(f"strike of {self.subject.cell}", self.setting.header, self.subject.netlist,
                          bench(self.subject, hold, nodes, self.signs[hold.name], follow, self.found_levels[hold.name],
                                alone=True), control)

    # one transient per strike

    def _share(self, cases):
        """Cases split over the workers by node, so that each deck carries the sources of its own nodes."""
        nodes = list(dict.fromkeys(case.node for case in cases))
        shares = [nodes[index::self.workers] for index in range(self.workers)]
        return [(share, [case for case in cases if case.node in share]) for share in shares if share]

    def _longest(self, hold, taus):
        return max(taus, key=lambda tau: self.slot(hold.name, tau))

    def _simulate(self, name, hold, nodes, control, cases, longest):
        folder = self.folder / name
        outputs = self.output_levels[hold.name]
        slot = self.slot(hold.name, longest)
        zeros = [line for stored in (0, 1) for line in zero_block(
            self.subject, outputs[stored], stored, hold.name, self.setting.vdd, longest, slot, self.follow)]
        text = self._session(self._deck(hold, nodes, zeros + control, self.follow), folder)
        try:
            runs, zeros = parse_runs(text, self.setting.vdd)
        except FlowError as error:
            raise FlowError(f"{folder}/run.sp: {error} (see {folder}/run.log)") from None
        missing = [case.label for case in cases if case.label not in runs]
        if missing:
            raise FlowError(f"{folder}/run.sp: no result for {missing[0]} (see {folder}/run.log)")
        for stored in (0, 1):
            if (hold.name, stored) not in zeros:
                raise FlowError(f"{folder}/run.sp: no run without charge for {stored} stored (see {folder}/run.log)")
        return runs, zeros

    def run(self, cases, make_control, prefix=""):
        """One transient per strike: make_control(hold, [(case, source index)], {case: slot}) gives the runs. Each
        process has a folder prefix + hold_N."""
        jobs = []
        for hold in self.subject.holds:
            mine = [case for case in cases if case.hold == hold.name]
            if not mine:
                continue
            slots = {case: self.slot(hold.name, case.tau) for case in mine}
            longest = self._longest(hold, [case.tau for case in mine])
            for number, (nodes, share) in enumerate(self._share(mine)):
                indexed = [(case, nodes.index(case.node)) for case in share]
                jobs.append((f"{prefix}{hold.name}_{number}", hold, nodes, make_control(hold, indexed, slots), share,
                             longest))
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = [pool.submit(self._simulate, *job) for job in jobs]
        runs, zeros = {}, {}
        for future in futures:
            found, zero = future.result()
            self.runs += sum(len(each) for each in found.values())
            self.transients += sum(len(each) for each in found.values()) + len(zero)
            runs |= found
            zeros |= zero
        for label, found in runs.items():
            self.followed |= {(label, run.charge): run for run in found if run.doublings}
        return runs, zeros

    # strikes in sequence

    def _transients(self, name, hold, nodes, items):
        """One process for the items (sequence, first strike, zero run). Returns, for each, the strikes judged as
        judge_sequence judges them, the strike that a further transient must start from or None, and the reruns by
        reason."""
        folder = self.folder / name
        vdd = self.setting.vdd
        nets = self.nets
        storage = storage_nets(self.subject, nets, hold)
        control = ["set wr_singlescale", "set wr_vecnames"]
        limits = []
        for number, (plan, first, zero) in enumerate(items):
            outputs = self.output_levels[hold.name][plan.stored]
            lines, limit = sequence_control(self.subject, outputs, plan, first, nets, vdd, f"w{number}", zero)
            control += lines
            limits.append(limit)
        deck = spice.deck(f"strikes in sequence on {self.subject.cell}", self.setting.header, self.subject.netlist,
                          bench(self.subject, hold, nodes, self.signs[hold.name], True, self.found_levels[hold.name]),
                          control)
        text = self._session(deck, folder)
        try:
            ends = parse_transients(text)
        except FlowError as error:
            raise FlowError(f"{folder}/run.sp: {error} (see {folder}/run.log)") from None
        columns = [f"v({_node(self.subject, net)})" for net in nets]
        held = self.output_levels[hold.name]
        results = []
        for number, ((plan, first, zero), limit) in enumerate(zip(items, limits)):
            made = sorted((int(key.rsplit("_", 1)[1]), key, value) for key, value in ends.items()
                          if key.rsplit("_", 1)[0] == f"w{number}")
            if not made:
                raise FlowError(f"{folder}/run.sp: no transient of {plan.label} from strike {first} "
                                f"(see {folder}/run.log)")
            expected, judged, reruns, transients, crossings = first, {}, {"upset": 0, "recovery": 0}, 0, {}
            for _, key, (started, _, _) in made:
                # the deck's own choice of the next strike stands only where the waves agree with it
                if expected is None or int(started) != expected:
                    break
                what = "run without charge" if zero else "transient"
                where = f"{folder}/run.sp: the {what} of {plan.label} from strike {expected}"
                times, values = read_wave(folder / key, columns)
                waves = dict(zip(nets, values))
                outputs = [(waves[net], level) for net, level in self._output_nets(held[plan.stored]).items()]
                found, after, reason = judge_sequence(where, plan, expected, times, waves,
                                                      self.found_levels[hold.name][plan.stored], storage, outputs,
                                                      vdd, times[-1], len(times), limit)
                transients += 1
                if zero and (after is not None or any(upset is not False for upset in found.values())):
                    problem = "an output moves" if reason == "upset" else "a net leaves its operating point"
                    raise FlowError(f"{where}: {problem} with no charge, so the bench or the cell is broken "
                                    f"(see {folder}/run.log)")
                judged |= found
                if reason == "upset":
                    index = max(found)
                    crossings[index] = first_crossing(times, outputs, vdd) - plan.start(expected, index)
                if after is not None:
                    reruns[reason] += 1
                expected = after
            results.append((plan, zero, judged, expected, reruns, transients, crossings))
        return results

    def _output_nets(self, held):
        by_name = {net.upper(): net for net in self.nets}
        return {by_name[name.upper()]: level for name, level in held.items()}

    def sequences(self, taus, strikes):
        """Every strike (node, charge) of strikes in each hold, stored value and τ pair, made in sequence, with the
        runs without charge; returns {(Case, charge): upset}. A sequence whose waves disagree with the deck's own
        choice of where to go on is made again from the waves' choice in one more round of processes. A strike whose
        storage nets are short at the end of its window is made again alone once the rounds are done, and followed
        over the doublings of its window as one transient per strike does."""
        nodes = [node for node, _ in strikes]
        charges = tuple(charge for _, charge in strikes)
        pending = {Sequence(hold.name, stored, tau, self.slot(hold.name, tau), charges): 0
                   for hold in self.subject.holds for stored in (0, 1) for tau in taus}
        found, follows = {}, []
        # each round moves every sequence on by a strike at least
        for number in range(len(charges) + 1):
            if not pending:
                break
            jobs = []
            for hold in self.subject.holds:
                mine = [(plan, first, False) for plan, first in pending.items() if plan.hold == hold.name]
                if number == 0:
                    longest = self._longest(hold, taus)
                    slot = self.slot(hold.name, longest)
                    mine = [(Sequence(hold.name, stored, longest, slot, (0,) * len(charges)), 0, True)
                            for stored in (0, 1)] + mine
                for worker in range(self.workers):
                    share = mine[worker::self.workers]
                    if share:
                        jobs.append((f"{hold.name}_{number}_{worker}", hold, nodes, share))
            with ThreadPoolExecutor(max_workers=self.workers) as pool:
                futures = [pool.submit(self._transients, *job) for job in jobs]
            pending = {}
            for future in futures:
                for plan, zero, judged, after, reruns, transients, crossings in future.result():
                    self.transients += transients
                    if zero:
                        continue
                    self.runs += sum(1 for upset in judged.values() if upset is not None)
                    for index, upset in judged.items():
                        case = Case(plan.hold, plan.stored, nodes[index], plan.tau)
                        if upset is None:
                            follows.append((case, charges[index]))
                            continue
                        found[(case, charges[index])] = upset
                        if index in crossings:
                            self.crossings[(case, charges[index])] = crossings[index]
                    for reason, value in reruns.items():
                        self.reruns[reason] += value
                    if after is not None:
                        pending[plan] = after
        if pending:
            raise FlowError(f"{next(iter(pending)).label}: strikes left after {len(charges) + 1} rounds")
        if follows:
            for (case, charge), run in self.alone(follows).items():
                found[(case, charge)] = run.upset
                if run.crossing is not None:
                    self.crossings[(case, charge)] = run.crossing
        return found

    def alone(self, strikes):
        """Each strike (Case, charge) in a transient of its own, with the following step, judged as run_block judges
        it; returns {(Case, charge): Run}."""
        cases = list(dict.fromkeys(case for case, _ in strikes))
        charges = {case: [charge for other, charge in strikes if other == case] for case in cases}
        runs, zeros = self.run(cases, lambda hold, indexed, slots: screen_control(
            self.subject, self.output_levels[hold.name], indexed, charges, self.setting.vdd, slots, self.follow),
            "alone_")
        for (hold, stored), upset in zeros.items():
            if upset:
                raise FlowError(f"{hold}: an output or a storage net moves with no charge and {stored} stored, "
                                "so the bench or the cell is broken")
        found = {}
        for case in cases:
            made = {run.charge: run for run in runs[case.label]}
            for charge in charges[case]:
                if charge not in made:
                    raise FlowError(f"{case.label}: no run at {charge} fC")
                found[(case, charge)] = made[charge]
        return found


# screen and study

def cases_for(subject, nodes, taus):
    return [Case(hold.name, stored, node, tau) for hold in subject.holds for stored in (0, 1)
            for node in nodes for tau in taus]


@dataclass
class Screen:
    upsets: dict
    cases_25fc: int
    cases_internal: int
    runs: int
    by_hold: dict = field(default_factory=dict)
    transients: int = 0
    reruns: dict = field(default_factory=dict)
    # {(case label, charge): Run} of the strikes followed past their window
    followed: dict = field(default_factory=dict)


def screen(runner, classes, taus):
    cases = cases_for(runner.subject, runner.nodes, taus)
    charges = {node: [SCREEN_FC] + ([INTERNAL_FC] if node_class(classes, node) == "internal" else [])
               for node in runner.nodes}
    vdd = runner.setting.vdd
    if runner.sequence:
        strikes = [(node, charge) for charge in (SCREEN_FC, INTERNAL_FC) for node in runner.nodes
                   if charge in charges[node]]
        found = runner.sequences(taus, strikes)
        runs = {}
        for (case, charge), upset in found.items():
            runs.setdefault(case.label, []).append(Run(charge, upset))
    else:
        runs, zeros = runner.run(cases, lambda hold, indexed, slots: screen_control(
            runner.subject, runner.output_levels[hold.name], indexed,
            {case: charges[case.node] for case, _ in indexed}, vdd, slots, runner.follow))
        for (hold, stored), upset in zeros.items():
            if upset:
                raise FlowError(f"{hold}: an output or a storage net moves with no charge and {stored} stored, "
                                "so the bench or the cell is broken")
    upsets = {SCREEN_FC: [], INTERNAL_FC: []}
    by_hold = {}
    for case in cases:
        found = {run.charge: run.upset for run in runs.get(case.label, [])}
        for charge in charges[case.node]:
            if charge not in found:
                raise FlowError(f"{case.label}: no run at {charge} fC")
            if found[charge]:
                upsets[charge].append(case)
        by_hold[case.hold] = by_hold.get(case.hold, 0) + 1
    internal = sum(1 for case in cases if node_class(classes, case.node) == "internal")
    followed = {(case.label, charge): runner.followed[(case.label, charge)] for case in cases
                for charge in charges[case.node] if (case.label, charge) in runner.followed}
    return Screen(upsets, len(cases), internal, runner.runs, by_hold, runner.transients, dict(runner.reruns), followed)


def study(runner, taus):
    cases = cases_for(runner.subject, runner.nodes, taus)
    vdd = runner.setting.vdd
    runs, zeros = runner.run(cases, lambda hold, indexed, slots: study_control(
        runner.subject, runner.output_levels[hold.name], indexed, vdd, slots, runner.follow))
    return {case: judge(case.label, runs[case.label], zeros[(case.hold, case.stored)]) for case in cases}


def prepare(cell, netlist, corner, header=None, folder=None, nodes=None, workers=1, sequence=True, follow=True):
    corner = spice.corner(corner).name
    found = subject(cell, netlist)
    classes = check(found)
    chosen = pick_nodes(classes, nodes)
    classes |= {node: node_class(classes, node) for node in chosen if "+" in node}
    if header and not Path(header).is_file():
        raise FlowError(f"{header}: header not found")
    setting = spice.read_setting(Path(header).read_text() if header else spice.header(corner))
    runner = Runner(found, setting, classes, chosen, Path(folder or f"build/strike/{cell}/{corner}"), workers,
                    sequence, follow)
    runner.levels()
    return runner


def screen_lines(result, classes):
    lines = []
    for charge, cases in result.upsets.items():
        for case in cases:
            run = result.followed.get((case.label, charge))
            late = ""
            if run:
                late = f", {'storage net short' if run.short else 'output crossing'} after {run.doublings} doublings"
            lines.append(f"upset at {charge} fC: {case.node} ({node_class(classes, case.node)}), {case.stored} stored, "
                         f"τ {case.tau[0]}/{case.tau[1]} ps, {case.hold}{late}")
    lines += [f"upsets_25fc = {len(result.upsets[SCREEN_FC])}",
              f"upsets_internal_250fc = {len(result.upsets[INTERNAL_FC])}",
              f"cases_25fc = {result.cases_25fc}", f"cases_internal_250fc = {result.cases_internal}"]
    lines += [f"cases_25fc_{hold} = {count}" for hold, count in result.by_hold.items() if len(result.by_hold) > 1]
    return lines + [f"runs = {result.runs}", f"transients = {result.transients}",
                    f"reruns_upset = {result.reruns.get('upset', 0)}",
                    f"reruns_recovery = {result.reruns.get('recovery', 0)}", f"followed = {len(result.followed)}"]


def delay_lines(runner):
    """What each hold with a delay waits for in every slot, in words that signoff does not read as figures."""
    lines = []
    for hold in runner.subject.holds:
        if hold.delay:
            legs = " and ".join(f"{start} to {end} {value:.0f} ps"
                                for (start, end), value in zip(hold.delay.path, runner.legs[hold.name]))
            lines.append(f"delay of {hold.name}: {legs}, {runner.delays[hold.name]:.0f} ps in every slot")
    return lines


def study_lines(criticals, classes, runs, transients=None, followed=None):
    lines = []
    for case, critical in criticals.items():
        lines.append(f"{case.node} {node_class(classes, case.node)} {case.hold} stored={case.stored} "
                     f"tau={case.tau[0]}/{case.tau[1]}: {critical.words()}")
    chosen = least({case.label: critical for case, critical in criticals.items()})
    if chosen is None:
        lines.append(f"least critical charge: none up to {TOP_FC} fC")
    else:
        label, critical = chosen
        lines.append(f"least critical charge {critical.charge:.0f} fC at {label}")
        lines.append(f"qcrit_fc = {critical.charge:.1f}")
    broken = [case.label for case, critical in criticals.items() if not critical.monotonic]
    lines.append(f"not monotonic: {' '.join(broken)}" if broken else "monotonic: every case")
    return (lines + [f"runs = {runs}"] + ([f"transients = {transients}"] if transients is not None else []) +
            ([f"followed = {followed}"] if followed is not None else []))


def report(cell, command, corners, revision):
    """A short reStructuredText report of the study at each corner."""
    taus = list(dict.fromkeys(case.tau for _, criticals, _, _ in corners for case in criticals))
    title = f"Critical charge of {cell}"
    lines = [title, "=" * len(title), "",
             f"Written by ``{command}`` (swarm_tally/strike.py) on the netlist extracted at {revision}. Each case "
             f"is the least charge that moves an output past VDD/2, or that leaves a storage net more than "
             f"{RECOVERED * 100:.0f} % of VDD from its level at the end of the strike's window and of each of its "
             f"{FOLLOWS} doublings. It is found by a run at {TOP_FC} fC and a bisection "
             f"between 0 and {TOP_FC} fC in {STEPS} steps (about {TOP_FC / 2 ** STEPS:.0f} fC). The output set is "
             f"held to {SCREEN_FC} fC and the internal nodes to {INTERNAL_FC} fC.", ""]
    for name, criticals, runner, seconds in corners:
        heading = f"Corner {name}"
        lines += [heading, "-" * len(heading), ""]
        chosen = least({case.label: critical for case, critical in criticals.items()})
        if chosen is None:
            lines.append(f"No node upsets up to {TOP_FC} fC.")
        else:
            label, critical = chosen
            case = next(case for case in criticals if case.label == label)
            lines.append(f"The least critical charge is {critical.charge:.0f} fC, on {case.node} "
                         f"({runner.classes[case.node]} node) with {case.stored} stored and τ {case.tau[0]}/{case.tau[1]} ps.")
        broken = [case for case, critical in criticals.items() if not critical.monotonic]
        if broken:
            lines.append(f"{len(broken)} cases are not monotonic in charge: " +
                         ", ".join(f"{case.node} with {case.stored} stored at τ {case.tau[0]}/{case.tau[1]} ps"
                                   for case in broken) + ".")
        else:
            lines.append(f"Every case is monotonic in charge: each run that holds lies below each run that upsets.")
        lines += [f"{runner.runs} runs, {seconds:.0f} s of ngspice.", ""]
        header = ["Node", "Class", "Stored", *[f"τ {alpha}/{beta} ps" for alpha, beta in taus]]
        rows, calm = [], []
        for node in runner.nodes:
            mine = [critical for case, critical in criticals.items() if case.node == node]
            if mine and all(critical.charge is None for critical in mine):
                calm.append(node)
        for hold in runner.subject.holds:
            for node in runner.nodes:
                for stored in (0, 1):
                    found = {case.tau: critical for case, critical in criticals.items()
                             if case.node == node and case.stored == stored and case.hold == hold.name}
                    if not found or node in calm:
                        continue
                    label = node if not node.lower().startswith("net_") else f"{node} ({describe(node, runner.subject.devices)})"
                    if len(runner.subject.holds) > 1:
                        label += f", {hold.name}"
                    rows.append([label, runner.classes[node], str(stored),
                                 *[found[tau].words() if tau in found else "" for tau in taus]])
        widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
        rule = " ".join("=" * width for width in widths)
        lines += [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
        lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
        lines += [rule, ""]
        if calm:
            lines += [f"No strike up to {TOP_FC} fC upsets {', '.join(calm)}, with either stored value and any τ pair.", ""]
    return "\n".join(lines)


def revision(root=".", exclude=()):
    """The commit of the sources, marked when the working tree differs from it anywhere but in the paths of exclude
    (relative to root)."""
    spec = ["--", ".", *[f":(exclude){path}" for path in exclude]]
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", *spec], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise FlowError("the sources are not a git checkout, so the report cannot name its run") from None
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swarm_tally.strike",
                                     description="Charge strikes on every node of a storage cell in hold.")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("--node", nargs="+", default=["all"],
                        help="nodes to strike, or all; x1+x5 strikes both nodes at once, each with the full charge")
    parser.add_argument("--screen", action="store_true", help=f"one run at {SCREEN_FC} fC (and {INTERNAL_FC} fC on "
                        "internal nodes) per case, in place of the bisection")
    parser.add_argument("--netlist", default=None, help="default: build/extracted/CELL.spice")
    parser.add_argument("--header", default=None, help="model, temperature and supply lines to use in place of the corner's own")
    parser.add_argument("--corner", default="typ", help="a corner, or several separated by commas")
    parser.add_argument("--tau", nargs="+", default=None, metavar="A/B", help="τα/τβ pairs in ps (default: the four of the specification)")
    parser.add_argument("--folder", default=None, help="default: build/strike/CELL/CORNER")
    parser.add_argument("--workers", type=int, default=spice.cores(),
                        help="ngspice processes at once (default: the cores this process may use)")
    parser.add_argument("--report", default=None, help="write the study of every corner to this file")
    parser.add_argument("--fixed-step", action="store_true", help=f"one transient per strike with a step limit of "
                        f"{STEP_SHARE:g} τβ throughout, the step control that the screen's cross-check compares with")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if args.workers < 1:
            raise FlowError("--workers must be at least 1")
        taus = check_taus(parse_taus(args.tau) if args.tau else TAUS)
        corners = [name.strip() for name in args.corner.split(",") if name.strip()]
        if not corners:
            raise FlowError("--corner names no corner")
        if len(corners) > 1 and (args.header or args.folder):
            raise FlowError("--header and --folder serve one corner")
        if args.report and args.screen:
            raise FlowError("--report writes the study, not the screen")
        netlist = args.netlist or f"build/extracted/{args.cell}.spice"
        named = revision() if args.report else None
        text, done = [], []
        for corner in corners:
            before = _ngspice_seconds()
            runner = prepare(args.cell, netlist, corner, args.header, args.folder, args.node, args.workers,
                             sequence=not args.fixed_step, follow=not args.fixed_step)
            if len(corners) > 1:
                text.append(f"corner {corner}")
            text += delay_lines(runner)
            if args.screen:
                text += screen_lines(screen(runner, runner.classes, taus), runner.classes)
            else:
                criticals = study(runner, taus)
                text += study_lines(criticals, runner.classes, runner.runs, runner.transients, len(runner.followed))
                done.append((corner, criticals, runner, _ngspice_seconds() - before))
        if args.report:
            command = " ".join(["python -m swarm_tally.strike", args.cell, "--node", *args.node, "--corner", args.corner,
                                *(["--tau", *args.tau] if args.tau else []),
                                *(["--fixed-step"] if args.fixed_step else []),
                                *(["--netlist", args.netlist] if args.netlist else [])])
            page = report(args.cell, command, done, named)
    except FlowError as error:
        print(f"strike: {error}", file=sys.stderr)
        return 1
    print("\n".join(text))
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(page + "\n")
        print(f"strike: wrote {args.report}")
    print(f"strike: {args.cell} at {args.corner} in {time.monotonic() - started:.1f} s, "
          f"{_ngspice_seconds():.1f} s of ngspice")
    return 0


def _ngspice_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def parse_taus(words):
    taus = []
    for word in words:
        try:
            alpha, beta = (float(value) for value in word.split("/"))
        except ValueError:
            raise FlowError(f"τ pair '{word}' is not two numbers in ps, such as 50/10") from None
        if not all(math.isfinite(value) for value in (alpha, beta)):
            raise FlowError(f"τ pair '{word}' is not finite")
        taus.append(tuple(int(value) if value == int(value) else value for value in (alpha, beta)))
    return taus


if __name__ == "__main__":
    sys.exit(main())
