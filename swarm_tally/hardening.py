import argparse
import csv
import importlib
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from swarm_tally import FlowError, strike

COLUMNS = ["row", "where", "value", "unit", "netlist"]
FAMILIES = ("strike", "setwidth")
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
SUMMARY = re.compile(r"The least critical charge is (\d+) fC, on .+ \((output|internal) node\)")


@dataclass(frozen=True)
class Row:
    name: str
    where: str
    value: float
    unit: str
    fields: tuple
    line: int


@dataclass(frozen=True)
class Study:
    """The least critical charge of each node class at each corner, None where no strike up to top upsets."""
    path: Path
    command: str
    run: str
    top: int
    least: dict


@dataclass(frozen=True)
class Figures:
    """SET filter width at each corner, and the 3-sigma low under mismatch with its sample count where there is one."""
    path: Path
    run: str
    widths: dict
    mismatch: dict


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
    """Write out with the strike and SET-width rows of cells from signoff's values table, under a line naming run."""
    rows = _table(values, _lines(values, "signoff run"), 1)
    picked = []
    for cell in cells:
        for family in FAMILIES:
            if not any(row.name == f"{cell}_{family}" for row in rows):
                raise FlowError(f"{values}: no row {cell}_{family}, so signoff run has not finished for {cell}")
        picked += [row for row in rows if any(_in_family(row.name, cell, family) for family in FAMILIES)]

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


def _section(path, lines, start, end, corner, every_node):
    rules = [number for number in range(start, end) if RULE.fullmatch(lines[number])]
    if len(rules) != 3 or rules[1] != rules[0] + 2:
        raise FlowError(f"{path}:{start + 1}: corner {corner} has no table between three rules")
    spans = [(match.start(), match.end()) for match in re.finditer("=+", lines[rules[0]])]
    header = _cells(path, rules[0] + 1, lines[rules[0] + 1], spans)
    if header[:3] != ["Node", "Class", "Stored"] or len(header) < 4:
        raise FlowError(f"{path}:{rules[0] + 2}: unparsed table header {lines[rules[0] + 1]!r}")

    charges = {name: [] for name in CLASSES}
    seen, tops = set(), set()
    for number in range(rules[1] + 1, rules[2]):
        node, kind, stored, *words = _cells(path, number, lines[number], spans)
        if kind not in CLASSES or stored not in ("0", "1"):
            raise FlowError(f"{path}:{number + 1}: unparsed table line {lines[number]!r}")
        seen.add(kind)
        for text in words:
            charge, none = CHARGE.fullmatch(text), NONE.fullmatch(text)
            if charge and float(charge.group(1)) > 0:
                charges[kind].append(float(charge.group(1)))
            elif none:
                tops.add(int(none.group(1)))
            else:
                raise FlowError(f"{path}:{number + 1}: {node} has no critical charge but {text!r}")

    calm, summary = False, None
    for number in [*range(start, rules[0]), *range(rules[2] + 1, end)]:
        match = CALM.fullmatch(lines[number]) or QUIET.fullmatch(lines[number])
        if match:
            calm = True
            tops.add(int(match.group(1)))
        match = SUMMARY.fullmatch(lines[number])
        if match:
            summary = number, float(match.group(1)), match.group(2)

    least = {}
    for kind in CLASSES:
        if charges[kind]:
            least[kind] = min(charges[kind])
        elif kind in seen or (calm and every_node):
            least[kind] = None
        else:
            raise FlowError(f"{path}: corner {corner} has no {kind} node in its table, and the study did not strike "
                            "every node")
    if summary:
        number, charge, kind = summary
        if least[kind] != charge:
            raise FlowError(f"{path}:{number + 1}: the least critical charge is {charge:.0f} fC on an {kind} node, "
                            f"but the table's least {kind} charge is {least[kind]}")
    return least, tops


def read_study(path, cell, corners):
    """The strike study of cell, doc/strike/CELL.rst, at each of corners."""
    path = Path(path)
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
        least[corner], found = _section(path, lines, start + 2, end, corner, every_node)
        tops |= found
    if len(tops) > 1:
        raise FlowError(f"{path}: the highest charge struck differs between cases ({', '.join(map(str, sorted(tops)))} fC)")
    return Study(path, command, written.group("run"), tops.pop() if tops else None, least)


def read_figures(path, cell, corners):
    """The SET-width rows of cell in doc/hardening.csv, with a width at each of corners."""
    path = Path(path)
    lines = _lines(path, "make hardening-figures, after signoff run,")
    first = FIRST_LINE.fullmatch(lines[0]) if lines else None
    if first is None:
        raise FlowError(f"{path}:1: the first line must name its generator and the commit of its run")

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


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="Copy the storage cells' strike and SET-width rows of a signoff run "
                                                 "into the committed figures that the datasheets read.")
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
