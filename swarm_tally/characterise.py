"""Delay, slew, energy, pin capacitance and leakage of a cell at one corner, from one ngspice session."""
import itertools
import re
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

from swarm_tally import FlowError, spice

LEAD_NS = 1.0
SETTLE_NS = 3.0
SETTLE_NS_PER_PF = 20.0
RAMP = 0.6
TAIL_NS = 0.1
STEP_PS = 10
MAX_STEP_PS = 20
SETTLED = 0.05
MEASURE_ERROR = re.compile(r"Error: (measure\b|&\S+: no such variable)")


@dataclass(frozen=True)
class Step:
    pin: str
    rising: bool
    side: tuple
    before: tuple
    after: tuple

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


def plan(logic, sequence):
    """The steps of a sequence such as 'B+ A+ A-', from every input low, with the outputs the function gives."""
    values = {pin: 0 for pin in logic.inputs}
    outputs, state = logic.settle(values, None)
    if None in outputs.values():
        raise FlowError("the sequence starts from every input low, which leaves an output unknown")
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
        steps.append(Step(pin, bool(target), side, tuple(outputs.items()), tuple(after.items())))
        outputs = after
    return steps


def reachable_arcs(logic):
    """Every (pin, pin edge, output, output edge, side state) that one input edge can cause, from every input low."""
    values = tuple(0 for _ in logic.inputs)
    start_outputs, start_state = logic.settle(dict(zip(logic.inputs, values)), None)
    seen = {(values, start_state)}
    queue = deque(seen)
    arcs = set()
    while queue:
        values, state = queue.popleft()
        now = dict(zip(logic.inputs, values))
        outputs, _ = logic.settle(now, state)
        for index, pin in enumerate(logic.inputs):
            flipped = values[:index] + (1 - values[index],) + values[index + 1:]
            after, new_state = logic.settle(dict(zip(logic.inputs, flipped)), state)
            side = tuple((name, now[name]) for name in logic.inputs if name != pin) + ((("state", state),) if logic.state else ())
            for output in logic.outputs:
                if after[output] is not None and outputs[output] is not None and after[output] != outputs[output]:
                    arcs.add((pin, bool(flipped[index]), output, bool(after[output]), side))
            if (flipped, new_state) not in seen and None not in after.values():
                seen.add((flipped, new_state))
                queue.append((flipped, new_state))
    return arcs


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
    """Input and output levels at the start and after each step."""
    values = {pin: 0 for pin in logic.inputs}
    found = [(dict(values), dict(steps[0].before))]
    for step in steps:
        values[step.pin] = int(step.rising)
        found.append((dict(values), dict(step.after)))
    return found


def deck(cell, ports, netlist, corner, steps, slews, loads, logic):
    """One deck: a transient over the sequence at every slew and load of the grid, then an operating point of each state."""
    inputs = [port for port in ports if port in logic.inputs]
    outputs = [port for port in ports if port in logic.outputs]
    levels = states(logic, steps)
    start_inputs, start_outputs = levels[0]
    lines = [f"* characterisation of {cell} at {corner.name}", spice.header(corner.name).rstrip(),
             f".include {Path(netlist).resolve()}", ".param slew=18.6p load=1f win=10n lead=1n",
             ".param " + " ".join(f"dc_{_node(pin)}={start_inputs[pin]}" for pin in inputs),
             ".param " + " ".join(f"set_{_node(output)}={start_outputs[output] * corner.vdd:g}" for output in outputs),
             "vsupply vdd 0 {vdd}", "vground vss 0 0"]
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
    lines += [".control", "set num_threads=1"]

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

    # leakage: every source's power at the operating point of each state
    for index, (values, settled) in enumerate(levels):
        lines += [f"alterparam dc_{_node(pin)}={values[pin]}" for pin in inputs]
        lines += [f"alterparam set_{_node(output)}={settled[output] * vdd:g}" for output in outputs]
        power = " ".join(f"- v({_node(pin)})*i(v_{_node(pin)})" for pin in inputs)
        lines += ["reset", "op", f"let leak{index} = -v(vdd)*i(vsupply) {power}", f'echo "leak{index} = $&leak{index}"',
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _describe(name, steps, slews, loads):
    if name.startswith("leak"):
        return f"leakage of state {int(name[4:])} of the sequence"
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


def characterise(cell, ports, logic, sequence, netlist, corner_name, slews, loads, folder, pdk_root=None):
    corner = spice.corner(corner_name)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FlowError(f"{cell} {corner_name}: extracted netlist {netlist} not found")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", netlist.read_text(), re.M | re.I):
        raise FlowError(f"{cell} {corner_name}: {netlist} holds no .subckt {cell}")
    steps = plan(logic, sequence)
    check_coverage(logic, steps)
    text = deck(cell, ports, netlist, corner, steps, slews, loads, logic)
    output, errors = spice.simulate(text, folder, pdk_root)
    found = spice.figures(output)
    expected = [line.split()[2] for line in text.splitlines() if line.startswith("meas tran ")]
    expected += [line.split()[1] for line in text.splitlines() if line.startswith("let leak")]
    missing = [name for name in expected if name not in found]
    others = [line for line in errors if not MEASURE_ERROR.match(line)]
    if others:
        raise FlowError(f"{cell} {corner_name}: ngspice failed: {others[0]} (see {folder}/run.log)")
    if missing:
        raise FlowError(f"{cell} {corner_name}: measurement did not trigger: "
                        f"{_describe(missing[0], steps, slews, loads)} ({len(missing)} in all; see {folder}/run.log)")
    return collect(cell, corner, steps, slews, loads, found, logic)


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

    # leakage at the start and after each step
    powers = [found[f"leak{index}"] for index in range(len(steps) + 1)]
    for (values, settled), power in zip(states(logic, steps), powers):
        timing.leakage.setdefault(_state_when(logic, values, settled.items()), []).append(power * 1e12)
    timing.leakage = {state: sum(values) / len(values) for state, values in timing.leakage.items()}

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
