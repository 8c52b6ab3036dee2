"""Reading and writing Liberty files."""
import re
from dataclasses import dataclass, field
from pathlib import Path

from swarm_tally import FlowError

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.|\\\n)*")|([{}():;,])|([^\s{}():;,"]+))', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.all(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise FlowError(f"{self.kind} ({', '.join(self.args)}): {len(found)} groups {label}, expected one")
        return found[0]


def _unquote(text):
    if text.startswith('"'):
        return text[1:-1].replace("\\\n", "")
    return text


def parse(text, source="Liberty"):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text[position:].strip() == "":
                break
            raise FlowError(f"{source}: unreadable text at offset {position}")
        position = match.end()
        if match.group(1):
            continue
        token = match.group(2) or match.group(3) or match.group(4)
        if token is None:
            break
        if token != "\\":
            tokens.append(token)
    index = 0

    def expect(symbol):
        nonlocal index
        if index >= len(tokens) or tokens[index] != symbol:
            found = tokens[index] if index < len(tokens) else "end of file"
            raise FlowError(f"{source}: expected '{symbol}', found '{found}'")
        index += 1

    def statement(parent):
        nonlocal index
        name = tokens[index]
        index += 1
        if index < len(tokens) and tokens[index] == ":":
            index += 1
            value = []
            while index < len(tokens) and tokens[index] != ";":
                if tokens[index] in ("{", "}", ":"):
                    raise FlowError(f"{source}: expected ';' after the value of {name}")
                value.append(_unquote(tokens[index]))
                index += 1
            expect(";")
            parent.attributes[name] = " ".join(value)
            return
        expect("(")
        args = []
        while index < len(tokens) and tokens[index] != ")":
            if tokens[index] != ",":
                args.append(_unquote(tokens[index]))
            index += 1
        expect(")")
        if index < len(tokens) and tokens[index] == "{":
            index += 1
            group = Group(name, args)
            while index < len(tokens) and tokens[index] != "}":
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            if index < len(tokens) and tokens[index] == ";":
                index += 1
            parent.complex.setdefault(name, []).append(args)

    top = Group("file", [])
    try:
        while index < len(tokens):
            statement(top)
    except IndexError:
        raise FlowError(f"{source}: ends inside a statement") from None
    return top


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: Liberty file not found")
    return parse(path.read_text(), str(path)).one("library")


def numbers(text):
    try:
        return [float(value) for value in text.replace("\\", " ").replace(",", " ").split()]
    except ValueError:
        raise FlowError(f"cannot read numbers from '{text}'") from None


def table(group):
    """Index and values of a table group: (index_1, index_2, rows)."""
    first = numbers(group.complex["index_1"][0][0]) if "index_1" in group.complex else []
    second = numbers(group.complex["index_2"][0][0]) if "index_2" in group.complex else []
    rows = [numbers(row) for row in group.complex["values"][0]]
    return first, second, rows


def template_index(library, name):
    template = [group for group in library.groups if group.kind in ("lu_table_template", "power_lut_template")
                and group.args == [name]]
    if len(template) != 1:
        raise FlowError(f"library {library.args[0]}: no template {name}")
    first = numbers(template[0].complex["index_1"][0][0])
    second = numbers(template[0].complex["index_2"][0][0]) if "index_2" in template[0].complex else []
    return first, second


