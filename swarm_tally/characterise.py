"""Delay, slew, energy, pin capacitance and leakage of a cell at one corner, from one ngspice session, and a latch's
setup, hold and pulse width by bisection in further sessions."""
import itertools
import re
import threading
import time
from collections import deque
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from swarm_tally import FlowError, spice
from swarm_tally.logic import evaluate

LEAD_NS = 1.0
SETTLE_NS = 3.0
SETTLE_NS_PER_PF = 20.0
RAMP = 0.6
TAIL_NS = 0.1
STEP_PS = 10
MAX_STEP_PS = 20
SETTLED = 0.05
HELD = 0.1
# With ngspice's default truncation error the step outgrows a 40 ps output edge and slews come out 7 % high,
# so every transient integrates by gear with a tighter truncation error, as signoff's own runs do.
SOLVER = ".option method=gear trtol=0.15"
MEASURE_ERROR = re.compile(r"Error: (measure\b|&\S+: no such variable)")

# races of data against the closing edge, and pulses of the enable
RACE_LEAD_NS = 0.05
RACE_SETTLE = 1.5
BRACKET = 2.0
RESOLUTION_NS = 0.005
WIDEN = 4
SEED_NS = 0.02
SEED_SHARE = 0.05
WORKS = 0.3
GLITCH = 0.5


@dataclass(frozen=True)
class Step:
    pin: str
    rising: bool
    side: tuple
    before: tuple
    after: tuple
    state: int | None = None

    def switched(self):
        return [(output, after) for (output, before), (_, after) in zip(self.before, self.after) if before != after]


@dataclass
class Arc:
    pin: str
    output: str
    rising: bool
    pin_rising: bool
    delay: list
    slew: list
    energy: list


@dataclass
class Timing:
    cell: str
    corner: spice.Corner
    slews: list
    loads: list
    arcs: dict = field(default_factory=dict)
    hidden: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    # (kind, pin, related pin, pin rising) to a table in ns; a pulse width has one row
    constraints: dict = field(default_factory=dict)
    constraint_index: tuple = ()
    runs: int = 0
    seconds: float = 0.0


def start(logic):
    """Inputs, outputs and state with every input low. A cell that holds there starts at state 0, which the deck
    sets by nodeset on its storage nets."""
    values = {pin: 0 for pin in logic.inputs}
    outputs, state = logic.settle(values, None)
    if logic.state and state is None:
        outputs, state = logic.settle(values, 0)
    if None in outputs.values():
        raise FlowError("the sequence starts from every input low, which leaves an output unknown")
    return values, outputs, state


def plan(logic, sequence):
    """The steps of a sequence such as 'B+ A+ A-', from every input low, with the outputs the function gives."""
    values, outputs, state = start(logic)
    steps = []
    for word in sequence.split():
        pin, edge = word[:-1], word[-1:]
        if pin not in logic.inputs or edge not in "+-":
            raise FlowError(f"sequence step '{word}' is not an input ({' '.join(logic.inputs)}) with + or -")
        target = int(edge == "+")
        if values[pin] == target:
            raise FlowError(f"sequence step '{word}' finds {pin} already at {target}")
        side = tuple((name, values[name]) for name in logic.inputs if name != pin) + ((("state", state),) if logic.state else ())
        values[pin] = target
        after, state = logic.settle(values, state)
        if None in after.values():
            raise FlowError(f"sequence step '{word}' leaves an output unknown")
        steps.append(Step(pin, bool(target), side, tuple(outputs.items()), tuple(after.items()), state))
        outputs = after
    return steps


def walk(logic):
    """Every state that single input edges reach from the start, with the edges out of it, in the order found:
    (inputs, outputs, state, [(pin, flipped inputs, outputs after, state after)])."""
    values, _, state = start(logic)
    first = (tuple(values.values()), state)
    seen, queue = {first}, deque([first])
    while queue:
        levels, state = queue.popleft()
        now = dict(zip(logic.inputs, levels))
        outputs, _ = logic.settle(now, state)
        edges = []
        for index, pin in enumerate(logic.inputs):
            flipped = levels[:index] + (1 - levels[index],) + levels[index + 1:]
            after, new_state = logic.settle(dict(zip(logic.inputs, flipped)), state)
            edges.append((pin, flipped, after, new_state))
            if None not in after.values() and (flipped, new_state) not in seen:
                seen.add((flipped, new_state))
                queue.append((flipped, new_state))
        yield now, outputs, state, edges


