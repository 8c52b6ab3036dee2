import argparse
import importlib
import math
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from swarm_tally import FlowError, spice
from swarm_tally.setwidth import check_log, log_text, read_setting

# (τα, τβ) in ps
TAUS = ((50, 10), (100, 25), (164, 50), (250, 50))
SCREEN_FC = 25
INTERNAL_FC = 250
TOP_FC = 1000
STEPS = 10

# the operating point holds the stored value, so the strike starts right after time zero
START_PS = 20
RECOVERY_PS = 500
# the step limit is a fifth of τβ, which resolves the rise of the pulse
STEP_SHARE = 0.2
SOLVER = ".option method=gear trtol=0.15"

SUPPLIES = ("VDD", "VSS")
MOS = re.compile(r"(?i)^sg13_(lv|hv)_(n|p)mos$")
CASE = re.compile(r"strike_case (\S+) (\S+) (\S+) (\S+) (\S+)")
ZERO = re.compile(r"strike_zero (\S+) (\S+) (\S+) (\S+) (\S+)")
LEVEL = re.compile(r"(?m)^strike_level (\S+) (\S+) (\S+)")


@dataclass(frozen=True)
class Hold:
    """Input levels that hold the cell: 0, 1, or 'other' for the level opposite the stored value."""
    name: str
    levels: tuple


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


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    kind: str = "nmos"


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
    charge: float
    upset: bool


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


# netlist and node classes

def read_devices(netlist, cell):
    """Transistors and nets of one subcircuit. Parasitic capacitors add no nets of their own."""
    path = Path(netlist)
    if not path.is_file():
        raise FlowError(f"{path}: netlist not found")
    text = re.sub(r"\n\+", " ", path.read_text())
    body, inside, ports = [], False, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, ports = True, [word for word in words[2:] if "=" not in word]
        elif inside and words[0].lower() == ".ends":
            break
        elif inside:
            body.append(words)
    if ports is None:
        raise FlowError(f"{path}: no .subckt {cell}")
    devices, nets = [], set()
    for words in body:
        kind = words[0][0].upper()
        nodes = [word for word in words[1:] if "=" not in word]
        if kind in "XM" and len(nodes) >= 5 and MOS.match(nodes[4]):
            drain, gate, source, _ = nodes[:4]
            kind = MOS.match(nodes[4]).group(2).lower() + "mos"
            devices.append(Device(words[0], drain, gate, source, kind))
            nets.update((drain, gate, source))
        elif kind in "CR" and len(nodes) >= 3:
            continue
        else:
            raise FlowError(f"{path}: cannot read the line '{' '.join(words)}' of {cell}")
    if not devices:
        raise FlowError(f"{path}: {cell} has no transistors")
    return ports, devices, nets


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


def subject(cell, netlist):
    """What the bench needs of a cell: ports, holding input levels and the nets that set the stored value."""
    try:
        module = importlib.import_module(f"swarm_tally.cells.{cell}")
    except ModuleNotFoundError:
        raise FlowError(f"no cell module swarm_tally.cells.{cell}") from None
    storage = getattr(module, "STORAGE", None)
    if not storage:
        raise FlowError(f"{cell} names no STORAGE nets, so it is no storage cell")
    directions = dict(module.PORTS)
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
    missing = [net for net in subject.storage if net.lower() not in {net.lower() for net in nets}]
    if missing:
        raise FlowError(f"{subject.netlist}: storage net {missing[0]} of {subject.cell} is not in the netlist")
    subject.ports = ports
    subject.devices = devices
    return classify(devices, nets, subject.inputs, subject.outputs)


def check_taus(taus):
    for alpha, beta in taus:
        if not (alpha > beta > 0):
            raise FlowError(f"τα {alpha:g} ps and τβ {beta:g} ps make no pulse: τα must be above τβ, and τβ above 0")
    return tuple(taus)


def pick_nodes(classes, names):
    if names in (None, ["all"]):
        return sorted(classes, key=lambda net: (classes[net] != "output", net.lower()))
    by_name = {net.lower(): net for net in classes}
    unknown = [name for name in names if name.lower() not in by_name]
    if unknown:
        raise FlowError(f"{unknown[0]} is no node of the cell (nodes: {' '.join(sorted(classes))})")
    return [by_name[name.lower()] for name in names]


