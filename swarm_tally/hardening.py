import argparse
import csv
import importlib
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from swarm_tally import FlowError, spice, strike

COLUMNS = ["row", "where", "value", "unit", "netlist"]
CLASSES = ("output", "internal")
GENERATOR = "python -m swarm_tally.hardening"

FIRST_LINE = re.compile(r"# written by (?P<generator>.+) from (?P<values>\S+) "
                        r"at (?P<run>commit [0-9a-f]{4,40}(?: with uncommitted changes)?)")
MISMATCH = re.compile(r"(?P<corner>\w+), 3sigma of (?P<samples>\d+) samples")

# strike study
WRITTEN = re.compile(r"Written by ``(?P<command>[^`]+)``.*? at (?P<run>commit [0-9a-f]{4,40}(?: with uncommitted changes)?)\.")
HEADING = re.compile(r"Corner (\S+)")
RULE = re.compile(r"=+(?: +=+)*")
CHARGE = re.compile(r"(\d+(?:\.\d+)?) fC(?:, not monotonic)?")
NONE = re.compile(r"none up to (\d+) fC")
CALM = re.compile(r"No strike up to (\d+) fC upsets .+, with either stored value and any τ pair\.")
QUIET = re.compile(r"No node upsets up to (\d+) fC\.")
SUMMARY = re.compile(r"The least critical charge is (\d+) fC, on .+ \((output|internal) node\) with [01] stored and "
                     r"τ \d+/\d+ ps\.")


@dataclass(frozen=True)
class Row:
    name: str
    where: str
    value: float
    unit: str
    fields: tuple
    line: int


@dataclass(frozen=True)
class Kind:
    """The row families that make hardening-figures copies for a storage cell, the rows that must be among them, the
    rows of benches not built yet, which may be missing, and the holds of a flip-flop."""
    families: tuple
    needed: tuple
    later: tuple = ()
    holds: tuple = ()


LATCH = Kind(("strike", "setwidth"), ("strike", "strike_internal", "strike_cases", "setwidth"))
TOGGLE = Kind(("strike", "keeper_hold", "clock_pulse", "reset_filter", "reset_spacing"),
              ("strike", "strike_internal", "strike_cases", "strike_cases_clk_low", "strike_cases_clk_high",
               "keeper_hold", "clock_pulse"),
              ("reset_filter", "reset_spacing"), ("clk_low", "clk_high"))
# a storage cell missing here is a latch
KINDS = {"sw_cnttff_1": TOGGLE}


