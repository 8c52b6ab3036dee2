"""Delay, slew, energy, pin capacitance and leakage of a cell at one corner, a latch's setup, hold and pulse width,
and a flip-flop's recovery, removal and pulse widths by bisection. The delay table's corner points come first, with
wide windows, and the other points' windows are fitted to the settling that those points show."""
import itertools
import re
import threading
from collections import deque
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from swarm_tally import FlowError, spice

LEAD_NS = 1.0
SETTLE_NS = 3.0
SETTLE_NS_PER_PF = 20.0
RAMP = spice.RAMP
TAIL_NS = 0.1
STEP_PS = 10
MAX_STEP_PS = 20
# Below FINE_LOAD_PF an output edge lasts a few tens of ps, which a step limit of 10 ps read up to 7 % long. A
# step limit short enough to resolve it gives a least-load transient about four times the points, so the truncation
# error is held tighter there instead, which shortens the steps across an edge only.
FINE_STEP_PS = 10
FINE_LOAD_PF = 0.02
FINE_TRTOL = 0.01
SETTLED = 0.05
HELD = 0.1
SOLVER = spice.SOLVER
MEASURE_ERROR = re.compile(r"Error: (measure\b|&\S+: no such variable)")

# fitted windows: a step has settled once all but this share of its supply current has flowed and every output
# is within SETTLED_LEVEL of its rail; the window then holds the ramp and a margin over that settling. The energy
# of an arc into a large load is a small difference of the load's charge and the supply's, so the shares are small.
CHARGE_TAIL = 0.001
SETTLED_LEVEL = 0.005
FIT_FACTOR = 1.25
FIT_PAD_NS = 0.1
# the first points run again with doubled windows at most this often until every step settles inside its window
CALIBRATIONS = 3
# a step run on its own starts this long after its operating point, which the nodesets set
ALONE_LEAD_NS = 0.05

# races of data against the closing edge, and pulses of the enable
RACE_LEAD_NS = 0.05
RACE_SETTLE = 1.5
BRACKET = 2.0
RESOLUTION_NS = 0.005
WIDEN_STEP_NS = 0.04
WIDEN = 8
SEED_NS = 0.01
SEED_SHARE = 0.05
WORKS = 0.3
GLITCH = 0.5
# a race may end before its window once every output and storage net is this close to the level of the moved state
DECIDED = 0.1
# probes of a round share a session down to this many, since each session loads the models again
ROUND_SHARE = 4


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
        after, state = logic.settle(values, state, pin)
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
            after, new_state = logic.settle(dict(zip(logic.inputs, flipped)), state, pin)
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


def phased(storage):
    """Whether storage names its nets for each phase, {phase: {net: level}}, as a flip-flop does whose master carries
    the state or its complement by the clock level. The cell module's HOLDS gives each phase's input levels."""
    return bool(storage) and all(isinstance(levels, dict) for levels in storage.values())


def storage_names(storage):
    return list(next(iter(storage.values()))) if phased(storage) else list(storage)


def phase(holds, values):
    """The phase whose input levels agree with values at the most pins, the first of a tie. No phase holds while a
    clear is active, and the nets that it forces then settle whatever their nodesets say."""
    return max(holds, key=lambda name: sum(values.get(pin) == level for pin, level in holds[name].items()))


def storage_at(storage, holds, values):
    """{net: 1 where it carries the state, 0 where it carries the complement} at input levels values."""
    return storage[phase(holds, values)] if phased(storage) else storage


def phase_params(storage, holds, values):
    """phase_NAME=1 for the phase of values and 0 for the others, which the nodesets of phased storage read."""
    if not phased(storage):
        return []
    now = phase(holds, values)
    return [f"phase_{name}={int(name == now)}" for name in storage]


def storage_levels(storage):
    """{net: its level as a share of VDD}, from the state parameter set_state and, in phased storage, the phase
    parameters."""
    if phased(storage):
        return {net: "(" + "+".join(f"phase_{name}*{'set_state' if levels[net] else '(1-set_state)'}"
                                    for name, levels in storage.items()) + ")" for net in storage_names(storage)}
    return {net: "set_state" if level else "(1-set_state)" for net, level in storage.items()}


def storage_lines(storage):
    """Nodesets that put each storage net at the level of the state parameter set_state, or at its complement."""
    return [f".nodeset v(xdut.{net.lower()})={{{level}*vdd}}" for net, level in storage_levels(storage).items()]


def driven_lines(netlist, cell, inputs, storage, skip):
    """Nodesets of the nets that inverters drive from the inputs (levels as parameters) or from the storage nets,
    such as a flip-flop's data path from its outputs, without which the operating point can land in the other
    state."""
    return spice.driven_nodesets(spice.transistors(netlist, cell), {**inputs, **storage_levels(storage)},
                                 [*storage_names(storage), *skip])


def check_storage(cell, netlist, storage, holds=None):
    if phased(storage):
        if not holds or set(holds) != set(storage):
            raise FlowError(f"{cell}: its STORAGE names the phases {', '.join(storage)}, and its HOLDS must give the "
                            "input levels of exactly those")
        names = {frozenset(levels) for levels in storage.values()}
        if len(names) != 1:
            raise FlowError(f"{cell}: the phases of its STORAGE name different nets")
    # element names such as X1 are no nets, so only the words after them count
    nets = {word.lower() for line in re.sub(r"\n\+", " ", Path(netlist).read_text()).splitlines()
            if line.strip() and line.lstrip()[0] not in "*." for word in line.split()[1:] if "=" not in word}
    missing = [net for net in storage_names(storage) if net.lower() not in nets]
    if missing:
        raise FlowError(f"{cell}: storage net {missing[0]} is not in {netlist}")