def reachable_arcs(logic):
    """Every (pin, pin edge, output, output edge, side state) that one input edge can cause, from the start."""
    arcs = set()
    for now, outputs, state, edges in walk(logic):
        for pin, flipped, after, _ in edges:
            side = tuple((name, now[name]) for name in logic.inputs if name != pin) + ((("state", state),) if logic.state else ())
            for output in logic.outputs:
                if after[output] is not None and outputs[output] is not None and after[output] != outputs[output]:
                    arcs.add((pin, bool(flipped[logic.inputs.index(pin)]), output, bool(after[output]), side))
    return arcs


def stable_states(logic):
    """Every (inputs, outputs, state) that single input edges reach from the start, in the order they are found."""
    return [(now, outputs, state) for now, outputs, state, _ in walk(logic)]


def check_coverage(logic, steps):
    for pin in logic.inputs:
        edges = {step.rising for step in steps if step.pin == pin}
        if edges != {True, False}:
            raise FlowError(f"the sequence does not move {pin} both ways, so its capacitance is not measured")
    covered = {(step.pin, step.rising, output, bool(level), step.side) for step in steps for output, level in step.switched()}
    missing = reachable_arcs(logic) - covered
    if missing:
        pin, rising, output, out_rising, side = sorted(missing)[0]
        condition = " ".join(f"{name}={value}" for name, value in side)
        raise FlowError(f"the sequence never makes {output} {'rise' if out_rising else 'fall'} from {pin} "
                        f"{'rising' if rising else 'falling'} with {condition} ({len(missing)} arcs missing)")


def window_ns(slew, load):
    return slew / RAMP + SETTLE_NS + SETTLE_NS_PER_PF * load


def _node(port):
    return port.lower()


def states(logic, steps):
    """Input levels, output levels and state at the start and after each step."""
    values, outputs, state = start(logic)
    found = [(dict(values), dict(outputs), state)]
    for step in steps:
        values[step.pin] = int(step.rising)
        found.append((dict(values), dict(step.after), step.state))
    return found


def storage_lines(storage):
    """Nodesets that put each storage net at the level of the state parameter set_state, or at its complement."""
    return [f".nodeset v(xdut.{net.lower()})={{{'set_state' if level else '(1-set_state)'}*vdd}}"
            for net, level in storage.items()]


def check_storage(cell, netlist, storage):
    # element names such as X1 are no nets, so only the words after them count
    nets = {word.lower() for line in re.sub(r"\n\+", " ", Path(netlist).read_text()).splitlines()
            if line.strip() and line.lstrip()[0] not in "*." for word in line.split()[1:] if "=" not in word}
    missing = [net for net in storage if net.lower() not in nets]
    if missing:
        raise FlowError(f"{cell}: storage net {missing[0]} is not in {netlist}")


