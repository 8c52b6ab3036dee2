from swarm_tally.cells.common import column_pin, gate_pin, gate_pin_span, row_cell
from swarm_tally.maze import Maze, Point
from swarm_tally.layout import Diff, Gate
from swarm_tally.logic import Logic
from swarm_tally.cells import sw_dly_1

SUMMARY = ("Time-redundant hardened latch, transparent while GATE is high. D reaches the storage ring twice, "
           "at once and through δ, so a pulse on D shorter than δ is not stored.")
PORTS = [("D", "input"), ("GATE", "input"), ("Q", "output"), ("VDD", "inout"), ("VSS", "inout")]
LOGIC = Logic(("D", "GATE"), {"Q": "IQ"}, "IQ", ("H H : - : H", "L H : - : L", "- L : - : N"),
              latch={"data_in": "D", "enable": "GATE"})

# every arc, and D moving both ways while the latch holds either level, from D, GATE and Q low
SEQUENCE = "GATE+ D+ D- GATE- D+ D- D+ GATE+ GATE- D- D+ D- GATE+ GATE-"

# storage nets, 1 where the net carries the stored value and 0 where it carries its complement
STORAGE = {"X1": 1, "X5": 1, "X2": 1, "X3": 0, "X4": 0, "NQ": 0}

# output of δ, where the delayed copy of D enters the ring
DELAY_NET = "X6"

# ring, write and clock devices
RING_N, RING_P = 300, 300
CLOCK_N, CLOCK_P = 300, 420
# output stage at three times the kit inverter, one finger each
OUTPUT_N, OUTPUT_P = 740, 1120
OUTPUT_FINGERS = 3
KEEPER_W, KEEPER_L = 150, 500


def strips(diff):
    """A diffusion's NMOS and PMOS contacts, which the router joins where the gap is free."""
    return [Point(diff, "n"), Point(diff, "p")]


def ring(net, net_p=None):
    return Gate(net, RING_N, RING_P, net_p=net_p)


def draw(rules, layers):
    # δ is sw_dly_1's own gates; two 1 µm gates take fewer sites than stacks of shorter ones
    d1, d2, d3, d4 = sw_dly_1.stages(("D", "DL1", "DL2", "DL3"), pads=("lo",) * 4, grid=True)
    dl1, dl2, dl3 = Diff("DL1", "DL1"), Diff("DL2", "DL2"), Diff("DL3", "DL3")

    tg2, tg3 = ring("GATE", "GB2"), ring("GB2", "GATE")
    hc3, hc1 = ring("X4", "X3"), ring("X5", "X1")
    hc2, hc4_rail, hc4_node, tg1 = ring("X1", "X5"), ring("X3", "X4"), ring("GB1", "GATE"), ring("GATE", "GB1")
    x6, x2, x3, x4, d = Diff("X6", "X6"), Diff("X2", "X2"), Diff("X3", "X3"), Diff("X4", "X4"), Diff("D", "D")
    x5_write, x5_hold = Diff("X5", "X5"), Diff("X5", "X5")
    x1_hold, x1_write = Diff("X1", "X1"), Diff("X1", "X1")

    # each clock inverter sits between the two clocked columns it drives, so GATE and its
    # complement change sides of the gap at the inverter and need one track each
    clock1 = Gate("GATE", CLOCK_N, CLOCK_P, grid=True)
    clock2 = Gate("GATE", CLOCK_N, CLOCK_P)
    gb1, gb2 = Diff("GB1", "GB1"), Diff("GB2", "GB2")

    keeper = Gate("Q", KEEPER_W, KEEPER_W, KEEPER_L)
    ce = [Gate(net, OUTPUT_N, OUTPUT_P) for net in ("X5", "X1", "X1", "X5", "X5", "X1")]
    inverter = [Gate("NQ", OUTPUT_N, OUTPUT_P) for _ in range(OUTPUT_FINGERS)]
    nq_keeper, nq_ce = Diff("NQ", "NQ"), Diff("NQ", "NQ")
    q_columns = [Diff("Q", "Q", grid=True), Diff("Q", "Q")]

    def rail():
        return Diff("VSS", "VDD")

    islands = [
        [dl1, d1, rail(), d2, dl2],
        [dl3, d3, rail(), d4, x6, tg2, x5_write],
        [gb2, clock2, rail()],
        [x5_hold, tg3, x2, hc3, rail(), hc1, x3],
        ring_hold := [x4, hc2, rail(), hc4_rail, Diff(None, None), hc4_node, x1_hold],
        [rail(), clock1, gb1],
        [x1_write, tg1, d],
        [rail(), keeper, nq_keeper, ce[0], Diff(None, None), ce[1], rail(), ce[2], Diff(None, None), ce[3], nq_ce,
         ce[4], Diff(None, None), ce[5], rail(), inverter[0], q_columns[0], inverter[1], rail(), inverter[2], q_columns[1]],
    ]
    # the gap between the ring halves is widened by one wire so that X3 and X4 can cross it
    cell, stacks = row_cell("sw_trlat_1", rules, layers, islands, tight=True, feeds={islands.index(ring_hold)})

    nets = {
        "GATE": [Point(tg2, "gn"), Point(tg3, "gp"), Point(clock2, "g"), Point(hc4_node, "gp"), Point(tg1, "gn"),
                 Point(clock1, "g")],
        "GB1": [Point(hc4_node, "gn"), Point(tg1, "gp"), Point(gb1, "c")],
        "GB2": [Point(tg2, "gp"), Point(tg3, "gn"), Point(gb2, "c")],
        "D": [Point(d, "c"), Point(d1, "g")],
        "X1": [Point(hc1, "gp"), Point(hc2, "gn"), *strips(x1_hold), *strips(x1_write)]
              + [Point(gate, "g") for gate in ce if gate.net == "X1"],
        "X5": [*strips(x5_write), *strips(x5_hold), Point(hc1, "gn"), Point(hc2, "gp")]
              + [Point(gate, "g") for gate in ce if gate.net == "X5"],
        "X3": [*strips(x3), Point(hc3, "gp"), Point(hc4_rail, "gn")],
        "X4": [*strips(x4), Point(hc3, "gn"), Point(hc4_rail, "gp")],
        "DL1": [Point(dl1, "c"), Point(d2, "g")],
        "DL2": [Point(dl2, "c"), Point(d3, "g")],
        "DL3": [Point(dl3, "c"), Point(d4, "g")],
        "NQ": [Point(nq_keeper, "c"), Point(nq_ce, "c")] + [Point(gate, "g") for gate in inverter],
        "Q": [Point(column, "c") for column in q_columns] + [Point(keeper, "g")],
    }
    maze = Maze(cell, stacks)
    for diff in (x6, x2):
        maze.column(diff, diff.n)
    pins = [(d1, "D"), (clock1, "GATE")]
    for gate, net in pins:
        maze.claim(gate.x, net, *gate_pin_span(cell, stacks, gate))
    maze.wire(nets)

    for gate, net in pins:
        gate_pin(cell, stacks, gate, net)
    column_pin(cell, stacks, q_columns[0], "Q")
    return cell