# decks

def _pin_level(level):
    return "{(1-stored)*vdd}" if level == "other" else f"{{{level}*vdd}}"


def bench(subject, setting, hold, nodes, signs):
    """The circuit of every deck: supplies, holding inputs, nodesets of the stored value and one source per node."""
    lines = [f"* strike of {subject.cell}", setting.header.rstrip(), SOLVER,
             f".include {Path(subject.netlist).resolve()}",
             ".param stored=0 ta=50 tb=10 " + " ".join(f"q{index}=0" for index in range(len(nodes))),
             "vsupply vdd 0 {vdd}", "vground vss 0 0"]
    held = dict(hold.levels)
    for pin in subject.inputs:
        lines.append(f"vin_{pin.lower()} {pin.lower()} 0 {_pin_level(held[pin])}")
    for net, level in subject.storage.items():
        lines.append(f".nodeset v(xdut.{net.lower()})={{{'stored' if level else '(1-stored)'}*vdd}}")
    start = f"{START_PS}e-12"
    for index, node in enumerate(nodes):
        one, zero = signs[node]
        # current out of a node at 1, into a node at 0
        sign = f"(stored*{one}+(1-stored)*{zero})"
        # numparam pastes a braced value without brackets around it, so every one is bracketed here
        amplitude = f"({{{sign}*q{index}*1e-15/((ta-tb)*1e-12)}})"
        shape = f"(exp(-(time-{start})/({{ta*1e-12}}))-exp(-(time-{start})/({{tb*1e-12}})))"
        lines.append(f"bstrike{index} {_node(subject, node)} 0 i={amplitude}*(time>{start} ? {shape} : 0)")
    lines.append(f"xdut {' '.join(_port(port) for port in subject.ports)} {subject.cell}")
    return lines


def _port(port):
    return port.lower()


def _node(subject, net):
    """A port is struck at the top level, where the instance's port is the same node."""
    return _port(net) if net.upper() in {port.upper() for port in subject.ports} else f"xdut.{net.lower()}"


def deck(lines, control):
    return "\n".join(lines + [".control", "set num_threads=1"] + control + [".endc", ".end"]) + "\n"


def levels_control(subject, nodes):
    control = []
    for stored in (0, 1):
        control += [f"alterparam stored={stored}", "reset", "op"]
        for node in nodes:
            control += [f"let level = v({_node(subject, node)})", f'echo "strike_level {stored} {node} $&level"']
        control.append("destroy all")
    return control


def _outputs(subject, output_levels, stored):
    """(node, level held) of every output for this stored value."""
    return [(name, output_levels[stored][name]) for name in subject.outputs]


def _upset_lines(subject, output_levels, stored, vdd):
    """Vector 'upset', 1 where any output crossed VDD/2 in the run just made."""
    half = f"{vdd / 2:g}"
    lines = ["let reached = vecmax(time)", "let upset = 0"]
    for name, level in _outputs(subject, output_levels, stored):
        node = f"v({_port(name)})"
        lines.append(f"if vecmin({node}) lt {half}" if level else f"if vecmax({node}) gt {half}")
        lines += ["  let upset = 1", "end"]
    return lines


def run_block(subject, output_levels, case, index, vdd):
    """One transient at the charge in the vector 'charge' (fC), stopped as soon as an output crosses VDD/2."""
    half = f"{vdd / 2:g}"
    alpha, beta = case.tau
    stop = (START_PS + 5 * alpha + RECOVERY_PS) * 1e-12
    step = STEP_SHARE * beta * 1e-12
    outputs = _outputs(subject, output_levels, case.stored)
    lines = [f"alterparam stored={case.stored}", f"alterparam ta={alpha}", f"alterparam tb={beta}",
             f"alterparam q{index}=$&charge", "reset"]
    for name, level in outputs:
        lines.append(f"stop when v({_port(name)}) {'lt' if level else 'gt'} {half}")
    lines += [f"stop after {spice.bound(stop * 1e9, step * 1e12)}", f"tran {step:g} {stop:g} 0 {step:g}",
              "if length(time) lt 2", "  destroy all", f"  tran {step:g} {stop:g} 0 {step:g}", "end",
              *_upset_lines(subject, output_levels, case.stored, vdd)]
    lines += [f'echo "strike_case {case.label} $&charge $&upset $&reached {stop:g}"',
              "set outcome = $&upset", "destroy all", "setplot const", "delete all", f"alterparam q{index}=0"]
    return lines


