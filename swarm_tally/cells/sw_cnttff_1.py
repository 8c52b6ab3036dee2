from swarm_tally import FlowError
from swarm_tally.cells.common import column_pin, gate_pin, gate_pin_span, row_cell
from swarm_tally.cells.sw_trlat_1 import OUTPUT_FINGERS, OUTPUT_N, OUTPUT_P, Stage
from swarm_tally.cells import sw_dly_1
from swarm_tally.layout import Diff, Gate
from swarm_tally.logic import Logic
from swarm_tally.maze import Maze, Point

SUMMARY = ("Toggle bit with duplicated reset. Q toggles on every rising edge of CLK and is cleared while RESET_B is low. "
           "Master and slave are each built as sw_trlat_1, and RESET_B reaches X1 of both at once and X5 of both "
           "through a delay of its own, by two separate branches.")
PORTS = [("CLK", "input"), ("RESET_B", "input"), ("Q", "output"), ("Q_N", "output"), ("VDD", "inout"), ("VSS", "inout")]
LOGIC = Logic(("CLK", "RESET_B"), {"Q": "IQ", "Q_N": "IQN"}, "IQ",
              flipflop={"clocked_on": "CLK", "next_state": "IQN", "clear": "!RESET_B"})

# every arc, both clock edges in reset and at either stored value, RESET_B released at either clock level and
# pulsed while Q is low, from CLK and RESET_B low
SEQUENCE = "RESET_B+ CLK+ CLK- CLK+ CLK- RESET_B- RESET_B+ CLK+ RESET_B- RESET_B+ CLK- CLK+ CLK- RESET_B- CLK+ CLK-"

# nets of one stage, named as in sw_trlat_1 with the stage's prefix
MASTER, SLAVE = "M_", "S_"
RING = {"X1": 1, "X5": 1, "X2": 1, "X3": 0, "X4": 0, "NQ": 0}

# storage nets at each clock level, 1 where the net carries Q and 0 where it carries Q_N; with CLK low the master
# is open and follows Q_N, with CLK high it holds Q and the slave follows it
STORAGE = {
    "clk_low": {**{MASTER + net: 1 - level for net, level in RING.items()}, **{SLAVE + net: level for net, level in RING.items()}},
    "clk_high": {**{MASTER + net: level for net, level in RING.items()}, **{SLAVE + net: level for net, level in RING.items()}},
}
HOLDS = {"clk_low": {"CLK": 0, "RESET_B": 1}, "clk_high": {"CLK": 1, "RESET_B": 1}}

# each stage's output stage: CE1 takes X1 and X5 and drives NQ, which the keeper holds from the stage's output
KEEPERS = {"master": ("M_X1", "M_X5", "M_NQ", "M_Q"), "slave": ("S_X1", "S_X5", "S_NQ", "Q")}

# the open stage's data input nets, struck as an SET on that stage's D
DATA_NETS = {"clk_low": ("M_DL1", "M_DI"), "clk_high": ("S_DL1", "S_DI")}


# each stage from its output stage outwards: F, the input inverters, E, TG1 with HC4, A, C and D of sw_trlat_1.Stage
ORDER = (6, 1, 5, 2, 0, 3, 4)
# RB2's long stages are longer than δ's, because X1 takes about a third of a nanosecond to come back after RB1
# releases it, and the reset filter is RB2's delay less that
RESET_DELAY_L = 1500
# reset pull devices, as wide as the widest NMOS of the stages
PULL_W = 740
BRANCH_N, BRANCH_P = 740, 1120
# QC's inverter at two kit inverters, which holds QC against a strike as well as inv1 holds Q
QC_FINGERS = 2


def rail():
    return Diff("VSS", "VDD")


def pulls(net, left, right):
    """NMOS pulling left and right to VSS while net is high."""
    return [Diff(left, None), Gate(net, PULL_W, 0), Diff("VSS", None), Gate(net, PULL_W, 0), Diff(right, None)]


def pass_track(cell, maze, stacks, gates, net):
    """Metal2 below the lowest track, over the VSS rail, joining gates of net that lie far apart. Each gate takes a
    Metal2 stub up to a via on the lowest track and Metal1 from there to its pad, which the router then keeps clear.
    The track holds no via, so the rail below it is never reached."""
    r = cell.rules
    low = maze.ys[0]
    y = low - (r.nm("V1.a") + 2 * r.nm("M2.c") + r.nm("M2.b"))
    half = maze.m2_half
    # rows flip at the rail, so the next row's own pass track lies mirrored below this one
    if 2 * (y - half) < r.nm("M2.b"):
        raise FlowError(f"{cell.name}: the pass track at {y} nm comes too close to the next row's")
    xs = sorted(gate.x for gate in gates)
    cell.box("Metal2", xs[0] - half, y - half, xs[-1] + half, y + half)
    for gate in gates:
        pad = stacks.pad_span(gate)
        cell.box("Metal2", gate.x - half, y - half, gate.x + half, low)
        cell.via1(gate.x, low)
        cell.metal1(gate.x - maze.half_wire, low, gate.x + maze.half_wire, pad[0])
        maze.claim(gate.x, net, low - maze.pad_half, pad[1])
        maze.reserve_via(gate.x, 0, f"{net}/pass")


