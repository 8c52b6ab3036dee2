import math
import os
import re
import shutil
import subprocess
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from swarm_tally import FlowError, kit

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "swarm_tally.limits.toml"
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
# a transient that takes more time points than this many per step limit of its length, and the spare, is cut short
POINTS_PER_STEP = 4
POINTS_SPARE = 2000
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)", re.M)
SECTION = re.compile(r"(?im)^\s*\.lib\s+\S*cornerMOSlv\.lib\s+(mos_\w+?)(_mismatch)?\s*$")
SEED = re.compile(r"(?im)^\s*\.option\b.*\bseed\s*=\s*(\d+)")
# a stop on a watched crossing is the one interruption a bench expects
STOPPED = re.compile(r"condition met: stop.*\n\s*doAnalyses: .*\n\s*tran simulation interrupted")
TROUBLE = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*too many iterations.*"
                     r"|.*simulation interrupted.*|.*singular matrix.*|fatal.*)$")


# With ngspice's default truncation error the step outgrows a 40 ps output edge and slews come out 7 % high,
# so every transient integrates by gear with a tighter truncation error, as signoff's own runs do.
TRTOL = 0.15
SOLVER = f".option method=gear trtol={TRTOL}"
# a 20 % to 80 % slew is 0.6 of a straight ramp
RAMP = 0.6
SUPPLIES = ("VDD", "VSS")
MOS = re.compile(r"(?i)^sg13_(lv|hv)_(n|p)mos$")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits=None):
    """The specification's corners, in the order the limits file gives them."""
    path = Path(limits) if limits is not None else LIMITS
    if not path.is_file():
        raise FlowError(f"{path}: limits file not found")
    try:
        entries = tomllib.loads(path.read_text())["corner"]
        found = {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                 for entry in entries}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise FlowError(f"{path}: no readable [[corner]] table ({error})") from None
    for corner in found.values():
        if corner.process not in SECTIONS:
            raise FlowError(f"{path}: corner {corner.name} has process {corner.process}, which has no MOS section")
    return found


def corner(name, limits=None):
    known = corners(limits)
    if name not in known:
        raise FlowError(f"unknown corner {name} (known: {', '.join(known)})")
    return known[name]


def header(name, limits=None):
    """Model, temperature and supply lines of a corner, as signoff writes them."""
    found = corner(name, limits)
    return f".lib cornerMOSlv.lib {SECTIONS[found.process]}\n.temp {found.temp:g}\n.param vdd={found.vdd:g}\n"


@dataclass(frozen=True)
class Setting:
    header: str
    vdd: float
    temp: float
    section: str
    mismatch: bool
    seed: int | None = None


def read_setting(header):
    """Supply, temperature, MOS section and seed of a header, which must set each once."""
    vdd = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header)
    temp = re.findall(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)", header)
    sections = SECTION.findall(header)
    seeds = SEED.findall(header)
    if not vdd:
        raise FlowError("the header sets no .param vdd")
    if not temp:
        raise FlowError("the header sets no .temp")
    if len(sections) != 1:
        raise FlowError(f"the header loads {len(sections)} sections of cornerMOSlv.lib, not one")
    if len(set(seeds)) > 1:
        raise FlowError(f"the header sets {len(set(seeds))} different seeds")
    section, mismatch = sections[0]
    try:
        return Setting(header, float(vdd[-1]), float(temp[-1]), section, bool(mismatch),
                       int(seeds[0]) if seeds else None)
    except ValueError:
        raise FlowError(f"the header's supply {vdd[-1]} or temperature {temp[-1]} is no number") from None


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    kind: str = "nmos"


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


