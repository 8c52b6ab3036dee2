"""Comparing two Liberty files of one library, table by table."""
import argparse
import math
import sys
from dataclasses import dataclass

from swarm_tally import FlowError, liberty

TIME_LIMIT = 0.005
TIME_SHARE = 0.02
ENERGY_SHARE = 0.05
CAPACITANCE_SHARE = 0.05
LIMITS = {"delay": (TIME_LIMIT, TIME_SHARE), "slew": (TIME_LIMIT, TIME_SHARE), "constraint": (TIME_LIMIT, TIME_SHARE),
          "energy": (0.0, ENERGY_SHARE), "capacitance": (0.0, CAPACITANCE_SHARE)}
KINDS = ("delay", "slew", "constraint", "energy", "capacitance", "leakage")
TIMING_TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew",
                 "rise_constraint": "constraint", "fall_constraint": "constraint"}
CONSTRAINED = ("setup", "hold", "recovery", "removal")
POWER_TABLES = ("rise_power", "fall_power")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")

# widen every limit by one part in 10^9, so that a change of exactly the limit passes despite rounding
SLACK = 1e-9

DESCRIPTION = """Compare the Liberty files OLD and NEW of one library cell by cell and table by table, and report the
largest change of every cell and table kind. A delay, slew or constraint entry passes when it is within 5 ps or 2 %
of its old value, an energy or capacitance entry when it is within 5 % of its old value. An old energy or capacitance
of 0 therefore passes only a new value of exactly 0. Leakage is reported without a limit. The largest change is the
entry that uses the greatest share of its limit (for leakage, the greatest relative change), and rows, columns and
entries are counted from 1. Times must be in ns."""


@dataclass
class Table:
    first: list
    second: list
    rows: list


@dataclass
class Entry:
    kind: str
    key: tuple
    position: tuple
    old: float
    new: float

    @property
    def change(self):
        return self.new - self.old

    @property
    def relative(self):
        if self.change == 0:
            return 0.0
        return self.change / abs(self.old) if self.old else math.inf

    @property
    def share(self):
        """The change as a share of its limit, or the relative change where there is no limit."""
        if self.change == 0:
            return 0.0
        if self.kind not in LIMITS:
            return abs(self.relative)
        absolute, relative = LIMITS[self.kind]
        allowed = max(absolute, relative * abs(self.old))
        return abs(self.change) / allowed if allowed else math.inf

    @property
    def outside(self):
        return self.kind in LIMITS and self.share > 1 + SLACK


@dataclass
class Summary:
    cell: str
    kind: str
    largest: Entry
    count: int
    outside: int


def describe(key):
    _, pin, arc, table = key
    where = " ".join(part for part in (pin, table) if part)
    arc = " ".join(part for part in arc if part)
    return f"{where} ({arc})" if arc else where


def _scalar(text, where):
    if text is None:
        raise FlowError(f"{where}: no value")
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: cannot read '{text}'") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text} is not a number")
    return Table([], [], [[value]])


def _table(group, where):
    if "values" not in group.complex:
        raise FlowError(f"{where}: no values")
    try:
        first, second, rows = liberty.table(group)
    except FlowError as error:
        raise FlowError(f"{where}: {error}") from None
    if not all(math.isfinite(value) for row in rows for value in row):
        raise FlowError(f"{where}: values that are not numbers")
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise FlowError(f"{where}: rows of unequal length")
    shape = (len(first), len(second)) if second else (1, len(first))
    if first and (len(rows), len(rows[0])) != shape:
        raise FlowError(f"{where}: {len(rows)} by {len(rows[0])} values do not fit the index")
    return Table(first, second, rows)


def cell_tables(cell, source):
    """Every compared table and value of one cell, keyed by kind, pin, arc and table name."""
    found = {}

    def add(key, value):
        if key in found:
            raise FlowError(f"{source}: {describe(key)} appears twice")
        found[key] = value

    def where(key):
        return f"{source}: {describe(key)}"

    # leakage
    if "cell_leakage_power" in cell.attributes:
        key = ("leakage", "", (), "cell_leakage_power")
        add(key, _scalar(cell.attributes["cell_leakage_power"], where(key)))
    for group in cell.all("leakage_power"):
        when = group.attributes.get("when")
        key = ("leakage", "", (f"when {when}" if when else "",), "leakage_power")
        add(key, _scalar(group.attributes.get("value"), where(key)))

    for pin in cell.all("pin"):
        name = ", ".join(pin.args)
        for attribute in CAPACITANCES:
            if attribute in pin.attributes:
                key = ("capacitance", name, (), attribute)
                add(key, _scalar(pin.attributes[attribute], where(key)))

        # timing arcs
        for timing in pin.all("timing"):
            attributes = timing.attributes
            timing_type = attributes.get("timing_type", "combinational")
            when = attributes.get("when")
            arc = (attributes.get("related_pin", ""), attributes.get("timing_sense", ""), timing_type,
                   f"when {when}" if when else "")
            constrained = timing_type == "min_pulse_width" or timing_type.rsplit("_", 1)[0] in CONSTRAINED
            for group in timing.groups:
                kind = TIMING_TABLES.get(group.kind)
                if kind is None or (kind == "constraint") != constrained:
                    continue
                key = (kind, name, arc, group.kind)
                add(key, _table(group, where(key)))

        # internal energy
        for power in pin.all("internal_power"):
            when = power.attributes.get("when")
            arc = (power.attributes.get("related_pin", ""), f"when {when}" if when else "")
            for group in power.groups:
                if group.kind in POWER_TABLES:
                    key = ("energy", name, arc, group.kind)
                    add(key, _table(group, where(key)))
    return found


