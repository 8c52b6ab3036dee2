from swarm_tally.cells.common import column_pin, gate_pin, gate_pin_span, row_cell
from swarm_tally.maze import Maze, Point
from swarm_tally.layout import Diff, Gate
from swarm_tally.logic import Logic

SUMMARY = "Non-inverting delay element, the δ of the hardened latch and of the column's hit filters."
PORTS = [("A", "input"), ("Y", "output"), ("VDD", "inout"), ("VSS", "inout")]
LOGIC = Logic(("A",), {"Y": "A"})
SEQUENCE = "A+ A-"

# an input stage of two inverters, two long-channel stages that set the delay, then a small stage so that the slow
# edge of the second long stage drives only a narrow inverter before the output; the wider PMOS of the first long
# stage evens out rise and fall, so that the slower edge stays under the 2 ns between two HIT pulses at slow
INPUT_N, INPUT_P = 300, 300
BUFFER_N, BUFFER_P = 740, 1120
DELAY_W, DELAY_L = 150, 1000
DELAY_WP = 250
SMALL_N, SMALL_P = 150, 150
OUTPUT_N, OUTPUT_P = 740, 1120
WIDTHS = ((INPUT_N, INPUT_P, 0), (BUFFER_N, BUFFER_P, 0), (DELAY_W, DELAY_WP, DELAY_L), (DELAY_W, DELAY_W, DELAY_L),
          (SMALL_N, SMALL_P, 0), (OUTPUT_N, OUTPUT_P, 0))


def stages(nets, pads=("lo",) * 6, grid=False):
    """The six gates of the chain, driven by nets[0] to nets[5] with their contacts at pads; the latch draws its data
    input stage and δ from the same gates."""
    return tuple(Gate(net, wn, wp, length, pad=pad, grid=grid and number == 0)
                 for number, (net, pad, (wn, wp, length)) in enumerate(zip(nets, pads, WIDTHS)))


def draw(rules, layers):
    first, buffer, long1, long2, small, output = stages(("A", "n1", "n2", "n3", "n4", "n5"))
    n1, n2, n3, n4, n5, y = (Diff(net, net) for net in ("n1", "n2", "n3", "n4", "n5", "Y"))
    islands = [
        [n1, first, Diff("VSS", "VDD"), buffer, n2],
        [n3, long1, Diff("VSS", "VDD"), long2, n4],
        [n5, small, Diff("VSS", "VDD"), output, y],
    ]
    cell, stacks = row_cell("sw_dly_1", rules, layers, islands)

    nets = {diff.n: [Point(diff, "c"), Point(gate, "g")]
            for diff, gate in ((n1, buffer), (n2, long1), (n3, long2), (n4, small), (n5, output))}
    maze = Maze(cell, stacks)
    maze.column(y, "Y")
    maze.claim(first.x, "A", *gate_pin_span(cell, stacks, first))
    maze.wire(nets)

    gate_pin(cell, stacks, first, "A")
    column_pin(cell, stacks, y, "Y")
    return cell
