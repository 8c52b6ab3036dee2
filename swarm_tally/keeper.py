import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from swarm_tally import FlowError, spice, strike
from swarm_tally.spice import read_devices

CURRENT_NA = 10
WINDOW_NS = 1000

# the current ramps up from LEAD_NS, so the operating point is the plain hold
LEAD_NS = 1
RAMP_NS = 1

# fixed step limit; with no keeper nq moves about 2.5 mV in a step
STEP_NS = 5

CASE = re.compile(r"(?m)^keeper_case (\S+) (\S+) (\S+)\s*$")


@dataclass(frozen=True)
class Keeper:
    """Nets of one output stage: CE1 takes held and other and drives node, which the keeper holds from output. stage
    names the stage in a cell that has more than one."""
    held: str
    other: str
    node: str
    output: str
    stage: str = ""


LATCH = Keeper("X1", "X5", "NQ", "Q")


@dataclass(frozen=True)
class Case:
    hold: strike.Hold
    stored: int
    keeper: Keeper = LATCH

    @property
    def place(self):
        return f"{self.keeper.stage}, {self.hold.name}" if self.keeper.stage else self.hold.name

    @property
    def label(self):
        return f"{self.place} with {self.stored} stored"


@dataclass
class Move:
    """Largest distance of the output and of the keeper's node from their rails, in % of VDD, and the time from the
    start of the current to the node's move by VDD/2, None where it moved less."""
    case: Case
    output_pct: float
    node_pct: float
    half_ns: float | None


# netlist

def keepers_of(cell, module=None):
    """The output stages of a cell: KEEPERS of its module ({stage: (held, other, node, output)}), or the latch's one."""
    module = module or strike.cell_module(cell)
    found = getattr(module, "KEEPERS", None)
    if found is None:
        return [LATCH]
    if not found or any(not isinstance(nets, (tuple, list)) or len(nets) != 4 for nets in found.values()):
        raise FlowError(f"{cell}: KEEPERS must give held, other, node and output of every stage")
    return [Keeper(*nets, stage=stage) for stage, nets in found.items()]


def check(subject, keeper):
    """Ports of the cell and the nets that the bench holds, draws from and reads."""
    ports, devices, nets = read_devices(subject.netlist, subject.cell)
    upper = {port.upper() for port in ports}
    for pin in [*subject.inputs, *subject.outputs, *strike.SUPPLIES]:
        if pin.upper() not in upper:
            raise FlowError(f"{subject.netlist}: {subject.cell} has no {pin} pin")
    others = [port for port in ports if port.upper() not in
              {pin.upper() for pin in (*subject.inputs, *subject.outputs, *strike.SUPPLIES)}]
    if others:
        raise FlowError(f"{subject.netlist}: {subject.cell} has pins {' '.join(others)}, which the keeper bench does "
                        "not drive")
    known = {net.upper() for net in nets}
    for net, role in ((keeper.node, "which the keeper holds"), (keeper.held, "an input of CE1"),
                      (keeper.other, "an input of CE1"), (keeper.output, "which the keeper takes")):
        if net.upper() not in known:
            raise FlowError(f"{subject.netlist}: {subject.cell} has no net {net.lower()}, {role}")
    for hold in subject.holds:
        storage = strike.storage_of(subject, hold)
        missing = [net for net in storage if net.upper() not in known]
        if missing:
            raise FlowError(f"{subject.netlist}: storage net {missing[0]} of {subject.cell} is not in the netlist")
        for net in (keeper.node, keeper.held, keeper.other):
            if net.upper() not in {name.upper() for name in storage}:
                raise FlowError(f"{subject.cell} gives no stored level of {net} in {hold.name}")
    subject.ports, subject.devices = ports, devices


def node(subject, net):
    return net.lower() if net.upper() in {port.upper() for port in subject.ports} else f"xdut.{net.lower()}"


def level(storage, net):
    """A storage net's level as an expression of the parameter stored."""
    carries = {name.upper(): value for name, value in storage.items()}[net.upper()]
    return "stored" if carries else "(1-stored)"


# deck

def pin_level(pin):
    """An input's level, which each case sets through the parameters other_PIN (1 for the level opposite the stored
    value) and level_PIN."""
    name = pin.lower()
    return f"(other_{name}*(1-stored)+(1-other_{name})*level_{name})"


