"""Energy per D edge of a latch by stage: each stage's devices draw from their own supply source, D toggles while GATE
is high, and each source's energy over the edge's window is printed beside the Liberty file's internal energy of the
arc from D to Q."""
import argparse
import importlib
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from swarm_tally import FlowError, liberty, spice

ROOT = Path(__file__).resolve().parent.parent
SLEW_NS = 0.0966
LOAD_PF = 0.0234
PORTS = ("D", "GATE", "Q", "VDD", "VSS")
RAMP = spice.RAMP
SETTLE_NS = 2.0
EDGE_NS = 6.0
# leakage of each D level is measured over QUIET_NS, ending GUARD_NS before the edge that leaves it
QUIET_NS = 1.3
GUARD_NS = 0.2
STEP_PS = 1
MAX_STEP_PS = 5
# the characteriser's solver, so that both integrate the supply current alike
SOLVER = spice.SOLVER
TOLERANCE = 0.25
WINDOWS = ("lead", "rise", "high", "fall")
STAGE = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
FIGURE = re.compile(r"^\s*((?:q|tran)_\w+)\s*=\s*(\S+)", re.M)
MEASURE = re.compile(r"(?im)^meas tran q_(\w+)_(lead|rise|high|fall) integ i\((\w+)\) from=(\S+)n to=(\S+)n$")
EDGES = (("rise", "Q rising"), ("fall", "Q falling"))


@dataclass(frozen=True)
class Bench:
    cell: str
    stages: tuple
    vdd: float
    slew_ns: float
    load_pf: float
    windows: dict
    stop_ns: float
    limit: int


def stages_of(cell):
    try:
        module = importlib.import_module(f"swarm_tally.cells.{cell}")
    except ModuleNotFoundError as error:
        if error.name != f"swarm_tally.cells.{cell}":
            raise
        raise FlowError(f"no cell module swarm_tally.cells.{cell}") from None
    stages = getattr(module, "STAGES", None)
    if not stages:
        raise FlowError(f"{cell} has no stage table (STAGES)")
    return stages


def owners(cell, stages):
    owner = {}
    for stage, devices in stages.items():
        if not STAGE.fullmatch(stage):
            raise FlowError(f"{cell}: stage name {stage!r} is not a plain identifier")
        for device in devices:
            if device.upper() in owner:
                raise FlowError(f"{cell}: device {device} is in stages {owner[device.upper()]} and {stage}")
            owner[device.upper()] = stage
    names = [stage.lower() for stage in stages]
    if len(set(names)) != len(names):
        raise FlowError(f"{cell}: two stage names differ only in case")
    return owner


