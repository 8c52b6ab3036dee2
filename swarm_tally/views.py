import argparse
import importlib
import sys
from pathlib import Path

from swarm_tally import FlowError, kit, lef, schematic
from swarm_tally.cells import NAMES


def cell_ports(name, root="."):
    if name not in NAMES:
        raise FlowError(f"unknown cell {name} (known: {', '.join(NAMES)})")
    ports = importlib.import_module(f"swarm_tally.cells.{name}").PORTS
    order = schematic.subckt_ports(Path(root) / "cells" / f"{name}.spice", name)
    if order != [port for port, _ in ports]:
        raise FlowError(f"cells/{name}.spice: ports {' '.join(order)} differ from the drawing script's "
                        f"{' '.join(port for port, _ in ports)}")
    return ports


def write_lef(name, gds, out, pdk_root=None):
    layers = kit.layers(kit.kit_root(pdk_root))
    text = lef.abstract(gds, name, cell_ports(name), layers)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.lef"
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swarm_tally.views", description="Write a cell's views under build/views/CELL.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds", default="build/gds", help="folder of drawn layouts")
    parser.add_argument("--out", default="build/views")
    parser.add_argument("--pdk-root", default=None)
    args = parser.parse_args(argv)
    try:
        for name in args.cells:
            path = write_lef(name, Path(args.gds) / f"{name}.gds", Path(args.out) / name, args.pdk_root)
            print(f"views: {path}")
    except FlowError as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