def uniform(steps, slews, loads):
    """Windows of every step at every point of the grid by the fixed rule, wide enough for any cell."""
    return {(row, column): [window_ns(slew, load)] * len(steps)
            for (row, slew), (column, load) in itertools.product(enumerate(slews), enumerate(loads))}


def bound(stop_ns):
    """Time points that a transient of this length may take before it counts as stuck, at the finer step."""
    return spice.bound(stop_ns, FINE_STEP_PS)


def step_limit(load_pf):
    """The step limit of a table transient into a load."""
    return FINE_STEP_PS if load_pf < FINE_LOAD_PF else MAX_STEP_PS


def tolerance(load_pf):
    """The truncation error tolerance (trtol) of a table transient into a load."""
    return FINE_TRTOL if load_pf < FINE_LOAD_PF else spice.TRTOL


def edges(steps, windows, lead=LEAD_NS):
    """Start of each step's window and the end of the last, in ns."""
    starts = [lead]
    for width in windows:
        starts.append(starts[-1] + width)
    return starts


@dataclass(frozen=True)
class Transient:
    point: tuple
    label: str
    steps: tuple
    starts: tuple

    @property
    def stop(self):
        return self.starts[-1] + TAIL_NS


def arc_steps(steps):
    """The steps that measure an arc: each that switches an output, unless an earlier step made the same edge from
    the same side state (a flip-flop's sequence must toggle Q up again before each way of bringing it down)."""
    seen, found = set(), []
    for index, step in enumerate(steps):
        if step.switched() and (step.pin, step.rising, step.side) not in seen:
            seen.add((step.pin, step.rising, step.side))
            found.append(index)
    return found


def transients(steps, windows, alone=()):
    """The transients of a deck: the whole sequence at each point of windows, except that a point in alone runs each
    step that measures an arc on its own, from the state before it."""
    found = []
    for point, widths in sorted(windows.items()):
        prefix = f"c{point[0]}_{point[1]}"
        if point in alone:
            found += [Transient(point, f"{prefix}_t{index}", (index,), (ALONE_LEAD_NS, ALONE_LEAD_NS + widths[index]))
                      for index in arc_steps(steps)]
        else:
            found.append(Transient(point, prefix, tuple(range(len(steps))), tuple(edges(steps, widths))))
    return found


