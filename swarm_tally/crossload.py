import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from swarm_tally import FlowError, liberty, spice, strike
from swarm_tally.spice import read_devices

# the Liberty point that every case is judged at, and the least load on the other output
SLEW_NS = 0.0966
LOAD_PF = 0.0234
LEAST_PF = 0.001

# The clear is released at LEAD_NS and CLK moves PHASE_NS later, then every PHASE_NS: to its storing level, back
# and to its storing level again. A phase holds the master's delay element, the clear's release and a 300 fF edge
# at slow with room to spare.
LEAD_NS = 1
PHASE_NS = 10
STOP_NS = LEAD_NS + 4 * PHASE_NS
STEP_PS = 10

# allowance of one delay, as signoff's own arcs check takes it
SHARE = 0.05
FLOOR_PS = 2

# an output must be this share of VDD from its rail before each clock edge and at the end
SETTLED = 0.1


@dataclass(frozen=True)
class Bench:
    """A flip-flop as the bench drives it: ports in the netlist's order, the clock and the level it moves to on its
    storing edge, the clear and its active level, and each output's level before each clock edge and at the end."""
    cell: str
    netlist: Path
    ports: tuple
    clock: str
    storing: int
    clear: str
    active: int
    outputs: tuple
    levels: tuple


@dataclass(frozen=True)
class Case:
    """The judged output at LOAD_PF with the other output at other_pf."""
    output: str
    other: str
    other_pf: float

    @property
    def equal(self):
        return math.isclose(self.other_pf, LOAD_PF)

    def loads(self):
        return {self.output: LOAD_PF, self.other: self.other_pf}


@dataclass(frozen=True)
class Row:
    case: Case
    rising: bool
    measured_ns: float
    table_ns: float

    @property
    def difference_ps(self):
        return (self.measured_ns - self.table_ns) * 1000

    @property
    def allowance_ps(self):
        return allowance_ps(self.table_ns)

    @property
    def ratio(self):
        return abs(self.difference_ps) / self.allowance_ps


@dataclass(frozen=True)
class Reference:
    """Delays in ns of each output's storing-edge arc at the judged point ({(output, rising): ns}), and each
    output's max_capacitance in pF."""
    delays: dict
    largest: dict


def allowance_ps(table_ns):
    return max(SHARE * abs(table_ns) * 1000, FLOOR_PS)


def node(pin):
    return pin.lower()


# cell

def expected(logic, outputs, clock, clear, active):
    """Each output's level after the clear's release, after the first storing edge, after the clock's return and
    after the second storing edge."""
    storing = logic.clock_level
    values = {clock: 1 - storing, clear: active}
    _, state = logic.settle(values, None, moved=clear)
    levels = []
    for pin, level in ((clear, 1 - active), (clock, storing), (clock, 1 - storing), (clock, storing)):
        values[pin] = level
        shown, state = logic.settle(values, state, moved=pin)
        if state is None:
            raise FlowError(f"the function leaves the state unknown after {pin} moves to {level}")
        levels.append({output: shown[output] for output in outputs})
    return tuple(levels)


def prepare(cell, netlist, module=None):
    """The bench of a cell from its module and the ports of its netlist."""
    module = module or strike.cell_module(cell)
    logic = getattr(module, "LOGIC", None)
    if logic is None or not logic.flipflop:
        raise FlowError(f"{cell} is no flip-flop")
    clock = logic.clock
    clear, active = logic.control("clear")
    if clear is None:
        raise FlowError(f"{cell} has no clear pin")
    others = [pin for pin in logic.inputs if pin not in (clock, clear)]
    if others:
        raise FlowError(f"{cell} has inputs {' '.join(others)}, which the other-load bench does not drive")
    outputs = tuple(pin for pin, direction in module.PORTS if direction == "output")
    if len(outputs) != 2:
        raise FlowError(f"{cell} has {len(outputs)} outputs, not two")
    levels = expected(logic, outputs, clock, clear, active)
    for output in outputs:
        if levels[0][output] == levels[1][output] or levels[2][output] == levels[3][output]:
            raise FlowError(f"{cell}: {output} does not switch on each storing edge of {clock}")

    ports, _, _ = read_devices(netlist, cell)
    names = {pin.upper() for pin, _ in module.PORTS}
    found = {port.upper() for port in ports}
    missing, extra = sorted(names - found), sorted(found - names)
    if missing:
        raise FlowError(f"{netlist}: {cell} has no {missing[0]} pin")
    if extra:
        raise FlowError(f"{netlist}: {cell} has a pin {extra[0]}, which the other-load bench does not drive")
    return Bench(cell, Path(netlist), tuple(ports), clock, logic.clock_level, clear, active, outputs, levels)