@dataclass(frozen=True)
class Spec:
    name: str
    unit: str
    corners: tuple
    low: float | None
    high: float | None

    def met(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


@dataclass(frozen=True)
class Study:
    """The least critical charge of each hold and node class at each corner, {corner: {(hold, class): charge}}, None
    where no strike up to top upsets. A latch has the one hold None."""
    path: Path
    command: str
    run: str
    top: int
    least: dict

    def charge(self, corner, kind, hold=None):
        return self.least[corner][(hold, kind)]


@dataclass(frozen=True)
class Figures:
    """SET filter width at each corner, and the 3-sigma low under mismatch with its sample count where there is one."""
    path: Path
    run: str
    widths: dict
    mismatch: dict


@dataclass(frozen=True)
class Measured:
    """A flip-flop's rows, {row: {corner: value}}, with the limits of each and the state of every row not built yet:
    'not measured yet', 'not met' or 'met'."""
    path: Path
    run: str
    values: dict
    specs: dict
    later: dict


def _lines(path, writer):
    try:
        return Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise FlowError(f"{path}: missing; {writer} writes it") from None


def _table(path, lines, first):
    """Rows of a signoff values table whose column line is lines[0], line first of the file."""
    if not lines or next(csv.reader([lines[0]]), []) != COLUMNS:
        raise FlowError(f"{path}:{first}: the columns must be {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], first + 1):
        fields = next(csv.reader([line]), [])
        if len(fields) != len(COLUMNS) or not fields[0]:
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FlowError(f"{path}:{number}: {fields[0]} has no number but {fields[2]!r}")
        rows.append(Row(fields[0], fields[1], value, fields[3], tuple(fields), number))
    return rows


def _in_family(name, cell, family):
    return name == f"{cell}_{family}" or name.startswith(f"{cell}_{family}_")


def _first(path, lines):
    first = FIRST_LINE.fullmatch(lines[0]) if lines else None
    if first is None:
        raise FlowError(f"{path}:1: the first line must name its generator and the commit of its run")
    return first


def kind(cell):
    if cell in KINDS:
        return KINDS[cell]
    try:
        module = importlib.import_module(f"swarm_tally.cells.{cell}")
    except ModuleNotFoundError:
        return LATCH
    if getattr(getattr(module, "LOGIC", None), "flipflop", None):
        raise FlowError(f"{cell}: KINDS in swarm_tally/hardening.py gives no hardening rows of this flip-flop")
    return LATCH


def specs(cell, limits=None):
    """{row: Spec} of the [[spec]] rows of cell in the limits file."""
    path = Path(limits) if limits is not None else spice.LIMITS
    if not path.is_file():
        raise FlowError(f"{path}: limits file not found")
    every = tuple(spice.corners(path))
    try:
        entries = tomllib.loads(path.read_text())["spec"]
        found = {}
        for entry in entries:
            if entry.get("cell") != cell:
                continue
            low, high = entry.get("min"), entry.get("max")
            found[entry["name"]] = Spec(entry["name"], entry.get("unit", ""), tuple(entry.get("corners") or every),
                                        None if low is None else float(low), None if high is None else float(high))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise FlowError(f"{path}: no readable [[spec]] table ({error})") from None
    return found


# copy from signoff

def storage_cells():
    from swarm_tally.cells import NAMES

    return [name for name in NAMES if hasattr(importlib.import_module(f"swarm_tally.cells.{name}"), "STORAGE")]


def revision(out):
    """The commit checked out, marked when the tree differs from it anywhere but in out."""
    try:
        top = Path(subprocess.run(["git", "rev-parse", "--show-toplevel"], capture_output=True, text=True,
                                  check=True).stdout.strip()).resolve()
    except (OSError, subprocess.CalledProcessError):
        raise FlowError("the working tree is no git checkout, so the figures cannot name their run") from None
    inside = os.path.relpath(Path(out).resolve(), top)
    try:
        return strike.revision(top, [] if inside.startswith("..") else [inside])
    except FlowError:
        raise FlowError("the working tree is no git checkout, so the figures cannot name their run") from None


def copy(values, out, cells, run):
    """Write out with the hardening rows of cells from signoff's values table, under a line naming run."""
    rows = _table(values, _lines(values, "signoff run"), 1)
    names = {row.name for row in rows}
    picked = []
    for cell in cells:
        families = kind(cell)
        for name in families.needed:
            if f"{cell}_{name}" not in names:
                raise FlowError(f"{values}: no row {cell}_{name}, so signoff run has not finished for {cell}")
        picked += [row for row in rows if any(_in_family(row.name, cell, family) for family in families.families)]

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as stream:
        stream.write(f"# written by {GENERATOR} from {values} at {run}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(row.fields for row in picked)
    return picked


# readers

def _cells(path, number, line, spans):
    """The columns of one table line, cut where the rules of the table put them."""
    cells = []
    for index, (begin, end) in enumerate(spans):
        if begin > 0 and line[begin - 1:begin].strip():
            raise FlowError(f"{path}:{number + 1}: unparsed table line {line!r}")
        cells.append((line[begin:] if index == len(spans) - 1 else line[begin:end]).strip())
    if not all(cells):
        raise FlowError(f"{path}:{number + 1}: unparsed table line {line!r}")
    return cells


def _section(path, lines, start, end, corner, every_node, holds):
    rules = [number for number in range(start, end) if RULE.fullmatch(lines[number])]
    if len(rules) != 3 or rules[1] != rules[0] + 2:
        raise FlowError(f"{path}:{start + 1}: corner {corner} has no table between three rules")
    spans = [(match.start(), match.end()) for match in re.finditer("=+", lines[rules[0]])]
    header = _cells(path, rules[0] + 1, lines[rules[0] + 1], spans)
    if header[:3] != ["Node", "Class", "Stored"] or len(header) < 4:
        raise FlowError(f"{path}:{rules[0] + 2}: unparsed table header {lines[rules[0] + 1]!r}")

    keys = [(hold, kind) for hold in holds for kind in CLASSES]
    charges = {key: [] for key in keys}
    seen, tops = set(), set()
    for number in range(rules[1] + 1, rules[2]):
        label, kind, stored, *words = _cells(path, number, lines[number], spans)
        node, hold = label, None
        if holds != (None,):
            node, _, hold = label.rpartition(", ")
            if not node or hold not in holds:
                raise FlowError(f"{path}:{number + 1}: node {label!r} names none of the holds {', '.join(holds)}")
        if kind not in CLASSES or stored not in ("0", "1"):
            raise FlowError(f"{path}:{number + 1}: unparsed table line {lines[number]!r}")
        seen.add((hold, kind))
        for text in words:
            charge, none = CHARGE.fullmatch(text), NONE.fullmatch(text)
            if charge and float(charge.group(1)) > 0:
                charges[(hold, kind)].append(float(charge.group(1)))
            elif none:
                tops.add(int(none.group(1)))
            else:
                raise FlowError(f"{path}:{number + 1}: {node} has no critical charge but {text!r}")

    calm, summaries = False, []
    for number in [*range(start, rules[0]), *range(rules[2] + 1, end)]:
        match = CALM.fullmatch(lines[number])
        if match:
            calm = True
            tops.add(int(match.group(1)))
        match = QUIET.fullmatch(lines[number])
        if match:
            tops.add(int(match.group(1)))
            summaries.append((number, None, None))
        match = SUMMARY.fullmatch(lines[number])
        if match:
            summaries.append((number, float(match.group(1)), match.group(2)))
        elif lines[number].startswith("The least critical charge"):
            raise FlowError(f"{path}:{number + 1}: unparsed line {lines[number]!r}")
    if len(summaries) != 1:
        raise FlowError(f"{path}:{start + 1}: corner {corner} needs one line with its least critical charge, "
                        f"not {len(summaries)}")

    least = {}
    for hold, kind in keys:
        if charges[(hold, kind)]:
            least[(hold, kind)] = min(charges[(hold, kind)])
        elif (hold, kind) in seen or (calm and every_node):
            least[(hold, kind)] = None
        else:
            raise FlowError(f"{path}: corner {corner} has no {kind} node in its table{'' if hold is None else f' at {hold}'}"
                            ", and the study did not strike every node")
    number, charge, kind = summaries[0]
    if charge is None:
        if any(value is not None for value in least.values()):
            raise FlowError(f"{path}:{number + 1}: no node upsets, but the table of corner {corner} has a critical charge")
        return least, tops
    table = min((least[(hold, kind)] for hold in holds if least[(hold, kind)] is not None), default=None)
    lowest = min((value for value in least.values() if value is not None), default=None)
    if table != charge or lowest != charge:
        raise FlowError(f"{path}:{number + 1}: the least critical charge is {charge:.0f} fC on an {kind} node, "
                        f"but the table's least {kind} charge is {table} and its least charge {lowest}")
    return least, tops


def read_study(path, cell, corners, holds=None):
    """The strike study of cell, doc/strike/CELL.rst, at each of corners, with the rows of a flip-flop's holds apart."""
    path = Path(path)
    holds = tuple(holds) if holds else (None,)
    lines = _lines(path, "make strike-study")
    title = f"Critical charge of {cell}"
    if lines[:2] != [title, "=" * len(title)]:
        raise FlowError(f"{path}: the title must be {title}")

    paragraph = []
    for line in lines[2:]:
        if paragraph and not line.strip():
            break
        paragraph += [line.strip()] if line.strip() else []
    written = WRITTEN.search(" ".join(paragraph))
    if written is None:
        raise FlowError(f"{path}: the first paragraph names no command and commit of its run")
    command = written.group("command")
    every_node = re.search(r"--node all(?: |$)", command) is not None

    headings = {}
    for number in range(len(lines) - 1):
        match = HEADING.fullmatch(lines[number])
        if match and lines[number + 1] == "-" * len(lines[number]):
            headings[match.group(1)] = number
    least, tops = {}, set()
    for corner in corners:
        if corner not in headings:
            raise FlowError(f"{path}: no section Corner {corner}")
        start = headings[corner]
        end = min((number for number in headings.values() if number > start), default=len(lines))
        least[corner], found = _section(path, lines, start + 2, end, corner, every_node, holds)
        tops |= found
    if len(tops) > 1:
        raise FlowError(f"{path}: the highest charge struck differs between cases ({', '.join(map(str, sorted(tops)))} fC)")
    return Study(path, command, written.group("run"), tops.pop() if tops else None, least)


def read_figures(path, cell, corners):
    """The SET-width rows of cell in doc/hardening.csv, with a width at each of corners."""
    path = Path(path)
    lines = _lines(path, "make hardening-figures, after signoff run,")
    first = _first(path, lines)

    widths, lows = {}, {}
    for row in _table(path, lines[1:], 2):
        if row.name not in (f"{cell}_setwidth", f"{cell}_setwidth_mc"):
            continue
        if row.unit != "ps" or row.value <= 0:
            raise FlowError(f"{path}:{row.line}: {row.name} is {row.value:g} {row.unit}, not a width in ps")
        if row.name == f"{cell}_setwidth":
            if row.where in widths:
                raise FlowError(f"{path}:{row.line}: a second {row.name} row at {row.where}")
            widths[row.where] = row.value
            continue
        match = MISMATCH.fullmatch(row.where)
        if match is None:
            raise FlowError(f"{path}:{row.line}: unparsed place {row.where!r} of {row.name}")
        lows.setdefault(match.group("corner"), []).append((row.value, int(match.group("samples")), row.line))

    if not widths:
        raise FlowError(f"{path}: no row {cell}_setwidth; make hardening-figures copies it after signoff run")
    for corner in corners:
        if corner not in widths:
            raise FlowError(f"{path}: no {cell}_setwidth row at {corner}")
    mismatch = {}
    for corner, found in lows.items():
        if len(found) != 2 or found[0][1] != found[1][1]:
            raise FlowError(f"{path}:{found[0][2]}: {cell}_setwidth_mc at {corner} needs two lines of one sample "
                            f"count, the 3-sigma low and high, not {len(found)}")
        low = min(found)
        mismatch[corner] = low[0], low[1]
    return Figures(path, first.group("run"), widths, mismatch)


def read_measured(path, cell, limits=None):
    """The rows of a flip-flop in doc/hardening.csv, each in the unit and at the corners of its [[spec]] row. Every
    needed row must be there at each of its corners, and a row not built yet is met only when it meets its limits
    at each of them."""
    path = Path(path)
    lines = _lines(path, "make hardening-figures, after signoff run,")
    first = _first(path, lines)
    families = kind(cell)
    rows = specs(cell, limits)
    known = [f"{cell}_{name}" for name in (*families.needed, *families.later)]
    for name in known:
        if name not in rows:
            raise FlowError(f"{Path(limits) if limits is not None else spice.LIMITS}: no [[spec]] row {name}")
    screen = [f"{cell}_{name}" for name in ("strike", "strike_internal", "strike_cases")]
    screen += [f"{cell}_strike_cases_{hold}" for hold in families.holds]
    if families.holds and len({rows[name].corners for name in screen}) > 1:
        raise FlowError(f"the [[spec]] rows {', '.join(screen)} must have the same corners")

    values = {}
    for row in _table(path, lines[1:], 2):
        if not any(_in_family(row.name, cell, family) for family in families.families):
            continue
        if row.name not in known:
            raise FlowError(f"{path}:{row.line}: {row.name} is no row of {cell}")
        spec = rows[row.name]
        if row.unit != spec.unit:
            raise FlowError(f"{path}:{row.line}: {row.name} is in {row.unit!r}, not in {spec.unit!r}")
        if row.where not in spec.corners:
            raise FlowError(f"{path}:{row.line}: {row.name} at {row.where!r}, which is none of its corners "
                            f"({', '.join(spec.corners)})")
        if row.value < 0 or spec.unit == "strikes" and not row.value.is_integer():
            raise FlowError(f"{path}:{row.line}: {row.name} is {row.fields[2]}, not "
                            f"{'a count' if spec.unit == 'strikes' else 'a figure'} of {spec.unit}")
        if row.where in values.setdefault(row.name, {}):
            raise FlowError(f"{path}:{row.line}: a second {row.name} row at {row.where}")
        values[row.name][row.where] = row.value

    for name in families.needed:
        for corner in rows[f"{cell}_{name}"].corners:
            if corner not in values.get(f"{cell}_{name}", {}):
                raise FlowError(f"{path}: no {cell}_{name} row at {corner}; make hardening-figures copies it after "
                                "signoff run")
    if families.holds:
        for corner in rows[f"{cell}_strike_cases"].corners:
            total = values[f"{cell}_strike_cases"][corner]
            parts = [values[f"{cell}_strike_cases_{hold}"][corner] for hold in families.holds]
            if total <= 0:
                raise FlowError(f"{path}: {cell}_strike_cases at {corner} is {total:g}, so the screen struck nothing")
            if sum(parts) != total:
                raise FlowError(f"{path}: {cell}_strike_cases at {corner} is {total:g}, not the sum of its holds, "
                                + " and ".join(f"{hold} {part:g}" for hold, part in zip(families.holds, parts)))
            for name in ("strike", "strike_internal"):
                if values[f"{cell}_{name}"][corner] > total:
                    raise FlowError(f"{path}: {cell}_{name} at {corner} counts more upsets than the {total:g} strikes")

    later = {}
    for name in families.later:
        spec, found = rows[f"{cell}_{name}"], values.get(f"{cell}_{name}", {})
        if not found:
            later[name] = "not measured yet"
        elif set(found) != set(spec.corners) or not all(spec.met(value) for value in found.values()):
            later[name] = "not met"
        else:
            later[name] = "met"
    return Measured(path, first.group("run"), values, rows, later)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Copy the storage cells' hardening rows of a signoff run (strike, "
                                                 "SET width, keeper, clock pulse and reset) into the committed figures "
                                                 "that the datasheets read.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="default: every cell with STORAGE nets")
    parser.add_argument("--values", default="build/signoff/swarm_tally/spec/values.csv")
    parser.add_argument("--out", default="doc/hardening.csv")
    args = parser.parse_args(argv)
    try:
        cells = args.cells or storage_cells()
        run = revision(args.out)
        rows = copy(args.values, args.out, cells, run)
    except FlowError as error:
        print(f"hardening: {error}", file=sys.stderr)
        return 1
    print(f"hardening: {len(rows)} rows of {' '.join(cells)} from {args.values} at {run} to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
