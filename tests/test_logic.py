import itertools
import re

import pytest

from swarm_tally import FlowError, liberty
from swarm_tally.cells import sw_celem2_1, sw_dly_1
from swarm_tally.logic import Logic, evaluate, verilog

CELEMENT = sw_celem2_1.LOGIC
ROWS = ["H H : - : L", "L L : - : H", "H L : - : N", "L H : - : N"]
UDP_ROW = re.compile(r"    ([01x]) ([01x]) : ([01x]) : ([01]);")


def muller(a, b, state):
    return 1 - a if a == b else state


def decided(a, b, state):
    choices = [(0, 1) if level == "x" else (int(level),) for level in (a, b, state)]
    outcomes = {muller(*resolved) for resolved in itertools.product(*choices)}
    return outcomes.pop() if len(outcomes) == 1 else None


def test_both_high_pull_y_low_and_both_low_pull_it_high():
    for state in (None, 0, 1):
        assert CELEMENT.settle({"A": 1, "B": 1}, state) == ({"Y": 0}, 0)
        assert CELEMENT.settle({"A": 0, "B": 0}, state) == ({"Y": 1}, 1)


@pytest.mark.parametrize("a, b", [(1, 0), (0, 1)])
def test_differing_inputs_hold_either_value(a, b):
    for state in (0, 1):
        assert CELEMENT.settle({"A": a, "B": b}, state) == ({"Y": state}, state)
    assert CELEMENT.settle({"A": a, "B": b}, None) == ({"Y": None}, None)


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_y_moves_only_once_both_inputs_agree(first, second):
    values = {"A": 0, "B": 0}
    outputs, state = CELEMENT.settle(values, None)
    seen = [outputs["Y"]]
    for pin, level in ((first, 1), (second, 1), (first, 0), (second, 0)):
        values[pin] = level
        outputs, state = CELEMENT.settle(values, state)
        seen.append(outputs["Y"])
    assert seen == [1, 1, 0, 0, 1]


def test_udp_rows_match_the_c_element():
    text = CELEMENT.udp("sw_celem2_1_state")
    assert text.startswith("primitive sw_celem2_1_state (IQ, A, B);\n")
    body = text.split("  table\n")[1].split("  endtable\n")[0].splitlines()
    rows = {}
    for line in body:
        match = UDP_ROW.fullmatch(line)
        assert match, line
        rows[match.group(1, 2, 3)] = int(match.group(4))

    expected = {}
    for combination in itertools.product("01x", repeat=3):
        outcome = decided(*combination)
        if outcome is not None:
            expected[combination] = outcome
    assert rows == expected
    assert len(body) == len(rows)


def test_udp_spot_rows():
    lines = CELEMENT.udp("sw_celem2_1_state").splitlines()
    for row in ("1 1 : x : 0;", "0 0 : x : 1;", "x 1 : 0 : 0;", "0 x : 1 : 1;", "1 0 : 1 : 1;"):
        assert f"    {row}" in lines
    for start in ("x 1 : 1 :", "1 0 : x :", "0 1 : x :", "x x :", "x 0 : 0 :"):
        assert not [line for line in lines if line.strip().startswith(start)], start


@pytest.mark.parametrize("expression, values, expected", [
    ("!A", {"A": 1}, 0),
    ("A * B", {"A": 1, "B": 1}, 1),
    ("A & !B", {"A": 1, "B": 1}, 0),
    ("A + B", {"A": 0, "B": 1}, 1),
    ("A | B", {"A": 0, "B": 0}, 0),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("!(A + B)", {"A": 0, "B": 0}, 1),
    ("(A + B) * C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A * 0 + 1", {"A": 0}, 1),
    ("!1 | 0", {}, 0),
])
def test_evaluate(expression, values, expected):
    assert evaluate(expression, values) == expected


@pytest.mark.parametrize("expression, meaning", [
    ("!A * B", lambda a, b, c: (1 - a) & b),
    ("A + B * C", lambda a, b, c: a | (b & c)),
    ("A ^ B * C", lambda a, b, c: a ^ (b & c)),
    ("A + B ^ C", lambda a, b, c: a | (b ^ c)),
    ("!A ^ B | C & !B", lambda a, b, c: ((1 - a) ^ b) | (c & (1 - b))),
])
def test_precedence_not_then_and_then_xor_then_or(expression, meaning):
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert evaluate(expression, {"A": a, "B": b, "C": c}) == meaning(a, b, c), (a, b, c)


@pytest.mark.parametrize("expression, expected", [
    ("A", "A"),
    ("0", "1'b0"),
    ("!A * B", "(~A & B)"),
    ("A + B * C", "(A | (B & C))"),
    ("A ^ !(B | 1)", "(A ^ ~(B | 1'b1))"),
    ("A & B & C", "((A & B) & C)"),
    ("A + B ^ C", "(A | (B ^ C))"),
])
def test_verilog(expression, expected):
    assert verilog(expression) == expected


def test_function_naming_unknown_signal_fails():
    with pytest.raises(FlowError, match="names C, which is no input or state"):
        Logic(("A", "B"), {"Y": "A * C"})


@pytest.mark.parametrize("row", ["H : - : L", "H H H : - : L", "H H : L"])
def test_row_of_wrong_shape_fails(row):
    with pytest.raises(FlowError, match="is not 'inputs : state : next' for A B"):
        Logic(("A", "B"), {"Y": "IQ"}, "IQ", (row,))


@pytest.mark.parametrize("row", ["H X : - : L", "H H : N : L", "H H : - : -", "1 0 : - : L"])
def test_row_with_unknown_level_fails(row):
    with pytest.raises(FlowError, match="level other than H, L, -"):
        Logic(("A", "B"), {"Y": "IQ"}, "IQ", (row,))


def test_state_node_without_table_fails():
    with pytest.raises(FlowError, match="a state node needs a table"):
        Logic(("A", "B"), {"Y": "IQ"}, "IQ")
    with pytest.raises(FlowError, match="a state node needs a table"):
        Logic(("A", "B"), {"Y": "A"}, None, ("H H : - : L",))


def test_extra_closing_parenthesis_fails():
    with pytest.raises(FlowError, match="cannot read function"):
        evaluate("A * B)", {"A": 1, "B": 1})


@pytest.mark.parametrize("expression", ["(A * B", "!(A"])
def test_unclosed_parenthesis_fails(expression):
    with pytest.raises(FlowError, match="unbalanced parentheses"):
        evaluate(expression, {"A": 1, "B": 1})


@pytest.mark.parametrize("expression", ["A *", "A + !", "A ^", "A B", ""])
def test_unreadable_expression_fails(expression):
    with pytest.raises(FlowError, match="cannot read function"):
        evaluate(expression, {"A": 1, "B": 1})
    with pytest.raises(FlowError, match="cannot read function"):
        verilog(expression)


def test_c_element_statetable():
    text = CELEMENT.liberty()
    assert text.lstrip().startswith('statetable ("A B", "IQ") {')
    group = liberty.parse(text).one("statetable")
    assert group.args == ["A B", "IQ"]
    assert [row.strip() for row in group.attributes["table"].split(",")] == ROWS


def test_combinational_logic_has_no_statetable():
    assert sw_dly_1.LOGIC.liberty() == ""
    assert Logic(("A", "B"), {"Y": "!(A * B)"}).liberty() == ""


def test_unreadable_output_function_is_refused_when_built():
    with pytest.raises(FlowError, match="cannot read function"):
        Logic(("A",), {"Y": "A *"})
