import argparse
import contextlib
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

# first brackets and their widening
DELTA_SHARE = 0.1
SAMPLE_SPAN_PS = 20
RECHECK_SPAN_PS = 40
WIDEN_STEP_PS = 50
WIDEN = 6

# a delay net this fast is no δ, so the cell's searches start from the full range
LEAST_DELTA_PS = 50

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
RUN = re.compile(r"setwidth_run (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)")
DELAY = re.compile(r"delta_(rise|fall) = (\S+)")
DELTA_END = re.compile(r"delta_(end|points) = (\S+)")
# a delay that cannot be measured is reported as such, after the run's own checks
MEASURE = re.compile(r"(?i)^\s*error: (measure\b|&delta_(rise|fall): no such variable)")
MISMATCH = re.compile(r"(?i)^(\s*\.lib\s+\S+\s+\w+?)_mismatch(\s*)$")
SEED = re.compile(r"(?i)\bseed\s*=\s*\S+")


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
BY_LABEL = {case.label: case for case in CASES}


@dataclass
class Run:
    width: int
    passed: bool
    upset: bool = False


@dataclass(frozen=True)
class Width:
    width: int
    at_least: bool = False


@dataclass
class Report:
    widths: dict
    delta_ps: float | None
    runs: int
    singles: dict = field(default_factory=dict)
    cache: Path | None = None
    sample: Path | None = None
    made: int | None = None
    read: Path | None = None


def least(widths):
    """(label, width) of the least width, the first of equals in the given order."""
    if not widths:
        raise FlowError("no width to choose from")
    return min(widths.items(), key=lambda item: item[1].width)


# search

def search(low, high):
    """A width search in ps from the bracket low to high. It yields widths and is sent whether each pulse reaches Q
    (is not filtered). Returns the widest pulse that is filtered."""
    try:
        found = yield from spice.bisect(low, high, (0, LIMIT_PS), RESOLUTION_PS, WIDEN_STEP_PS, WIDEN, unit="ps", grid=1,
                                        bottom=True, edge="low")
    except spice.AtTop:
        return Width(LIMIT_PS, at_least=True)
    except spice.AtBottom:
        raise FlowError("Q moves with no pulse on D, so the bench or the cell is broken") from None
    except spice.Inverted as error:
        raise FlowError(f"the bracket is inverted: a {error.high:g} ps pulse passes and a {error.low:g} ps pulse does "
                        "not") from None
    return Width(round(found))


# headers and netlists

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
    """The cell's δ output, or None for a cell without δ."""
    try:
        module = importlib.import_module(f"swarm_tally.cells.{cell}")
    except ModuleNotFoundError:
        raise FlowError(f"no cell module swarm_tally.cells.{cell}") from None
    net = getattr(module, "DELAY_NET", None)
    return net.lower() if net else None


# decks

def circuit(cell, ports):
    """The circuit part of every deck. It is the same in every process, so that a mismatch sample draws the same devices."""
    ramp = f"min({RAMP_PS}, wps/2)"
    base, pulse = "{stored*vdd}", "{(stored+amp-2*amp*stored)*vdd}"
    edges = [f"{{(t0ps-{ramp}/2)*1e-12}} {base}", f"{{(t0ps+{ramp}/2)*1e-12}} {pulse}",
             f"{{(t0ps+wps-{ramp}/2)*1e-12}} {pulse}", f"{{(t0ps+wps+{ramp}/2)*1e-12}} {base}"]
    closing = f"{{(tfps-{RAMP_PS / 2:g})*1e-12}} {{vdd}} {{(tfps+{RAMP_PS / 2:g})*1e-12}} 0"
    return [f".param stored=0 amp=0 wps={RAMP_PS} t0ps={LEAD_PS} tfps={FAR_PS:g}",
            "vsupply vdd 0 {vdd}", "vground vss 0 0",
            f"vd d 0 pwl(0 {base} {' '.join(edges)})", f"vgate gate 0 pwl(0 {{vdd}} {closing})",
            f"xdut {' '.join(NODES[port] for port in ports)} {cell}", f"cq q 0 {LOAD}"]


def timing(case, width, delta_ps):
    """Start of the pulse, closing edge and end of the transient of one run, in ps."""
    if case.placement.offset is None:
        return LEAD_PS, FAR_PS, LEAD_PS + width + AFTER_PS

    # the latch closes no earlier than the lead, and the pulse ends at the offset from the closing edge
    offset = round(case.placement.offset * (delta_ps or 0.0), 1)
    closing = max(LEAD_PS + width - offset, LEAD_PS)
    start = closing + offset - width if width > 0 else LEAD_PS
    return start, closing, closing + AFTER_PS