def transistors(netlist, cell):
    """The kit's transistors of one subcircuit, for nodesets only: other elements are passed over, and a netlist
    without the subcircuit (a behavioural stand-in) has none."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0].upper() in "XM":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) >= 5 and MOS.match(nodes[4]):
                found.append(Device(words[0], nodes[0], nodes[1], nodes[2], MOS.match(nodes[4]).group(2).lower() + "mos"))
    return found


def flip(level):
    """The complement of a level written as 0, 1, a parameter or (1-parameter)."""
    if level in ("0", "1"):
        return str(1 - int(level))
    if level.startswith("(1-") and level.endswith(")"):
        return level[3:-1]
    return f"(1-{level})"


def driven(devices, levels):
    """Nets that an inverter from VDD and VSS drives from an input held at a level, or from another such net, with
    their levels ({pin: level} as 0, 1, a parameter or its complement). Other devices on the net (a closed pass
    gate) do not count. Nets are upper case."""
    known = {pin.upper(): str(level) for pin, level in levels.items()}
    found = {}
    while True:
        added = {}
        for pmos in devices:
            if pmos.kind != "pmos" or pmos.gate.upper() not in known:
                continue
            ends = {pmos.drain.upper(), pmos.source.upper()}
            if "VDD" not in ends or len(ends) != 2:
                continue
            (net,) = ends - {"VDD"}
            if net in known or net in SUPPLIES:
                continue
            pulled = any(nmos.kind == "nmos" and nmos.gate.upper() == pmos.gate.upper()
                         and {nmos.drain.upper(), nmos.source.upper()} == {net, "VSS"} for nmos in devices)
            if pulled:
                added[net] = flip(known[pmos.gate.upper()])
        if not added:
            return found
        known.update(added)
        found.update(added)


def driven_nodesets(devices, levels, skip=(), prefix="xdut."):
    """Nodesets of the nets that driven() finds, except those in skip. An operating point that starts them at 0 V
    can fall back on gmin stepping, which drops every nodeset, and then lands in either stored state."""
    skip = {net.upper() for net in skip}
    return [f".nodeset v({prefix}{net.lower()})={{{level}*vdd}}"
            for net, level in sorted(driven(devices, levels).items()) if net not in skip]


def deck(title, header, netlist, lines, control):
    """A deck around a header and a netlist, with its control block on one thread."""
    return "\n".join([f"* {title}", header.rstrip(), f".include {Path(netlist).resolve()}", *lines, ".control",
                      "set num_threads=1", *control, ".endc", ".end"]) + "\n"


def bound(stop_ns, step_ps):
    """Time points that a transient of stop_ns with a step limit of step_ps may take before it counts as stuck, the
    count that a deck's ``stop after`` sets in place of any limit in time."""
    return POINTS_PER_STEP * math.ceil(stop_ns * 1000 / step_ps) + POINTS_SPARE


class Session(NamedTuple):
    output: str
    errors: list
    seconds: float


def cores():
    """The cores this process may run on, which a machine's core count can overstate."""
    return len(os.sched_getaffinity(0))


def session(deck, folder, pdk_root=None):
    """Run one ngspice deck with the kit's models in its own folder, with one thread. Returns its output, its error
    lines and the CPU seconds it took. No run is bounded in time: a deck bounds its own transients by count."""
    root = kit.kit_root(pdk_root)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(root / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(root.parent), PDK=root.name, OMP_NUM_THREADS="1")
    out, err = folder / "run.out", folder / "run.err"
    with open(out, "w") as stdout, open(err, "w") as stderr:
        try:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=stdout, stderr=stderr,
                                       stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise FlowError("ngspice is not installed") from None
        # wait4 rather than wait, for the CPU time of this one process
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output, messages = out.read_text(errors="replace"), err.read_text(errors="replace")
    out.unlink()
    err.unlink()
    (folder / "run.log").write_text(output + messages)
    errors = [line.strip() for line in (output + messages).splitlines() if re.match(r"\s*Error", line)]
    if process.returncode != 0 and not errors:
        errors = [f"exit {process.returncode}"]
    return Session(output, errors, usage.ru_utime + usage.ru_stime)


def simulate(deck, folder, pdk_root=None):
    """Run one deck; return its output and its error lines."""
    found = session(deck, folder, pdk_root)
    return found.output, found.errors


class Cores:
    """Runs sessions from any number of threads, at most count at a time, and adds up their CPU seconds."""

    def __init__(self, count=None):
        self.count = cores() if count is None else count
        if self.count < 1:
            raise FlowError("at least one ngspice process must be allowed")
        self.slots = threading.BoundedSemaphore(self.count)
        self.lock = threading.Lock()
        self.sessions, self.seconds = 0, 0.0

    def __call__(self, deck, folder, pdk_root=None):
        with self.slots:
            found = session(deck, folder, pdk_root)
        with self.lock:
            self.sessions += 1
            self.seconds += found.seconds
        return found


def checked(text, folder, run=None, pdk_root=None, allowed=None):
    """Run a deck with run (session by default) and fail on any ngspice error, except lines that match allowed, and
    on any trouble in its log other than a stop at a watched crossing. Returns the Session."""
    found = (run or session)(text, folder, pdk_root)
    errors = [line for line in found.errors if not (allowed and allowed.match(line))]
    if errors:
        raise FlowError(f"{folder}/run.sp: ngspice failed: {errors[0]} (see {folder}/run.log)")
    log = Path(folder) / "run.log"
    trouble = TROUBLE.findall(STOPPED.sub("", log.read_text(errors="replace") if log.is_file() else found.output))
    trouble = [line for line in trouble if not (allowed and allowed.match(line.strip()))]
    if trouble:
        raise FlowError(f"{folder}/run.sp: ngspice failed: {trouble[0].strip()} (see {folder}/run.log)")
    return found


