from swarm_tally.cells.common import column_pin, gate_pin, row_cell
from swarm_tally.layout import Diff, Gate
from swarm_tally.logic import Logic

SUMMARY = "Non-inverting delay element, the δ of the hardened latch and of the column's hit filters."
PORTS = [("A", "input"), ("Y", "output"), ("VDD", "inout"), ("VSS", "inout")]
LOGIC = Logic(("A",), {"Y": "A"})
SEQUENCE = "A+ A-"

# two long-channel stages set the delay; the wider PMOS of the first evens out rise and fall
DELAY_W, DELAY_L = 150, 1000
DELAY_WP = 200
INPUT_N, INPUT_P = 300, 300
OUTPUT_N, OUTPUT_P = 500, 740


def stages(nets, pads=("lo", "hi", "lo", "lo"), grid=False):
    """The four gates of δ, driven by nets[0] to nets[3] with their contacts at pads; the latch draws its δ from the
    same gates."""
    widths = ((INPUT_N, INPUT_P, 0), (DELAY_W, DELAY_WP, DELAY_L), (DELAY_W, DELAY_W, DELAY_L), (OUTPUT_N, OUTPUT_P, 0))
    return tuple(Gate(net, wn, wp, length, pad=pad, grid=grid and number == 0)
                 for number, (net, pad, (wn, wp, length)) in enumerate(zip(nets, pads, widths)))


def draw(rules, layers):
    first, second, third, fourth = stages(("A", "n1", "n2", "n3"))
    n1, n2, n3, y = Diff("n1", "n1"), Diff("n2", "n2"), Diff("n3", "n3"), Diff("Y", "Y")
    islands = [
        [n1, first, Diff("VSS", "VDD"), second, n2],
        [Diff("VSS", "VDD"), third, n3],
        [Diff("VSS", "VDD"), fourth, y],
    ]
    cell, stacks = row_cell("sw_dly_1", rules, layers, islands)

    for diff, gate, level in ((n1, second, "hi"), (n2, third, "lo"), (n3, fourth, "lo")):
        stacks.column(diff)
        stacks.track(level, diff.x, gate.x)
    gate_pin(cell, stacks, first, "A")
    column_pin(cell, stacks, y, "Y")
    return cell
