import argparse
import bisect
import importlib
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from swarm_tally import FlowError, kit, spice, strike
from swarm_tally.spice import read_devices

# fixed ends and resolution of the half period search
BOTTOM_PS = 500
TOP_PS = 10000
RESOLUTION_PS = 10

# the second stored value's search starts from a bracket of this share either side of the first one's result and
# widens from there; near the result a longer half period can miss an edge that a shorter one made, because the
# edge that the bit misses moves, so a bracket one step wide came out inverted on the extracted bit at slow
SECOND_BRACKET = 0.1
WIDEN_STEP_PS = 50
WIDEN = 10

EDGES = 16
CHECK_EDGES = 32
CHECK_MARGIN = 0.05

# CLK edges are straight 100 ps ramps (0 to 100 %), and the half period is taken between 50 % points
RAMP_PS = 100

# The operating point is the settled state with CLK high, so CLK first falls LEAD_PS after time zero and the
# stored value is never written by the transient.
LEAD_PS = 100

# Around the edges the truncation error, not the step limit, sets the steps. The schematic at slow takes about 200
# time points for each rising edge, so a run counts as stuck once it takes EDGE_POINTS for each edge more than its
# step limit gives.
STEP_PS = 200
EDGE_POINTS = 1000

# Q and Q_N are judged at the start of each next rising ramp, each within 10 % of VDD of its rail
SETTLED = 0.1

# A watch ends a search run at its first miss. It looks at Q and Q_N only in the last 3 STROBE_PS before each
# judged instant, while CLK is still low, and the level at the stop is then judged for that instant.
STROBE_PS = 1

# a run may end this far before its stop time, in ps
SLACK_PS = 0.5

PINS = {"CLK": "clk", "RESET_B": "reset_b", "Q": "q", "Q_N": "q_n", "VDD": "vdd", "VSS": "vss"}
HOLD = "clk_high"
RUN = re.compile(r"(?m)^pulse_run (\S+) (\S+) (\S+)\s*$")
WATCHED = re.compile(r"condition met: stop\s+when")
ERROR = re.compile(r"(?m)^\s*Error.*$|^.*: no such command available in ngspice$")
# the line editor of pipe mode moves the cursor around the echoed commands
CURSOR = re.compile(r"\x1b\[[0-9;]*[A-Za-z]")


@dataclass
class Subject:
    cell: str
    netlist: Path
    ports: list
    devices: list
    storage: dict


@dataclass(frozen=True)
class Plan:
    """One transient: stored value at the start, half period, number of rising edges, and whether a watch ends it
    at its first miss."""
    stored: int
    half_ps: float
    edges: int = EDGES
    watch: bool = True

    def judged(self, edge):
        """Instant at which Q is judged after rising edge edge (1 to edges), or before the first one for 0."""
        return LEAD_PS + (2 * edge + 1) * self.half_ps

    @property
    def stop_ps(self):
        return self.judged(self.edges)

    def expected(self, edge):
        return self.stored ^ (edge % 2)


@dataclass(frozen=True)
class Run:
    """Levels of Q judged before the first rising edge and after each edge up to the end of the run, None where Q
    and Q_N did not settle at opposite rails."""
    plan: Plan
    levels: tuple

    @property
    def missed(self):
        """The first rising edge after which Q did not take the expected value, None if there is none."""
        for edge, level in enumerate(self.levels):
            if level != self.plan.expected(edge):
                return edge
        return None

    @property
    def passed(self):
        return len(self.levels) == self.plan.edges + 1 and self.missed is None

    @property
    def toggles(self):
        """Rising edges after which Q settled at the complement of its level before the edge."""
        return sum(1 for before, after in zip(self.levels, self.levels[1:])
                   if before is not None and after is not None and before != after)


@dataclass(frozen=True)
class Least:
    """Least half period in ps at which every edge toggled from one stored value. bound is "at least" where even the
    top end missed an edge and "at most" where even the bottom end passed. failing is the greatest half period that
    missed and the edge it missed first."""
    stored: int
    half_ps: int
    bound: str = ""
    runs: int = 0
    failing: tuple | None = None

    def words(self):
        return f"{self.bound} {self.half_ps} ps" if self.bound else f"{self.half_ps} ps"


@dataclass(frozen=True)
class Check:
    """The second simulation's runs above and below the figure, None where the bound leaves nothing to check."""
    above: Run | None
    below: Run | None

    def problems(self):
        found = []
        if self.above is not None and self.above.toggles != CHECK_EDGES:
            found.append(f"{self.above.toggles} toggles of {CHECK_EDGES} at {self.above.plan.half_ps:g} ps")
        if self.below is not None and self.below.toggles >= CHECK_EDGES:
            found.append(f"every one of {CHECK_EDGES} edges toggled at {self.below.plan.half_ps:g} ps")
        return found