def split(text, cell, stages):
    """The cell's subcircuit with the VDD terminals of each stage's devices on a port of their own, VDD_STAGE."""
    owner = owners(cell, stages)
    lines, inside, found, ports = [], False, set(), None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            inside, ports = True, words[2:]
            lines.append(" ".join(words + [f"VDD_{stage}" for stage in stages]))
            continue
        if inside and words and words[0].lower() == ".ends":
            inside = False
        if inside and words and words[0][0] not in "*.;$":
            device = words[0].upper()
            if device not in owner:
                raise FlowError(f"{cell}: device {words[0]} belongs to no stage")
            found.add(device)
            line = " ".join(f"VDD_{owner[device]}" if word.upper() == "VDD" else word for word in words)
        lines.append(line)
    if ports is None:
        raise FlowError(f"no .subckt {cell} in the netlist")
    if inside:
        raise FlowError(f".subckt {cell} has no .ends")
    for stage, devices in stages.items():
        missing = [device for device in devices if device.upper() not in found]
        if missing:
            raise FlowError(f"{cell}: stage {stage} names {', '.join(missing)}, which the netlist does not hold")
    if tuple(port.upper() for port in ports) != PORTS:
        raise FlowError(f"{cell}: ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return "\n".join(lines).strip("\n") + "\n"


def deck(cell, netlist_text, stages, corner="typ", slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """The bench deck of a cell, with the corner's header and the split subcircuit written into it."""
    split_text = split(netlist_text, cell, stages)
    names = [stage.lower() for stage in stages]
    rise, fall = SETTLE_NS, SETTLE_NS + EDGE_NS
    stop = fall + EDGE_NS
    windows = {"lead": (rise - GUARD_NS - QUIET_NS, rise - GUARD_NS), "rise": (rise, fall),
               "high": (fall - GUARD_NS - QUIET_NS, fall - GUARD_NS), "fall": (fall, stop)}
    lines = [f"* energy per D edge of {cell} by stage at {corner}, GATE high, written by "
             f"python -m swarm_tally.energy {cell} --corner {corner} --write",
             "* regenerate rather than edit, because the energy tests compare it with the schematic",
             spice.header(corner).rstrip(),
             f".param slew={slew_ns:g}n",
             f".param load={load_pf:g}p",
             "",
             split_text,
             "vvdd vdd 0 {vdd}",
             "vvss vss 0 0",
             *[f"v_{name} vdd_{name} 0 {{vdd}}" for name in names],
             "vgate gate 0 {vdd}",
             f"vd d 0 pwl(0 0 {rise:g}n 0 '{rise:g}n+slew/{RAMP:g}' {{vdd}} {fall:g}n {{vdd}} '{fall:g}n+slew/{RAMP:g}' 0)",
             f"x1 d gate q vdd vss {' '.join(f'vdd_{name}' for name in names)} {cell}",
             "cload q 0 {load}",
             SOLVER,
             ".control",
             "set num_threads=1",
             f"stop after {spice.bound(stop, MAX_STEP_PS)}",
             f"tran {STEP_PS}p {stop:g}n 0 {MAX_STEP_PS}p",
             "let tran_end = vecmax(time)",
             "let tran_points = length(time)",
             'echo "tran_end = $&tran_end"',
             'echo "tran_points = $&tran_points"']
    for name in names:
        lines += [f"meas tran q_{name}_{window} integ i(v_{name}) from={start:g}n to={end:g}n"
                  for window, (start, end) in windows.items()]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def read(text, source="deck"):
    """A bench deck's cell, stages, supply, slew, load, windows and transient, read back from its text."""
    def one(pattern, what):
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise FlowError(f"{source}: {len(found)} lines of {what}, expected one")
        return found[0]

    def number(value, what):
        try:
            return float(value)
        except ValueError:
            raise FlowError(f"{source}: {what} {value} is no number") from None

    vdd = spice.read_setting(text).vdd
    cell = one(r"^x1 d gate q vdd vss .* (\S+)$", "the cell instance x1")
    ports = one(rf"(?i)^\.subckt {re.escape(cell)} (.*)$", f".subckt {cell}").split()
    stages = tuple(port[4:] for port in ports[len(PORTS):])
    if tuple(port.upper() for port in ports[:len(PORTS)]) != PORTS or not stages \
            or not all(port.upper().startswith("VDD_") for port in ports[len(PORTS):]):
        raise FlowError(f"{source}: .subckt {cell} has ports {' '.join(ports)}, not {' '.join(PORTS)} and VDD_STAGE")
    slew = number(one(r"^\.param slew=(\S+)n$", ".param slew"), "slew")
    load = number(one(r"^\.param load=(\S+)p$", ".param load"), "load")
    limit = one(r"^stop after (\d+)$", "stop after")
    stop = number(one(rf"^tran {STEP_PS}p (\S+)n 0 {MAX_STEP_PS}p$", "tran"), "stop time")

    windows = {}
    measures = {(name, window): (source_name, start, end) for name, window, source_name, start, end
                in MEASURE.findall(text)}
    for stage in stages:
        for window in WINDOWS:
            key = (stage.lower(), window)
            if key not in measures:
                raise FlowError(f"{source}: no measure q_{key[0]}_{window}")
            source_name, start, end = measures[key]
            if source_name.lower() != f"v_{key[0]}":
                raise FlowError(f"{source}: q_{key[0]}_{window} integrates {source_name}, not v_{key[0]}")
            bounds = (number(start, "window start"), number(end, "window end"))
            if windows.setdefault(window, bounds) != bounds:
                raise FlowError(f"{source}: the {window} windows of the stages differ")
            if not bounds[0] < bounds[1]:
                raise FlowError(f"{source}: the {window} window is empty")
    if len(measures) != len(stages) * len(WINDOWS):
        raise FlowError(f"{source}: measures of stages that the subcircuit has no port for")
    return Bench(cell, stages, vdd, slew, load, windows, stop, int(limit))


def parse(output, bench, where="the bench"):
    """Energy (fJ) of each stage on the rising and on the falling D edge, with leakage taken off."""
    found = {}
    for name, value in FIGURE.findall(output):
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"{where}: measure {name} did not resolve ({value})") from None
    for name in ("tran_end", "tran_points"):
        if name not in found:
            raise FlowError(f"{where}: {name} did not resolve")
    spice.check_end(where, found["tran_end"] * 1e9, found["tran_points"], bench.limit, bench.stop_ns)

    energies = {}
    for stage in bench.stages:
        charges = {}
        for window in WINDOWS:
            name = f"q_{stage.lower()}_{window}"
            if name not in found:
                raise FlowError(f"{where}: measure {name} did not resolve")
            charges[window] = found[name]
        # leakage as the mean of the two states on either side of each edge, as the characteriser takes it
        low = charges["lead"] / span(bench.windows["lead"])
        high = charges["high"] / span(bench.windows["high"])
        leak = (low + high) / 2
        energies[stage] = tuple(-bench.vdd * (charges[edge] - leak * span(bench.windows[edge])) * 1e15
                                for edge, _ in EDGES)
    if not any(value for pair in energies.values() for value in pair):
        raise FlowError(f"{where}: no stage drew any energy")
    return energies


def span(window):
    return window[1] - window[0]


def load_energy(bench):
    """The load's C V² in fJ, which the supply delivers on the rising edge and is no internal energy."""
    return bench.load_pf * bench.vdd ** 2 * 1e3


def totals(energies, bench):
    rise = sum(pair[0] for pair in energies.values()) - load_energy(bench)
    fall = sum(pair[1] for pair in energies.values())
    return {"rise": rise, "fall": fall}


def unit(library, path):
    """Time (ns), capacitance (pF) and energy (fJ) of one unit of the library."""
    attributes = library.attributes
    time = re.fullmatch(r"\s*([0-9.]+)\s*(ps|ns|us)\s*", attributes.get("time_unit", ""))
    voltage = re.fullmatch(r"\s*([0-9.]+)\s*(mV|V)\s*", attributes.get("voltage_unit", ""))
    capacitance = library.complex.get("capacitive_load_unit", [[]])[0]
    if time is None or voltage is None or len(capacitance) != 2 or capacitance[1].lower() not in ("pf", "ff"):
        raise FlowError(f"{path}: no readable time_unit, voltage_unit or capacitive_load_unit")
    try:
        ns = float(time.group(1)) * {"ps": 1e-3, "ns": 1.0, "us": 1e3}[time.group(2)]
        volts = float(voltage.group(1)) * (1e-3 if voltage.group(2) == "mV" else 1.0)
        pf = float(capacitance[0]) * (1.0 if capacitance[1].lower() == "pf" else 1e-3)
    except ValueError:
        raise FlowError(f"{path}: the library's units are no numbers") from None
    return ns, pf, volts * pf * 1e3


def position(values, wanted, what, path):
    for index, value in enumerate(values):
        if math.isclose(value, wanted, rel_tol=1e-4):
            return index
    raise FlowError(f"{path}: no table point at {what} {wanted:g} (index {', '.join(f'{v:g}' for v in values)})")


def point(library, group, slew_ns, load_pf, path):
    """The value of a power table at one input slew and one load, the index matched to the template's variables."""
    ns, pf, fj = unit(library, path)
    templates = [template for template in library.groups
                 if template.kind == "power_lut_template" and template.args == group.args[:1]]
    if len(templates) != 1:
        raise FlowError(f"{path}: {group.kind} uses template {' '.join(group.args)}, which the library does not hold")
    template = templates[0]
    try:
        first, second, rows = liberty.table(group)
        first = first or liberty.numbers(template.complex["index_1"][0][0])
        second = second or liberty.numbers(template.complex["index_2"][0][0])
    except (KeyError, IndexError):
        raise FlowError(f"{path}: {group.kind} has no index or values") from None
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise FlowError(f"{path}: {group.kind} has {len(rows)} rows for an index of {len(first)} by {len(second)}")
    wanted = {"input_transition_time": ("slew", slew_ns / ns), "input_net_transition": ("slew", slew_ns / ns),
              "total_output_net_capacitance": ("load", load_pf / pf)}
    axes = [template.attributes.get("variable_1"), template.attributes.get("variable_2")]
    if sorted(wanted.get(axis, ("?",))[0] for axis in axes) != ["load", "slew"]:
        raise FlowError(f"{path}: template {template.args[0]} has variables {axes}, not an input slew and a load")
    row = position(first, wanted[axes[0]][1], wanted[axes[0]][0], path)
    column = position(second, wanted[axes[1]][1], wanted[axes[1]][0], path)
    return rows[row][column] * fj


def listed(path, cell, slew_ns=SLEW_NS, load_pf=LOAD_PF, pin="D", output="Q"):
    """Internal energy (fJ) of the arc from pin to output of a Liberty file, on a rising and a falling output."""
    path = Path(path)
    library = liberty.read(path)
    try:
        groups = library.one("cell", cell).one("pin", output).all("internal_power")
    except FlowError as error:
        raise FlowError(f"{path}: {error}") from None
    arcs = [group for group in groups if group.attributes.get("related_pin") == pin]
    if len(arcs) != 1:
        raise FlowError(f"{path}: {len(arcs)} internal_power groups of {cell} pin {output} related to {pin}, "
                        "expected one")
    energies = {}
    for edge, _ in EDGES:
        tables = arcs[0].all(f"{edge}_power")
        if len(tables) != 1:
            raise FlowError(f"{path}: {cell} {pin} to {output} has {len(tables)} {edge}_power tables, expected one")
        energies[edge] = point(library, tables[0], slew_ns, load_pf, path)
    return energies


def compare(measured, reference, tolerance=TOLERANCE):
    """Rows (edge, bench, Liberty, ratio, within) of each edge; within where they differ by at most tolerance of
    the Liberty value."""
    rows = []
    for edge, label in EDGES:
        bench, library = measured[edge], reference[edge]
        ratio = bench / library if library else math.inf
        rows.append((label, bench, library, ratio, abs(bench - library) <= tolerance * abs(library)))
    return rows


def prepare(cell, corner="typ", netlist=None, deck_path=None):
    """The bench deck of a cell, written from its netlist or read from a committed deck, and what it measures."""
    if deck_path:
        deck_path = Path(deck_path)
        if not deck_path.is_file():
            raise FlowError(f"{deck_path}: deck not found")
        text, source = deck_path.read_text(), str(deck_path)
        if spice.header(corner) not in text:
            raise FlowError(f"{deck_path}: not written for corner {corner}")
    else:
        netlist = Path(netlist) if netlist else ROOT / "cells" / f"{cell}.spice"
        if not netlist.is_file():
            raise FlowError(f"{netlist}: netlist not found")
        text, source = deck(cell, netlist.read_text(), stages_of(cell), corner), f"the {cell} bench"
    bench = read(text, source)
    if bench.cell.lower() != cell.lower():
        raise FlowError(f"{source}: a bench of {bench.cell}, not of {cell}")
    return text, bench


def run(text, bench, folder, pdk_root=None):
    folder = Path(folder)
    found = spice.checked(text, folder, pdk_root=pdk_root)
    return parse(found.output, bench, f"{folder}/run.sp")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swarm_tally.energy",
                                     description="Energy per D edge of a latch by stage, against its Liberty file.")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--netlist", help="default: cells/CELL.spice")
    parser.add_argument("--folder", help="default: build/energy/CELL/CORNER")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--write", metavar="DECK", help="write the bench deck and run nothing")
    mode.add_argument("--deck", help="run this deck as it is, in place of one written from the netlist")
    parser.add_argument("--liberty", help="default: lib/swarm_tally_CORNER.lib")
    parser.add_argument("--pdk-root", help="default: PDK_ROOT")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE,
                        help=f"largest share of the Liberty value by which they may differ (default {TOLERANCE:g})")
    args = parser.parse_args(argv)
    try:
        if args.write:
            text, _ = prepare(args.cell, args.corner, args.netlist)
            Path(args.write).parent.mkdir(parents=True, exist_ok=True)
            Path(args.write).write_text(text)
            print(f"wrote {args.write}")
            return 0
        text, bench = prepare(args.cell, args.corner, args.netlist, args.deck)
        path = Path(args.liberty) if args.liberty else ROOT / "lib" / f"swarm_tally_{args.corner}.lib"
        reference = listed(path, args.cell, bench.slew_ns, bench.load_pf)
        energies = run(text, bench, args.folder or ROOT / "build" / "energy" / args.cell / args.corner, args.pdk_root)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    total = totals(energies, bench)
    sums = [sum(pair[index] for pair in energies.values()) for index in (0, 1)]
    print(f"{args.cell} at {args.corner}, D edges with GATE high, slew {bench.slew_ns * 1e3:.1f} ps, "
          f"load {bench.load_pf * 1e3:.1f} fF, energy in fJ")
    print(f"{'stage':12s} {'rise':>8s} {'fall':>8s}")
    for stage, (rise, fall) in energies.items():
        print(f"{stage:12s} {rise:8.1f} {fall:8.1f}")
    print(f"{'sum':12s} {sums[0]:8.1f} {sums[1]:8.1f}")
    print(f"{'load CV²':12s} {load_energy(bench):8.1f} {0:8.1f}")
    print(f"{'internal':12s} {total['rise']:8.1f} {total['fall']:8.1f}")
    print()
    print(f"{'D to Q':12s} {'bench':>8s} {'liberty':>8s} {'ratio':>6s}")
    rows = compare(total, reference, args.tolerance)
    for label, measured, library, ratio, within in rows:
        print(f"{label:12s} {measured:8.1f} {library:8.1f} {ratio:6.2f}  {'within' if within else 'outside'} "
              f"{args.tolerance:.0%}")
    outside = [row for row in rows if not row[4]]
    if outside:
        described = ", ".join(f"{label} {measured:.1f} fJ against {library:.1f} fJ" for label, measured, library, _, _
                              in outside)
        print(f"error: {args.cell} D to Q internal energy differs from {path} by more than {args.tolerance:.0%}: "
              f"{described}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
