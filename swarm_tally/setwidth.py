import argparse
import fcntl
import hashlib
import importlib
import json
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from swarm_tally import FlowError, schematic, spice

LIMIT_PS = 2000
RESOLUTION_PS = 5
AFTER_PS = 2000
NEAR = 0.25

# every edge is a straight 20 ps ramp (0 to 100 %), and pulse widths are taken at 50 %
RAMP_PS = 20

# The operating point with GATE high and D at the stored value stands for the settled state 2 ns after the
# last edge, so each pulse starts LEAD_PS after time zero and the stored value is never written by a transient.
LEAD_PS = 100

# a 20 ps step limit gives the same widths as 1 ps at typ, slow and fast
STEP_PS = 20

# a closing run must end with Q within 10 % of VDD of the old level
HOLD = 0.1

DELTA_WINDOW_PS = 5000
FAR_PS = 1e9
LOAD = "1f"
NODES = {"D": "d", "GATE": "gate", "Q": "q", "VDD": "vdd", "VSS": "vss"}
SECTION = re.compile(r"(?im)^\s*\.lib\s+\S*cornerMOSlv\.lib\s+(mos_\w+?)(_mismatch)?\s*$")
CASE = re.compile(r"setwidth_case (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)")
DELAY = re.compile(r"delta_(rise|fall) = (\S+)")
STOPPED = re.compile(r"condition met: stop.*\n\s*doAnalyses: .*\n\s*tran simulation interrupted")
TROUBLE = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*too many iterations.*"
                     r"|.*simulation interrupted.*|.*singular matrix.*|fatal.*)$")


@dataclass(frozen=True)
class Placement:
    name: str
    offset: float | None


@dataclass(frozen=True)
class Polarity:
    name: str
    stored: int


@dataclass(frozen=True)
class Case:
    placement: Placement
    polarity: Polarity

    @property
    def label(self):
        return f"{self.placement.name}_{self.polarity.name}"

    @property
    def words(self):
        return f"{self.placement.name} {self.polarity.name}"


# offsets of the pulse's end from the closing edge, in δ; the middle placement never closes the latch
PLACEMENTS = (Placement("middle", None), Placement("closing_m150", -1.5), Placement("closing_m100", -1.0),
              Placement("closing_m50", -0.5), Placement("closing_0", 0.0), Placement("closing_p50", 0.5))
POLARITIES = (Polarity("high", 0), Polarity("low", 1))
CASES = tuple(Case(placement, polarity) for placement in PLACEMENTS for polarity in POLARITIES)


@dataclass
class Run:
    width: int
    passed: bool
    upset: bool = False


@dataclass(frozen=True)
class Width:
    width: int
    at_least: bool = False


@dataclass(frozen=True)
class Setting:
    header: str
    vdd: float
    temp: float
    section: str
    mismatch: bool


@dataclass
class Report:
    widths: dict
    delta_ps: float
    runs: int
    singles: dict = field(default_factory=dict)
    cache: Path | None = None


# bisection and choice

def judge(label, runs):
    """The widest passing pulse of one placement and polarity, from its runs in the order they were made."""
    if not runs or runs[0].width != 0:
        raise FlowError(f"{label}: no run without a pulse")
    if not runs[0].passed:
        raise FlowError(f"{label}: Q moves with no pulse on D, so the bench or the cell is broken")
    passed = [run.width for run in runs if run.passed]
    failed = [run.width for run in runs if not run.passed]
    if LIMIT_PS not in passed + failed:
        raise FlowError(f"{label}: no run at {LIMIT_PS} ps")
    if not failed:
        return Width(LIMIT_PS, at_least=True)
    if max(passed) >= min(failed):
        raise FlowError(f"{label}: a {max(passed)} ps pulse passes but a {min(failed)} ps pulse does not")
    if min(failed) - max(passed) > RESOLUTION_PS:
        raise FlowError(f"{label}: the bisection stopped between {max(passed)} and {min(failed)} ps")
    return Width(max(passed))


def least(widths):
    """(label, width) of the least width, the first of equals in the given order."""
    if not widths:
        raise FlowError("no width to choose from")
    return min(widths.items(), key=lambda item: item[1].width)


def near_least(nominal):
    """The cases that a mismatch sample bisects, those within NEAR of the nominal least."""
    smallest = least(nominal)[1].width
    return [label for label, width in nominal.items() if width.width <= smallest * (1 + NEAR)]