# Liberty

def grid_position(values, wanted, what, where):
    for index, value in enumerate(values):
        if math.isclose(value, wanted, rel_tol=1e-4):
            return index
    raise FlowError(f"{where} has no point at {what} {wanted:g} (index {', '.join(f'{value:g}' for value in values)})")


def table_value(library, group, where, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """A delay table's value at one grid point of input slew and load."""
    templates = [template for template in library.all("lu_table_template") if template.args == group.args[:1]]
    if len(templates) != 1:
        raise FlowError(f"{where} uses template {' '.join(group.args)}, which the library does not hold")
    axes = (templates[0].attributes.get("variable_1"), templates[0].attributes.get("variable_2"))
    if axes != ("input_net_transition", "total_output_net_capacitance"):
        raise FlowError(f"{where}: template {group.args[0]} has variables {', '.join(map(str, axes))}, not the input "
                        "slew and the load")
    try:
        first, second, rows = liberty.table(group)
        if not first or not second:
            first, second = liberty.template_index(library, group.args[0])
    except (KeyError, IndexError):
        raise FlowError(f"{where} has no index or values") from None
    except FlowError as error:
        raise FlowError(f"{where}: {error}") from None
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise FlowError(f"{where} has {len(rows)} rows for an index of {len(first)} by {len(second)}")
    row = grid_position(first, slew_ns, "slew", where)
    column = grid_position(second, load_pf, "load", where)
    return rows[row][column]


def reference(path, bench):
    """Each output's delays from the storing edge of the clock and its max_capacitance, from a Liberty file."""
    path = Path(path)
    library = liberty.read(path)
    time_unit = library.attributes.get("time_unit", "").replace(" ", "")
    if time_unit != "1ns" or library.complex.get("capacitive_load_unit") != [["1", "pf"]]:
        raise FlowError(f"{path}: time and load units other than 1ns and 1pf")
    try:
        cell = library.one("cell", bench.cell)
        pins = {output: cell.one("pin", output) for output in bench.outputs}
    except FlowError as error:
        raise FlowError(f"{path}: {error}") from None
    kind = "rising_edge" if bench.storing else "falling_edge"
    delays, largest = {}, {}
    for output, pin in pins.items():
        arcs = [group for group in pin.all("timing")
                if group.attributes.get("related_pin") == bench.clock and group.attributes.get("timing_type") == kind]
        if len(arcs) != 1:
            raise FlowError(f"{path}: {len(arcs)} {kind} arcs of {bench.cell} pin {output} related to {bench.clock}, "
                            "expected one")
        for rising, name in ((True, "cell_rise"), (False, "cell_fall")):
            tables = arcs[0].all(name)
            where = f"{path}: {name} of {bench.cell} pin {output} related to {bench.clock}"
            if len(tables) != 1:
                raise FlowError(f"{where}: {len(tables)} tables, expected one")
            delays[(output, rising)] = table_value(library, tables[0], where)
        try:
            largest[output] = float(pin.attributes["max_capacitance"])
        except (KeyError, ValueError):
            raise FlowError(f"{path}: {bench.cell} pin {output} has no readable max_capacitance") from None
    return Reference(delays, largest)


def cases_for(bench, largest):
    """Each output judged with the other at the least load, at the judged load and at its max_capacitance."""
    cases = []
    for output in bench.outputs:
        (other,) = [pin for pin in bench.outputs if pin != output]
        cases += [Case(output, other, load) for load in (LEAST_PF, LOAD_PF, largest[other])]
    return cases


def transients(cases):
    """The load pairs to simulate, each once, in the order of the cases."""
    found = []
    for case in cases:
        if case.loads() not in found:
            found.append(case.loads())
    return found


# deck

def edges():
    """Times in ns at which CLK starts its first storing edge, its return and its second storing edge."""
    return tuple(LEAD_NS + PHASE_NS * number for number in (1, 2, 3))


def checks():
    """Times at which every output's level is checked: before each clock edge and at the end."""
    return (*edges(), STOP_NS)


def limit():
    return spice.bound(STOP_NS, STEP_PS)


def pwl(points, vdd):
    return " ".join(f"{at:.6g}n {level * vdd:.6g}" for at, level in points)


def circuit(bench, vdd):
    ramp = SLEW_NS / spice.RAMP
    first, back, second = edges()
    idle, storing = 1 - bench.storing, bench.storing
    clock = [(0, idle), (first, idle), (first + ramp, storing), (back, storing), (back + ramp, idle), (second, idle),
             (second + ramp, storing)]
    clear = [(0, bench.active), (LEAD_NS, bench.active), (LEAD_NS + ramp, 1 - bench.active)]
    lines = [spice.SOLVER, ".param " + " ".join(f"load_{node(output)}={LOAD_PF}p" for output in bench.outputs),
             "vsupply vdd 0 {vdd}", "vground vss 0 0", f"vclock {node(bench.clock)} 0 pwl({pwl(clock, vdd)})",
             f"vclear {node(bench.clear)} 0 pwl({pwl(clear, vdd)})"]
    lines += [f"cload_{node(output)} {node(output)} 0 {{load_{node(output)}}}" for output in bench.outputs]
    return lines + [f"xdut {' '.join(node(port) for port in bench.ports)} {bench.cell}"]


def delay_name(number, edge, output):
    return f"d{number}_{edge}_{node(output)}"


def level_name(number, instant, output):
    return f"l{number}_{instant}_{node(output)}"


def control(bench, runs, vdd):
    """One transient for each load pair, measuring every output's delay from both storing edges and its level at
    each check."""
    clock_edge = "rise" if bench.storing else "fall"
    half = f"{vdd / 2:.6g}"
    lines = []
    for number, loads in enumerate(runs):
        lines += [f"alterparam load_{node(output)}={loads[output]:.6g}p" for output in bench.outputs]
        lines += ["reset", "delete all", f"stop after {limit()}", f"tran {STEP_PS}p {STOP_NS:g}n 0 {STEP_PS}p"]
        names = []
        for edge, at in enumerate((edges()[0], edges()[2]), 1):
            for output in bench.outputs:
                word = "rise" if bench.levels[2 * edge - 1][output] else "fall"
                name = delay_name(number, edge, output)
                lines.append(f"meas tran {name} trig v({node(bench.clock)}) val={half} {clock_edge}=1 td={at:g}n "
                             f"targ v({node(output)}) val={half} {word}=1 td={at:g}n")
                names.append(name)
        for instant, at in enumerate(checks()):
            for output in bench.outputs:
                name = level_name(number, instant, output)
                lines.append(f"meas tran {name} find v({node(output)}) at={at:g}n")
                names.append(name)
        lines += [f"let end{number} = vecmax(time)", f"let points{number} = length(time)"]
        names += [f"end{number}", f"points{number}"]
        lines += [f'echo "{name} = $&{name}"' for name in names] + ["destroy all"]
    return lines


# results

def describe(loads):
    return ", ".join(f"{output} at {load * 1000:g} fF" for output, load in loads.items())


def collect(text, bench, runs, vdd, where="the bench"):
    """{(transient, output, rising): delay in ns} from the session's output. Every measure must be there, every
    transient must reach its end within its bound, and every output must sit at its expected rail at each check."""
    found = spice.figures(text)

    def value(name, what):
        if name not in found:
            raise FlowError(f"{where}: no {what} (measure {name})")
        return found[name]

    delays = {}
    for number, loads in enumerate(runs):
        transient = f"the transient with {describe(loads)}"
        end = value(f"end{number}", f"end time of {transient}")
        points = value(f"points{number}", f"time points of {transient}")
        spice.check_end(f"{where}: {transient}", end * 1e9, points, limit(), STOP_NS)
        for instant, at in enumerate(checks()):
            for output in bench.outputs:
                rail = bench.levels[instant][output] * vdd
                level = value(level_name(number, instant, output), f"level of {output} at {at:g} ns in {transient}")
                if abs(level - rail) > SETTLED * vdd:
                    raise FlowError(f"{where}: in {transient} {output} is at {level:.3f} V at {at:g} ns, not within "
                                    f"{SETTLED:.0%} of VDD of {rail:g} V")
        for edge in (1, 2):
            for output in bench.outputs:
                rising = bool(bench.levels[2 * edge - 1][output])
                what = f"delay of {output} {'rising' if rising else 'falling'} in {transient}"
                delays[(number, output, rising)] = value(delay_name(number, edge, output), what) * 1e9
    return delays


def judge(cases, runs, delays, table):
    """A row for each case and each edge of the judged output."""
    rows = []
    for case in cases:
        number = runs.index(case.loads())
        for rising in (False, True):
            rows.append(Row(case, rising, delays[(number, case.output, rising)], table.delays[(case.output, rising)]))
    return rows


def worst(rows, what="case"):
    """The row with the greatest ratio, the first of equals in the given order."""
    if not rows:
        raise FlowError(f"no {what} to choose from")
    return max(rows, key=lambda row: row.ratio)


def lines(rows, runs):
    text = []
    for row in rows:
        case = row.case
        text.append(f"{case.output} {'rise' if row.rising else 'fall'} with {case.other} at {case.other_pf * 1000:g} "
                    f"fF: ngspice {row.measured_ns * 1000:.1f} ps, table {row.table_ns * 1000:.1f} ps, difference "
                    f"{row.difference_ps:+.1f} ps, ratio {row.ratio:.3f}")
    unequal = worst([row for row in rows if not row.case.equal], "case with unequal loads")
    equal = worst([row for row in rows if row.case.equal], "case with equal loads")
    text.append(f"worst of unequal loads: {unequal.case.output} {'rise' if unequal.rising else 'fall'} with "
                f"{unequal.case.other} at {unequal.case.other_pf * 1000:g} fF")
    return text + [f"worst_ratio = {unequal.ratio:.3f}", f"equal_ratio = {equal.ratio:.3f}", f"runs = {runs}"]


# bench

def measure(cell, netlist, corner, library, header=None, folder=None):
    """Rows of every case, the transients run and the CPU seconds of the one ngspice process."""
    corner = spice.corner(corner).name
    if header and not Path(header).is_file():
        raise FlowError(f"{header}: header not found")
    setting = spice.read_setting(Path(header).read_text() if header else spice.header(corner))
    bench = prepare(cell, netlist)
    table = reference(library, bench)
    cases = cases_for(bench, table.largest)
    runs = transients(cases)
    folder = Path(folder or f"build/crossload/{cell}/{corner}")
    deck = spice.deck(f"other-load delays of {cell} at {corner}", setting.header, bench.netlist,
                      circuit(bench, setting.vdd), control(bench, runs, setting.vdd))
    found = spice.checked(deck, folder)
    delays = collect(found.output, bench, runs, setting.vdd, f"{folder}/run.sp")
    return judge(cases, runs, delays, table), len(runs), found.seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swarm_tally.crossload",
                                     description="Clock-to-output delays of a flip-flop with its other output at the "
                                                 "least, the table's and the greatest load, against its Liberty file.")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("--netlist", default=None, help="default: build/extracted/CELL.spice")
    parser.add_argument("--header", default=None,
                        help="model, temperature and supply lines to use in place of the corner's own")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--liberty", default=None, help="default: build/lib/swarm_tally_CORNER.lib")
    parser.add_argument("--folder", default=None, help="default: build/crossload/CELL/CORNER")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        netlist = args.netlist or f"build/extracted/{args.cell}.spice"
        library = args.liberty or f"build/lib/swarm_tally_{args.corner}.lib"
        rows, runs, seconds = measure(args.cell, netlist, args.corner, library, args.header, args.folder)
        text = lines(rows, runs)
    except FlowError as error:
        print(f"crossload: {error}", file=sys.stderr)
        return 1
    print("\n".join(text))
    print(f"crossload: {args.cell} at {args.corner} in {time.monotonic() - started:.1f} s, {seconds:.1f} s of ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
