import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from swarm_tally import FlowError, kit

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "swarm_tally.limits.toml"
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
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


def simulate(deck, folder, pdk_root=None, limit=600):
    """Run one ngspice deck with the kit's models in its own folder; return its output and its error lines."""
    root = kit.kit_root(pdk_root)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(root / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(root.parent), PDK=root.name, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=limit)
    except FileNotFoundError:
        raise FlowError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{folder}/run.sp: ngspice did not finish within {limit} s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines() if re.match(r"\s*Error", line)]
    if result.returncode != 0 and not errors:
        errors = [f"exit {result.returncode}"]
    return result.stdout, errors


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def run(deck, folder, pdk_root=None, limit=600):
    """Run one deck; any ngspice error fails. Return the figures it printed."""
    output, errors = simulate(deck, folder, pdk_root, limit)
    if errors:
        raise FlowError(f"{Path(folder)}/run.sp: ngspice failed: {errors[0]}")
    return figures(output)
