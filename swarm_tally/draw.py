import argparse
import importlib
import sys
from pathlib import Path

from swarm_tally import FlowError, kit, rules
from swarm_tally.cells import NAMES


def build(name, rule_path, pdk_root=None):
    if name not in NAMES:
        raise FlowError(f"unknown cell {name} (known: {', '.join(NAMES)})")
    table = rules.load(rule_path)
    layers = kit.layers(kit.kit_root(pdk_root))
    module = importlib.import_module(f"swarm_tally.cells.{name}")
    return module.draw(table, layers)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swarm_tally.draw", description="Draw a cell's layout.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--rules", default="rules/sg13g2.csv")
    parser.add_argument("--pdk-root", default=None, help="default: $PDK_ROOT")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    try:
        drawn = [build(name, args.rules, args.pdk_root) for name in args.cells]
    except FlowError as error:
        print(f"draw: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in drawn:
        path = out / f"{cell.name}.gds"
        cell.write(path)
        print(f"draw: {path} ({cell.sites} sites, {cell.width / 1000:.2f} x 3.78 um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