def read(path):
    """The compared tables of every cell of a Liberty file, by cell name."""
    try:
        library = liberty.read(path)
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: {error}") from None
    unit = library.attributes.get("time_unit", "1ns")
    if unit != "1ns":
        raise FlowError(f"{path}: time_unit is {unit}, the limits are set for 1ns")
    cells = {}
    for cell in library.all("cell"):
        name = ", ".join(cell.args)
        if name in cells:
            raise FlowError(f"{path}: cell {name} appears twice")
        cells[name] = cell_tables(cell, f"{path}: cell {name}")
    if not cells:
        raise FlowError(f"{path}: holds no cell")
    return cells


def compare(old, new, old_name="OLD", new_name="NEW"):
    """Summaries of the largest change per cell and kind, and the failures, as messages."""
    summaries, failures = [], []
    for cell in dict.fromkeys([*old, *new]):
        if cell not in new:
            failures.append(f"{cell}: missing from {new_name}")
            continue
        if cell not in old:
            failures.append(f"{cell}: missing from {old_name}")
            continue
        entries = {kind: [] for kind in KINDS}
        for key in dict.fromkeys([*old[cell], *new[cell]]):
            kind = key[0]
            if key not in new[cell]:
                failures.append(f"{cell} {kind}: {describe(key)} is missing from {new_name}")
                continue
            if key not in old[cell]:
                failures.append(f"{cell} {kind}: {describe(key)} is missing from {old_name}")
                continue
            before, after = old[cell][key], new[cell][key]
            unequal = [name for name, left, right in (("index_1", before.first, after.first),
                                                      ("index_2", before.second, after.second)) if left != right]
            if not unequal and [len(row) for row in before.rows] != [len(row) for row in after.rows]:
                unequal = ["values"]
            if unequal:
                failures.append(f"{cell} {kind}: {describe(key)} has unequal {' and '.join(unequal)}")
                continue
            for row, (was, now) in enumerate(zip(before.rows, after.rows)):
                entries[kind] += [Entry(kind, key, (row, column), value, now[column]) for column, value in enumerate(was)]
        for kind, found in entries.items():
            if found:
                largest = max(found, key=lambda entry: entry.share)
                summaries.append(Summary(cell, kind, largest, len(found), sum(entry.outside for entry in found)))
    return summaries, failures


def _position(entry, table):
    row, column = entry.position
    if entry.kind in ("capacitance", "leakage"):
        return ""
    if table.second or len(table.rows) > 1:
        return f", row {row + 1}, column {column + 1}"
    return f", entry {column + 1}"


def line(summary, table):
    entry = summary.largest
    relative = f"{100 * entry.relative:+.2f} %" if math.isfinite(entry.relative) else "from 0"
    text = f"{summary.cell} {summary.kind}: {entry.change:+.4g} ({relative}) at {describe(entry.key)}{_position(entry, table)}"
    if summary.kind not in LIMITS:
        return f"{text}, {summary.count} entries"
    share = f"{100 * entry.share:.0f} % of the limit" if math.isfinite(entry.share) else "past the limit"
    return f"{text}, {share}, {summary.outside} of {summary.count} outside"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swarm_tally.compare", description=DESCRIPTION)
    parser.add_argument("files", nargs="+", metavar="OLD NEW")
    args = parser.parse_args(argv)
    if len(args.files) % 2:
        parser.error("the files must come in pairs, each OLD followed by its NEW")

    libraries, errors = {}, []
    for path in dict.fromkeys(args.files):
        try:
            libraries[path] = read(path)
        except FlowError as error:
            errors.append(error)
    if errors:
        for error in errors:
            print(f"compare: {error}", file=sys.stderr)
        return 1

    count = outside = failed = 0
    for old, new in zip(args.files[::2], args.files[1::2]):
        print(f"{old} against {new}")
        summaries, failures = compare(libraries[old], libraries[new], old, new)
        for summary in summaries:
            print(line(summary, libraries[old][summary.cell][summary.largest.key]))
        for failure in failures:
            print(failure)
        count += sum(summary.count for summary in summaries)
        outside += sum(summary.outside for summary in summaries)
        failed += len(failures)
    print(f"compare: {count} entries, {outside} outside the limits")
    return 1 if outside or failed else 0


if __name__ == "__main__":
    sys.exit(main())
