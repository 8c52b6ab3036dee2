import argparse
import importlib
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from swarm_tally import FlowError, characterise, datasheet, kit, lef, liberty, schematic, spice, verilog
from swarm_tally import conventions as cv
from swarm_tally.cells import NAMES

CONFIG = "signoff/swarm_tally.toml"


def cell_module(name):
    if name not in NAMES:
        raise FlowError(f"unknown cell {name} (known: {', '.join(NAMES)})")
    return importlib.import_module(f"swarm_tally.cells.{name}")


def cell_ports(name, root="."):
    ports = cell_module(name).PORTS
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


def lef_size(path):
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", Path(path).read_text(), re.M)
    if match is None:
        raise FlowError(f"{path}: no SIZE")
    return float(match.group(1)), float(match.group(2))


def extract(names, root="."):
    """build/extracted/CELL.spice for each cell, by signoff's own extraction."""
    try:
        result = subprocess.run(["signoff", "extract", CONFIG, *names], capture_output=True, text=True, cwd=root)
    except FileNotFoundError:
        raise FlowError("signoff is not installed, so no netlist can be extracted") from None
    if result.returncode != 0:
        message = (result.stderr or result.stdout).strip().splitlines()
        raise FlowError(f"signoff extract {' '.join(names)} failed: {message[-1] if message else f'exit {result.returncode}'}")
    folder = Path(root) / "build" / "extracted"
    for name in names:
        if not (folder / f"{name}.spice").is_file():
            raise FlowError(f"signoff extract wrote no {folder / f'{name}.spice'}")
    return folder


def liberty_path(out, name, corner):
    return Path(out) / name / f"{name}__{corner}.lib"


def parse_corners(text):
    names = [name for name in text.split(",") if name]
    known = spice.corners()
    for name in names:
        if name not in known:
            raise FlowError(f"unknown corner {name} (known: {', '.join(known)})")
    if not names:
        raise FlowError("no corner given")
    return names


def build(names, corners, gds, out, extracted, pdk_root=None, workers=None):
    """LEF, Liberty of each corner, Verilog and datasheet of each cell, under out/CELL only."""
    modules = {name: cell_module(name) for name in names}
    ports = {name: cell_ports(name) for name in names}
    sizes = {}
    for name in names:
        typical = liberty_path(out, name, "typ")
        if "typ" not in corners and not typical.is_file():
            raise FlowError(f"{name}: the Verilog model takes its delays from {typical}, which is neither built nor asked for")
        for corner in corners:
            liberty_path(out, name, corner).unlink(missing_ok=True)
        sizes[name] = lef_size(write_lef(name, Path(gds) / f"{name}.gds", Path(out) / name, pdk_root))
    return characterise_cells(modules, ports, sizes, corners, out, extracted, pdk_root, workers)


def characterise_cells(modules, ports, sizes, corners, out, extracted, pdk_root=None, workers=None):
    """Characterise each cell module at each corner on extracted/CELL.spice, then write its Liberty of each corner,
    Verilog and datasheet under out/CELL. sizes holds each cell's width and height in µm. Every cell and corner runs
    at once, and their ngspice sessions share workers cores (by default those this process may use)."""
    root = kit.kit_root(pdk_root)
    slews, loads = kit.delay_index(root)
    index = kit.constraint_index(root)
    names = list(modules)
    cores = spice.Cores(workers)

    def one(job):
        name, corner = job
        module = modules[name]
        return characterise.characterise(
            name, [port for port, _ in ports[name]], module.LOGIC, module.SEQUENCE,
            Path(extracted) / f"{name}.spice", corner, slews, loads, Path(out) / name / "sim" / corner, pdk_root,
            storage=getattr(module, "STORAGE", None), constraint_index=index, run=cores, race_workers=cores.count,
            holds=getattr(module, "HOLDS", None))

    jobs = [(name, corner) for name in names for corner in corners]
    started = time.monotonic()
    results, errors = {}, []
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {pool.submit(one, job): job for job in jobs}
        for future in as_completed(futures):
            name, corner = futures[future]
            try:
                timing = results[(name, corner)] = future.result()
            except FlowError as error:
                errors.append(error)
                print(f"views: {name} {corner} failed after {time.monotonic() - started:.0f} s", flush=True)
                continue
            print(f"views: {name} {corner}: {timing.runs} transients, {timing.seconds:.1f} CPU s of ngspice, "
                  f"done at {time.monotonic() - started:.0f} s", flush=True)
    if errors:
        raise errors[0]
    for corner in corners:
        done = [results[(name, corner)] for name in names]
        print(f"views: {corner}: {len(names)} cells, {sum(timing.runs for timing in done)} transients, "
              f"{sum(timing.seconds for timing in done):.1f} CPU s of ngspice ("
              + ", ".join(f"{name} {timing.runs} runs {timing.seconds:.1f} s" for name, timing in zip(names, done)) + ")")
    print(f"views: {cores.sessions} ngspice sessions, {cores.seconds:.1f} CPU s on {cores.count} cores", flush=True)

    for name in names:
        module = modules[name]
        width, height = sizes[name]
        area = width * height
        timings = {corner: results[(name, corner)] for corner in corners}
        texts = {corner: liberty.cell_group(timing, module.LOGIC, [port for port, _ in ports[name]], area)
                 for corner, timing in timings.items()}
        for corner, text in texts.items():
            liberty.write(liberty_path(out, name, corner), timings[corner].corner, slews, loads, index, [text])
        typical = liberty_path(out, name, "typ")
        (Path(out) / name / f"{name}.v").write_text(verilog.model(name, ports[name], module.LOGIC, typical))
        datasheet.write(name, module.SUMMARY, ports[name], module.LOGIC, area, round(width * 1000 / cv.SITE_WIDTH), timings, Path(out) / name,
                        storage=getattr(module, "STORAGE", None))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swarm_tally.views",
                                     description="Extract and characterise cells; write their views under build/views/CELL.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--corners", default="typ,slow,fast", help="any of the specification's corners, comma-separated")
    parser.add_argument("--gds", default="build/gds", help="folder of drawn layouts")
    parser.add_argument("--out", default="build/views")
    parser.add_argument("--extracted", default=None,
                        help="folder of extracted netlists to use; without it, signoff extract writes build/extracted")
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: the cores this process may use)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        corners = parse_corners(args.corners)
        for name in args.cells:
            cell_module(name)
        extracted = Path(args.extracted) if args.extracted else extract(args.cells)
        build(args.cells, corners, args.gds, args.out, extracted, args.pdk_root, args.workers)
    except FlowError as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    print(f"views: {' '.join(args.cells)} at {','.join(corners)} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