def deck(cell, ports, netlist, corner, steps, slews, loads, logic, storage=None):
    """One deck: a transient over the sequence at every slew and load of the grid, then an operating point of each state."""
    inputs = [port for port in ports if port in logic.inputs]
    outputs = [port for port in ports if port in logic.outputs]
    start_inputs, start_outputs, start_state = states(logic, steps)[0]
    lines = [f"* characterisation of {cell} at {corner.name}", spice.header(corner.name).rstrip(),
             f".include {Path(netlist).resolve()}", ".param slew=18.6p load=1f win=10n lead=1n",
             ".param " + " ".join(f"dc_{_node(pin)}={start_inputs[pin]}" for pin in inputs),
             ".param " + " ".join(f"set_{_node(output)}={start_outputs[output] * corner.vdd:g}" for output in outputs),
             f".param set_state={start_state or 0}", "vsupply vdd 0 {vdd}", "vground vss 0 0"]
    for pin in inputs:
        points = ["0 0"]
        level = 0
        for index, step in enumerate(steps):
            if step.pin == pin:
                start = f"lead+{index}*win"
                before, after = ("{vdd}" if level else "0"), ("{vdd}" if step.rising else "0")
                points.append(f"{{{start}}} {before} {{{start}+slew/{RAMP}}} {after}")
                level = int(step.rising)
        lines.append(f"v_{_node(pin)} {_node(pin)} 0 dc {{dc_{_node(pin)}*vdd}} pwl({' '.join(points)})")
    lines.append(f"xdut {' '.join(_node(port) for port in ports)} {cell}")
    for output in outputs:
        lines += [f"c_{_node(output)} {_node(output)} 0 {{load}}", f".nodeset v({_node(output)})={{set_{_node(output)}}}"]
    lines += storage_lines(storage or {})
    lines += [SOLVER, ".control", "set num_threads=1"]

    vdd = corner.vdd
    for (row, slew), (column, load) in itertools.product(enumerate(slews), enumerate(loads)):
        prefix = f"c{row}_{column}"
        win = window_ns(slew, load)
        stop = LEAD_NS + len(steps) * win + TAIL_NS
        lines += [f"alterparam slew={slew}n", f"alterparam load={load}p", f"alterparam win={win}n",
                  f"alterparam lead={LEAD_NS}n", "reset", f"tran {STEP_PS}p {stop:.6g}n 0 {MAX_STEP_PS}p"]
        names = []
        for index, step in enumerate(steps):
            start, end = LEAD_NS + index * win, LEAD_NS + (index + 1) * win
            edge = "rise" if step.rising else "fall"
            for kind, source in (("q", "vsupply"), ("p", f"v_{_node(step.pin)}")):
                name = f"{prefix}_{kind}{index}"
                lines.append(f"meas tran {name} integ i({source}) from={start:.6g}n to={end:.6g}n")
                names.append(name)
            for output, _ in step.before:
                name = f"{prefix}_f{index}_{_node(output)}"
                lines.append(f"meas tran {name} find v({_node(output)}) at={end:.6g}n")
                names.append(name)
            for output, level in step.switched():
                out_edge = "rise" if level else "fall"
                low, high = (0.2 * vdd, 0.8 * vdd) if level else (0.8 * vdd, 0.2 * vdd)
                delay = f"{prefix}_d{index}_{_node(output)}"
                slew_name = f"{prefix}_s{index}_{_node(output)}"
                lines.append(f"meas tran {delay} trig v({_node(step.pin)}) val={vdd / 2:.6g} {edge}=1 td={start:.6g}n "
                             f"targ v({_node(output)}) val={vdd / 2:.6g} {out_edge}=1 td={start:.6g}n")
                lines.append(f"meas tran {slew_name} trig v({_node(output)}) val={low:.6g} {out_edge}=1 td={start:.6g}n "
                             f"targ v({_node(output)}) val={high:.6g} {out_edge}=1 td={start:.6g}n")
                names += [delay, slew_name]
        lines += [f'echo "{name} = $&{name}"' for name in names]
        lines.append("destroy all")

    # leakage: every source's power at the operating point of each state, which the nodesets hold
    for index, (values, settled, state) in enumerate(stable_states(logic)):
        lines += [f"alterparam dc_{_node(pin)}={values[pin]}" for pin in inputs]
        lines += [f"alterparam set_{_node(output)}={settled[output] * vdd:g}" for output in outputs]
        lines += [f"alterparam set_state={state or 0}"]
        power = " ".join(f"- v({_node(pin)})*i(v_{_node(pin)})" for pin in inputs)
        lines += ["reset", "op", f"let leak{index} = -v(vdd)*i(vsupply) {power}", f'echo "leak{index} = $&leak{index}"']
        for output in outputs:
            lines += [f"let lev{index}_{_node(output)} = v({_node(output)})",
                      f'echo "lev{index}_{_node(output)} = $&lev{index}_{_node(output)}"']
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _describe(name, steps, slews, loads):
    if name.startswith("leak"):
        return f"leakage of state {int(name[4:])}"
    if name.startswith("lev"):
        return f"output level at the operating point of state {int(name[3:].split('_')[0])}"
    parts = name.split("_")
    row, column = int(parts[0][1:]), int(parts[1])
    kind, index = parts[2][0], int(parts[2][1:])
    step = steps[index]
    what = {"q": "supply charge", "p": "input charge", "f": "final level", "d": "delay", "s": "slew"}[kind]
    arc = f"{step.pin} {'rising' if step.rising else 'falling'}"
    if len(parts) > 3:
        output = parts[3].upper()
        arc += f" to {output} {'rising' if dict(step.after).get(output) else 'falling'}"
    return f"{what} of {arc} at slew {slews[row]} ns, load {loads[column]} pF"


