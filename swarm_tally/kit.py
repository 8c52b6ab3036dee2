import functools
import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

from swarm_tally import FlowError, liberty

KIT = "ihp-sg13g2"
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
DECK_DIR = "libs.tech/klayout/tech/drc/rule_decks"
DECK_JSON = f"{DECK_DIR}/sg13g2_tech_default.json"
STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
STDCELL_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
PULSE_TEMPLATE = "mpw_CONSTRAINT_4x4"


def kit_root(pdk_root=None):
    """The kit folder under PDK_ROOT, checked to exist."""
    base = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not base:
        raise FlowError("PDK_ROOT is not set and no kit root was given")
    root = Path(base)
    if root.name != KIT:
        root = root / KIT
    if not (root / LAYER_FILE).is_file():
        raise FlowError(f"{root}: not a {KIT} kit root ({LAYER_FILE} missing)")
    return root


def layers(root):
    """Kit layer names (Activ.drawing, Metal1.pin, ...) to (layer, datatype), read from the layer properties."""
    path = Path(root) / LAYER_FILE
    text = path.read_text()
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)(?:@\d+)?</source>", block)
        if name and source:
            found[name.group(1).strip()] = (int(source.group(1)), int(source.group(2)))
    if not found:
        raise FlowError(f"{path}: no layers found")
    return found


@functools.lru_cache(maxsize=4)
def _stdcell_library(path):
    return liberty.read(path)


def delay_index(root):
    """Input slews (ns) and output loads (pF) of the kit's own delay tables."""
    return liberty.template_index(_stdcell_library(str(Path(root) / STDCELL_LIB)), DELAY_TEMPLATE)


def constraint_index(root):
    """Constrained and related pin slews (ns) of the kit's setup and hold tables, and the slews of its pulse widths."""
    library = _stdcell_library(str(Path(root) / STDCELL_LIB))
    constrained, related = liberty.template_index(library, CONSTRAINT_TEMPLATE)
    pulsed, _ = liberty.template_index(library, PULSE_TEMPLATE)
    if not related:
        raise FlowError(f"{Path(root) / STDCELL_LIB}: template {CONSTRAINT_TEMPLATE} has no index_2")
    return constrained, related, pulsed


@dataclass
class DeckRule:
    name: str
    file: str
    keys: list
    stated: float | None


def deck_rules(root):
    """Every rule name of the kit's KLayout DRC deck, with the JSON keys it reads or the value it states."""
    deck = Path(root) / DECK_DIR
    if not deck.is_dir():
        raise FlowError(f"{deck}: DRC deck not found")
    found = {}
    for path in sorted(deck.rglob("*.drc")):
        relative = path.relative_to(root).as_posix()
        text = path.read_text()
        for block in re.split(r"logger\.info\(['\"]Executing rule ", text)[1:]:
            name = re.match(r"([^'\"]+)['\"]", block).group(1)
            keys = list(dict.fromkeys(re.findall(r"drc_rules\['([^']+)'\]", block)))
            names = [name]
            if "#{met_no}" in name:
                names = [name.replace("#{met_no}", str(level)) for level in range(2, 6)]
            for each in names:
                found.setdefault(each, DeckRule(each, relative, keys, None))
        for name, message in re.findall(r"\.output\(\s*\"([^\"]+)\",\s*\"([^\"]*)\"\)", text):
            stated = re.search(r"=\s*(-?[0-9.]+)\s*$", message)
            value = float(stated.group(1)) if stated else None
            rule = found.get(name)
            if rule is None:
                found[name] = DeckRule(name, relative, [], value)
            elif rule.stated is None:
                rule.stated = value
    if not found:
        raise FlowError(f"{deck}: no rules found")
    return found


def deck_values(root):
    path = Path(root) / DECK_JSON
    if not path.is_file():
        raise FlowError(f"{path}: DRC default values not found")
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise FlowError(f"{path}: unreadable ({error})") from None


def compare_table(table, root):
    """Rows of the rule table whose value or source differs from the kit's deck, as messages."""
    rules = deck_rules(root)
    values = deck_values(root)
    problems = []
    for row in table:
        deck = rules.get(row.name)
        if deck is None:
            problems.append(f"{row.name}: the kit's deck has no such rule")
            continue
        if row.file == DECK_JSON:
            value = values.get(row.key)
            if value is None:
                problems.append(f"{row.name}: {row.key} missing from {DECK_JSON}")
                continue
            if deck.keys and row.key not in deck.keys:
                problems.append(f"{row.name}: the deck ({deck.file}) reads {', '.join(deck.keys)}, not {row.key}")
                continue
            if not deck.keys and row.key != row.name.replace(".", "_"):
                problems.append(f"{row.name}: key {row.key} is not the deck's name for it")
                continue
        elif row.file == deck.file and row.key == row.name and deck.stated is not None:
            value = deck.stated
        else:
            problems.append(f"{row.name}: source {row.file} key {row.key} is not where the deck takes it from")
            continue
        if abs(value - row.value) > 1e-9:
            problems.append(f"{row.name}: table has {row.value}, {row.file} {row.key} has {value}")
        if deck.stated is not None and abs(deck.stated - row.value) > 1e-9:
            problems.append(f"{row.name}: table has {row.value}, {deck.file} states {deck.stated}")
    return problems


def main(argv=None):
    import argparse
    import sys

    from swarm_tally import rules

    parser = argparse.ArgumentParser(prog="python -m swarm_tally.kit",
                                     description="Compare the rule table with the kit's DRC deck.")
    parser.add_argument("table", nargs="?", default="rules/sg13g2.csv")
    parser.add_argument("--pdk-root", default=None, help="default: $PDK_ROOT")
    args = parser.parse_args(argv)
    try:
        table = rules.load(args.table)
        problems = compare_table(table, kit_root(args.pdk_root))
    except FlowError as error:
        print(f"kit: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"kit: {args.table}: {problem}")
    if problems:
        return 1
    print(f"kit: {len(table)} rules of {args.table} agree with the kit's deck")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
