import os
import re
import shutil
import subprocess
from pathlib import Path

from swarm_tally import FlowError, kit

CORNERS = {
    "typ": ("mos_tt", 1.20, 25),
    "slow": ("mos_ss", 1.08, 125),
    "fast": ("mos_ff", 1.32, -40),
}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)", re.M)


def header(corner):
    """Model, temperature and supply lines of a corner, as signoff writes them."""
    if corner not in CORNERS:
        raise FlowError(f"unknown corner {corner} (known: {', '.join(CORNERS)})")
    section, vdd, temp = CORNERS[corner]
    return f".lib cornerMOSlv.lib {section}\n.temp {temp}\n.param vdd={vdd}\n"


def run(deck, folder, pdk_root=None, limit=600):
    """Run one ngspice deck with the kit's models in its own folder; return the figures it printed."""
    root = kit.kit_root(pdk_root)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(root / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(root.parent), PDK=root.name)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=limit)
    except FileNotFoundError:
        raise FlowError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{folder}/run.sp: ngspice did not finish within {limit} s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.match(r"\s*Error", line)]
    if result.returncode != 0 or errors:
        raise FlowError(f"{folder}/run.sp: ngspice failed: {errors[0] if errors else f'exit {result.returncode}'}")
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}
