import csv
from dataclasses import dataclass
from pathlib import Path

from swarm_tally import FlowError

COLUMNS = ["rule", "value", "unit", "file", "key"]
UNITS = {"um": 1000, "um2": 1000 * 1000}


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    unit: str
    file: str
    key: str

    @property
    def nm(self):
        """Value in database units (nm, or nm2 for areas)."""
        return round(self.value * UNITS[self.unit])


class RuleTable:
    def __init__(self, rules, path):
        self.rules = rules
        self.path = path

    def __getitem__(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise FlowError(f"{self.path}: no rule {name}") from None

    def nm(self, name):
        return self[name].nm

    def __iter__(self):
        return iter(self.rules.values())

    def __len__(self):
        return len(self.rules)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: rule table not found")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        try:
            header = next(reader)
        except StopIteration:
            raise FlowError(f"{path}: empty rule table") from None
        if header != COLUMNS:
            raise FlowError(f"{path}: header must be {','.join(COLUMNS)}, found {','.join(header)}")
        rules = {}
        for line, row in enumerate(reader, start=2):
            if not row or all(not cell.strip() for cell in row):
                continue
            if len(row) != len(COLUMNS):
                raise FlowError(f"{path}:{line}: expected {len(COLUMNS)} fields, found {len(row)}")
            name, value, unit, source, key = (cell.strip() for cell in row)
            if not name or not source or not key:
                raise FlowError(f"{path}:{line}: empty rule name, file or key")
            try:
                number = float(value)
            except ValueError:
                raise FlowError(f"{path}:{line}: value {value!r} of {name} is not a number") from None
            if not number >= 0:
                raise FlowError(f"{path}:{line}: value {value!r} of {name} is negative")
            if unit not in UNITS:
                raise FlowError(f"{path}:{line}: unknown unit {unit!r} of {name} (known: {', '.join(UNITS)})")
            if name in rules:
                raise FlowError(f"{path}:{line}: rule {name} given twice")
            rules[name] = Rule(name, number, unit, source, key)
    if not rules:
        raise FlowError(f"{path}: no rules")
    return RuleTable(rules, path)