@dataclass
class Report:
    searches: list
    check: Check
    runs: int
    seconds: float


# netlist

def prepare(cell, netlist):
    """The cell's ports, transistors and the storage nets that set its stored value with CLK high."""
    try:
        module = importlib.import_module(f"swarm_tally.cells.{cell}")
    except ModuleNotFoundError:
        raise FlowError(f"no cell module swarm_tally.cells.{cell}") from None
    storage = getattr(module, "STORAGE", {}).get(HOLD)
    if not storage:
        raise FlowError(f"{cell} gives no storage nets with CLK high")
    hold = {pin.upper(): level for pin, level in getattr(module, "HOLDS", {}).get(HOLD, {}).items()}
    if hold != {"CLK": 1, "RESET_B": 1}:
        raise FlowError(f"{cell}: the hold {HOLD} is not CLK and RESET_B high")

    ports, devices, nets = read_devices(netlist, cell)
    upper = {port.upper() for port in ports}
    for pin in PINS:
        if pin not in upper:
            raise FlowError(f"{netlist}: {cell} has no {pin} pin")
    others = [port for port in ports if port.upper() not in PINS]
    if others:
        raise FlowError(f"{netlist}: {cell} has pins {' '.join(others)}, which the clock pulse bench does not drive")
    known = {net.upper() for net in nets}
    missing = [net for net in storage if net.upper() not in known]
    if missing:
        raise FlowError(f"{netlist}: storage net {missing[0]} of {cell} is not in the netlist")
    return Subject(cell, Path(netlist), ports, devices, dict(storage))


# deck

def vectors(plan, vdd):
    """Pulse vectors of CLK, of the watch's strobe and of the expected level of Q, with times in ps."""
    half, first = plan.half_ps, plan.judged(0)
    return {"vclk": (vdd, 0, LEAD_PS, RAMP_PS, RAMP_PS, half - RAMP_PS, 2 * half),
            "vstrobe": (0, 1, first - 3 * STROBE_PS, STROBE_PS, STROBE_PS, STROBE_PS, 2 * half),
            "vexpect": (plan.stored * vdd, (1 - plan.stored) * vdd, first + half, STROBE_PS, STROBE_PS,
                        2 * half - STROBE_PS, 4 * half)}


def words(vector):
    levels, times = vector[:2], vector[2:]
    return " ".join([*(f"{level:.6g}" for level in levels), *(f"{at:.10g}p" for at in times)])


def level(carries):
    return "stored" if carries else "(1-stored)"


def circuit(subject, stored, vdd):
    first = vectors(Plan(stored, TOP_PS), vdd)
    lines = [spice.SOLVER, f".param stored={stored}", "vsupply vdd 0 {vdd}", "vground vss 0 0",
             "vreset reset_b 0 {vdd}", *(f"{name} {node} 0 pulse({words(first[name])})" for name, node in
                                        (("vclk", "clk"), ("vstrobe", "strobe"), ("vexpect", "expect")))]
    lines.append("bmiss miss 0 v = v(strobe) * max(abs(v(q) - v(expect)), abs(v(q_n) - v(vdd) + v(expect)))")

    # storage nets at the stored value, and every net that an inverter drives from them
    lines += [f".nodeset v(xdut.{net.lower()})={{{level(carries)}*vdd}}" for net, carries in subject.storage.items()]
    lines.append(".nodeset v(q)={stored*vdd} v(q_n)={(1-stored)*vdd}")
    levels = {"CLK": 1, "RESET_B": 1, "Q": "stored", "Q_N": "(1-stored)",
              **{net: level(carries) for net, carries in subject.storage.items()}}
    lines += spice.driven_nodesets(subject.devices, levels, [*subject.storage, *subject.ports])
    return lines + [f"xdut {' '.join(PINS[port.upper()] for port in subject.ports)} {subject.cell}"]


def limit(plan):
    return spice.bound(plan.stop_ps / 1000, STEP_PS) + EDGE_POINTS * plan.edges


