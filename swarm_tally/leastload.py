import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from swarm_tally import FlowError, characterise, crossload, liberty, spice, strike

# the first slew and load of the kit's index, each step limit tried, and the most that halving it may move a slew
SLEW_NS = 0.0186
LOAD_PF = 0.001
STEPS_PS = (1.0, 0.5)
CONVERGED_PS = 0.1

# each step runs alone for this many times the table's delay of its slowest output, and this much more
WINDOW_FACTOR = 1.2
WINDOW_PAD_NS = 0.3

TABLES = {("delay", True): "cell_rise", ("delay", False): "cell_fall",
          ("slew", True): "rise_transition", ("slew", False): "fall_transition"}


@dataclass(frozen=True)
class Entry:
    """One least-load entry: the arc (related pin, output, output rising), delay or slew, and its values in ns."""
    pin: str
    output: str
    rising: bool
    kind: str
    measured_ns: float
    table_ns: float

    @property
    def difference_ps(self):
        return (self.measured_ns - self.table_ns) * 1000

    @property
    def allowance_ps(self):
        return crossload.allowance_ps(self.table_ns)

    @property
    def ratio(self):
        return abs(self.difference_ps) / self.allowance_ps

    def describe(self):
        return f"{self.pin} to {self.output} {'rise' if self.rising else 'fall'} {self.kind}"


# Liberty