def limit(stop_ps):
    return spice.bound(stop_ps / 1000, STEP_PS)


def delta_control(net, vdd):
    half = f"{vdd / 2:g}"
    stop = LEAD_PS + 2 * DELTA_WINDOW_PS
    return ["alterparam stored=0", "alterparam amp=1", f"alterparam wps={DELTA_WINDOW_PS}", f"alterparam t0ps={LEAD_PS}",
            f"alterparam tfps={FAR_PS:g}", "reset", f"stop after {limit(stop)}",
            f"tran 1p {stop * 1e-12:g} 0 {STEP_PS}p",
            "let delta_end = vecmax(time) * 1e12", "let delta_points = length(time)",
            'echo "delta_end = $&delta_end"', 'echo "delta_points = $&delta_points"',
            f"meas tran delta_rise trig v(d) val={half} rise=1 targ v(xdut.{net}) val={half} rise=1",
            f"meas tran delta_fall trig v(d) val={half} fall=1 targ v(xdut.{net}) val={half} fall=1",
            'echo "delta_rise = $&delta_rise"', 'echo "delta_fall = $&delta_fall"']


def run_block(index, case, width, delta_ps, vdd):
    """One transient of a pulse of width ps, stopped as soon as Q crosses VDD/2."""
    stored, half = case.polarity.stored, f"{vdd / 2:g}"
    start, closing, stop = timing(case, width, delta_ps)
    transient = f"tran 1p {stop * 1e-12:.10g} 0 {STEP_PS}p"
    lines = [f"* {index}: {case.words} at {width} ps", f"alterparam amp={1 if width > 0 else 0}",
             f"alterparam wps={width if width > 0 else RAMP_PS}", f"alterparam t0ps={start:.10g}",
             f"alterparam tfps={closing:.10g}", f"alterparam stored={stored}", "reset", f"stop after {limit(stop)}",
             f"stop when v(q) {'lt' if stored else 'gt'} {half}"]

    # a stop that fired on the last step of the run before can leave a pause pending, which halts this
    # run at its first point, so such a run is started once more
    lines += [transient, "if length(time) lt 2", "  destroy all", f"  {transient}", "end",
              "let reached = vecmax(time) * 1e12", "let points = length(time)", "let qend = v(q)",
              "if length(time) gt 1", "  let qend = v(q)[length(time) - 1]", "end"]
    if stored:
        lines += [f"let upset = vecmin(v(q)) lt {half}", f"let held = qend gt {(1 - HOLD) * vdd:g}"]
    else:
        lines += [f"let upset = vecmax(v(q)) gt {half}", f"let held = qend lt {HOLD * vdd:g}"]
    if case.placement.offset is None:
        lines.append("let held = 1")
    lines += ["let passed = (upset lt 0.5) and (held gt 0.5)",
              f'echo "setwidth_run {index} $&passed $&upset $&qend $&reached $&points"',
              "destroy all", "setplot const", "delete all"]
    return lines


def parse_runs(text, probes, delta_ps, folder):
    """The runs of one session in the order of probes, each checked against its window and its count bound."""
    found = {}
    for index, *values in RUN.findall(text):
        try:
            passed, upset, _, reached, points = (float(value) for value in values)
        except ValueError:
            raise FlowError(f"{folder}/run.sp: unreadable result {' '.join(values)} of run {index} "
                            f"(see {folder}/run.log)") from None
        found[int(index)] = passed, upset, reached, points
    runs = []
    for index, (case, width) in enumerate(probes):
        where = f"{folder}/run.sp: {case.words} at {width} ps"
        if index not in found:
            raise FlowError(f"{where} left no result (see {folder}/run.log)")
        passed, upset, reached, points = found[index]
        stop = timing(case, width, delta_ps)[2]
        try:
            spice.check_end(where, reached, points, limit(stop), stop, crossed=bool(upset), unit="ps", slack=0.5)
        except FlowError as error:
            raise FlowError(f"{error} (see {folder}/run.log)") from None
        runs.append(Run(width, bool(passed), bool(upset)))
    return runs