def circuit(subject, keeper, hold):
    storage = strike.storage_of(subject, hold)
    stored_level = level(storage, keeper.node)
    parameters = " ".join(f"other_{pin.lower()}=0 level_{pin.lower()}=0" for pin in subject.inputs)
    lines = [spice.SOLVER, f".param stored=0 {parameters}", "vsupply vdd 0 {vdd}", "vground vss 0 0"]
    lines += [f"vin_{pin.lower()} {pin.lower()} 0 {{{pin_level(pin)}*vdd}}" for pin in subject.inputs]

    # storage and clock nets start at the hold; the keeper's node starts exactly at its rail through .ic, which
    # clamps it in the operating point only, so that a node without a keeper starts there too
    apart = {keeper.held.upper(), keeper.other.upper(), keeper.node.upper()}
    for net in storage:
        if net.upper() not in apart:
            lines.append(f".nodeset v({node(subject, net)})={{{level(storage, net)}*vdd}}")
    levels = {pin: pin_level(pin) for pin in subject.inputs}
    if hold.storage is not None:
        # a flip-flop's input stages and δ hang off its own storage, not off a held pin
        levels |= {net: level(storage, net) for net in storage if net.upper() != keeper.held.upper()}
    lines += spice.driven_nodesets(subject.devices, levels, [*storage, *subject.ports])
    lines.append(f".ic v({node(subject, keeper.node)})={{{stored_level}*vdd}}")

    # CE1's inputs apart: X5 at the stored value and X1 opposite. X5 is held too, because with X1 held against the
    # ring HC1 and HC2 no longer hold X3 and X4, and TG3 could then carry X2 onto X5 and let CE1 drive nq again.
    lines += [f"vheld {node(subject, keeper.held)} 0 {{(1-{level(storage, keeper.held)})*vdd}}",
              f"vother {node(subject, keeper.other)} 0 {{{level(storage, keeper.other)}*vdd}}"]

    # out of the node while it is high, into it while it is low
    current = f"{{(2*{stored_level}-1)*{CURRENT_NA}e-9}}"
    lines.append(f"idraw {node(subject, keeper.node)} 0 pwl(0 0 {LEAD_NS}n 0 {LEAD_NS + RAMP_NS}n {current})")
    return lines + [f"xdut {' '.join(port.lower() for port in subject.ports)} {subject.cell}"]


def cases_for(subject, keepers=(LATCH,)):
    """Every stage's keeper in every hold with each stored value, grouped by stage and hold."""
    return [Case(hold, stored, keeper) for keeper in keepers for hold in subject.holds for stored in (0, 1)]


def stop_ns(window_ns):
    return LEAD_NS + window_ns


def limit(window_ns):
    return spice.bound(stop_ns(window_ns), STEP_NS * 1000)


def control(subject, keeper, cases, window_ns):
    """One transient per case, each writing the output and the keeper's node to keeper_N."""
    stop = stop_ns(window_ns)
    columns = f"v({node(subject, keeper.output)}) v({node(subject, keeper.node)})"
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for number, case in enumerate(cases):
        levels = dict(case.hold.levels)
        lines.append(f"alterparam stored={case.stored}")
        for pin in subject.inputs:
            other = levels[pin] == "other"
            lines += [f"alterparam other_{pin.lower()}={int(other)}",
                      f"alterparam level_{pin.lower()}={0 if other else levels[pin]}"]
        lines += ["reset", "delete all", f"stop after {limit(window_ns)}", f"tran {STEP_NS}n {stop}n 0 {STEP_NS}n",
                  f"wrdata keeper_{number} {columns}", "let reached = vecmax(time) * 1e9", "let points = length(time)",
                  f'echo "keeper_case {number} $&reached $&points"', "destroy all"]
    return lines


# waves

def crossing(times, wave, start, distance):
    """The first time at which wave lies distance from start, between the points around it; None if never."""
    for position in range(1, len(times)):
        if abs(wave[position] - start) >= distance:
            before, after = abs(wave[position - 1] - start), abs(wave[position] - start)
            share = (distance - before) / (after - before) if after > before else 1.0
            return times[position - 1] + share * (times[position] - times[position - 1])
    return None


def judge(where, path, case, subject, vdd, window_ns, points):
    """The moves of one case from its wave file, which must hold every time point of the transient and reach the end
    of the window within its count bound."""
    keeper = case.keeper
    times, (output, held) = strike.read_wave(path, [f"v({node(subject, keeper.output)})",
                                                      f"v({node(subject, keeper.node)})"])
    times = [at / 1000 for at in times]
    if len(times) != points:
        raise FlowError(f"{path}: {len(times)} time points, where the transient took {points}, so the waves are "
                        "cut short")
    spice.check_end(where, times[-1], len(times), limit(window_ns), stop_ns(window_ns))
    node_rail = vdd * (case.stored if level(strike.storage_of(subject, case.hold), keeper.node) == "stored"
                       else 1 - case.stored)
    output_rail = vdd - node_rail
    output_pct = 100 * max(abs(value - output_rail) for value in output) / vdd
    node_pct = 100 * max(abs(value - node_rail) for value in held) / vdd
    half = crossing(times, held, node_rail, vdd / 2)
    return Move(case, output_pct, node_pct, None if half is None else half - LEAD_NS)