def first_entries(path, cell, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """{(related pin, output, rising, kind): ns} of every delay and slew table of a cell at its first index point,
    which must lie at slew_ns and load_pf."""
    path = Path(path)
    library = liberty.read(path)
    try:
        group = library.one("cell", cell)
    except FlowError as error:
        raise FlowError(f"{path}: {error}") from None
    found = {}
    for pin in group.all("pin"):
        for timing in pin.all("timing"):
            related = timing.attributes.get("related_pin")
            for (kind, rising), name in TABLES.items():
                tables = timing.all(name)
                if not tables:
                    continue
                where = f"{path}: {name} of {cell} pin {pin.args[0]} related to {related}"
                if len(tables) > 1:
                    raise FlowError(f"{where}: {len(tables)} tables in one timing group")
                try:
                    first, second, rows = liberty.table(tables[0])
                    if not first or not second:
                        first, second = liberty.template_index(library, tables[0].args[0])
                except (KeyError, IndexError):
                    raise FlowError(f"{where} has no index or values") from None
                if not rows or not rows[0]:
                    raise FlowError(f"{where} has no values")
                if not (math.isclose(first[0], slew_ns, rel_tol=1e-4) and math.isclose(second[0], load_pf, rel_tol=1e-4)):
                    raise FlowError(f"{where} starts at {first[0]:g} ns and {second[0]:g} pF, not {slew_ns:g} and "
                                    f"{load_pf:g}")
                key = (related, pin.args[0], rising, kind)
                if key in found:
                    raise FlowError(f"{where}: a second {name} table")
                found[key] = rows[0][0]
    if not found:
        raise FlowError(f"{path}: {cell} has no delay or slew table")
    return found


# deck

def windows(steps, table):
    """Each step's window: its slowest switched output's table delay, stretched, and a pad."""
    widths = []
    for step in steps:
        delays = [table.get((step.pin, output, bool(level), "delay")) for output, level in step.switched()]
        if None in delays:
            raise FlowError(f"the Liberty has no delay of {step.pin} to an output that it switches")
        widths.append(SLEW_NS / spice.RAMP + WINDOW_FACTOR * max(delays, default=0.0) + WINDOW_PAD_NS)
    return widths


def measured(found, steps, step_ps):
    """{(related pin, output, rising, kind): ns} of every arc step that ran alone, the greatest over side states."""
    values = {}
    for index in characterise.arc_steps(steps):
        step = steps[index]
        for output, level in step.switched():
            for kind, letter in (("delay", "d"), ("slew", "s")):
                name = f"c0_0_{letter}{index}_{output.lower()}"
                if name not in found:
                    raise FlowError(f"with a step limit of {step_ps:g} ps no {kind} of {step.pin} to {output} "
                                    f"(measure {name})")
                key = (step.pin, output, bool(level), kind)
                values[key] = max(values.get(key, found[name] * 1e9), found[name] * 1e9)
    if not values:
        raise FlowError("the sequence switches no output")
    return values


def check_ends(found, steps, stops, step_ps, limit):
    for index in characterise.arc_steps(steps):
        label = f"c0_0_t{index}"
        end, points = found.get(f"{label}_end"), found.get(f"{label}_points")
        if end is None or points is None:
            raise FlowError(f"with a step limit of {step_ps:g} ps no end time of step {index}")
        spice.check_end(f"step {index} with a step limit of {step_ps:g} ps", end * 1e9, points, limit, stops[index],
                        slack=1e-3)


def halving(coarse, fine):
    """The largest move of a slew from the coarser step limit to the finer, and the entry it belongs to."""
    moves = [(abs(fine[key] - coarse[key]) * 1000, key) for key in fine if key[3] == "slew"]
    if not moves or set(coarse) != set(fine):
        raise FlowError("the two step limits measured different arcs")
    return max(moves)


def judge(values, table):
    entries = []
    for key, value in values.items():
        if key not in table:
            raise FlowError(f"the Liberty has no {key[3]} of {key[0]} to {key[1]} {'rising' if key[2] else 'falling'}")
        entries.append(Entry(*key, value, table[key]))
    missing = sorted(set(table) - set(values))
    if missing:
        raise FlowError(f"no step of the sequence measures the Liberty's {missing[0][3]} of {missing[0][0]} to "
                        f"{missing[0][1]}")
    return entries


def measure(cell, netlist, corner, library, header=None, folder=None, module=None):
    """Entries of every arc at the least slew and load, the largest move of a slew when the step limit was halved, the
    transients run and their CPU seconds."""
    module = module or strike.cell_module(cell)
    corner = spice.corner(corner)
    if header and not Path(header).is_file():
        raise FlowError(f"{header}: header not found")
    setting = spice.read_setting(Path(header).read_text() if header else spice.header(corner.name))
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FlowError(f"{netlist}: netlist not found")
    table = first_entries(library, cell)
    steps = characterise.plan(module.LOGIC, module.SEQUENCE)
    widths = windows(steps, table)
    ports = [port for port, _ in module.PORTS]
    stops = [characterise.ALONE_LEAD_NS + width + characterise.TAIL_NS for width in widths]
    folder = Path(folder or f"build/leastload/{cell}/{corner.name}")
    results, runs, seconds = [], 0, 0.0
    for step_ps in STEPS_PS:
        text = characterise.deck(cell, ports, netlist, corner, steps, [SLEW_NS], [LOAD_PF], module.LOGIC,
                                 getattr(module, "STORAGE", None), {(0, 0): widths}, leakage=False, alone={(0, 0)},
                                 holds=getattr(module, "HOLDS", None), step_ps=step_ps, header=setting.header)
        found = spice.checked(text, folder / f"step_{step_ps:g}ps")
        limit = spice.bound(max(stops), step_ps)
        figures = spice.figures(found.output)
        check_ends(figures, steps, stops, step_ps, limit)
        results.append(measured(figures, steps, step_ps))
        runs += len(characterise.arc_steps(steps))
        seconds += found.seconds
    move, key = halving(*results)
    if move >= CONVERGED_PS:
        raise FlowError(f"halving the step limit from {STEPS_PS[0]:g} to {STEPS_PS[1]:g} ps moved the {key[3]} of "
                        f"{key[0]} to {key[1]} by {move:.3f} ps, not less than {CONVERGED_PS} ps")
    return judge(results[-1], table), move, runs, seconds


def lines(entries, move):
    text = [f"{entry.describe()}: ngspice {entry.measured_ns * 1000:.2f} ps, table {entry.table_ns * 1000:.2f} ps, "
            f"difference {entry.difference_ps:+.2f} ps, ratio {entry.ratio:.3f}" for entry in entries]
    found = crossload.worst(entries, "entry")
    text.append(f"worst: {found.describe()}")
    return text + [f"halving_ps = {move:.3f}", f"worst_ratio = {found.ratio:.3f}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swarm_tally.leastload",
                                     description="Delays and slews of a cell at the least slew and load of the index, "
                                                 "simulated with a step limit that halving moves by under "
                                                 f"{CONVERGED_PS} ps, against its Liberty file.")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("--netlist", default=None, help="default: build/extracted/CELL.spice")
    parser.add_argument("--header", default=None,
                        help="model, temperature and supply lines to use in place of the corner's own")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--liberty", default=None, help="default: build/lib/swarm_tally_CORNER.lib")
    parser.add_argument("--folder", default=None, help="default: build/leastload/CELL/CORNER")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        netlist = args.netlist or f"build/extracted/{args.cell}.spice"
        library = args.liberty or f"build/lib/swarm_tally_{args.corner}.lib"
        entries, move, runs, seconds = measure(args.cell, netlist, args.corner, library, args.header, args.folder)
        text = lines(entries, move) + [f"runs = {runs}"]
    except FlowError as error:
        print(f"leastload: {error}", file=sys.stderr)
        return 1
    print("\n".join(text))
    print(f"leastload: {args.cell} at {args.corner} in {time.monotonic() - started:.1f} s, {seconds:.1f} s of ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