def check_bound(where, end, points, limit, unit="ns"):
    """A transient that used its whole count bound is stuck."""
    if points >= limit:
        raise FlowError(f"{where} hit its bound of {limit} time points at {end:.6g} {unit}")


def ended_short(end, stop, slack=0.0):
    """Whether a transient ended before its stop time by more than slack or a 1e-5 share."""
    return end < stop - max(1e-5 * abs(stop), slack)


def check_end(where, end, points, limit, stop, crossed=False, unit="ns", slack=0.0):
    """A transient must neither use its whole count bound nor end before its stop time, unless it ended on a
    watched crossing. end, stop and slack are in the given unit."""
    check_bound(where, end, points, limit, unit)
    if not crossed and ended_short(end, stop, slack):
        raise FlowError(f"{where} ended at {end:.6g} {unit}, before its window's end at {stop:.6g} {unit}")


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def run(deck, folder, pdk_root=None):
    """Run one deck; any ngspice error fails. Return the figures it printed."""
    output, errors = simulate(deck, folder, pdk_root)
    if errors:
        raise FlowError(f"{Path(folder)}/run.sp: ngspice failed: {errors[0]}")
    return figures(output)


class AtTop(FlowError):
    """A search that does not work even at its upper fixed end."""


class AtBottom(FlowError):
    """A search that works already at its lower fixed end."""


class Inverted(FlowError):
    """A first bracket whose low end works while its high end fails."""

    def __init__(self, message, low=None, high=None):
        super().__init__(message)
        self.low, self.high = low, high


def bisect(low, high, ends, resolution, step, widen, unit="ns", grid=None, bottom=False, edge="high"):
    """The least value that works, to within resolution, from a first bracket whose low end should fail and whose high
    end should work, inside the fixed ends (bottom, top). It is a generator that yields the values to simulate and is
    sent whether each worked. A first bracket that reaches past a fixed end is moved inside against it. Both ends run
    first, with the lower fixed end beside them where bottom is set. An end that does not hold is moved out by step,
    doubled each time, clipped to the fixed ends, at most widen times. A low end that works while the high end fails
    is an error. Values lie on grid where one is given. Returns the high end of the last bracket, or its low end, the
    most that does not work, with edge "low"."""
    lowest, top = ends
    if not lowest < top or not low < high:
        raise FlowError(f"the bracket {low:.6g} to {high:.6g} {unit} or the fixed ends {lowest:.6g} to {top:.6g} {unit} "
                        "are empty")
    width = high - low
    if high > top:
        low, high = top - width, top
    if low < lowest:
        low, high = lowest, lowest + width
    low, high = max(low, lowest), min(high, top)
    if grid:
        low, high = math.floor(low / grid) * grid, math.ceil(high / grid) * grid
    first = [low, high]
    if bottom and low > lowest:
        first = [lowest] + first
    answers = yield first
    if len(first) == 3:
        if answers[0]:
            raise AtBottom(f"it works already at the fixed end {lowest:.6g} {unit}")
        answers = answers[1:]
    low_works, high_works = answers
    if low_works and not high_works:
        raise Inverted(f"the bracket is inverted: it works at {low:.6g} {unit} and not at {high:.6g} {unit}", low, high)
    widened = 0
    while low_works or not high_works:
        if not high_works and high >= top:
            raise AtTop(f"it does not work even at the fixed end {top:.6g} {unit}")
        if low_works and low <= lowest:
            raise AtBottom(f"it still works at the fixed end {lowest:.6g} {unit}")
        if widened == widen:
            raise FlowError(f"no bracket after {widen} widenings, the last from {low:.6g} to {high:.6g} {unit}")
        widened += 1
        if not high_works:
            low, high = high, min(high + step, top)
            (high_works,) = yield [high]
            low_works = False
        else:
            high, low = low, max(low - step, lowest)
            (low_works,) = yield [low]
            high_works = True
        step *= 2
    # the slack keeps a bracket of exactly a resolution's multiple from one more halving
    while high - low > resolution * (1 + 1e-9):
        middle = (low + high) / 2
        if grid:
            middle = math.floor(middle / grid) * grid
            if not low < middle < high:
                break
        (works,) = yield [middle]
        low, high = (low, middle) if works else (middle, high)
    return high if edge == "high" else low


def solve(entries, simulate, describe=str):
    """Run bisections side by side. entries maps each key to a function that, given the values found so far, returns
    the key's bisection once the entries it starts from are found, or None until then. simulate takes [(key, value)]
    and returns whether each works. Returns {key: value}. An error of a bisection is raised with its key described."""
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
                raise type(error)(f"{describe(key)}: {error}") from None
    return found
