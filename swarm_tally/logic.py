"""A cell's function: Liberty expressions of its outputs, and for a cell with memory a level-sensitive state table or
the ff group of an edge-triggered flip-flop."""
import itertools
import re
from dataclasses import dataclass, field

from swarm_tally import FlowError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
LEVELS = {"H": (1,), "L": (0,), "-": (0, 1)}
CONTROLS = ("clocked_on", "next_state", "clear", "preset")
# binary operators, loosest first
BINDING = ((("+", "|"), "or"), (("^",), "xor"), (("*", "&"), "and"))


@dataclass
class Logic:
    inputs: tuple
    outputs: dict
    state: str | None = None
    table: tuple = field(default_factory=tuple)
    # data_in and enable of a latch, which Liberty states as a latch group; Verilog still takes the table
    latch: dict | None = None
    # clocked_on, next_state and any clear or preset of an edge-triggered flip-flop, as Liberty's ff group, which
    # also names the state's complement (the state with N appended)
    flipflop: dict | None = None

    def __post_init__(self):
        names = set(self.inputs) | ({self.state} if self.state else set())
        if self.flipflop is not None and self.state:
            names.add(self.complement)
        for output, expression in self.outputs.items():
            _parse(expression)
            unknown = set(variables(expression)) - names
            if unknown:
                raise FlowError(f"function of {output} names {', '.join(sorted(unknown))}, which is no input or state")
        if self.flipflop is not None:
            self._check_flipflop()
        elif bool(self.state) != bool(self.table):
            raise FlowError("a state node needs a table, and a table needs a state node")
        self.rows = [self._row(text) for text in self.table]
        if self.latch is not None:
            self._check_latch()

    def _check_latch(self):
        found = self.latch if isinstance(self.latch, dict) else {}
        data, enable = found.get("data_in"), found.get("enable")
        if not data or not enable or set(found) - {"data_in", "enable"}:
            raise FlowError("a latch needs exactly a data pin (data_in) and an enable pin (enable)")
        if not self.state:
            raise FlowError("a latch needs a state node")
        if data not in self.inputs:
            raise FlowError(f"the latch's data_in {data} is no input of {' '.join(self.inputs)}")
        if not re.fullmatch(r"!?[A-Za-z_][A-Za-z0-9_]*", enable) or enable.lstrip("!") not in self.inputs:
            raise FlowError(f"the latch's enable '{enable}' is not an input or its inverse")
        if enable.lstrip("!") == data:
            raise FlowError(f"the latch's data_in and enable are both {data}")
        # the state table must store exactly what the latch group says, since Verilog is written from the table
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            levels = dict(zip(self.inputs, values))
            for state in (0, 1):
                wanted = levels[data] if levels[self.enable] == self.enable_level else state
                if self.next_state(levels, state) != wanted:
                    condition = " ".join(f"{name}={value}" for name, value in levels.items())
                    raise FlowError(f"with {condition} and {self.state}={state} the state table does not store "
                                    f"what a latch with data_in {data} and enable {enable} stores")

    def _check_flipflop(self):
        found = self.flipflop if isinstance(self.flipflop, dict) else {}
        if not found.get("clocked_on") or not found.get("next_state") or set(found) - set(CONTROLS):
            raise FlowError("a flip-flop needs clocked_on and next_state, and may have clear and preset, nothing else")
        if not self.state:
            raise FlowError("a flip-flop needs a state node")
        if self.table or self.latch is not None:
            raise FlowError("a flip-flop takes its function from its ff group, not from a state table or a latch group")
        pins = []
        for key in ("clocked_on", "clear", "preset"):
            text = found.get(key)
            if text is None:
                continue
            if not isinstance(text, str) or not re.fullmatch(r"!?[A-Za-z_][A-Za-z0-9_]*", text) \
                    or text.lstrip("!") not in self.inputs:
                raise FlowError(f"the flip-flop's {key} '{text}' is not an input or its inverse")
            pins.append(text.lstrip("!"))
        shared = [pin for pin in pins if pins.count(pin) > 1]
        if shared:
            raise FlowError(f"the flip-flop's clocked_on, clear and preset share the pin {shared[0]}")
        _parse(found["next_state"])
        unknown = set(variables(found["next_state"])) - set(self.inputs) - {self.state, self.complement}
        if unknown:
            raise FlowError(f"the flip-flop's next_state names {', '.join(sorted(unknown))}, which is no input or state")
        if self.clock in variables(found["next_state"]):
            raise FlowError(f"the flip-flop's next_state names its own clock {self.clock}")

    @property
    def complement(self):
        return f"{self.state}N" if self.state else None

    def control(self, key):
        """The pin of a flip-flop's clocked_on, clear or preset and the level at which it acts, or (None, None)."""
        text = self.flipflop.get(key) if self.flipflop else None
        return (text.lstrip("!"), int(not text.startswith("!"))) if text else (None, None)

    @property
    def clock(self):
        return self.control("clocked_on")[0]

    @property
    def clock_level(self):
        """The level that a flip-flop's clock moves to on its storing edge."""
        return self.control("clocked_on")[1]

    @property
    def asynchronous(self):
        """{pin: (control, active level)} of a flip-flop's clear and preset."""
        found = {}
        for key in ("clear", "preset"):
            pin, level = self.control(key)
            if pin:
                found[pin] = (key, level)
        return found

    @property
    def data(self):
        return self.latch["data_in"] if self.latch else None

    @property
    def enable(self):
        return self.latch["enable"].lstrip("!") if self.latch else None

    @property
    def enable_level(self):
        """The level of the enable pin at which the latch is transparent."""
        return int(not self.latch["enable"].startswith("!")) if self.latch else None

    def _row(self, text):
        parts = [part.split() for part in text.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(self.inputs) or len(parts[1]) != 1 or len(parts[2]) != 1:
            raise FlowError(f"state table row '{text}' is not 'inputs : state : next' for {' '.join(self.inputs)}")
        inputs, (now,), (after,) = parts
        if any(level not in LEVELS for level in inputs + [now]) or after not in ("H", "L", "N"):
            raise FlowError(f"state table row '{text}' has a level other than H, L, - (or N as next)")
        return inputs, now, after

    def next_state(self, values, state, moved=None):
        """The state after the inputs have settled at values, or None where no row decides it. A flip-flop also needs
        the pin that moved last, since only its clock's storing edge stores."""
        if not self.state:
            return None
        if self.flipflop:
            return self._flipflop_next(values, state, moved)
        for inputs, now, after in self.rows:
            if all(values[name] in LEVELS[level] for name, level in zip(self.inputs, inputs)) and (now == "-" or state in LEVELS[now]):
                return state if after == "N" else int(after == "H")
        return None

    def _flipflop_next(self, values, state, moved):
        forced = {key: values[pin] == level for pin, (key, level) in self.asynchronous.items()}
        if forced.get("clear") and forced.get("preset"):
            return None
        if forced.get("clear"):
            return 0
        if forced.get("preset"):
            return 1
        clock, level = self.clock, self.clock_level
        if moved != clock or values[clock] != level:
            return state
        before = dict(values, **{clock: 1 - level})
        stored = {evaluate(self.flipflop["next_state"], self.known(before, now))
                  for now in ((state,) if state is not None else (0, 1))}
        return stored.pop() if len(stored) == 1 else None

    def known(self, values, state):
        """Input levels with the state, and a flip-flop's complement of it, for evaluating an expression."""
        found = dict(values, **({self.state: state} if self.state else {}))
        if self.flipflop:
            found[self.complement] = 1 - state
        return found

    def shown(self, values, state):
        """Each output's level at input levels values and a known state."""
        known = self.known(values, state)
        return {output: evaluate(expression, known) for output, expression in self.outputs.items()}

    def settle(self, values, state, moved=None):
        """Output values and state once the inputs have been at values long enough, moved being the pin that moved
        last."""
        state = self.next_state(values, state, moved) if self.state else None
        if self.state and state is None:
            return {output: None for output in self.outputs}, None
        return self.shown(values, state), state

    def liberty(self, indent="    "):
        """The latch, ff or statetable group of the cell, or nothing for a combinational cell."""
        if not self.state:
            return ""
        if self.flipflop:
            lines = [f"{indent}ff ({self.state},{self.complement}) {{"]
            lines += [f"{indent}  {key} : \"{self.flipflop[key]}\";" for key in CONTROLS if key in self.flipflop]
            return "\n".join(lines + [f"{indent}}}"]) + "\n"
        if self.latch:
            return (f"{indent}latch ({self.state},{self.state}N) {{\n{indent}  data_in : \"{self.latch['data_in']}\";\n"
                    f"{indent}  enable : \"{self.latch['enable']}\";\n{indent}}}\n")
        rows = [f"{' '.join(inputs)} : {now} : {after}" for inputs, now, after in self.rows]
        joined = f", \\\n{indent}           ".join(rows)
        return (f"{indent}statetable (\"{' '.join(self.inputs)}\", \"{self.state}\") {{\n"
                f"{indent}  table : \"{joined}\";\n{indent}}}\n")

    def udp(self, name):
        """A Verilog primitive of the state table, every row spelled out over 0, 1 and x."""
        lines = [f"primitive {name} ({self.state}, {', '.join(self.inputs)});",
                 f"  output {self.state};", f"  input {', '.join(self.inputs)};", f"  reg {self.state};",
                 "  table"]
        for combination in itertools.product((0, 1, None), repeat=len(self.inputs) + 1):
            outcomes = set()
            for resolved in itertools.product(*[(value,) if value is not None else (0, 1) for value in combination]):
                values = dict(zip(self.inputs, resolved[:-1]))
                outcomes.add(self.next_state(values, resolved[-1]))
            if len(outcomes) == 1 and None not in outcomes:
                spelled = ["x" if value is None else str(value) for value in combination]
                lines.append(f"    {' '.join(spelled[:-1])} : {spelled[-1]} : {outcomes.pop()};")
        lines += ["  endtable", "endprimitive"]
        return "\n".join(lines) + "\n"


def variables(expression):
    return [name for name, _, _ in TOKEN.findall(expression) if name]


def _parse(expression):
    tokens = [name or digit or other for name, digit, other in TOKEN.findall(expression) if (name or digit or other).strip()]
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise FlowError(f"function '{expression}' ends too soon")
        position += 1
        return tokens[position - 1]

    def binary(level=0):
        if level == len(BINDING):
            return unary()
        operators, kind = BINDING[level]
        node = binary(level + 1)
        while peek() in operators:
            take()
            node = (kind, node, binary(level + 1))
        return node

    def unary():
        token = peek()
        if token == "!":
            take()
            return ("not", unary())
        if token == "(":
            take()
            node = binary()
            if peek() != ")":
                raise FlowError(f"unbalanced parentheses in '{expression}'")
            take()
            return node
        if token is None or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*|[01]", token):
            raise FlowError(f"cannot read function '{expression}'")
        take()
        return ("const", int(token)) if token in "01" else ("name", token)

    tree = binary()
    if position != len(tokens):
        raise FlowError(f"cannot read function '{expression}'")
    return tree


def evaluate(expression, values):
    def walk(node):
        kind = node[0]
        if kind == "name":
            return values[node[1]]
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - walk(node[1])
        left, right = walk(node[1]), walk(node[2])
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]
    return walk(_parse(expression))


def verilog(expression):
    """A Liberty expression in Verilog's operators."""
    def walk(node):
        kind = node[0]
        if kind == "name":
            return node[1]
        if kind == "const":
            return f"1'b{node[1]}"
        if kind == "not":
            return f"~{walk(node[1])}"
        operator = {"and": "&", "or": "|", "xor": "^"}[kind]
        return f"({walk(node[1])} {operator} {walk(node[2])})"
    return walk(_parse(expression))