def deck(cell, ports, netlist, corner, steps, slews, loads, logic, storage=None, windows=None, waves=False,
         leakage=True, alone=(), holds=None, step_ps=None, header=None):
    """Transients at each point of windows ({(row, column): [ns per step]}, by default every point of the grid with
    the fixed rule's windows), then an operating point of each state. With waves, each transient writes the supply
    current and the outputs to wave_ROW_COLUMN in the run folder. step_ps replaces the step limit of every
    transient, and its truncation error tolerance is then the solver's own. header replaces the corner's model,
    temperature and supply lines."""
    windows = windows if windows is not None else uniform(steps, slews, loads)
    inputs = [port for port in ports if port in logic.inputs]
    outputs = [port for port in ports if port in logic.outputs]
    known = states(logic, steps)
    start_inputs, start_outputs, start_state = known[0]
    phases = phase_params(storage, holds, start_inputs)
    lines = [f"* characterisation of {cell} at {corner.name}", (header or spice.header(corner.name)).rstrip(),
             f".include {Path(netlist).resolve()}", ".param load=1f",
             ".param " + " ".join(f"dc_{_node(pin)}={start_inputs[pin]}" for pin in inputs),
             ".param " + " ".join(f"set_{_node(output)}={start_outputs[output] * corner.vdd:g}" for output in outputs),
             f".param set_state={start_state or 0}", *([".param " + " ".join(phases)] if phases else []),
             "vsupply vdd 0 {vdd}", "vground vss 0 0"]
    lines += [f"v_{_node(pin)} {_node(pin)} 0 dc {{dc_{_node(pin)}*vdd}} pwl(0 0 1 0)" for pin in inputs]
    lines.append(f"xdut {' '.join(_node(port) for port in ports)} {cell}")
    for output in outputs:
        lines += [f"c_{_node(output)} {_node(output)} 0 {{load}}", f".nodeset v({_node(output)})={{set_{_node(output)}}}"]
    lines += storage_lines(storage or {})
    lines += driven_lines(netlist, cell, {pin: f"dc_{_node(pin)}" for pin in inputs}, storage or {}, ports)
    lines += [SOLVER, ".control", "set num_threads=1"]
    planned = transients(steps, windows, alone)
    # reset clears every stop, so the bound is set again before each transient
    longest = max((transient.stop for transient in planned), default=0.0)
    limit = bound(longest) if step_ps is None else spice.bound(longest, min(step_ps, FINE_STEP_PS))

    vdd = corner.vdd
    for transient in planned:
        row, column = transient.point
        slew, load = slews[row], loads[column]
        prefix = f"c{row}_{column}"
        values, settled, state = known[transient.steps[0]]
        lines += [f"alterparam dc_{_node(pin)}={values[pin]}" for pin in inputs]
        lines += [f"alterparam set_{_node(output)}={settled[output] * vdd:g}" for output in outputs]
        lines += [f"alterparam set_state={state or 0}"]
        lines += [f"alterparam {phase}" for phase in phase_params(storage, holds, values)]
        lines += [f"alterparam load={load}p", "reset"]
        for pin in inputs:
            points, level = [(0.0, values[pin])], values[pin]
            for index, start in zip(transient.steps, transient.starts):
                if steps[index].pin == pin:
                    points += [(start, level), (start + slew / RAMP, int(steps[index].rising))]
                    level = int(steps[index].rising)
            pairs = " ".join(f"{at * 1e-9:.12g} {share * vdd:g}" for at, share in points + [(transient.stop + 1, level)])
            lines.append(f"alter @v_{_node(pin)}[pwl] = [ {pairs} ]")
        most, trtol = (step_limit(load), tolerance(load)) if step_ps is None else (step_ps, spice.TRTOL)
        lines += [f"option trtol={trtol:g}", f"stop after {limit}", f"tran {STEP_PS}p {transient.stop:.6g}n 0 {most:g}p"]
        names = []
        for position, index in enumerate(transient.steps):
            step = steps[index]
            start, end = transient.starts[position], transient.starts[position + 1]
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
        lines += [f"let {transient.label}_end = vecmax(time)", f"let {transient.label}_points = length(time)"]
        names += [f"{transient.label}_end", f"{transient.label}_points"]
        lines += [f'echo "{name} = $&{name}"' for name in names]
        if waves:
            lines.append(f"wrdata wave_{row}_{column} i(vsupply) " + " ".join(f"v({_node(output)})" for output in outputs))
        lines.append("destroy all")

    # leakage: every source's power at the operating point of each state, which the nodesets hold
    for index, (values, settled, state) in enumerate(stable_states(logic) if leakage else []):
        lines += [f"alterparam dc_{_node(pin)}={values[pin]}" for pin in inputs]
        lines += [f"alterparam set_{_node(output)}={settled[output] * vdd:g}" for output in outputs]
        lines += [f"alterparam set_state={state or 0}"]
        lines += [f"alterparam {phase}" for phase in phase_params(storage, holds, values)]
        power = " ".join(f"- v({_node(pin)})*i(v_{_node(pin)})" for pin in inputs)
        lines += ["reset", "op", f"let leak{index} = -v(vdd)*i(vsupply) {power}", f'echo "leak{index} = $&leak{index}"']
        for output in outputs:
            lines += [f"let lev{index}_{_node(output)} = v({_node(output)})",
                      f'echo "lev{index}_{_node(output)} = $&lev{index}_{_node(output)}"']
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling(path, steps, widths, slew, vdd):
    """For each step of a transient that wave_ROW_COLUMN holds, how long after its input ramp ends it settles: all
    but CHARGE_TAIL of the step's supply current has flowed (leakage at the window's end taken off) and every output
    is within SETTLED_LEVEL of the rail it ends nearest. A step that settles only in the last tenth of its window
    gives None."""
    try:
        rows = [[float(value) for value in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: unreadable waveform ({error})") from None
    if len(rows) < 2 or len({len(row) for row in rows}) != 1 or len(rows[0]) < 4 or len(rows[0]) % 2:
        raise FlowError(f"{path}: no waveform of the supply current and the outputs")
    times = [row[0] * 1e9 for row in rows]
    current = [row[1] for row in rows]
    levels = [row[3::2] for row in rows]
    starts = edges(steps, widths)
    if times[-1] < starts[-1] - 1e-6:
        raise FlowError(f"{path}: the waveform ends at {times[-1]:.6g} ns, before the last window ends")
    found = []
    for index in range(len(steps)):
        begin, end = starts[index], starts[index + 1]
        inside = [position for position, at in enumerate(times) if begin <= at <= end]
        if len(inside) < 2:
            raise FlowError(f"{path}: no time point in the window of step {index}")
        leak = current[inside[-1]]
        total = 0.0
        shares = []
        for before, after in zip(reversed(inside[:-1]), reversed(inside[1:])):
            total += (abs(current[before] - leak) + abs(current[after] - leak)) / 2 * (times[after] - times[before])
            shares.append((times[before], total))
        last = begin
        for at, tail in shares:
            if tail > CHARGE_TAIL * total:
                last = at
                break
        final = [vdd * round(level / vdd) for level in levels[inside[-1]]]
        for position in reversed(inside):
            if any(abs(level - target) > SETTLED_LEVEL * vdd for level, target in zip(levels[position], final)):
                last = max(last, times[position])
                break
        # a step still moving in the last tenth of its window has not settled inside it
        found.append(None if last > end - 0.1 * (end - begin) else max(0.0, last - (begin + slew / RAMP)))
    return found


def fitted(steps, slews, loads, near, far):
    """Windows of every grid point from the settling of each step at the least load (near) and the greatest (far),
    both at the least slew, by a straight line in load. A step's window holds its input ramp and FIT_FACTOR times
    its settling, with FIT_PAD_NS to spare."""
    span = loads[-1] - loads[0]
    windows = {}
    for (row, slew), (column, load) in itertools.product(enumerate(slews), enumerate(loads)):
        share = (load - loads[0]) / span if span else 0.0
        windows[(row, column)] = [slew / RAMP + FIT_FACTOR * max(0.0, low + (high - low) * share) + FIT_PAD_NS
                                  for low, high in zip(near, far)]
    return windows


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


def _describe_point(row, column, slews, loads):
    return f"the point at slew {slews[row]} ns, load {loads[column]} pF"


class Table:
    """Runs delay decks in sessions and checks that each transient reached its end."""

    def __init__(self, cell, corner, steps, slews, loads, pdk_root, run):
        self.cell, self.corner, self.steps, self.slews, self.loads = cell, corner, steps, slews, loads
        self.pdk_root, self.run = pdk_root, run
        self.lock = threading.Lock()
        self.runs, self.seconds = 0, 0.0

    def __call__(self, text, folder, windows, alone=()):
        planned = transients(self.steps, windows, alone)
        output, errors, *used = self.run(text, folder, self.pdk_root)
        with self.lock:
            self.runs += len(planned)
            self.seconds += used[0] if used else 0.0
        where = f"{self.cell} {self.corner.name}"
        others = [line for line in errors if not MEASURE_ERROR.match(line)]
        if others:
            raise FlowError(f"{where}: ngspice failed: {others[0]} (see {folder}/run.log)")
        found = spice.figures(output)
        limit = bound(max(transient.stop for transient in planned))
        for transient in planned:
            end, points = found.get(f"{transient.label}_end"), found.get(f"{transient.label}_points")
            point = _describe_point(*transient.point, self.slews, self.loads)
            if len(transient.steps) == 1:
                step = self.steps[transient.steps[0]]
                point = f"{step.pin} {'rising' if step.rising else 'falling'} alone at {point}"
            if end is None or points is None:
                raise FlowError(f"{where}: no end time of the transient at {point} (see {folder}/run.log)")
            try:
                spice.check_end(f"{where}: the transient at {point}", end * 1e9, points, limit, transient.stop, slack=1e-3)
            except FlowError as error:
                raise FlowError(f"{error} (see {folder}/run.log)") from None
        expected = [line.split()[2] for line in text.splitlines() if line.startswith("meas tran ")]
        expected += [line.split()[1] for line in text.splitlines() if line.startswith("let ")]
        missing = [name for name in expected if name not in found]
        if missing:
            raise NotTriggered(f"{where}: measurement did not trigger: "
                            f"{_describe(missing[0], self.steps, self.slews, self.loads)} ({len(missing)} in all; "
                            f"see {folder}/run.log)")
        return found


class NotTriggered(FlowError):
    """A measure that found no crossing, as when an output has not moved inside its window."""


def race_settle(logic, delay, near):
    """How long a race runs after its last edge: RACE_SETTLE times the slowest delay of the first point. A
    flip-flop's open stage takes its δ input only δ after the other stage has switched, and a reset forces its second
    node only after the reset branch's delay, so its races run at least as long as the slowest step of the first
    point (near) takes to settle, with the table's own margin."""
    settle = RACE_SETTLE * delay
    if logic.flipflop:
        settle = max(settle, FIT_FACTOR * max(near) + FIT_PAD_NS)
    return settle


def first_delay(found, steps):
    """The slowest delay of the first point in ns, which sets every race window and the constraints' fixed ends."""
    values = [found[f"c0_0_d{index}_{_node(output)}"] for index, step in enumerate(steps) for output, _ in step.switched()]
    if not values:
        raise FlowError("no output switches in the sequence")
    return max(values) * 1e9


def characterise(cell, ports, logic, sequence, netlist, corner_name, slews, loads, folder, pdk_root=None,
                 storage=None, constraint_index=None, run=None, race_workers=1, holds=None):
    """Timing of one cell at one corner. A latch or flip-flop also needs its storage nets and the constraint index
    (constrained slews, related slews, pulse slews), and phased storage the input levels of each phase (holds). run
    takes a deck, a folder and the kit root, and returns the output, the error lines and optionally the CPU seconds;
    by default sessions run side by side up to the cores."""
    corner = spice.corner(corner_name)
    netlist = Path(netlist)
    folder = Path(folder)
    run = run or spice.Cores()
    if not netlist.is_file():
        raise FlowError(f"{cell} {corner_name}: extracted netlist {netlist} not found")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", netlist.read_text(), re.M | re.I):
        raise FlowError(f"{cell} {corner_name}: {netlist} holds no .subckt {cell}")
    steps = plan(logic, sequence)
    check_coverage(logic, steps)
    storage = dict(storage or {})
    if logic.state and logic.settle({pin: 0 for pin in logic.inputs}, None)[1] is None and not storage:
        raise FlowError(f"{cell}: it holds its state with every input low, and its module names no STORAGE nets to set it")
    if logic.flipflop and not storage:
        raise FlowError(f"{cell}: a flip-flop needs STORAGE nets, which set the stored value of each state")
    if logic.latch and not constraint_index:
        raise FlowError(f"{cell} {corner_name}: a latch needs the constraint index for its setup, hold and pulse width")
    if logic.flipflop and not constraint_index:
        raise FlowError(f"{cell} {corner_name}: a flip-flop needs the constraint index for its recovery, removal and "
                        "pulse widths")
    check_storage(cell, netlist, storage, holds)
    table = Table(cell, corner, steps, slews, loads, pdk_root, run)

    # least slew at the least and greatest load, each in a session of its own with wide windows; a point whose steps
    # do not all settle inside their windows, or whose output has not crossed inside one (a latch whose δ outlasts
    # the window filters the step), runs again with the windows doubled
    wide = uniform(steps, slews, loads)
    far = (0, len(loads) - 1)

    def calibrate(key):
        widths = wide[key]
        name = f"first{key[1]}"
        for attempt in range(CALIBRATIONS + 1):
            windows = {key: widths}
            text = deck(cell, ports, netlist, corner, steps, slews, loads, logic, storage, windows, waves=True,
                        leakage=key == (0, 0), holds=holds)
            try:
                found = table(text, folder / name, windows)
            except NotTriggered:
                if attempt == CALIBRATIONS:
                    raise
                widths = [2 * width for width in widths]
                continue
            settled = settling(folder / name / f"wave_{key[0]}_{key[1]}", steps, widths, slews[0], corner.vdd)
            if None not in settled:
                return widths, found, settled
            widths = [2 * width for width in widths]
        raise FlowError(f"{cell} {corner_name}: the steps at {_describe_point(*key, slews, loads)} do not settle inside "
                        f"windows doubled {CALIBRATIONS} times (see {folder / name}/run.log)")

    def rest(later):
        far_widths, far_found, far_settled = later.result() if later else (near_widths, {}, near)
        first = {(0, 0): near_widths, far: far_widths}
        windows = fitted(steps, slews, loads, near, far_settled)
        windows.update(first)

        # beyond the least load only the steps that switch an output run, each on its own, since the load moves
        # no other step
        alone = {key for key in windows if key[1] > 0 and key not in first}
        rows = {}
        for key in windows:
            if key not in first:
                rows.setdefault(key[0], {})[key] = windows[key]
        with ThreadPoolExecutor(max_workers=max(1, len(rows))) as rows_pool:
            parts = [rows_pool.submit(table, deck(cell, ports, netlist, corner, steps, slews, loads, logic, storage,
                                                  part, leakage=False, alone=alone, holds=holds),
                                      folder / f"slew{row}", part, alone)
                     for row, part in sorted(rows.items())]
            return windows, alone, [far_found] + [part.result() for part in parts]

    # the races need only the first point, so they run beside the rest of the table
    with ThreadPoolExecutor(max_workers=2) as pool:
        later = pool.submit(calibrate, far) if far != (0, 0) else None
        near_widths, found, near = calibrate((0, 0))
        remaining = pool.submit(rest, later)
        constrained, bench = {}, None
        if logic.latch or logic.flipflop:
            settle = race_settle(logic, first_delay(found, steps), near)
            bench = RaceBench(cell, ports, netlist, corner, logic, storage, loads[0], settle, folder / "races", pdk_root,
                              run, race_workers, holds)
            try:
                constrained = constraints(logic, constraint_index, first_delay(found, steps), bench)
            except FlowError as error:
                raise FlowError(f"{cell} {corner_name}: {error}") from None
        windows, alone, parts = remaining.result()
    for part in parts:
        found.update(part)

    timing = collect(cell, corner, steps, slews, loads, found, logic, windows, alone)
    timing.runs, timing.seconds = table.runs, table.seconds
    if bench is not None:
        timing.constraints = constrained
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


def collect(cell, corner, steps, slews, loads, found, logic, windows=None, alone=()):
    """Tables from the figures of the decks. Points in alone ran only the steps that measure an arc, so the pin
    capacitance is taken from the other points, where every step ran. An arc that the sequence makes again is taken
    from its first step at every point."""
    vdd = corner.vdd
    windows = windows if windows is not None else uniform(steps, slews, loads)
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
    measured = arc_steps(steps)
    for (row, slew), (column, load) in itertools.product(enumerate(slews), enumerate(loads)):
        prefix = f"c{row}_{column}"
        for index, step in enumerate(steps):
            if (row, column) in alone and index not in measured:
                continue
            win = windows[(row, column)][index] * 1e-9
            for output, level in step.after:
                final = found[f"{prefix}_f{index}_{_node(output)}"]
                if abs(final - level * vdd) > SETTLED * vdd:
                    raise FlowError(f"{cell} {corner.name}: {output} ends at {final:.3f} V, not settled, after "
                                    f"{step.pin} {'rising' if step.rising else 'falling'} at slew {slew} ns, load {load} pF")
            leak = (powers[index] + powers[index + 1]) / 2
            energy = -vdd * found[f"{prefix}_q{index}"] - leak * win
            if (row, column) not in alone:
                charge = found[f"{prefix}_p{index}"]
                capacitance.setdefault((step.pin, step.rising), []).append(abs(charge) / vdd * 1e12)
            switched = step.switched()
            energy -= sum(load * 1e-12 * vdd * vdd for _, level in switched if level)
            if not switched:
                if column == 0:
                    key = (step.pin, step.rising, _side_when(logic, step))
                    hidden.setdefault(key, [None] * len(slews))[row] = energy * 1e12
                continue
            if index not in measured:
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
        if logic.flipflop:
            closing = "rising" if logic.clock_level else "falling"
        side = " ".join(f"{name}={level}" for name, level in self.side)
        if self.kind == "pulse":
            return f"least {'high' if self.rising else 'low'} pulse on {self.pin} from {side}"
        return f"{self.kind} of {self.pin} {'rising' if self.rising else 'falling'} to {self.related} {closing} from {side}"


def flipflop_races(logic):
    """The recovery and removal of each clear or preset against the clock's storing edge, the least high and low
    pulse of the clock that stores from either state, and the least active pulse of each clear or preset that forces
    the other state, at either clock level."""
    clock = logic.clock
    controls = logic.asynchronous
    others = [pin for pin in logic.inputs if pin != clock and pin not in controls]
    if others:
        raise FlowError(f"the setup and hold of a flip-flop's data input ({others[0]}) are not characterised")
    idle = {pin: 1 - active for pin, (_, active) in controls.items()}
    found = []
    for pin, (key, active) in controls.items():
        rest = tuple((other, level) for other, level in idle.items() if other != pin)
        forced = int(key == "preset")
        for kind in ("recovery", "removal"):
            found.append(Race(kind, pin, clock, not active, rest + (("state", forced),)))
    for rising, state in itertools.product((True, False), (0, 1)):
        found.append(Race("pulse", clock, clock, rising, tuple(idle.items()) + (("state", state),)))
    for pin, (key, active) in controls.items():
        rest = tuple((other, level) for other, level in idle.items() if other != pin)
        for level in (0, 1):
            found.append(Race("pulse", pin, pin, bool(active), rest + ((clock, level), ("state", int(key != "preset")))))
    return found


def races(logic):
    """The setup and hold of a latch's data against the closing edge of its enable, for both data edges, and the least
    pulse of the enable that stores a changed data level, in every state of the other inputs where the latch follows;
    or a flip-flop's races."""
    if logic.flipflop:
        return flipflop_races(logic)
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
    if logic.flipflop:
        times, ramps, after = _flipflop_edges(logic, race, value, levels, state, pin_slew, related_slew)
    elif race.kind == "pulse":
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


def _flipflop_edges(logic, race, value, levels, state, pin_slew, related_slew):
    """Edge times, ramps and the state that a flip-flop's race must end in, where its edges come in their due order;
    levels is set to the start. A recovery moves the pin first, a removal the clock."""
    if race.kind == "pulse":
        levels[race.pin] = int(not race.rising)
        times, ramps, order = {race.pin: [0.0, value]}, {race.pin: pin_slew / RAMP}, [race.pin, race.pin]
    else:
        levels[race.pin] = int(not race.rising)
        levels[race.related] = 1 - logic.clock_level
        order = [race.pin, race.related] if race.kind == "recovery" else [race.related, race.pin]
        times = {order[0]: [0.0], order[1]: [value]}
        ramps = {race.pin: pin_slew / RAMP, race.related: related_slew / RAMP}
    now, after = dict(levels), state
    for pin in order:
        now[pin] = 1 - now[pin]
        after = logic.next_state(now, after, pin)
    return times, ramps, after


def _past(value, level, vdd):
    """Whether a node is within DECIDED of the rail of level, or beyond it, give or take the millivolt that ngspice's
    printed digits may round away at the stop."""
    return value > (1 - DECIDED) * vdd - 1e-3 if level else value < DECIDED * vdd + 1e-3


class RaceBench:
    """Runs each round of races in up to workers ngspice sessions, and judges each race by the sampled outputs and
    storage nets. A race ends early once every output and storage net has settled at the level of the state it
    moves to; otherwise it runs until settle ns after its last edge."""

    def __init__(self, cell, ports, netlist, corner, logic, storage, load, settle, folder, pdk_root=None, run=None,
                 workers=1, holds=None):
        self.cell, self.ports, self.netlist, self.corner, self.logic = cell, ports, netlist, corner, logic
        self.storage, self.load, self.settle, self.folder, self.pdk_root = storage, load, settle, folder, pdk_root
        self.holds = holds
        self.run = run or spice.Cores()
        self.workers = max(1, workers)
        self.lock = threading.Lock()
        self.inputs = [port for port in ports if port in logic.inputs]
        self.outputs = [port for port in ports if port in logic.outputs]
        self.runs, self.seconds, self.rounds = 0, 0.0, 0

    def window(self, probe):
        """When the last edge of a probe ends, and when its window ends, in ns."""
        *_, end = stimulus(self.logic, probe[0], probe[3], probe[1], probe[2])
        return end, end + self.settle

    def moved(self, probe):
        """Levels of the outputs and storage nets once the race has moved the cell to the other state."""
        levels, state, times, *_ = stimulus(self.logic, probe[0], probe[3], probe[1], probe[2])
        final = {pin: (level + len(times.get(pin, []))) % 2 for pin, level in levels.items()}
        shown = self.logic.shown(final, 1 - state)
        outputs = {output: shown[output] for output in self.outputs}
        nets = {net: (1 - state) if same else state for net, same in storage_at(self.storage, self.holds, final).items()}
        return outputs, nets

    def bound(self, probes):
        return bound(max(self.window(probe)[1] for probe in probes) + TAIL_NS)

    def deck(self, probes):
        """probes: [(race, pin slew, related slew, value)], each a transient of its own."""
        vdd, logic = self.corner.vdd, self.logic
        lines = [f"* races of {self.cell} at {self.corner.name}", spice.header(self.corner.name).rstrip(),
                 f".include {Path(self.netlist).resolve()}",
                 ".param set_state=0 " + " ".join(f"set_{_node(output)}=0" for output in self.outputs),
                 ".param " + " ".join(f"start_{_node(pin)}=0" for pin in self.inputs),
                 *[".param " + " ".join(phases) for phases in [phase_params(self.storage, self.holds, {})] if phases],
                 "vsupply vdd 0 {vdd}", "vground vss 0 0"]
        lines += [f"v_{_node(pin)} {_node(pin)} 0 pwl(0 0 1 0)" for pin in self.inputs]
        lines.append(f"xdut {' '.join(_node(port) for port in self.ports)} {self.cell}")
        for output in self.outputs:
            lines += [f"c_{_node(output)} {_node(output)} 0 {self.load:g}p",
                      f".nodeset v({_node(output)})={{set_{_node(output)}}}"]
        lines += storage_lines(self.storage)
        lines += driven_lines(self.netlist, self.cell, {pin: f"start_{_node(pin)}" for pin in self.inputs}, self.storage,
                              self.ports)
        lines += [SOLVER, ".control", "set num_threads=1"]
        limit = self.bound(probes)

        # a reset costs about a third of a short transient, so probes that start from one state go together
        start = self._start
        now = (0,) * (1 + len(self.outputs) + len(self.inputs))
        for index in sorted(range(len(probes)), key=lambda index: start(probes[index])):
            race, pin_slew, related_slew, value = probes[index]
            levels, state, times, ramps, _, end = stimulus(logic, race, value, pin_slew, related_slew)
            sample = end + self.settle
            lines.append(f"* {index}: {race.describe(logic)} at {value:.9g} ns, slews {pin_slew:g} and {related_slew:g} ns")
            if start(probes[index]) != now:
                now = start(probes[index])
                lines.append(f"alterparam set_state={state}")
                lines += [f"alterparam set_{_node(output)}={level * vdd:g}" for output, level in zip(self.outputs, now[1:])]
                lines += [f"alterparam start_{_node(pin)}={level}"
                          for pin, level in zip(self.inputs, now[1 + len(self.outputs):])]
                lines += [f"alterparam {phase}" for phase in phase_params(self.storage, self.holds, levels)]
                lines.append("reset")
            for pin in self.inputs:
                points = waveform(levels[pin], times.get(pin, []), ramps.get(pin, 1.0))
                if len(points) == 1:
                    points.append((1.0, points[0][1]))
                pairs = " ".join(f"{at * 1e-9:.12g} {share * vdd:.9g}" for at, share in points)
                lines.append(f"alter @v_{_node(pin)}[pwl] = [ {pairs} ]")

            # a stop that fired on the last step of the run before can leave a pause pending, which halts this run
            # at its first point, so such a run is started once more
            outputs, nets = self.moved(probes[index])
            settled = [f"time gt {end * 1e-9:.12g}"]
            settled += [f"v({_node(output)}) {'gt' if level else 'lt'} {(1 - DECIDED if level else DECIDED) * vdd:.6g}"
                        for output, level in outputs.items()]
            settled += [f"v(xdut.{net.lower()}) {'gt' if level else 'lt'} {(1 - DECIDED if level else DECIDED) * vdd:.6g}"
                        for net, level in nets.items()]
            transient = f"tran {STEP_PS}p {sample + TAIL_NS:.6g}n 0 {MAX_STEP_PS}p"
            lines += ["delete all", f"stop after {limit}", "stop " + " ".join(f"when {term}" for term in settled),
                      transient, "if length(time) lt 2", "  destroy all", f"  {transient}", "end"]
            names = [f"r{index}_end", f"r{index}_points"]
            lines += [f"let r{index}_end = vecmax(time)", f"let r{index}_points = length(time)"]
            for output in self.outputs:
                node = _node(output)
                lines += [f"meas tran r{index}_start_{node} find v({node}) at={RACE_LEAD_NS / 2:.6g}n",
                          f"let r{index}_{node} = v({node})[length(time) - 1]",
                          f"let r{index}_hi_{node} = vecmax(v({node}))",
                          f"let r{index}_lo_{node} = vecmin(v({node}))"]
                names += [f"r{index}_start_{node}", f"r{index}_{node}", f"r{index}_hi_{node}", f"r{index}_lo_{node}"]
            for net in storage_names(self.storage):
                lines.append(f"let r{index}_net_{net.lower()} = v(xdut.{net.lower()})[length(time) - 1]")
                names.append(f"r{index}_net_{net.lower()}")
            lines += [f'echo "{name} = $&{name}"' for name in names]
            lines.append("destroy all")
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def judge(self, index, race, pin_slew, related_slew, value, found, folder=None, limit=None):
        """Whether race index left its state, every output within WORKS of its level and, where an output must stand,
        no glitch past GLITCH of the swing. A race that ended before its window must have settled in the other state."""
        vdd, logic = self.corner.vdd, self.logic
        folder = folder or self.folder
        probe = (race, pin_slew, related_slew, value)
        levels, state, times, _, after, _ = stimulus(logic, race, value, pin_slew, related_slew)
        final = {pin: (level + len(times.get(pin, []))) % 2 for pin, level in levels.items()}
        where = f"{self.cell} {self.corner.name}: the race {race.describe(logic)} at {value:.6g} ns"
        end, points = found.get(f"r{index}_end"), found.get(f"r{index}_points")
        if end is None or points is None:
            raise FlowError(f"{where} left no end time (see {folder}/run.log)")
        limit = limit or self.bound([probe])
        sample = self.window(probe)[1] + TAIL_NS
        try:
            spice.check_bound(where, end * 1e9, points, limit)
        except FlowError as error:
            raise FlowError(f"{error} (see {folder}/run.log)") from None
        early = spice.ended_short(end * 1e9, sample, 1e-3)
        works = True
        moved_outputs, moved_nets = self.moved(probe)
        decided = True
        for output in self.outputs:
            node = _node(output)
            names = [f"r{index}_start_{node}", f"r{index}_{node}", f"r{index}_hi_{node}", f"r{index}_lo_{node}"]
            if any(name not in found for name in names):
                raise FlowError(f"{self.cell} {self.corner.name}: no sample of {output} in the race {race.describe(logic)} at "
                                f"{value:.6g} ns (see {folder}/run.log)")
            before = logic.shown(levels, state)[output]
            wanted = logic.shown(final, after)[output]
            started, sampled, high, low = (found[name] for name in names)
            # a start that the nodesets did not hold would let a pulse that writes the old value pass
            if abs(started - before * vdd) >= WORKS * vdd:
                raise FlowError(f"{self.cell} {self.corner.name}: {output} starts at {started:.3f} V, not at {before}, in the "
                                f"race {race.describe(logic)} at {value:.6g} ns (see {folder}/run.log)")
            works &= abs(sampled - wanted * vdd) < WORKS * vdd
            decided &= _past(sampled, moved_outputs[output], vdd)
            if before == wanted:
                works &= (high < GLITCH * vdd) if wanted == 0 else (low > (1 - GLITCH) * vdd)
        for net, same in storage_at(self.storage, self.holds, final).items():
            name = f"r{index}_net_{net.lower()}"
            if name not in found:
                raise FlowError(f"{self.cell} {self.corner.name}: no sample of storage net {net} in the race "
                                f"{race.describe(logic)} at {value:.6g} ns (see {folder}/run.log)")
            level = after if same else 1 - after
            works &= abs(found[name] - level * vdd) < WORKS * vdd
            decided &= _past(found[name], moved_nets[net], vdd)
        if early and not decided:
            raise FlowError(f"{where} ended at {end * 1e9:.6g} ns, before its window's end at {sample:.6g} ns, without a "
                            f"settled crossing (see {folder}/run.log)")
        return bool(works)

    def __call__(self, probes):
        """Whether each probe works. The probes of a round are shared out, in order of their starting state, over
        up to workers ngspice sessions of at least ROUND_SHARE probes, each in a folder of its own."""
        if not probes:
            return []
        order = sorted(range(len(probes)), key=lambda index: self._start(probes[index]))
        sessions = max(1, min(self.workers, len(order) // ROUND_SHARE))
        size = -(-len(order) // sessions)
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
        """The stored state, the outputs and the input levels that a probe starts from, which its nodesets set."""
        levels, state, *_ = stimulus(self.logic, probe[0], probe[3], probe[1], probe[2])
        shown = self.logic.shown(levels, state)
        return (state, *(shown[output] for output in self.outputs), *(levels[pin] for pin in self.inputs))

    def _session(self, probes, folder):
        text = self.deck(probes)
        output, errors, *used = self.run(text, folder, self.pdk_root)
        with self.lock:
            self.seconds += used[0] if used else 0.0
        others = [line for line in errors if not MEASURE_ERROR.match(line)]
        if others:
            raise FlowError(f"{self.cell} {self.corner.name}: ngspice failed in a race: {others[0]} (see {folder}/run.log)")
        found = spice.figures(output)
        limit = self.bound(probes)
        return [self.judge(index, *probe, found, folder, limit) for index, probe in enumerate(probes)]


def bisect(low, high, ends, resolution=RESOLUTION_NS, step=WIDEN_STEP_NS, widen=WIDEN):
    """A constraint search in ns, with the constraint tables' widening."""
    return spice.bisect(low, high, ends, resolution, step, widen)


def above(value, ends):
    """A search that tries value, the worst found in another side state, and searches upward from it only if the
    cell fails there. It returns value where the cell works, so that only the worst of the side states is exact."""
    (works,) = yield [value]
    if works:
        return value
    return (yield from bisect(value, value + SEED_NS, ends))


def constraints(logic, index, delay, simulate):
    """Setup and hold tables (rows: constrained slew, columns: related slew) and pulse widths of a latch, or recovery
    and removal tables and pulse widths of a flip-flop, each the worst over side states. Every search keeps fixed ends
    at BRACKET times delay and the ramps on either side (zero below a pulse). The first entry of a table searches
    between them. A hold or removal entry starts from its setup or recovery entry, which it mirrors about the
    aperture. The other entries start from a narrow bracket: within a table's first row and
    column around the neighbour, carried on along the trend of the entry before it where there is one, and inside
    the table around the neighbours' sum, since each slew adds its own share."""
    constrained, related, pulsed = index
    entries = {}

    def slews(race, row, column):
        if race.kind == "pulse":
            return pulsed[row], pulsed[row]
        return constrained[row], related[column]

    def ramps(race, row, column):
        pin_slew, related_slew = slews(race, row, column)
        return (pin_slew + (related_slew if race.kind != "pulse" else 0)) / RAMP

    def mirror(race):
        pairs = {"hold": "setup", "removal": "recovery"}
        return Race(pairs[race.kind], race.pin, race.related, race.rising, race.side) if race.kind in pairs else None

    def make(race, row, column):
        span = BRACKET * delay + ramps(race, row, column)
        ends = (0.0, span) if race.kind == "pulse" else (-span, span)

        def start(found):
            pair = mirror(race)
            if pair is not None:
                if (pair, row, column) not in found:
                    return None
                both = [(abs(other_row - row) + abs(other_column - column), other_column != column, other_row, other_column)
                        for (key, other_row, other_column) in found if key == race and (pair, other_row, other_column) in found]
                aperture = 0.0
                if both:
                    _, _, other_row, other_column = min(both)
                    aperture = found[(race, other_row, other_column)] + found[(pair, other_row, other_column)]
                guess = aperture - found[(pair, row, column)]
                return bisect(guess - SEED_NS, guess + SEED_NS, ends)
            if (row, column) == (0, 0):
                return bisect(*ends, ends)
            if row and column:
                known = [(race, row - 1, column), (race, row, column - 1), (race, row - 1, column - 1)]
                if any(key not in found for key in known):
                    return None
                guess = found[known[0]] + found[known[1]] - found[known[2]]
                return bisect(guess - SEED_NS, guess + SEED_NS, ends)
            back, before = ((race, row - 1, column), (race, row - 2, column)) if row else \
                ((race, row, column - 1), (race, row, column - 2))
            known = [back] + ([before] if min(before[1:]) >= 0 else [])
            if any(key not in found for key in known):
                return None
            step = abs(ramps(race, row, column) - ramps(*back))
            guess, half = found[back], SEED_NS + SEED_SHARE * step
            if len(known) == 2:
                guess += (found[back] - found[before]) / abs(ramps(*back) - ramps(*before)) * step
                half = SEED_NS
            return bisect(guess - half, guess + half, ends)
        return start

    def follow(race, lead, row, column):
        span = BRACKET * delay + ramps(race, row, column)
        ends = (0.0, span) if race.kind == "pulse" else (-span, span)

        def start(found):
            return above(found[(lead, row, column)], ends) if (lead, row, column) in found else None
        return start

    # a flip-flop's other side states of a check only need to be tried at the worst value found so far, since the
    # table keeps the worst; a latch searches each side state on its own
    found_races = races(logic)
    leads = {}
    for race in found_races:
        lead = leads.setdefault(race.key, race) if logic.flipflop else race
        rows, columns = (len(pulsed), 1) if race.kind == "pulse" else (len(constrained), len(related))
        for row, column in itertools.product(range(rows), range(columns)):
            entries[(race, row, column)] = make(race, row, column) if lead == race else follow(race, lead, row, column)

    def run(probes):
        return simulate([(race, *slews(race, row, column), value) for (race, row, column), value in probes])

    def describe(key):
        race, row, column = key
        pin_slew, related_slew = slews(*key)
        return f"{race.describe(logic)} at slews {pin_slew:g} and {related_slew:g} ns"

    found = spice.solve(entries, run, describe)
    tables = {}
    for race in found_races:
        if race.kind == "pulse":
            table = [[found[(race, row, 0)] for row in range(len(pulsed))]]
        else:
            table = [[found[(race, row, column)] for column in range(len(related))] for row in range(len(constrained))]
        tables.setdefault(race.key, []).append(table)
    return {key: worst(group) for key, group in tables.items()}