def draw(rules, layers):
    # both stages face the middle with their output stages, so that Q_N and M_Q stay short; the clock paths stand
    # at the far ends, joined by CLK on the pass track
    master = Stage("M_", data="Q_N", clock="CLK", output="M_Q", open_low=True, pins=("GATE",), strong_input=True)
    slave = Stage("S_", data="M_Q", clock="CLK", output="Q", pins=("Q",), strong_input=True)
    master.reordered(ORDER).mirrored()
    slave.reordered(ORDER)

    # RB1: one inverter from RESET_B, and the pulls on both X1
    pull1 = pulls("R1", "M_X1", "S_X1")
    rb1 = Gate("RESET_B", BRANCH_N, BRANCH_P, grid=True)
    r1 = Diff("R1", "R1")
    # Q_N as strong as inv1, from S_NQ through QC, so that neither output waits for the other's edge
    qn_gates = [Gate("QC", OUTPUT_N, OUTPUT_P) for _ in range(OUTPUT_FINGERS)]
    qn_columns = [Diff("Q_N", "Q_N", grid=True), Diff("Q_N", "Q_N")]
    qc_gates = [Gate("S_NQ", OUTPUT_N, OUTPUT_P) for _ in range(QC_FINGERS)]
    qc_column = Diff("QC", "QC")
    # RB2: sw_dly_1's stages less its second, from RESET_B to R2, and the pulls on both X5
    first, _, long1, long2, small, output = sw_dly_1.stages(("RESET_B", None, "RD1", "RD2", "RD3", "RD4"))
    long1.length = long2.length = RESET_DELAY_L
    rd1, rd2, rd3, rd4, r2 = (Diff(net, net) for net in ("RD1", "RD2", "RD3", "RD4", "R2"))
    pull2 = pulls("R2", "M_X5", "S_X5")

    islands = master.islands + [
        pull1,
        [rail(), rb1, r1],
        [rail(), qc_gates[0], qc_column, qc_gates[1], rail(), qn_gates[0], qn_columns[0], qn_gates[1], rail(),
         qn_gates[2], qn_columns[1]],
        [rd1, first, rail(), long1, rd2],
        [rd3, long2, rail(), small, rd4],
        [rail(), output, r2],
        pull2,
    ] + slave.islands
    # feeds on both sides of each stage's TG1 and HC4, where its clock and ring nets meet
    cell, stacks = row_cell("sw_cnttff_1", rules, layers, islands, tight=True, feeds=(3, 4, 17, 18))

    nets = {
        **{("CLK/master" if net == "CLK" else net): points for net, points in master.nets.items()},
        **{("CLK/slave" if net == "CLK" else net): points for net, points in slave.nets.items()},
        "R1": [Point(r1, "c"), Point(pull1[1], "g"), Point(pull1[3], "g")],
        "RESET_B": [Point(rb1, "g"), Point(first, "g")],
        "RD1": [Point(rd1, "c"), Point(long1, "g")],
        "RD2": [Point(rd2, "c"), Point(long2, "g")],
        "RD3": [Point(rd3, "c"), Point(small, "g")],
        "RD4": [Point(rd4, "c"), Point(output, "g")],
        "R2": [Point(r2, "c"), Point(pull2[1], "g"), Point(pull2[3], "g")],
        "Q_N": [Point(column, "c") for column in qn_columns] + [Point(master.data_gate, "g")],
        "QC": [Point(qc_column, "c")] + [Point(gate, "g") for gate in qn_gates],
    }
    nets["S_NQ"] = nets["S_NQ"] + [Point(gate, "g") for gate in qc_gates]
    nets["M_Q"] = nets["M_Q"] + [Point(slave.data_gate, "g")]
    for name, diff in (("M_X1", pull1[0]), ("S_X1", pull1[4]), ("M_X5", pull2[0]), ("S_X5", pull2[4])):
        nets[name] = nets[name] + [Point(diff, "n")]

    maze = Maze(cell, stacks)
    for stage in (master, slave):
        for diff, net in stage.columns:
            maze.column(diff, net)
    pins = [(master.clock_gate, "CLK"), (rb1, "RESET_B")]
    for gate, net in pins:
        maze.claim(gate.x, net, *gate_pin_span(cell, stacks, gate))
    pass_track(cell, maze, stacks, [master.clock_gates[1], slave.clock_gates[0]], "CLK")
    # the output stages' nets first, with pressure that starts low and grows slowly, which is the schedule that routes
    # this cell
    maze.wire(dict(reversed(nets.items())), schedules=((0.2, 1.1, 4.0, False),))

    for gate, net in pins:
        gate_pin(cell, stacks, gate, net)
    column_pin(cell, stacks, slave.output_columns[0], "Q")
    column_pin(cell, stacks, qn_columns[0], "Q_N")
    return cell