def zero_block(subject, output_levels, stored, hold, vdd):
    """A run with no charge, which must hold the stored value."""
    stop = (START_PS + 5 * TAUS[0][0] + RECOVERY_PS) * 1e-12
    lines = [f"alterparam stored={stored}", "reset", f"stop after {spice.bound(stop * 1e9, 5)}", f"tran 1p {stop:g} 0 5p",
             *_upset_lines(subject, output_levels, stored, vdd)]
    return lines + [f'echo "strike_zero {hold} {stored} $&upset $&reached {stop:g}"', "destroy all", "setplot const",
                    "delete all"]


def screen_control(subject, output_levels, cases, charges, vdd):
    control = []
    for case, index in cases:
        for charge in charges[case]:
            control += [f"let charge = {charge}", *run_block(subject, output_levels, case, index, vdd)]
    return control


def study_control(subject, output_levels, cases, vdd):
    """The top charge, the screen's charges and, where the top charge upsets, bisection in STEPS steps."""
    control = []
    for case, index in cases:
        block = run_block(subject, output_levels, case, index, vdd)
        inner = ["  " + line for line in block]
        control += [f"let charge = {TOP_FC}", *block, "set top = $outcome",
                    f"let charge = {SCREEN_FC}", *block, f"let charge = {INTERNAL_FC}", *block,
                    "if $top gt 0.5", "  let lo = 0", f"  let hi = {TOP_FC}", f"  repeat {STEPS}",
                    "    let charge = (lo + hi) / 2", *["  " + line for line in inner],
                    "    if $outcome gt 0.5", "      let hi = charge", "    else", "      let lo = charge", "    end",
                    "  end", "end"]
    return control


# runs

def _result(name, words):
    """Numbers of one printed run; a run that held must have reached its stop time."""
    try:
        charge, upset, reached, stop = (float(word) for word in words)
    except ValueError:
        raise FlowError(f"{name}: unreadable result {' '.join(words)}") from None
    if not upset and reached < stop * (1 - 1e-6):
        raise FlowError(f"{name} ended at {reached:g} s, before {stop:g} s")
    return charge, bool(upset)


def parse_runs(text):
    runs, zeros = {}, {}
    for label, *words in CASE.findall(text):
        charge, upset = _result(f"{label}: the {words[0]} fC run", words)
        runs.setdefault(label, []).append(Run(charge, upset))
    for hold, stored, *words in ZERO.findall(text):
        if not stored.isdigit():
            raise FlowError(f"{hold}: unreadable stored value {stored} of the run without charge")
        _, upset = _result(f"{hold} {stored}: the run without charge", ["0", *words])
        zeros[(hold, int(stored))] = upset
    return runs, zeros


def read_levels(text, nodes):
    found = {}
    for stored, node, level in LEVEL.findall(text):
        try:
            found.setdefault(int(stored), {})[node.lower()] = float(level)
        except ValueError:
            raise FlowError(f"unreadable level {level} of {node} with {stored} stored") from None
    for stored in (0, 1):
        missing = [node for node in nodes if node.lower() not in found.get(stored, {})]
        if missing:
            raise FlowError(f"no operating point level of {missing[0]} with {stored} stored")
    return {stored: {node: found[stored][node.lower()] for node in nodes} for stored in (0, 1)}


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


