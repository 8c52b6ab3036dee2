from swarm_tally.cells.common import column_pin, gate_pin, row_cell
from swarm_tally.layout import Diff, Gate
from swarm_tally.logic import Logic

SUMMARY = "Inverting two-input Muller C-element. Y falls when A and B are both high, rises when both are low, and holds while they differ."
PORTS = [("A", "input"), ("B", "input"), ("Y", "output"), ("VDD", "inout"), ("VSS", "inout")]
LOGIC = Logic(("A", "B"), {"Y": "IQ"}, "IQ", ("H H : - : L", "L L : - : H", "H L : - : N", "L H : - : N"))

# every arc and every hold edge once, from A and B low
SEQUENCE = "B+ A+ A- B- A+ B+ B- A-"

# series stack at kit inverter width, keeper W/L a tenth of either stack's or less
STACK_N, STACK_P = 740, 1120
SENSE_N, SENSE_P = 300, 300
KEEPER_W, KEEPER_L = 150, 500


def draw(rules, layers):
    sense = Gate("Y", SENSE_N, SENSE_P, pad="lo")
    keeper = Gate("YB", KEEPER_W, KEEPER_W, KEEPER_L, pad="hi")
    gate_b = Gate("B", STACK_N, STACK_P, pad="lo")
    gate_a = Gate("A", STACK_N, STACK_P, pad="lo")
    yb = Diff("YB", "YB")
    y = Diff("Y", "Y")
    island = [yb, sense, Diff("VSS", "VDD"), keeper, y, gate_b, Diff(None, None), gate_a, Diff("VSS", "VDD")]
    cell, stacks = row_cell("sw_celem2_1", rules, layers, [island])

    stacks.column(yb)
    stacks.track("hi", yb.x, keeper.x)
    column_pin(cell, stacks, y, "Y")
    stacks.track("lo", sense.x, y.x)
    gate_pin(cell, stacks, gate_a, "A")
    gate_pin(cell, stacks, gate_b, "B")
    return cell
