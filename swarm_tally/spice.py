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


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def run(deck, folder, pdk_root=None):
    """Run one deck; any ngspice error fails. Return the figures it printed."""
    output, errors = simulate(deck, folder, pdk_root)
    if errors:
        raise FlowError(f"{Path(folder)}/run.sp: ngspice failed: {errors[0]}")
    return figures(output)