class Runner:
    """ngspice processes side by side, each in a folder of its own, with many cases in each."""

    def __init__(self, subject, setting, classes, nodes, folder, workers):
        self.subject, self.setting, self.classes, self.nodes = subject, setting, classes, nodes
        self.folder, self.workers, self.runs = Path(folder), workers, 0
        self.signs, self.output_levels = {}, {}

    def levels(self):
        """Each node's level in the operating point of each hold and stored value, and the outputs' held levels."""
        names = list(dict.fromkeys([*self.nodes, *[net for net in self.classes if net.upper() in
                                                    {name.upper() for name in self.subject.outputs}]]))
        by_name = {net.upper(): net for net in names}
        half = self.setting.vdd / 2
        every = {}
        for hold in self.subject.holds:
            folder = self.folder / f"levels_{hold.name}"
            lines = bench(self.subject, self.setting, hold, [], {})
            output, errors = spice.simulate(deck(lines, levels_control(self.subject, names)), folder)
            text = log_text(folder, output)
            if errors:
                raise FlowError(f"{folder}/run.sp: ngspice failed: {errors[0]} (see {folder}/run.log)")
            check_log(folder, text)
            found = every[hold.name] = read_levels(text, names)
            self.signs[hold.name] = {node: tuple(1 if found[stored][node] > half else -1 for stored in (1, 0))
                                     for node in self.nodes}
            self.output_levels[hold.name] = {stored: {name: int(found[stored][by_name[name.upper()]] > half)
                                                      for name in self.subject.outputs} for stored in (0, 1)}
            first = self.subject.outputs[0]
            for stored in (0, 1):
                if self.output_levels[hold.name][stored][first] != stored:
                    raise FlowError(f"{first} is at {found[stored][by_name[first.upper()]]:.3f} V in {hold.name} with "
                                    f"{stored} stored, so the nodesets did not hold the stored value")
        return every

    def _deck(self, hold, nodes, control):
        return deck(bench(self.subject, self.setting, hold, nodes, self.signs[hold.name]), control)

    def _share(self, cases):
        """Cases split over the workers by node, so that each deck carries the sources of its own nodes."""
        nodes = list(dict.fromkeys(case.node for case in cases))
        shares = [nodes[index::self.workers] for index in range(self.workers)]
        return [(share, [case for case in cases if case.node in share]) for share in shares if share]

    def _simulate(self, name, hold, nodes, control, cases):
        folder = self.folder / name
        zeros = [line for stored in (0, 1) for line in
                 zero_block(self.subject, self.output_levels[hold.name], stored, hold.name, self.setting.vdd)]
        output, errors = spice.simulate(self._deck(hold, nodes, zeros + control), folder)
        text = log_text(folder, output)
        if errors:
            raise FlowError(f"{folder}/run.sp: ngspice failed: {errors[0]} (see {folder}/run.log)")
        check_log(folder, text)
        try:
            runs, zeros = parse_runs(text)
        except FlowError as error:
            raise FlowError(f"{folder}/run.sp: {error} (see {folder}/run.log)") from None
        missing = [case.label for case in cases if case.label not in runs]
        if missing:
            raise FlowError(f"{folder}/run.sp: no result for {missing[0]} (see {folder}/run.log)")
        for stored in (0, 1):
            if (hold.name, stored) not in zeros:
                raise FlowError(f"{folder}/run.sp: no run without charge for {stored} stored (see {folder}/run.log)")
        return runs, zeros

    def run(self, cases, make_control):
        jobs = []
        for hold in self.subject.holds:
            mine = [case for case in cases if case.hold == hold.name]
            for number, (nodes, share) in enumerate(self._share(mine)):
                indexed = [(case, nodes.index(case.node)) for case in share]
                jobs.append((f"{hold.name}_{number}", hold, nodes, make_control(hold, indexed), share))
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = [pool.submit(self._simulate, *job) for job in jobs]
        runs, zeros = {}, {}
        for future in futures:
            found, zero = future.result()
            self.runs += sum(len(each) for each in found.values()) + len(zero)
            runs |= found
            zeros |= zero
        return runs, zeros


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