def characterise(cell, ports, logic, sequence, netlist, corner_name, slews, loads, folder, pdk_root=None,
                 storage=None, constraint_index=None, run=spice.simulate, race_workers=1):
    """Timing of one cell at one corner. A latch also needs its storage nets and the constraint index
    (constrained slews, related slews, pulse slews)."""
    corner = spice.corner(corner_name)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FlowError(f"{cell} {corner_name}: extracted netlist {netlist} not found")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", netlist.read_text(), re.M | re.I):
        raise FlowError(f"{cell} {corner_name}: {netlist} holds no .subckt {cell}")
    steps = plan(logic, sequence)
    check_coverage(logic, steps)
    storage = dict(storage or {})
    if logic.state and logic.settle({pin: 0 for pin in logic.inputs}, None)[1] is None and not storage:
        raise FlowError(f"{cell}: it holds its state with every input low, and its module names no STORAGE nets to set it")
    if logic.latch and not constraint_index:
        raise FlowError(f"{cell} {corner_name}: a latch needs the constraint index for its setup, hold and pulse width")
    check_storage(cell, netlist, storage)
    text = deck(cell, ports, netlist, corner, steps, slews, loads, logic, storage)
    started = time.monotonic()
    output, errors = run(text, folder, pdk_root)
    seconds = time.monotonic() - started
    found = spice.figures(output)
    expected = [line.split()[2] for line in text.splitlines() if line.startswith("meas tran ")]
    expected += [line.split()[1] for line in text.splitlines() if line.startswith("let ")]
    missing = [name for name in expected if name not in found]
    others = [line for line in errors if not MEASURE_ERROR.match(line)]
    if others:
        raise FlowError(f"{cell} {corner_name}: ngspice failed: {others[0]} (see {folder}/run.log)")
    if missing:
        raise FlowError(f"{cell} {corner_name}: measurement did not trigger: "
                        f"{_describe(missing[0], steps, slews, loads)} ({len(missing)} in all; see {folder}/run.log)")
    timing = collect(cell, corner, steps, slews, loads, found, logic)
    timing.runs, timing.seconds = len(slews) * len(loads), seconds
    if logic.latch:
        delay = max(arc.delay[0][0] for arc in timing.arcs.values())
        bench = RaceBench(cell, ports, netlist, corner, logic, storage, loads[0], RACE_SETTLE * delay, Path(folder) / "races",
                          pdk_root, run, race_workers)
        timing.constraints = constraints(logic, constraint_index, delay, bench)
        timing.constraint_index = tuple(constraint_index)
        timing.runs += bench.runs
        timing.seconds += bench.seconds
    return timing


def _state_when(logic, values, outputs):
    terms = [name if values[name] else f"!{name}" for name in logic.inputs]
    if logic.state:
        terms += [name if level else f"!{name}" for name, level in outputs]
    return "&".join(terms)


def worst(tables):
    """Entry by entry, the greatest of several tables of one shape."""
    if not tables:
        raise FlowError("no table to pick from")
    shapes = {(len(table), tuple(len(row) for row in table)) for table in tables}
    if len(shapes) != 1:
        raise FlowError("tables of different shapes cannot be merged")
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


def collect(cell, corner, steps, slews, loads, found, logic):
    vdd = corner.vdd
    timing = Timing(cell, corner, list(slews), list(loads))

    # leakage in every state, each of which must hold at its operating point
    leaks = {}
    for index, (values, settled, state) in enumerate(stable_states(logic)):
        for output, level in settled.items():
            held = found[f"lev{index}_{_node(output)}"]
            if abs(held - level * vdd) > HELD * vdd:
                condition = " ".join(f"{name}={value}" for name, value in values.items())
                raise FlowError(f"{cell} {corner.name}: {output} is at {held:.3f} V at the operating point of {condition} "
                                f"{output}={level}, so that state is lost")
        leaks[(tuple(values.items()), state)] = found[f"leak{index}"]
        timing.leakage.setdefault(_state_when(logic, values, settled.items()), []).append(found[f"leak{index}"] * 1e12)
    timing.leakage = {state: sum(values) / len(values) for state, values in timing.leakage.items()}
    powers = [leaks[(tuple(values.items()), state)] for values, _, state in states(logic, steps)]

    arcs, hidden, capacitance = {}, {}, {}
    for (row, slew), (column, load) in itertools.product(enumerate(slews), enumerate(loads)):
        prefix = f"c{row}_{column}"
        win = window_ns(slew, load) * 1e-9
        for index, step in enumerate(steps):
            for output, level in step.after:
                final = found[f"{prefix}_f{index}_{_node(output)}"]
                if abs(final - level * vdd) > SETTLED * vdd:
                    raise FlowError(f"{cell} {corner.name}: {output} ends at {final:.3f} V, not settled, after "
                                    f"{step.pin} {'rising' if step.rising else 'falling'} at slew {slew} ns, load {load} pF")
            leak = (powers[index] + powers[index + 1]) / 2
            energy = -vdd * found[f"{prefix}_q{index}"] - leak * win
            charge = found[f"{prefix}_p{index}"]
            capacitance.setdefault((step.pin, step.rising), []).append(abs(charge) / vdd * 1e12)
            switched = step.switched()
            energy -= sum(load * 1e-12 * vdd * vdd for _, level in switched if level)
            if not switched:
                if column == 0:
                    key = (step.pin, step.rising, _side_when(logic, step))
                    hidden.setdefault(key, [None] * len(slews))[row] = energy * 1e12
                continue
            share = energy / len(switched)
            for output, level in switched:
                key = (step.pin, output, bool(level), step.side)
                arc = arcs.setdefault(key, Arc(step.pin, output, bool(level), step.rising,
                                               _grid(slews, loads), _grid(slews, loads), _grid(slews, loads)))
                arc.delay[row][column] = found[f"{prefix}_d{index}_{_node(output)}"] * 1e9
                arc.slew[row][column] = found[f"{prefix}_s{index}_{_node(output)}"] * 1e9
                arc.energy[row][column] = share * 1e12

    # the slowest side state of each arc; an arc reached from both input edges has no single pin edge
    for key in sorted({(pin, output, rising) for pin, output, rising, _ in arcs}):
        group = [arc for (pin, output, rising, _), arc in arcs.items() if (pin, output, rising) == key]
        edges = {arc.pin_rising for arc in group}
        timing.arcs[key] = Arc(key[0], key[1], key[2], edges.pop() if len(edges) == 1 else None,
                               worst([arc.delay for arc in group]), worst([arc.slew for arc in group]),
                               worst([arc.energy for arc in group]))
    timing.hidden = hidden
    timing.capacitance = capacitance
    return timing