def collect(folder, text, cases, subject, vdd, window_ns=WINDOW_NS):
    """Every case's moves from the session's output and wave files."""
    printed = {number: words for number, *words in CASE.findall(text)}
    moves = []
    for number, case in enumerate(cases):
        where = f"{folder}/run.sp: the hold of {case.label}"
        if str(number) not in printed:
            raise FlowError(f"{where} left no transient (see {folder}/run.log)")
        words = printed[str(number)]
        try:
            reached, points = (float(word) for word in words)
        except ValueError:
            reached = points = math.nan
        if not (math.isfinite(reached) and points.is_integer()):
            raise FlowError(f"{where}: unreadable result {' '.join(words)} (see {folder}/run.log)")
        moves.append(judge(where, Path(folder) / f"keeper_{number}", case, subject, vdd, window_ns, int(points)))
    return moves


def largest(moves):
    """The move with the largest output move, the first of equals in the given order."""
    if not moves:
        raise FlowError("no move to choose from")
    return max(moves, key=lambda move: move.output_pct)


# bench

def prepare(cell, netlist, module=None):
    """The cell's subject and output stages, each checked against the netlist."""
    module = module or strike.cell_module(cell)
    subject = strike.subject(cell, netlist, module)
    keepers = keepers_of(cell, module)
    for keeper in keepers:
        check(subject, keeper)
    return subject, keepers


def _session(cell, setting, subject, keeper, hold, cases, folder, window_ns):
    folder.mkdir(parents=True, exist_ok=True)

    # waves of an earlier run must not stand in for missing ones
    for stale in folder.glob("keeper_*"):
        stale.unlink()
    deck = spice.deck(f"keeper hold of {cell}", setting.header, subject.netlist, circuit(subject, keeper, hold),
                      control(subject, keeper, cases, window_ns))
    found = spice.checked(deck, folder)
    log = folder / "run.log"
    text = log.read_text(errors="replace") if log.is_file() else found.output
    return collect(folder, text, cases, subject, setting.vdd, window_ns), found.seconds


def measure(cell, netlist, corner, header=None, folder=None, window_ns=WINDOW_NS, workers=1, module=None):
    """Moves of every case, one ngspice process for each stage and hold, and the CPU seconds they took. A cell with
    one stage and one hold runs in folder itself."""
    corner = spice.corner(corner).name
    if header and not Path(header).is_file():
        raise FlowError(f"{header}: header not found")
    setting = spice.read_setting(Path(header).read_text() if header else spice.header(corner))
    subject, keepers = prepare(cell, netlist, module)
    folder = Path(folder or f"build/keeper/{cell}/{corner}")
    cases = cases_for(subject, keepers)
    groups = {}
    for case in cases:
        groups.setdefault((case.keeper, case.hold), []).append(case)
    jobs = []
    for (keeper, hold), mine in groups.items():
        place = folder if len(groups) == 1 else folder / (f"{keeper.stage}_{hold.name}" if keeper.stage else hold.name)
        jobs.append((cell, setting, subject, keeper, hold, mine, place, window_ns))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_session, *job) for job in jobs]
    moves, seconds = [], 0.0
    for future in futures:
        found, spent = future.result()
        moves += found
        seconds += spent
    return moves, seconds


def lines(moves):
    text = []
    for move in moves:
        keeper = move.case.keeper
        node_name = keeper.node.lower()
        reached = ("" if move.half_ns is None else
                   f", {node_name} moved VDD/2 after {move.half_ns:.1f} ns")
        text.append(f"{move.case.label}: {keeper.output} moved {move.output_pct:.3f} % of VDD, {node_name} "
                    f"{move.node_pct:.3f} %{reached}")
    worst = largest(moves)
    text.append(f"largest move of {worst.case.keeper.output} with {worst.case.stored} stored ({worst.case.place})")
    return text + [f"q_move_pct = {worst.output_pct:.3f}",
                   f"nq_move_pct = {max(move.node_pct for move in moves):.3f}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swarm_tally.keeper",
                                     description=f"Hold of a storage cell's output with CE1's inputs held apart and "
                                                 f"{CURRENT_NA} nA drawn from nq against its level.")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("--netlist", default=None, help="default: build/extracted/CELL.spice")
    parser.add_argument("--header", default=None, help="model, temperature and supply lines to use in place of the corner's own")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--folder", default=None, help="default: build/keeper/CELL/CORNER")
    parser.add_argument("--workers", type=int, default=1,
                        help="ngspice processes at once, one for each stage and hold of the cell")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if args.workers < 1:
            raise FlowError("--workers must be at least 1")
        netlist = args.netlist or f"build/extracted/{args.cell}.spice"
        moves, seconds = measure(args.cell, netlist, args.corner, args.header, args.folder, workers=args.workers)
        text = lines(moves)
    except FlowError as error:
        print(f"keeper: {error}", file=sys.stderr)
        return 1
    print("\n".join(text))
    print(f"keeper: {args.cell} at {args.corner} in {time.monotonic() - started:.1f} s, {seconds:.1f} s of ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