class Bench:
    """Sessions of one circuit, side by side up to workers, each in a folder of its own under folder."""

    def __init__(self, cell, ports, netlist, setting, folder, workers):
        self.cell, self.netlist, self.setting = cell, Path(netlist), setting
        self.lines = circuit(cell, ports)
        self.folder, self.workers = Path(folder), workers
        self.delta_ps, self.rounds, self.runs = None, 0, 0

    def deck(self, control):
        return spice.deck(f"SET width of {self.cell}", self.setting.header, self.netlist, self.lines, control)

    def measure_delta(self, net):
        """δ of this circuit, the larger of the 50 % delays from D to the delay net for a rising and a falling D."""
        folder = self.folder / "delta"
        found = spice.checked(self.deck(delta_control(net, self.setting.vdd)), folder, allowed=MEASURE)
        self.runs += 1
        text = (folder / "run.log").read_text(errors="replace")
        ends = dict(DELTA_END.findall(text))
        try:
            end, points = float(ends["end"]), float(ends["points"])
        except (KeyError, ValueError):
            raise FlowError(f"{folder}/run.sp: no end time of the delay run (see {folder}/run.log)") from None
        stop = LEAD_PS + 2 * DELTA_WINDOW_PS
        try:
            spice.check_end(f"{folder}/run.sp: the delay run", end, points, limit(stop), stop, unit="ps", slack=0.5)
        except FlowError as error:
            raise FlowError(f"{error} (see {folder}/run.log)") from None
        delays = dict(DELAY.findall(text))
        try:
            rise, fall = float(delays["rise"]) * 1e12, float(delays["fall"]) * 1e12
        except (KeyError, ValueError):
            cause = f": {found.errors[0]}" if found.errors else ""
            raise FlowError(f"no delay from D to {net.upper()} measured{cause} (see {folder}/run.log)") from None
        if not 0 < max(rise, fall) < DELTA_WINDOW_PS:
            raise FlowError(f"delay from D to {net.upper()} of {rise:g} and {fall:g} ps lies outside the window")
        self.delta_ps = max(rise, fall)
        return self.delta_ps

    def session(self, probes, folder):
        control = [line for index, (case, width) in enumerate(probes)
                   for line in run_block(index, case, width, self.delta_ps, self.setting.vdd)]
        found = spice.checked(self.deck(control), folder)
        log = folder / "run.log"
        return parse_runs(log.read_text(errors="replace") if log.is_file() else found.output, probes, self.delta_ps,
                          folder)

    def run(self, probes):
        """One round: every (case, width) of probes in up to workers sessions. Returns a Run for each."""
        self.rounds += 1
        count = min(self.workers, len(probes))
        size = -(-len(probes) // count)
        parts = [probes[start:start + size] for start in range(0, len(probes), size)]
        name = f"round_{self.rounds:02d}"
        folders = [self.folder / name] if len(parts) == 1 else [self.folder / f"{name}_{part + 1}"
                                                                   for part in range(len(parts))]
        with ThreadPoolExecutor(max_workers=len(parts)) as pool:
            found = list(pool.map(self.session, parts, folders))
        self.runs += len(probes)
        return [run for runs in found for run in runs]

    def solve(self, brackets):
        """Width searches side by side, one for each case of brackets (case to first bracket in ps)."""
        entries = {case: (lambda found, bracket=bracket: search(*bracket)) for case, bracket in brackets.items()}

        def simulate(probes):
            return [not run.passed for run in self.run(probes)]

        found = spice.solve(entries, simulate, lambda case: case.words)
        return {case.label: found[case] for case in CASES if case in found}

    def single(self, cases, width):
        if not cases:
            return {}
        runs = self.run([(case, width) for case in cases])
        return {case.label: run for case, run in zip(cases, runs)}


# nominal and sampled measurements

def nominal(cell, ports, netlist, setting, net, folder, workers, full=False):
    bench = Bench(cell, ports, netlist, setting, folder, workers)
    delta_ps = bench.measure_delta(net) if net else None
    if full or delta_ps is None or delta_ps < LEAST_DELTA_PS:
        bracket = (0, LIMIT_PS)
    else:
        bracket = (round(delta_ps * (1 - DELTA_SHARE), 3), round(delta_ps * (1 + DELTA_SHARE), 3))
    widths = bench.solve({case: bracket for case in CASES})
    return Report(widths, delta_ps, bench.runs)


def sampled(bench, widths):
    """One mismatch sample, its δ measured. The case of the least nominal width is bisected around it, every other
    case runs once at the width found, and one that fails there is bisected too."""
    label, width = least(widths)
    found = bench.solve({BY_LABEL[label]: (width.width - SAMPLE_SPAN_PS, width.width + SAMPLE_SPAN_PS)})
    width = found[label].width
    singles = bench.single([case for case in CASES if case.label != label], width)
    failed = [BY_LABEL[other] for other, run in singles.items() if not run.passed]
    found |= bench.solve({case: (width - RECHECK_SPAN_PS, width) for case in failed})
    passed = {other: run for other, run in singles.items() if run.passed}
    ordered = {case.label: found[case.label] for case in CASES if case.label in found}
    return Report(ordered, bench.delta_ps, bench.runs, passed)


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def bench_source():
    """The bench's own code, which a cached result must have been made by, so that a changed bench never reads the
    results of the one before it."""
    return digest("".join(Path(module.__file__).read_text() for module in (sys.modules[__name__], spice)))


@contextlib.contextmanager
def locked(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield


def write_json(path, data):
    spare = path.with_name(f"{path.name}.{os.getpid()}")
    spare.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(spare, path)


def read_widths(data):
    return {label: Width(int(width), bool(at_least)) for label, (width, at_least) in data.items()}


def plain_header(text):
    """A header without comments, mismatch sections and seed: the nominal counterpart of a sample's header, and the
    text that keys nominal widths. A header without mismatch sections draws nothing, so its seed changes no run."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().lower().startswith(".option"):
            line = SEED.sub("", line)
            if not line.split()[1:]:
                continue
        lines.append(MISMATCH.sub(r"\1\2", line).rstrip())
    return "\n".join(lines) + "\n"


def nominal_identity(netlist_text, corner, setting):
    return {"netlist": digest(netlist_text), "corner": corner, "header": digest(plain_header(setting.header)),
            "bench": bench_source()}


def cache_path(root, netlist_text, corner, setting):
    key = digest(json.dumps([netlist_text, corner, plain_header(setting.header), bench_source()]))[:16]
    return Path(root) / f"nominal_{corner}_{key}.json"


def store_nominal(path, identity, report):
    write_json(path, {"identity": identity, "delta_ps": report.delta_ps, "runs": report.runs,
                      "widths": {label: [width.width, width.at_least] for label, width in report.widths.items()}})


def load_nominal(path, identity):
    try:
        data = json.loads(Path(path).read_text())
        stored = data["identity"]
        widths = read_widths(data["widths"])
        delta_ps = None if data["delta_ps"] is None else float(data["delta_ps"])
        runs = int(data["runs"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: unreadable nominal widths ({error})") from None
    if stored != identity:
        raise FlowError(f"{path}: nominal widths of another netlist, corner or header")
    if sorted(widths) != sorted(BY_LABEL):
        raise FlowError(f"{path}: the nominal widths do not cover every placement and polarity")
    return Report(widths, delta_ps, 0, cache=path, made=runs, read=path)


def cached_nominal(cell, ports, netlist, corner, setting, net, root, workers, folder=None):
    """Nominal widths of this netlist, corner and header, computed under the lock by the first row that finds none, so
    that the nominal row and the samples beside it simulate them once. The report's runs are those made here."""
    text = Path(netlist).read_text()
    path, identity = cache_path(root, text, corner, setting), nominal_identity(text, corner, setting)
    with locked(path):
        if path.is_file():
            return load_nominal(path, identity)
        report = nominal(cell, ports, netlist, setting, net, folder or path.with_suffix(""), workers)
        store_nominal(path, identity, report)
        report.cache = path
        return report


def sample_identity(netlist_text, header_text, seed):
    return {"netlist": digest(netlist_text), "header": digest(header_text), "seed": seed, "bench": bench_source()}


def sample_path(root, identity):
    return Path(root) / f"sample_{digest(json.dumps(identity, sort_keys=True))[:16]}.json"


def store_sample(path, identity, report):
    write_json(path, {"identity": identity, "delta_ps": report.delta_ps, "runs": report.runs,
                      "widths": {label: [width.width, width.at_least] for label, width in report.widths.items()},
                      "singles": {label: run.width for label, run in report.singles.items()}})


def load_sample(path, identity):
    try:
        data = json.loads(Path(path).read_text())
        stored = data["identity"]
        widths = read_widths(data["widths"])
        singles = {label: Run(int(width), True) for label, width in data["singles"].items()}
        delta_ps = None if data["delta_ps"] is None else float(data["delta_ps"])
        runs = int(data["runs"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: unreadable sample ({error})") from None
    if stored != identity:
        raise FlowError(f"{path}: a sample of another netlist, header or seed")
    if not widths or sorted([*widths, *singles]) != sorted(BY_LABEL):
        raise FlowError(f"{path}: the sample does not cover every placement and polarity")
    return Report(widths, delta_ps, 0, singles, sample=path, made=runs)


def measure(cell, netlist, corner, header=None, folder=None, root=None, workers=3, full=False):
    """SET widths of a cell at a corner, nominal or, with a mismatch header, one sample. full searches every case
    from 0 to LIMIT_PS and leaves every cache alone."""
    corner = spice.corner(corner).name
    ports = check_netlist(cell, netlist)
    net = delay_net(cell)
    if header and not Path(header).is_file():
        raise FlowError(f"{header}: header not found")
    setting = spice.read_setting(Path(header).read_text() if header else spice.header(corner))
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed and not setting.mismatch:
        raise FlowError(f"SIGNOFF_SEED is {seed}, but the header loads no mismatch section")
    folder = Path(folder or f"build/setwidth/{cell}/{corner}")
    root = Path(root or f"build/setwidth/{cell}")
    text = Path(netlist).read_text()
    if not setting.mismatch:
        if full:
            return nominal(cell, ports, netlist, setting, net, folder, workers, full=True)
        return cached_nominal(cell, ports, netlist, corner, setting, net, root, workers, folder)

    known = spice.read_setting(spice.header(corner))
    if (known.section, known.vdd, known.temp) != (setting.section, setting.vdd, setting.temp):
        raise FlowError(f"the header ({setting.section}_mismatch, {setting.vdd:g} V, {setting.temp:g} C) is not "
                        f"corner {corner} ({known.section}, {known.vdd:g} V, {known.temp:g} C)")
    plain = spice.read_setting(plain_header(setting.header))
    if setting.seed is None:
        raise FlowError("the header loads a mismatch section but sets no .option seed, so the sample would differ "
                        "from one process to the next")
    if seed and not seed.isdigit():
        raise FlowError(f"SIGNOFF_SEED is {seed}, not a seed")
    bench = Bench(cell, ports, netlist, setting, folder, workers)
    if full:
        if net:
            bench.measure_delta(net)
        return Report(bench.solve({case: (0, LIMIT_PS) for case in CASES}), bench.delta_ps, bench.runs)

    identity = sample_identity(text, setting.header, int(seed) if seed else setting.seed)
    path = sample_path(root, identity)
    with locked(path):
        if path.is_file():
            report = load_sample(path, identity)
            report.cache = cache_path(root, text, corner, plain)
            return report

        if net:
            bench.measure_delta(net)
        found = cached_nominal(cell, ports, netlist, corner, plain, net, root, workers)
        report = sampled(bench, found.widths)
        report.runs += found.runs
        report.cache, report.sample = found.cache, path
        store_sample(path, identity, report)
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
    found += [f"width_ps = {width.width}",
              f"least width at {BY_LABEL[label].words}" + (f", at least {LIMIT_PS} ps" if width.at_least else "")]
    if report.delta_ps is None:
        found.append(f"no delay net, so every search starts from 0 to {LIMIT_PS} ps")
    else:
        found.append(f"delta_ps = {round(report.delta_ps)}")
    if report.read is not None:
        found.append(f"nominal widths read from {report.read}, made with {report.made} simulations")
    elif report.made is not None:
        found.append(f"sample read from {report.sample}, made with {report.made} simulations")
    found.append(f"runs = {report.runs}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swarm_tally.setwidth",
                                     description="Widest pulse on D that a latch's Q ignores, at every placement.")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("--netlist", default=None, help="default: build/extracted/CELL.spice")
    parser.add_argument("--header", default=None, help="model, temperature and supply lines to use in place of the corner's own")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--folder", default=None, help="default: build/setwidth/CELL/CORNER")
    parser.add_argument("--root", default=None, help="folder of the nominal and sample caches (default: build/setwidth/CELL)")
    parser.add_argument("--workers", type=int, default=spice.cores(),
                        help="ngspice processes at once (default: the cores this process may use)")
    parser.add_argument("--full", action="store_true",
                        help=f"search every placement and polarity from 0 to {LIMIT_PS} ps, without caches")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if args.workers < 1:
            raise FlowError("--workers must be at least 1")
        netlist = args.netlist or f"build/extracted/{args.cell}.spice"
        report = measure(args.cell, netlist, args.corner, args.header, args.folder, args.root, args.workers, args.full)
        text = lines(report)
    except FlowError as error:
        print(f"setwidth: {error}", file=sys.stderr)
        return 1
    print("\n".join(text))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    where = [f"nominal widths in {report.cache}"] if report.cache else []
    where += [f"sample in {report.sample}"] if report.sample else []
    print(f"setwidth: {args.cell} at {args.corner} in {time.monotonic() - started:.1f} s, "
          f"{used.ru_utime + used.ru_stime:.1f} s of ngspice" + "".join(f", {part}" for part in where))
    return 0


if __name__ == "__main__":
    sys.exit(main())