def recheck(singles):
    """The cases that failed their single run at the sample's least width, which are bisected after all."""
    return [label for label, run in singles.items() if not run.passed]


def cache_key(netlist_text, corner, setting):
    text = json.dumps([netlist_text, corner, setting.section, setting.vdd, setting.temp])
    return hashlib.sha256(text.encode()).hexdigest()[:16]


# headers and netlists

def read_setting(header):
    vdd = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header)
    temp = re.findall(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)", header)
    sections = SECTION.findall(header)
    if not vdd:
        raise FlowError("the header sets no .param vdd")
    if not temp:
        raise FlowError("the header sets no .temp")
    if len(sections) != 1:
        raise FlowError(f"the header loads {len(sections)} sections of cornerMOSlv.lib, not one")
    section, mismatch = sections[0]
    return Setting(header, float(vdd[-1]), float(temp[-1]), section, bool(mismatch))


def check_netlist(cell, netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FlowError(f"{netlist}: netlist not found")
    ports = [port.upper() for port in schematic.subckt_ports(netlist, cell)]
    for pin in NODES:
        if pin not in ports:
            raise FlowError(f"{netlist}: {cell} has no {pin} pin, so the SET width bench cannot drive it")
    others = [port for port in ports if port not in NODES]
    if others:
        raise FlowError(f"{netlist}: {cell} has pins {' '.join(others)}, which the SET width bench does not drive")
    return ports


def delay_net(cell):
    try:
        module = importlib.import_module(f"swarm_tally.cells.{cell}")
    except ModuleNotFoundError:
        raise FlowError(f"no cell module swarm_tally.cells.{cell}") from None
    net = getattr(module, "DELAY_NET", None)
    if not net:
        raise FlowError(f"swarm_tally.cells.{cell} names no DELAY_NET")
    return net.lower()


# decks

def bench(cell, ports, netlist, setting):
    """The circuit part of every deck. It is the same in every process, so that a mismatch sample draws the same devices."""
    ramp = f"min({RAMP_PS}, wps/2)"
    base, pulse = "{stored*vdd}", "{(stored+amp-2*amp*stored)*vdd}"
    edges = [f"{{(t0ps-{ramp}/2)*1e-12}} {base}", f"{{(t0ps+{ramp}/2)*1e-12}} {pulse}",
             f"{{(t0ps+wps-{ramp}/2)*1e-12}} {pulse}", f"{{(t0ps+wps+{ramp}/2)*1e-12}} {base}"]
    closing = f"{{(tfps-{RAMP_PS / 2:g})*1e-12}} {{vdd}} {{(tfps+{RAMP_PS / 2:g})*1e-12}} 0"
    return [f"* SET width of {cell}", setting.header.rstrip(), f".include {Path(netlist).resolve()}",
            f".param stored=0 amp=0 wps={RAMP_PS} t0ps={LEAD_PS} tfps={FAR_PS:g}",
            "vsupply vdd 0 {vdd}", "vground vss 0 0",
            f"vd d 0 pwl(0 {base} {' '.join(edges)})", f"vgate gate 0 pwl(0 {{vdd}} {closing})",
            f"xdut {' '.join(NODES[port] for port in ports)} {cell}", f"cq q 0 {LOAD}"]


def deck(lines, control):
    return "\n".join(lines + [".control", "set num_threads=1"] + control + [".endc", ".end"]) + "\n"


def bound():
    """``stop after`` a count of time points that every transient of the bench stays below; reset clears it, so it is
    set again after each reset."""
    return f"stop after {spice.bound((LEAD_PS + 2 * DELTA_WINDOW_PS + LIMIT_PS + AFTER_PS) / 1000, STEP_PS)}"


def delta_control(net, vdd):
    half = f"{vdd / 2:g}"
    stop = (LEAD_PS + 2 * DELTA_WINDOW_PS) * 1e-12
    return ["alterparam stored=0", "alterparam amp=1", f"alterparam wps={DELTA_WINDOW_PS}", f"alterparam t0ps={LEAD_PS}",
            f"alterparam tfps={FAR_PS:g}", "reset", bound(),
            f"tran 1p {stop:g} 0 {STEP_PS}p",
            f"meas tran delta_rise trig v(d) val={half} rise=1 targ v(xdut.{net}) val={half} rise=1",
            f"meas tran delta_fall trig v(d) val={half} fall=1 targ v(xdut.{net}) val={half} fall=1",
            'echo "delta_rise = $&delta_rise"', 'echo "delta_fall = $&delta_fall"']


def run_block(case, delta_ps, vdd):
    """One transient at the width w (ps), stopped as soon as Q crosses VDD/2."""
    stored, half = case.polarity.stored, f"{vdd / 2:g}"
    lines = ["if w gt 0", "  alterparam amp=1", "  alterparam wps=$&w", "else", "  alterparam amp=0",
             f"  alterparam wps={RAMP_PS}", "end"]
    if case.placement.offset is None:
        lines += [f"alterparam t0ps={LEAD_PS}", f"alterparam tfps={FAR_PS:g}", f"let tstop = {LEAD_PS} + w + {AFTER_PS}"]
    else:
        # the latch closes no earlier than the lead, and the pulse ends at the offset from the closing edge
        offset = f"({case.placement.offset * delta_ps:.1f})"
        lines += [f"let tf = {LEAD_PS} + w - {offset}", f"if tf lt {LEAD_PS}", f"  let tf = {LEAD_PS}", "end",
                  f"let t0 = tf + {offset} - w", "if w lt 0.5", f"  let t0 = {LEAD_PS}", "end",
                  "alterparam t0ps=$&t0", "alterparam tfps=$&tf", f"let tstop = tf + {AFTER_PS}"]
    # a stop that fired on the last step of the run before can leave a pause pending, which halts this
    # run at its first point, so such a run is started once more
    lines += [f"alterparam stored={stored}", "reset", bound(), f"stop when v(q) {'lt' if stored else 'gt'} {half}",
              "let tsec = tstop * 1e-12", f"tran 1p $&tsec 0 {STEP_PS}p",
              "if length(time) lt 2", "  destroy all", f"  tran 1p $&tsec 0 {STEP_PS}p", "end",
              "let reached = vecmax(time) * 1e12", "let qend = v(q)", "if length(time) gt 1",
              "  let qend = v(q)[length(time) - 1]", "end"]
    if stored:
        lines += [f"let upset = vecmin(v(q)) lt {half}", f"let held = qend gt {(1 - HOLD) * vdd:g}"]
    else:
        lines += [f"let upset = vecmax(v(q)) gt {half}", f"let held = qend lt {HOLD * vdd:g}"]
    if case.placement.offset is None:
        lines.append("let held = 1")

    # vectors made after tran belong to its plot, so the outcome is kept in a variable before the plot goes
    lines += ["let passed = (upset lt 0.5) and (held gt 0.5)",
              f'echo "setwidth_case {case.label} $&w $&passed $&upset $&qend $&reached $&tstop"',
              "set outcome = $&passed", "destroy all", "setplot const", "delete all"]
    return lines


def bisect_control(case, delta_ps, vdd):
    block = run_block(case, delta_ps, vdd)
    inner = ["  " + line for line in block]
    return (["let lo = 0", f"let hi = {LIMIT_PS}", "let w = 0", *block,
             "if $outcome lt 0.5", "  let hi = 0", "else", f"  let w = {LIMIT_PS}", *inner,
             "  if $outcome gt 0.5", f"    let lo = {LIMIT_PS}", "  end", "end",
             f"while hi - lo gt {RESOLUTION_PS}", "  let w = floor((lo + hi) / 2)", *inner,
             "  if $outcome gt 0.5", "    let lo = w", "  else", "    let hi = w", "  end", "end"])


def single_control(case, width, delta_ps, vdd):
    return [f"let w = {width}"] + run_block(case, delta_ps, vdd)


# runs

def log_text(folder, output):
    log = Path(folder) / "run.log"
    return log.read_text() if log.is_file() else output


def check_log(folder, text):
    """A stop at the Q crossing is the one interruption that is expected."""
    found = TROUBLE.findall(STOPPED.sub("", text))
    if found:
        raise FlowError(f"{folder}/run.sp: ngspice failed: {found[0].strip()} (see {folder}/run.log)")


def parse_runs(text):
    runs = {}
    for label, *values in CASE.findall(text):
        try:
            width, passed, upset, _, reached, stop = (float(value) for value in values)
        except ValueError:
            raise FlowError(f"{label}: unreadable result {' '.join(values)}") from None
        if not upset and reached < stop - 0.5:
            raise FlowError(f"{label}: the {width:g} ps run ended at {reached:g} ps, before {stop:g} ps")
        runs.setdefault(label, []).append(Run(round(width), bool(passed), bool(upset)))
    return runs


def simulate(text, folder, cases):
    output, errors = spice.simulate(text, folder)
    if errors:
        raise FlowError(f"{folder}/run.sp: ngspice failed: {errors[0]} (see {folder}/run.log)")
    text = log_text(folder, output)
    check_log(folder, text)
    try:
        runs = parse_runs(text)
    except FlowError as error:
        raise FlowError(f"{folder}/run.sp: {error} (see {folder}/run.log)") from None
    missing = [case.label for case in cases if case.label not in runs]
    if missing:
        raise FlowError(f"{folder}/run.sp: no result for {' '.join(missing)} (see {folder}/run.log)")
    return runs


def measure_delta(lines, net, vdd, folder):
    """δ of this circuit, the larger of the 50 % delays from D to the delay net for a rising and a falling D."""
    output, errors = spice.simulate(deck(lines, delta_control(net, vdd)), folder)
    text = log_text(folder, output)
    found = dict(DELAY.findall(text))
    if errors and not errors[0].startswith("Error: measure"):
        raise FlowError(f"{folder}/run.sp: ngspice failed: {errors[0]} (see {folder}/run.log)")
    try:
        rise, fall = float(found["rise"]) * 1e12, float(found["fall"]) * 1e12
    except (KeyError, ValueError):
        cause = f": {errors[0]}" if errors else ""
        raise FlowError(f"no delay from D to {net.upper()} measured{cause} (see {folder}/run.log)") from None
    check_log(folder, text)
    if not 0 < max(rise, fall) < DELTA_WINDOW_PS:
        raise FlowError(f"delay from D to {net.upper()} of {rise:g} and {fall:g} ps lies outside the window")
    return max(rise, fall)


class Runner:
    """ngspice processes side by side, each in a folder of its own, with many cases in each."""

    def __init__(self, lines, vdd, delta_ps, folder, workers):
        self.lines, self.vdd, self.delta_ps = lines, vdd, delta_ps
        self.folder, self.workers, self.runs = Path(folder), workers, 0

    def _many(self, jobs):
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = [pool.submit(simulate, deck(self.lines, control), self.folder / name, cases)
                       for name, control, cases in jobs]
        found = {}
        for future in futures:
            runs = future.result()
            self.runs += sum(len(each) for each in runs.values())
            found |= runs
        return found

    def bisect(self, cases):
        found = self._many([(case.label, bisect_control(case, self.delta_ps, self.vdd), [case]) for case in cases])
        return {case.label: judge(case.words, found[case.label]) for case in cases}

    def single(self, cases, width):
        if not cases:
            return {}
        control = [line for case in cases for line in single_control(case, width, self.delta_ps, self.vdd)]
        found = self._many([("single", control, cases)])
        return {case.label: found[case.label][-1] for case in cases}


# nominal and sampled measurements

def nominal(cell, ports, netlist, setting, net, folder, workers):
    lines = bench(cell, ports, netlist, setting)
    delta_ps = measure_delta(lines, net, setting.vdd, Path(folder) / "delta")
    runner = Runner(lines, setting.vdd, delta_ps, folder, workers)
    widths = runner.bisect(CASES)
    return Report(widths, delta_ps, runner.runs + 1)


def store_nominal(path, report):
    data = {"widths": {label: [width.width, width.at_least] for label, width in report.widths.items()},
            "delta_ps": report.delta_ps}
    spare = path.with_name(f"{path.name}.{os.getpid()}")
    spare.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(spare, path)


def load_nominal(path):
    try:
        data = json.loads(Path(path).read_text())
        widths = {label: Width(int(width), bool(at_least)) for label, (width, at_least) in data["widths"].items()}
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: unreadable nominal widths ({error})") from None
    if sorted(widths) != sorted(case.label for case in CASES):
        raise FlowError(f"{path}: the nominal widths do not cover every placement and polarity")
    return widths


def cache_path(root, netlist, corner, setting):
    return Path(root) / f"nominal_{corner}_{cache_key(Path(netlist).read_text(), corner, setting)}.json"


def cached_nominal(cell, ports, netlist, corner, setting, net, root, workers):
    """Nominal widths of this netlist at this corner. Samples that run side by side wait for the first to write them."""
    path = cache_path(root, netlist, corner, setting)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            return load_nominal(path), 0, path
        report = nominal(cell, ports, netlist, setting, net, path.with_suffix(""), workers)
        store_nominal(path, report)
        return report.widths, report.runs, path


def sampled(cell, ports, netlist, corner, setting, net, folder, root, workers):
    """One mismatch sample. Cases near the nominal least are bisected, and the others run once at the sample's least."""
    plain = read_setting(spice.header(corner))
    if (plain.section, plain.vdd, plain.temp) != (setting.section, setting.vdd, setting.temp):
        raise FlowError(f"the header ({setting.section}_mismatch, {setting.vdd:g} V, {setting.temp:g} C) is not "
                        f"corner {corner} ({plain.section}, {plain.vdd:g} V, {plain.temp:g} C)")
    widths, nominal_runs, path = cached_nominal(cell, ports, netlist, corner, plain, net, root, workers)
    lines = bench(cell, ports, netlist, setting)
    delta_ps = measure_delta(lines, net, setting.vdd, Path(folder) / "delta")
    runner = Runner(lines, setting.vdd, delta_ps, folder, workers)
    by_label = {case.label: case for case in CASES}
    found = runner.bisect([by_label[label] for label in near_least(widths)])
    singles = runner.single([case for case in CASES if case.label not in found], least(found)[1].width)
    failed = recheck(singles)
    found |= runner.bisect([by_label[label] for label in failed])
    ordered = {case.label: found[case.label] for case in CASES if case.label in found}
    passed = {label: run for label, run in singles.items() if label not in failed}
    return Report(ordered, delta_ps, runner.runs + 1 + nominal_runs, passed, path)


def measure(cell, netlist, corner, header=None, folder=None, root=None, workers=3):
    corner = spice.corner(corner).name
    ports = check_netlist(cell, netlist)
    net = delay_net(cell)
    if header and not Path(header).is_file():
        raise FlowError(f"{header}: header not found")
    setting = read_setting(Path(header).read_text() if header else spice.header(corner))
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed and not setting.mismatch:
        raise FlowError(f"SIGNOFF_SEED is {seed}, but the header loads no mismatch section")
    folder = Path(folder or f"build/setwidth/{cell}/{corner}")
    root = Path(root or f"build/setwidth/{cell}")
    if setting.mismatch:
        return sampled(cell, ports, netlist, corner, setting, net, folder, root, workers)
    report = nominal(cell, ports, netlist, setting, net, folder, workers)
    report.cache = cache_path(root, netlist, corner, setting)
    report.cache.parent.mkdir(parents=True, exist_ok=True)
    store_nominal(report.cache, report)
    return report


def lines(report):
    """The figures as signoff reads them ("name = number"), and plain lines beside them."""
    found = []
    for case in CASES:
        if case.label in report.widths:
            width = report.widths[case.label]
            found.append(f"width_{case.label}_ps = {width.width}")
            if width.at_least:
                found.append(f"{case.words}: at least {LIMIT_PS} ps, no upset at the widest pulse")
        else:
            found.append(f"{case.words}: passes at {report.singles[case.label].width} ps, run once")
    label, width = least(report.widths)
    words = next(case.words for case in CASES if case.label == label)
    found += [f"width_ps = {width.width}",
              f"least width at {words}" + (f", at least {LIMIT_PS} ps" if width.at_least else ""),
              f"delta_ps = {round(report.delta_ps)}", f"runs = {report.runs}"]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swarm_tally.setwidth",
                                     description="Widest pulse on D that a latch's Q ignores, at every placement.")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("--netlist", default=None, help="default: build/extracted/CELL.spice")
    parser.add_argument("--header", default=None, help="model, temperature and supply lines to use in place of the corner's own")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--folder", default=None, help="default: build/setwidth/CELL/CORNER")
    parser.add_argument("--workers", type=int, default=spice.cores(),
                        help="ngspice processes at once (default: the cores this process may use)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if args.workers < 1:
            raise FlowError("--workers must be at least 1")
        netlist = args.netlist or f"build/extracted/{args.cell}.spice"
        report = measure(args.cell, netlist, args.corner, args.header, args.folder, workers=args.workers)
        text = lines(report)
    except FlowError as error:
        print(f"setwidth: {error}", file=sys.stderr)
        return 1
    print("\n".join(text))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setwidth: {args.cell} at {args.corner} in {time.monotonic() - started:.1f} s, "
          f"{used.ru_utime + used.ru_stime:.1f} s of ngspice, nominal widths in {report.cache}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