def commands(number, plan, vdd):
    transient = f"tran {STEP_PS}p {plan.stop_ps:.10g}p 0 {STEP_PS}p"
    lines = ["destroy all", "delete all"]
    lines += [f"alter @{name}[pulse] = [ {words(vector)} ]" for name, vector in vectors(plan, vdd).items()]
    lines.append(f"stop after {limit(plan)}")
    if plan.watch:
        lines.append(f"stop when v(miss) > {SETTLED * vdd:.6g}")

    # a stop on the last step of the run before can leave a pause pending, which halts this run at its first
    # point, so such a run is started once more
    return lines + [transient, "if length(time) lt 2", "  destroy all", f"  {transient}", "end",
                    f"wrdata pulse_{number} v(q) v(q_n) v(clk)", "let reached = time[length(time) - 1] * 1e12",
                    "let points = length(time)", f'echo "pulse_run {number} $&reached $&points"']


class Process:
    """One ngspice process in pipe mode with one thread, fed one run at a time, so that a search decides each run
    from the last and loads the models once."""

    def __init__(self, deck, folder, pdk_root=None):
        root = kit.kit_root(pdk_root)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

        # waves of an earlier run must not stand in for missing ones
        for stale in self.folder.glob("pulse_*"):
            stale.unlink()
        shutil.copy(root / "libs.tech/ngspice/.spiceinit", self.folder / ".spiceinit")
        (self.folder / "run.sp").write_text(deck)
        env = dict(os.environ, PDK_ROOT=str(root.parent), PDK=root.name, OMP_NUM_THREADS="1")
        self.log = open(self.folder / "run.log", "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=self.folder, env=env,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            text=True, errors="replace")
        except FileNotFoundError:
            self.log.close()
            raise FlowError("ngspice is not installed") from None
        self.marks, self.seconds = 0, None

    def start(self):
        self.send(["set noaskquit", "set wr_singlescale", "set wr_vecnames"])

    def send(self, lines):
        """Output of a batch of commands, which must hold no ngspice error and no trouble but a watched stop."""
        self.marks += 1
        mark = f"pulse_mark_{self.marks}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except OSError:
            pass
        output = []
        while True:
            line = CURSOR.sub("", self.process.stdout.readline())
            if not line:
                self.log.flush()
                raise FlowError(f"{self.folder}/run.sp: ngspice ended before it had run every command "
                                f"(see {self.folder}/run.log)")
            self.log.write(line)
            if line.strip() == mark:
                break
            output.append(line)
        self.log.flush()
        text = "".join(output)
        trouble = ERROR.findall(text) + spice.TROUBLE.findall(spice.STOPPED.sub("", text))
        if trouble:
            raise FlowError(f"{self.folder}/run.sp: ngspice failed: {trouble[0].strip()} (see {self.folder}/run.log)")
        return text

    def close(self):
        """End the process and return the CPU seconds it took."""
        if self.seconds is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass

            # wait4 rather than wait, for the CPU time of this one process, which is never polled before
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            self.seconds = usage.ru_utime + usage.ru_stime
            self.process.stdout.close()
            self.log.close()
        return self.seconds

    def abort(self):
        if self.seconds is None:
            try:
                os.kill(self.process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
        return self.close()


# waves

def value_at(times, wave, at):
    """The wave at a time by straight lines between points, or at its last point for a time just past the end."""
    if at >= times[-1]:
        return wave[-1]
    position = max(bisect.bisect_left(times, at), 1)
    span = times[position] - times[position - 1]
    share = (at - times[position - 1]) / span if span > 0 else 1.0
    return wave[position - 1] + share * (wave[position] - wave[position - 1])


def decide(q, q_n, vdd):
    """1 or 0 where Q and Q_N lie at opposite rails within SETTLED of VDD, else None."""
    if q >= (1 - SETTLED) * vdd and q_n <= SETTLED * vdd:
        return 1
    if q <= SETTLED * vdd and q_n >= (1 - SETTLED) * vdd:
        return 0
    return None


def check_clock(where, plan, times, clock, vdd, reached):
    """CLK must be low in the middle of each low phase and high in the middle of each high phase that the run
    reached, which shows that the deck took this run's half period."""
    half = plan.half_ps
    for edge in range(plan.edges):
        start = plan.judged(edge)
        for at, high in ((start - (half - RAMP_PS) / 2, False), (start + (half + RAMP_PS) / 2, True)):
            if at > reached:
                return
            wave = value_at(times, clock, at)
            if (wave < (1 - SETTLED) * vdd) if high else (wave > SETTLED * vdd):
                raise FlowError(f"{where}: CLK is {wave:.3f} V at {at:.1f} ps, not the {half:g} ps half period")


def judge(where, plan, times, waves, vdd, reached, points, stopped):
    """The levels of Q that one run decides. A run ends at its stop time, or earlier only on a watched miss."""
    q, q_n, clock = waves
    spice.check_bound(where, reached, points, limit(plan), unit="ps")
    if stopped and not plan.watch:
        raise FlowError(f"{where} stopped on a watch that it does not set")
    ended = not spice.ended_short(reached, plan.stop_ps, SLACK_PS)
    if not (ended or stopped):
        raise FlowError(f"{where} ended at {reached:.6g} ps, before its end at {plan.stop_ps:.6g} ps")
    check_clock(where, plan, times, clock, vdd, reached)

    # a watched stop judges the level at its last point, for the next judged instant
    levels = []
    for edge in range(plan.edges + 1):
        at = plan.judged(edge)
        if at <= reached + SLACK_PS:
            levels.append(decide(value_at(times, q, at), value_at(times, q_n, at), vdd))
            continue
        if stopped:
            if reached < at - 3 * STROBE_PS - SLACK_PS:
                raise FlowError(f"{where} stopped at {reached:.6g} ps, outside the watch before {at:.6g} ps")
            levels.append(decide(q[-1], q_n[-1], vdd))
        break
    if not levels or levels[0] != plan.stored:
        raise FlowError(f"{where}: Q did not start at {plan.stored}, so the operating point holds another value")
    run = Run(plan, tuple(levels))
    if stopped and (run.missed is None or len(levels) != run.missed + 1):
        raise FlowError(f"{where} stopped at {reached:.6g} ps, where Q took the expected value")
    return run


# bench

class Bench:
    """Runs of one cell at one corner, one ngspice process for each stored value and one for the second
    simulation, each opened on its first run."""

    def __init__(self, subject, setting, folder, pdk_root=None):
        self.subject, self.setting, self.folder, self.pdk_root = subject, setting, Path(folder), pdk_root
        self.processes, self.runs, self.seconds = {}, 0, 0.0

    def process(self, name, stored):
        if name not in self.processes:
            deck = spice.deck(f"clock pulse of {self.subject.cell} with {stored} stored", self.setting.header,
                              self.subject.netlist, circuit(self.subject, stored, self.setting.vdd), [])
            self.processes[name] = Process(deck, self.folder / name, self.pdk_root)
            self.processes[name].start()
        return self.processes[name]

    def run(self, name, plan):
        process = self.process(name, plan.stored)
        number = self.runs
        self.runs += 1
        where = f"{process.folder}/run.sp: {plan.edges} edges at {plan.half_ps:g} ps with {plan.stored} stored"
        text = process.send(commands(number, plan, self.setting.vdd))
        found = {index: values for index, *values in RUN.findall(text)}
        if str(number) not in found:
            raise FlowError(f"{where} left no result (see {process.folder}/run.log)")
        try:
            reached, points = (float(word) for word in found[str(number)])
        except ValueError:
            reached = points = math.nan
        if not (math.isfinite(reached) and points.is_integer()):
            raise FlowError(f"{where}: unreadable result {' '.join(found[str(number)])} "
                            f"(see {process.folder}/run.log)")
        path = process.folder / f"pulse_{number}"
        times, waves = strike.read_wave(path, ["v(q)", "v(q_n)", "v(clk)"])
        if len(times) != points:
            raise FlowError(f"{path}: {len(times)} time points, where the transient took {points:g}, so the waves "
                            "are cut short")
        return judge(where, plan, times, waves, self.setting.vdd, reached, points, bool(WATCHED.search(text)))

    def search(self, stored, low, high):
        name = f"stored_{stored}"
        before = self.runs
        failing = []

        def simulate(half):
            run = self.run(name, Plan(stored, half))
            if not run.passed:
                failing.append((half, run.missed))
            return run.passed

        found = least(simulate, low, high)
        return Least(stored, found[0], found[1], self.runs - before, closest_miss(failing))

    def check(self, worst):
        """32-edge runs from the stored value that set the figure, 5 % above and below it, without a watch."""
        name = "check"
        if worst.bound == "at least":
            return Check(None, None)
        above = self.run(name, Plan(worst.stored, worst.half_ps * (1 + CHECK_MARGIN), CHECK_EDGES, watch=False))
        if worst.bound == "at most":
            return Check(above, None)
        below = self.run(name, Plan(worst.stored, worst.half_ps * (1 - CHECK_MARGIN), CHECK_EDGES, watch=False))
        return Check(above, below)

    def close(self, failed=False):
        for process in self.processes.values():
            self.seconds += process.abort() if failed else process.close()
        self.processes = {}
        return self.seconds


# search

def least(simulate, low, high):
    """The least half period in ps at which simulate(half) passes, with "at least" or "at most" where a fixed end
    bounds it, from a first bracket of low and high."""
    search = spice.bisect(low, high, (BOTTOM_PS, TOP_PS), RESOLUTION_PS, WIDEN_STEP_PS, WIDEN, unit="ps",
                          grid=RESOLUTION_PS)
    try:
        asked = next(search)
        while True:
            asked = search.send([simulate(half) for half in asked])
    except StopIteration as stop:
        return round(stop.value), ""
    except spice.AtTop:
        return TOP_PS, "at least"
    except spice.AtBottom:
        return BOTTOM_PS, "at most"
    except spice.Inverted as error:
        if error.high >= TOP_PS:
            return TOP_PS, "at least"
        raise FlowError(f"every edge toggled at {error.low:g} ps and not at {error.high:g} ps") from None


def second_bracket(found):
    """First bracket of the second stored value's search, on the resolution grid and inside the fixed ends."""
    step = RESOLUTION_PS
    low = max(BOTTOM_PS, math.floor(found * (1 - SECOND_BRACKET) / step) * step)
    high = min(TOP_PS, math.ceil(found * (1 + SECOND_BRACKET) / step) * step)
    return low, max(high, low + step)


def closest_miss(failing):
    """(half period, first missed edge) of the run that missed at the greatest half period, None if none missed."""
    if not failing:
        return None
    half, edge = max(failing, key=lambda entry: entry[0])
    return round(half), edge


def greatest(found):
    """The search with the greatest half period, an "at least" above a value at the same end, the first of equals in
    the given order."""
    if not found:
        raise FlowError("no half period to choose from")
    return max(found, key=lambda entry: (entry.half_ps, entry.bound == "at least"))


def measure(cell, netlist, corner, header=None, folder=None, pdk_root=None):
    """Least half period from each stored value, the second one's search started at the first one's result, and the
    second simulation at the greater."""
    corner = spice.corner(corner).name
    if header and not Path(header).is_file():
        raise FlowError(f"{header}: header not found")
    setting = spice.read_setting(Path(header).read_text() if header else spice.header(corner))
    subject = prepare(cell, netlist)
    bench = Bench(subject, setting, folder or f"build/pulse/{cell}/{corner}", pdk_root)
    try:
        first = bench.search(0, BOTTOM_PS, TOP_PS)
        second = bench.search(1, *second_bracket(first.half_ps))
        check = bench.check(greatest([first, second]))
    except BaseException:
        bench.close(failed=True)
        raise
    seconds = bench.close()
    return Report([first, second], check, bench.runs, seconds)


def lines(report):
    text = []
    for entry in report.searches:
        missed = ""
        if entry.failing:
            missed = f", edge {entry.failing[1]} missed at {entry.failing[0]} ps"
        text.append(f"{entry.stored} stored: least half period {entry.words()} in {entry.runs} runs{missed}")
    worst = greatest(report.searches)
    text += [f"clk_min_ps = {worst.half_ps}", f"least half period {worst.words()}, set by {worst.stored} stored",
             f"CLK edges are {RAMP_PS} ps ramps from 0 to 100 %, and half periods lie between 50 % points"]
    if worst.bound == "at least":
        text.append(f"no second simulation: an edge was missed even at {TOP_PS} ps")
    for name, run in (("above", report.check.above), ("below", report.check.below)):
        if run is not None:
            text += [f"toggles_{name} = {run.toggles}",
                     f"{CHECK_EDGES} edges at {run.plan.half_ps:g} ps with {run.plan.stored} stored: "
                     f"{run.toggles} toggles"]
    if worst.bound == "at most":
        text.append(f"no second simulation below the bottom end at {BOTTOM_PS} ps")
    return text + [f"runs = {report.runs}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swarm_tally.pulse",
                                     description="Least half period of CLK at which a toggle bit toggles on every "
                                                 "rising edge.")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("--netlist", default=None, help="default: build/extracted/CELL.spice")
    parser.add_argument("--header", default=None,
                        help="model, temperature and supply lines to use in place of the corner's own")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--folder", default=None, help="default: build/pulse/CELL/CORNER")
    parser.add_argument("--workers", type=int, default=1,
                        help="ngspice processes at once; each run depends on the one before, so one is enough")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if args.workers < 1:
            raise FlowError("--workers must be at least 1")
        netlist = args.netlist or f"build/extracted/{args.cell}.spice"
        report = measure(args.cell, netlist, args.corner, args.header, args.folder)
        text = lines(report)
    except FlowError as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1
    print("\n".join(text))
    print(f"pulse: {args.cell} at {args.corner} in {time.monotonic() - started:.1f} s, "
          f"{report.seconds:.1f} s of ngspice")
    problems = report.check.problems()
    if problems:
        print(f"pulse: the second simulation disagrees with the search: {'; '.join(problems)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