def _side_when(logic, step):
    terms = [name if level else f"!{name}" for name, level in step.side if name != "state"]
    if logic.state:
        terms += [name if level else f"!{name}" for name, level in step.before]
    return "&".join(terms)


def _grid(slews, loads):
    return [[None] * len(loads) for _ in slews]


@dataclass(frozen=True)
class Race:
    kind: str
    pin: str
    related: str
    rising: bool
    side: tuple

    @property
    def key(self):
        return self.kind, self.pin, self.related, self.rising

    def describe(self, logic):
        closing = "falling" if logic.enable_level else "rising"
        side = " ".join(f"{name}={level}" for name, level in self.side)
        if self.kind == "pulse":
            return f"least {'high' if self.rising else 'low'} pulse on {self.pin} from {side}"
        return f"{self.kind} of {self.pin} {'rising' if self.rising else 'falling'} to {self.related} {closing} from {side}"


def races(logic):
    """The setup and hold of a latch's data against the closing edge of its enable, for both data edges, and the least
    pulse of the enable that stores a changed data level, in every state of the other inputs where the latch follows."""
    if not logic.latch:
        return []
    data, enable, active = logic.data, logic.enable, logic.enable_level
    others = [pin for pin in logic.inputs if pin not in (data, enable)]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = tuple(zip(others, levels))
        follows = all(logic.next_state(dict(side, **{data: value, enable: active}), 1 - value) == value for value in (0, 1))
        if not follows:
            continue
        for kind, rising in itertools.product(("setup", "hold"), (True, False)):
            found.append(Race(kind, data, enable, rising, side + (("state", int(not rising)),)))
        for value in (1, 0):
            found.append(Race("pulse", enable, enable, bool(active), side + ((data, value), ("state", 1 - value))))
    return found


def waveform(level, times, ramp):
    """Breakpoints (ns, share of the swing) of an input that starts at level and turns over at each time (its 50 %
    point) by a straight ramp. Edges closer than a ramp add up, so a short pulse does not reach the far rail."""
    def share(at):
        total = level
        for index, time_ns in enumerate(times):
            sign = -1 if (level + index) % 2 else 1
            total += sign * min(max((at - time_ns + ramp / 2) / ramp, 0.0), 1.0)
        return min(max(total, 0.0), 1.0)

    points = []
    for at in sorted({0.0} | {time_ns + side * ramp / 2 for time_ns in times for side in (-1, 1)}):
        if at >= 0 and (not points or at - points[-1][0] > 1e-6):
            points.append((at, share(at)))
    return points