def cell_text(text, name):
    """The text of one cell group, from 'cell (NAME)' to its closing brace."""
    start = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*{{", text, re.M)
    if start is None:
        raise FlowError(f"no cell {name} in the Liberty text")
    depth = 0
    for position in range(start.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                end = text.find("\n", position)
                return text[start.start():end + 1 if end >= 0 else len(text)].strip("\n") + "\n"
    raise FlowError(f"cell {name} is not closed")


TEMPLATES = {"delay": "TIMING_DELAY_7x7ds1", "power": "POWER_7x7ds1", "passive": "passive_POWER_7x1ds1",
             "constraint": "CONSTRAINT_4x4", "pulse": "mpw_CONSTRAINT_4x4"}
CONSTRAINT_TYPES = ("setup", "hold", "recovery", "removal", "min_pulse_width", "minimum_period", "skew", "nochange")
GENERATED = ("/* Generated by make views: python -m swarm_tally.views characterises each cell's extracted netlist and "
             "python -m swarm_tally.library merges the cells; edit the cells' sources, not this file. */\n")


def _list(values):
    return ", ".join(f"{value:.6g}" for value in values)


def _table(kind, template, first, rows, indent, second=None):
    lines = [f"{indent}{kind} ({template}) {{", f"{indent}  index_1 (\"{_list(first)}\");"]
    if second is not None:
        lines.append(f"{indent}  index_2 (\"{_list(second)}\");")
    body = f", \\\n{indent}    ".join(f"\"{_list(row)}\"" for row in rows)
    lines += [f"{indent}  values ( \\", f"{indent}    {body} \\", f"{indent}  );", f"{indent}}}"]
    return lines


def library_name(corner):
    return f"swarm_tally_{corner.name}"


def header(corner, slews, loads, constraint_index):
    """The library group's opening, with units, thresholds and templates as the kit's own libraries have them.
    constraint_index is (constrained slews, related slews, pulse slews)."""
    constrained, related, pulsed = constraint_index
    name = library_name(corner)
    return GENERATED + f"""library ({name}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : {slews[-1]:.6g};
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : {corner.temp:g};
  nom_voltage : {corner.vdd:g};
  operating_conditions ({name}) {{
    process : 1;
    temperature : {corner.temp:g};
    voltage : {corner.vdd:g};
  }}
  default_operating_conditions : {name};
  lu_table_template ({TEMPLATES['delay']}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{_list(slews)}");
    index_2 ("{_list(loads)}");
  }}
  power_lut_template ({TEMPLATES['power']}) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{_list(slews)}");
    index_2 ("{_list(loads)}");
  }}
  power_lut_template ({TEMPLATES['passive']}) {{
    variable_1 : input_transition_time;
    index_1 ("{_list(slews)}");
  }}
  lu_table_template ({TEMPLATES['constraint']}) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("{_list(constrained)}");
    index_2 ("{_list(related)}");
  }}
  lu_table_template ({TEMPLATES['pulse']}) {{
    variable_1 : constrained_pin_transition;
    index_1 ("{_list(pulsed)}");
  }}
"""


def max_capacitance(timing, output):
    """The largest load at which no output slew of the table passes the greatest input slew of the index."""
    limit = timing.slews[-1]
    worst = [max(arc.slew[row][column] for arc in timing.arcs.values() if arc.output == output
                 for row in range(len(timing.slews))) for column in range(len(timing.loads))]
    if worst[0] > limit:
        raise FlowError(f"{timing.cell} {timing.corner.name}: {output} is slower than {limit} ns at the least load")
    for column in range(1, len(worst)):
        if worst[column] > limit:
            low, high = worst[column - 1], worst[column]
            share = (limit - low) / (high - low)
            return timing.loads[column - 1] + share * (timing.loads[column] - timing.loads[column - 1])
    return timing.loads[-1]


def cell_group(timing, logic, ports, area):
    """The cell group of one characterised cell."""
    cell = timing.cell
    slews, loads = timing.slews, timing.loads
    leakage = timing.leakage
    lines = [f"  cell ({cell}) {{", f"    area : {area:.6g};",
             f"    cell_leakage_power : {sum(leakage.values()) / len(leakage):.6g};"]
    for when, value in leakage.items():
        lines += ["    leakage_power () {", f"      value : {value:.6g};", f"      when : \"{when}\";", "    }"]
    if logic.state:
        lines += logic.liberty().rstrip("\n").splitlines()

    for output in [port for port in ports if port in logic.outputs]:
        lines += [f"    pin ({output}) {{", "      direction : output;"]
        if logic.state and not logic.latch and not logic.flipflop:
            lines += [f"      state_function : \"{logic.outputs[output]}\";", f"      internal_node : \"{logic.state}\";"]
        else:
            lines.append(f"      function : \"{logic.outputs[output]}\";")
        lines += [f"      min_capacitance : {loads[0]:.6g};", f"      max_capacitance : {max_capacitance(timing, output):.6g};"]
        for pin in [port for port in ports if port in logic.inputs]:
            rise = timing.arcs.get((pin, output, True))
            fall = timing.arcs.get((pin, output, False))
            if rise is None and fall is None:
                continue
            senses = set()
            for arc in (rise, fall):
                if arc:
                    senses |= {True, False} if arc.pin_rising is None else {arc.pin_rising == arc.rising}
            sense = "non_unate" if len(senses) > 1 else ("positive_unate" if senses.pop() else "negative_unate")
            kind = "combinational"
            if pin == logic.enable:
                kind = "rising_edge" if logic.enable_level else "falling_edge"
            elif pin == logic.clock:
                kind = "rising_edge" if logic.clock_level else "falling_edge"
            elif pin in logic.asynchronous:
                if rise and fall:
                    raise FlowError(f"{cell} {timing.corner.name}: {pin} both raises and lowers {output}, which no clear "
                                    "or preset does")
                kind = "preset" if rise else "clear"
            lines += ["      timing () {", f"        related_pin : \"{pin}\";", f"        timing_sense : {sense};",
                      f"        timing_type : {kind};"]
            for arc, delay, slew in ((rise, "cell_rise", "rise_transition"), (fall, "cell_fall", "fall_transition")):
                if arc:
                    lines += _table(delay, TEMPLATES["delay"], slews, arc.delay, "        ", loads)
                    lines += _table(slew, TEMPLATES["delay"], slews, arc.slew, "        ", loads)
            lines += ["      }", "      internal_power () {", f"        related_pin : \"{pin}\";"]
            for arc, kind in ((rise, "rise_power"), (fall, "fall_power")):
                if arc:
                    lines += _table(kind, TEMPLATES["power"], slews, arc.energy, "        ", loads)
            lines.append("      }")
        lines.append("    }")

    for pin in [port for port in ports if port in logic.inputs]:
        rises = timing.capacitance[(pin, True)]
        falls = timing.capacitance[(pin, False)]
        rise, fall = sum(rises) / len(rises), sum(falls) / len(falls)
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin in (logic.enable, logic.clock):
            lines.append("      clock : true;")
        lines += [f"      max_transition : {slews[-1]:.6g};", f"      capacitance : {(rise + fall) / 2:.6g};",
                  f"      rise_capacitance : {rise:.6g};", f"      rise_capacitance_range ({min(rises):.6g}, {max(rises):.6g});",
                  f"      fall_capacitance : {fall:.6g};", f"      fall_capacitance_range ({min(falls):.6g}, {max(falls):.6g});"]
        lines += constraint_groups(timing, logic, pin)
        for when in sorted({when for name, _, when in timing.hidden if name == pin}):
            lines += ["      internal_power () {", f"        when : \"{when}\";"]
            for rising, kind in ((True, "rise_power"), (False, "fall_power")):
                values = timing.hidden.get((pin, rising, when))
                if values:
                    lines += _table(kind, TEMPLATES["passive"], slews, [values], "        ")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines) + "\n"


def flipflop_groups(timing, logic, pin):
    """Recovery and removal of a flip-flop's clear or preset against the clock's storing edge, the least pulse of
    either level on the clock, and the least active pulse on the clear or preset."""
    constrained, related, pulsed = timing.constraint_index
    edge = "rising" if logic.clock_level else "falling"
    groups = []
    if pin in logic.asynchronous:
        active = logic.asynchronous[pin][1]
        groups += [(kind, logic.clock, f"{kind}_{edge}", [not active]) for kind in ("recovery", "removal")]
        groups.append(("pulse", pin, "min_pulse_width", [bool(active)]))
    elif pin == logic.clock:
        groups.append(("pulse", pin, "min_pulse_width", [True, False]))
    lines = []
    for kind, other, name, edges in groups:
        tables = {rising: timing.constraints.get((kind, pin, other, rising)) for rising in edges}
        if not all(tables.values()):
            raise FlowError(f"{timing.cell} {timing.corner.name}: no {kind} table of {pin} to write")
        lines += ["      timing () {", f"        related_pin : \"{other}\";", f"        timing_type : {name};"]
        for rising, table in tables.items():
            constraint = "rise_constraint" if rising else "fall_constraint"
            if kind == "pulse":
                lines += _table(constraint, TEMPLATES["pulse"], pulsed, table, "        ")
            else:
                lines += _table(constraint, TEMPLATES["constraint"], constrained, table, "        ", related)
        lines.append("      }")
    return lines


def constraint_groups(timing, logic, pin):
    """Setup and hold of a latch's data pin against the closing edge of its enable, and the enable's least pulse, or
    a flip-flop's groups."""
    if logic.flipflop:
        return flipflop_groups(timing, logic, pin)
    if not logic.latch or pin not in (logic.data, logic.enable):
        return []
    constrained, related, pulsed = timing.constraint_index
    closing = "falling" if logic.enable_level else "rising"
    lines = []
    kinds = ("setup", "hold") if pin == logic.data else ("pulse",)
    for kind in kinds:
        tables = {rising: timing.constraints.get((kind, pin, logic.enable, rising)) for rising in (True, False)}
        if kind == "pulse":
            tables = {rising: table for rising, table in tables.items() if rising == bool(logic.enable_level)}
        if not all(tables.values()):
            raise FlowError(f"{timing.cell} {timing.corner.name}: no {kind} table of {pin} to write")
        name = "min_pulse_width" if kind == "pulse" else f"{kind}_{closing}"
        lines += ["      timing () {", f"        related_pin : \"{logic.enable}\";", f"        timing_type : {name};"]
        for rising, table in tables.items():
            edge = "rise_constraint" if rising else "fall_constraint"
            if kind == "pulse":
                lines += _table(edge, TEMPLATES["pulse"], pulsed, table, "        ")
            else:
                lines += _table(edge, TEMPLATES["constraint"], constrained, table, "        ", related)
        lines.append("      }")
    return lines


def write(path, corner, slews, loads, constraint_index, cells):
    """A whole library: the header and the given cell groups."""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(header(corner, slews, loads, constraint_index) + "".join(cells) + "}\n")


def merge(paths, out):
    """One library from several of one corner, each holding whole cell groups under an equal header."""
    if not paths:
        raise FlowError(f"{out}: no Liberty files to merge")
    heads, cells, names = set(), [], []
    for path in paths:
        text = Path(path).read_text()
        opening = re.search(r"^\s*cell\s*\(", text, re.M)
        if opening is None:
            raise FlowError(f"{path}: holds no cell")
        heads.add(text[:opening.start()])
        for name in [group.args[0] for group in parse(text, str(path)).one("library").all("cell")]:
            if name in names:
                raise FlowError(f"{path}: cell {name} is in more than one file")
            names.append(name)
            cells.append(cell_text(text, name))
    if len(heads) != 1:
        raise FlowError(f"{out}: the files to merge have different library headers: {', '.join(map(str, paths))}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(heads.pop() + "".join(cells) + "}\n")
    return names