def screen(runner, classes, taus):
    cases = cases_for(runner.subject, runner.nodes, taus)
    charges = {case: [SCREEN_FC] + ([INTERNAL_FC] if classes[case.node] == "internal" else []) for case in cases}
    vdd = runner.setting.vdd
    runs, zeros = runner.run(cases, lambda hold, indexed: screen_control(
        runner.subject, runner.output_levels[hold.name], indexed, charges, vdd))
    upsets = {SCREEN_FC: [], INTERNAL_FC: []}
    by_hold = {}
    for case in cases:
        if zeros[(case.hold, case.stored)]:
            raise FlowError(f"{case.hold}: an output moves with no charge and {case.stored} stored, "
                            "so the bench or the cell is broken")
        found = {run.charge: run.upset for run in runs[case.label]}
        for charge in charges[case]:
            if charge not in found:
                raise FlowError(f"{case.label}: no run at {charge} fC")
            if found[charge]:
                upsets[charge].append(case)
        by_hold[case.hold] = by_hold.get(case.hold, 0) + 1
    internal = sum(1 for case in cases if classes[case.node] == "internal")
    return Screen(upsets, len(cases), internal, runner.runs, by_hold)


def study(runner, taus):
    cases = cases_for(runner.subject, runner.nodes, taus)
    vdd = runner.setting.vdd
    runs, zeros = runner.run(cases, lambda hold, indexed: study_control(
        runner.subject, runner.output_levels[hold.name], indexed, vdd))
    return {case: judge(case.label, runs[case.label], zeros[(case.hold, case.stored)]) for case in cases}


def prepare(cell, netlist, corner, header=None, folder=None, nodes=None, workers=1):
    corner = spice.corner(corner).name
    found = subject(cell, netlist)
    classes = check(found)
    chosen = pick_nodes(classes, nodes)
    if header and not Path(header).is_file():
        raise FlowError(f"{header}: header not found")
    setting = read_setting(Path(header).read_text() if header else spice.header(corner))
    runner = Runner(found, setting, classes, chosen, Path(folder or f"build/strike/{cell}/{corner}"), workers)
    runner.levels()
    return runner


def screen_lines(result, classes):
    lines = []
    for charge, cases in result.upsets.items():
        for case in cases:
            lines.append(f"upset at {charge} fC: {case.node} ({classes[case.node]}), {case.stored} stored, "
                         f"τ {case.tau[0]}/{case.tau[1]} ps, {case.hold}")
    lines += [f"upsets_25fc = {len(result.upsets[SCREEN_FC])}",
              f"upsets_internal_250fc = {len(result.upsets[INTERNAL_FC])}",
              f"cases_25fc = {result.cases_25fc}", f"cases_internal_250fc = {result.cases_internal}"]
    lines += [f"cases_25fc_{hold} = {count}" for hold, count in result.by_hold.items() if len(result.by_hold) > 1]
    return lines + [f"runs = {result.runs}"]


def study_lines(criticals, classes, runs):
    lines = []
    for case, critical in criticals.items():
        lines.append(f"{case.node} {classes[case.node]} {case.hold} stored={case.stored} "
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
    return lines + [f"runs = {runs}"]


def report(cell, command, corners, revision):
    """A short reStructuredText report of the study at each corner."""
    taus = list(dict.fromkeys(case.tau for _, criticals, _, _ in corners for case in criticals))
    title = f"Critical charge of {cell}"
    lines = [title, "=" * len(title), "",
             f"Written by ``{command}`` (swarm_tally/strike.py) on the netlist extracted at {revision}. Each case "
             f"is the least charge that moves an output past VDD/2, after a run at {TOP_FC} fC and a bisection "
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


def revision(root="."):
    """The commit of the sources, marked when the working tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise FlowError("the sources are not a git checkout, so the report cannot name its run") from None
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swarm_tally.strike",
                                     description="Charge strikes on every node of a storage cell in hold.")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("--node", nargs="+", default=["all"], help="nodes to strike, or all")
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
            runner = prepare(args.cell, netlist, corner, args.header, args.folder, args.node, args.workers)
            if len(corners) > 1:
                text.append(f"corner {corner}")
            if args.screen:
                text += screen_lines(screen(runner, runner.classes, taus), runner.classes)
            else:
                criticals = study(runner, taus)
                text += study_lines(criticals, runner.classes, runner.runs)
                done.append((corner, criticals, runner, _ngspice_seconds() - before))
        if args.report:
            command = " ".join(["python -m swarm_tally.strike", args.cell, "--node", *args.node, "--corner", args.corner,
                                *(["--tau", *args.tau] if args.tau else []),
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