def stimulus(logic, race, value, pin_slew, related_slew):
    """Start levels, edge times {pin: [ns]} and ramps {pin: ns} of one race at value, the state it must leave, and
    when its last edge ends. The first edge starts right after the stored value is set."""
    side = dict(race.side)
    state = side.pop("state")
    levels = {pin: 0 for pin in logic.inputs}
    levels.update(side)
    data, enable, active = logic.data, logic.enable, logic.enable_level
    if race.kind == "pulse":
        levels[enable] = 1 - active
        times, ramps = {enable: [0.0, value]}, {enable: pin_slew / RAMP}
        after = levels[data]
    else:
        levels[enable], levels[data] = active, int(not race.rising)
        times = {data: [0.0], enable: [value]} if race.kind == "setup" else {enable: [0.0], data: [value]}
        ramps = {data: pin_slew / RAMP, enable: related_slew / RAMP}
        after = int(race.rising) if race.kind == "setup" else state
    shift = RACE_LEAD_NS - min(at - ramps[pin] / 2 for pin, edges in times.items() for at in edges)
    times = {pin: [at + shift for at in edges] for pin, edges in times.items()}
    end = max(at + ramps[pin] / 2 for pin, edges in times.items() for at in edges)
    return levels, state, times, ramps, after, end


class RaceBench:
    """Runs each round of races in up to workers ngspice sessions, and judges each race by the sampled outputs and
    storage nets."""

    def __init__(self, cell, ports, netlist, corner, logic, storage, load, settle, folder, pdk_root=None, run=spice.simulate,
                 workers=1):
        self.cell, self.ports, self.netlist, self.corner, self.logic = cell, ports, netlist, corner, logic
        self.storage, self.load, self.settle, self.folder, self.pdk_root, self.run = storage, load, settle, folder, pdk_root, run
        self.workers = max(1, workers)
        self.lock = threading.Lock()
        self.inputs = [port for port in ports if port in logic.inputs]
        self.outputs = [port for port in ports if port in logic.outputs]
        self.runs, self.seconds, self.rounds = 0, 0.0, 0

    def deck(self, probes):
        """probes: [(race, pin slew, related slew, value)], each a transient of its own."""
        vdd, logic = self.corner.vdd, self.logic
        lines = [f"* races of {self.cell} at {self.corner.name}", spice.header(self.corner.name).rstrip(),
                 f".include {Path(self.netlist).resolve()}",
                 ".param set_state=0 " + " ".join(f"set_{_node(output)}=0" for output in self.outputs),
                 "vsupply vdd 0 {vdd}", "vground vss 0 0"]
        lines += [f"v_{_node(pin)} {_node(pin)} 0 pwl(0 0 1 0)" for pin in self.inputs]
        lines.append(f"xdut {' '.join(_node(port) for port in self.ports)} {self.cell}")
        for output in self.outputs:
            lines += [f"c_{_node(output)} {_node(output)} 0 {self.load:g}p",
                      f".nodeset v({_node(output)})={{set_{_node(output)}}}"]
        lines += storage_lines(self.storage)
        lines += [SOLVER, ".control", "set num_threads=1"]

        # a reset costs about a third of a short transient, so probes that start from one state go together
        start = self._start
        now = (0,) * (1 + len(self.outputs))
        for index in sorted(range(len(probes)), key=lambda index: start(probes[index])):
            race, pin_slew, related_slew, value = probes[index]
            levels, state, times, ramps, _, end = stimulus(logic, race, value, pin_slew, related_slew)
            sample = end + self.settle
            lines.append(f"* {index}: {race.describe(logic)} at {value:.9g} ns, slews {pin_slew:g} and {related_slew:g} ns")
            if start(probes[index]) != now:
                now = start(probes[index])
                lines.append(f"alterparam set_state={state}")
                lines += [f"alterparam set_{_node(output)}={level * vdd:g}" for output, level in zip(self.outputs, now[1:])]
                lines.append("reset")
            for pin in self.inputs:
                points = waveform(levels[pin], times.get(pin, []), ramps.get(pin, 1.0))
                if len(points) == 1:
                    points.append((1.0, points[0][1]))
                pairs = " ".join(f"{at * 1e-9:.12g} {share * vdd:.9g}" for at, share in points)
                lines.append(f"alter @v_{_node(pin)}[pwl] = [ {pairs} ]")
            lines.append(f"tran {STEP_PS}p {sample + TAIL_NS:.6g}n 0 {MAX_STEP_PS}p")
            names = []
            for output in self.outputs:
                node = _node(output)
                lines += [f"meas tran r{index}_start_{node} find v({node}) at={RACE_LEAD_NS / 2:.6g}n",
                          f"meas tran r{index}_{node} find v({node}) at={sample:.6g}n",
                          f"meas tran r{index}_hi_{node} max v({node}) from=0 to={sample:.6g}n",
                          f"meas tran r{index}_lo_{node} min v({node}) from=0 to={sample:.6g}n"]
                names += [f"r{index}_start_{node}", f"r{index}_{node}", f"r{index}_hi_{node}", f"r{index}_lo_{node}"]
            for net in self.storage:
                lines.append(f"meas tran r{index}_net_{net.lower()} find v(xdut.{net.lower()}) at={sample:.6g}n")
                names.append(f"r{index}_net_{net.lower()}")
            lines += [f'echo "{name} = $&{name}"' for name in names]
            lines.append("destroy all")
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def judge(self, index, race, pin_slew, related_slew, value, found, folder=None):
        """Whether race index left its state, every output within WORKS of its level and, where an output must stand,
        no glitch past GLITCH of the swing."""
        vdd, logic = self.corner.vdd, self.logic
        folder = folder or self.folder
        levels, state, times, _, after, _ = stimulus(logic, race, value, pin_slew, related_slew)
        final = {pin: (level + len(times.get(pin, []))) % 2 for pin, level in levels.items()}
        works = True
        for output in self.outputs:
            node = _node(output)
            names = [f"r{index}_start_{node}", f"r{index}_{node}", f"r{index}_hi_{node}", f"r{index}_lo_{node}"]
            if any(name not in found for name in names):
                raise FlowError(f"{self.cell} {self.corner.name}: no sample of {output} in the race {race.describe(logic)} at "
                                f"{value:.6g} ns (see {folder}/run.log)")
            before = evaluate(logic.outputs[output], dict(levels, **{logic.state: state}))
            wanted = evaluate(logic.outputs[output], dict(final, **{logic.state: after}))
            started, sampled, high, low = (found[name] for name in names)
            # a start that the nodesets did not hold would let a pulse that writes the old value pass
            if abs(started - before * vdd) >= WORKS * vdd:
                raise FlowError(f"{self.cell} {self.corner.name}: {output} starts at {started:.3f} V, not at {before}, in the "
                                f"race {race.describe(logic)} at {value:.6g} ns (see {folder}/run.log)")
            works &= abs(sampled - wanted * vdd) < WORKS * vdd
            if before == wanted:
                works &= (high < GLITCH * vdd) if wanted == 0 else (low > (1 - GLITCH) * vdd)
        for net, same in self.storage.items():
            name = f"r{index}_net_{net.lower()}"
            if name not in found:
                raise FlowError(f"{self.cell} {self.corner.name}: no sample of storage net {net} in the race "
                                f"{race.describe(logic)} at {value:.6g} ns (see {folder}/run.log)")
            level = after if same else 1 - after
            works &= abs(found[name] - level * vdd) < WORKS * vdd
        return bool(works)

    def __call__(self, probes):
        """Whether each probe works. The probes of a round are shared out, in order of their starting state, over
        up to workers ngspice sessions that run side by side, each in a folder of its own."""
        if not probes:
            return []
        order = sorted(range(len(probes)), key=lambda index: self._start(probes[index]))
        size = -(-len(order) // self.workers)
        parts = [order[first:first + size] for first in range(0, len(order), size)]
        folders = [self.folder if len(parts) == 1 else Path(self.folder) / f"part{number}" for number in range(len(parts))]
        with ThreadPoolExecutor(max_workers=len(parts)) as pool:
            verdicts = list(pool.map(self._session, [[probes[index] for index in part] for part in parts], folders))
        self.runs += len(probes)
        self.rounds += 1
        found = [None] * len(probes)
        for part, answers in zip(parts, verdicts):
            for index, works in zip(part, answers):
                found[index] = works
        return found

    def _start(self, probe):
        levels, state, *_ = stimulus(self.logic, probe[0], probe[3], probe[1], probe[2])
        known = dict(levels, **{self.logic.state: state})
        return (state, *(evaluate(self.logic.outputs[output], known) for output in self.outputs))

    def _session(self, probes, folder):
        text = self.deck(probes)
        started = time.monotonic()
        output, errors = self.run(text, folder, self.pdk_root)
        with self.lock:
            self.seconds += time.monotonic() - started
        others = [line for line in errors if not MEASURE_ERROR.match(line)]
        if others:
            raise FlowError(f"{self.cell} {self.corner.name}: ngspice failed in a race: {others[0]} (see {folder}/run.log)")
        found = spice.figures(output)
        return [self.judge(index, *probe, found, folder) for index, probe in enumerate(probes)]


def bisect(low, high, resolution, floor=None):
    """The least value that works, to within resolution, from a bracket whose low end fails and whose high end works.
    It is a generator that yields the values to simulate and is sent whether each worked. An end that does not hold
    is moved out by the bracket's width, doubled each time, at most WIDEN times. A value that never works fails, and
    so does one that still works at the floor."""
    width = high - low
    low_works, high_works = yield [low, high]
    for _ in range(WIDEN):
        if high_works and not low_works:
            break
        if not high_works:
            low, high, width = high, high + width, 2 * width
            low_works, (high_works,) = False, (yield [high])
        else:
            if floor is not None and low <= floor:
                break
            high, low, width = low, low - width if floor is None else max(low - width, floor), 2 * width
            high_works, (low_works,) = True, (yield [low])
    if not high_works:
        raise FlowError(f"it does not work even at {high:.6g} ns")
    if low_works:
        raise FlowError(f"it still works at {low:.6g} ns")
    while high - low > resolution:
        middle = (low + high) / 2
        (works,) = yield [middle]
        low, high = (low, middle) if works else (middle, high)
    return high


def solve(entries, simulate, describe=str):
    """Run bisections side by side. entries maps each key to a function that, given the values found so far, returns
    the key's bisection once the entries it starts from are found, or None until then. simulate takes [(key, value)]
    and returns whether each works. Returns {key: value}."""
    found, running, asked = {}, {}, {}
    while len(found) < len(entries):
        for key, make in entries.items():
            if key not in found and key not in running:
                search = make(found)
                if search is not None:
                    running[key], asked[key] = search, next(search)
        if not running:
            raise FlowError(f"no bisection can start: {describe(next(key for key in entries if key not in found))}")
        keys = list(running)
        verdicts = simulate([(key, value) for key in keys for value in asked[key]])
        position = 0
        for key in keys:
            answers = verdicts[position:position + len(asked[key])]
            position += len(asked[key])
            try:
                asked[key] = running[key].send(answers)
            except StopIteration as stop:
                found[key] = stop.value
                del running[key]
            except FlowError as error:
                raise FlowError(f"{describe(key)}: {error}") from None
    return found


def constraints(logic, index, delay, simulate):
    """Setup and hold tables (rows: constrained slew, columns: related slew) and pulse widths of a latch, each the worst
    over side states. The first entry of a table is bisected from a wide bracket. Every other one starts from a narrow
    bracket around its neighbour's value, carried on along the trend of the entry before it where there is one."""
    constrained, related, pulsed = index
    entries = {}

    def slews(race, row, column):
        if race.kind == "pulse":
            return pulsed[row], pulsed[row]
        return constrained[row], related[column]

    def ramps(race, row, column):
        pin_slew, related_slew = slews(race, row, column)
        return (pin_slew + (related_slew if race.kind != "pulse" else 0)) / RAMP

    def make(race, row, column):
        floor = 0.0 if race.kind == "pulse" else None

        def start(found):
            if (row, column) == (0, 0):
                span = BRACKET * delay + ramps(race, row, column)
                return bisect(floor if floor is not None else -span, span, RESOLUTION_NS, floor)
            back, before = ((race, row - 1, column), (race, row - 2, column)) if row else \
                ((race, row, column - 1), (race, row, column - 2))
            known = [back] + ([before] if min(before[1:]) >= 0 else [])
            if any(key not in found for key in known):
                return None
            step = abs(ramps(race, row, column) - ramps(*back))
            guess = found[back]
            if len(known) == 2:
                guess += (found[back] - found[before]) / abs(ramps(*back) - ramps(*before)) * step
            half = SEED_NS + SEED_SHARE * step
            low = guess - half if floor is None else max(guess - half, floor)
            return bisect(low, max(guess + half, low + 2 * SEED_NS), RESOLUTION_NS, floor)
        return start

    found_races = races(logic)
    for race in found_races:
        rows, columns = (len(pulsed), 1) if race.kind == "pulse" else (len(constrained), len(related))
        for row, column in itertools.product(range(rows), range(columns)):
            entries[(race, row, column)] = make(race, row, column)

    def run(probes):
        return simulate([(race, *slews(race, row, column), value) for (race, row, column), value in probes])

    def describe(key):
        race, row, column = key
        pin_slew, related_slew = slews(*key)
        return f"{race.describe(logic)} at slews {pin_slew:g} and {related_slew:g} ns"

    found = solve(entries, run, describe)
    tables = {}
    for race in found_races:
        if race.kind == "pulse":
            table = [[found[(race, row, 0)] for row in range(len(pulsed))]]
        else:
            table = [[found[(race, row, column)] for column in range(len(related))] for row in range(len(constrained))]
        tables.setdefault(race.key, []).append(table)
    return {key: worst(group) for key, group in tables.items()}
