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

# devices of each stage, for the supply-split energy bench
STAGES = {
    "clock": ("XMP1", "XMN1", "XMP23", "XMN23", "XMP2", "XMN2", "XMP24", "XMN24"),
    "input": ("XMP11", "XMN11", "XMP25", "XMN25"),
    "write": ("XMP3", "XMN3", "XMP4", "XMN4", "XMP5", "XMN5"),
    "HC4": ("XMP6", "XMP7", "XMN7", "XMN6"),
    "HC1": ("XMP8", "XMN8"),
    "HC2": ("XMP10", "XMN10"),
    "HC3": ("XMP9", "XMN9"),
    "delta": ("XMP12", "XMN12", "XMP13", "XMN13", "XMP28", "XMN28"),
    "delta_out": ("XMP14", "XMN14"),
    "CE1": ("XMP15", "XMP16", "XMN16", "XMN15", "XMP19", "XMP20", "XMN20", "XMN19", "XMP21", "XMP22", "XMN22", "XMN21"),
    "inv1": ("XMP17", "XMN17"),
    "keeper": ("XMP18", "XMN18"),
}

# output of δ, where the delayed copy of D enters the ring
DELAY_NET = "X6"

# ring and clock devices; the write gates are wider, so that X1 and X5 follow GATE as fast as in the first cut, and
# HC3 and HC4 narrower, because X3 and X4 are charged on every falling D edge
RING_N, RING_P = 300, 300
HOLD_N, HOLD_P = 200, 200
WRITE_N, WRITE_P = 500, 480
# each clock path: an inverter from GATE, then a wider one back that drives the write gates' NMOS
CLOCK_N, CLOCK_P = 450, 420
BACK_N, BACK_P = 300, 840
# output stage at three times the kit inverter, one finger each
OUTPUT_N, OUTPUT_P = 740, 1120
OUTPUT_FINGERS = 3
KEEPER_W, KEEPER_L = 150, 500
# HC1 and HC2 long, so that the one whose inputs disagree draws little current for the δ after every D edge
HALF_W, HALF_L = 150, 500


def strips(diff):
    """A diffusion's NMOS and PMOS contacts, which the router joins where the gap is free."""
    return [Point(diff, "n"), Point(diff, "p")]


def ring(net, net_p=None):
    return Gate(net, RING_N, RING_P, net_p=net_p)


def hold(net, net_p=None):
    return Gate(net, HOLD_N, HOLD_P, net_p=net_p)


def half(net, net_p):
    return Gate(net, HALF_W, HALF_W, HALF_L, net_p=net_p)


def write(net, net_p):
    return Gate(net, WRITE_N, WRITE_P, net_p=net_p)


def draw(rules, layers):
    # the data input stage and δ are sw_dly_1's own gates; TG1 takes DI, the input stage's second inverter
    d1, di_inverter, long1, long2, small, output = sw_dly_1.stages(("D", "DL1", "DI", "DL2", "DL3", "DL4"),
                                                                   pads=("lo", "hi", "lo", "lo", "lo", "lo"), grid=True)
    dl1, di, dl2, dl3, dl4, x6 = (Diff(net, net) for net in ("DL1", "DI", "DL2", "DL3", "DL4", "X6"))

    tg1, tg2 = write("G1", "GB1"), write("G2", "GB2")
    tg3, hc3 = ring("GB2", "G2"), hold("X4", "X3")
    hc4_rail, hc4_node = hold("X3", "X4"), hold("GB1", "G1")
    # HC1 and HC2 take X1 and X5 on opposite halves, so that one of them conducts while X1 and X5 differ
    hc1, hc2 = half("X5", "X1"), half("X1", "X5")
    x2, x3, x4 = Diff("X2", "X2"), Diff("X3", "X3"), Diff("X4", "X4")
    x1, x5 = Diff("X1", "X1"), Diff("X5", "X5")

    # each clock path is an inverter from GATE and one back; the two from GATE stand side by side to keep GATE short
    clock1, back1 = Gate("GATE", CLOCK_N, CLOCK_P, grid=True), Gate("GB1", BACK_N, BACK_P)
    clock2, back2 = Gate("GATE", CLOCK_N, CLOCK_P), Gate("GB2", BACK_N, BACK_P)
    gb1, g1, gb2, g2 = Diff("GB1", "GB1"), Diff("G1", "G1"), Diff("GB2", "GB2"), Diff("G2", "G2")

    keeper = Gate("Q", KEEPER_W, KEEPER_W, KEEPER_L)
    ce = [Gate(net, OUTPUT_N, OUTPUT_P) for net in ("X5", "X1", "X1", "X5", "X5", "X1")]
    inverter = [Gate("NQ", OUTPUT_N, OUTPUT_P) for _ in range(OUTPUT_FINGERS)]
    nq_keeper, nq_ce = Diff("NQ", "NQ"), Diff("NQ", "NQ")
    q_columns = [Diff("Q", "Q", grid=True), Diff("Q", "Q")]

    def rail():
        return Diff("VSS", "VDD")

    def gap():
        return Diff(None, None)

    # δ's long stages, the input stage with TG1, HC4 and the first clock path's second inverter, both inverters from GATE,
    # the rest of the ring with δ's output and the second clock path's second inverter, HC1 and HC2, the output stage
    islands = [
        [dl2, long1, rail(), long2, dl3],
        [dl1, d1, rail(), di_inverter, di, tg1, x1, hc4_node, gap(), hc4_rail, rail(), back1, g1],
        [gb1, clock1, rail(), clock2, gb2],
        [dl4, small, rail(), output, x6, tg2, x5, tg3, x2, hc3, rail(), back2, g2],
        [x3, hc1, rail(), hc2, x4],
        [rail(), keeper, nq_keeper, ce[0], gap(), ce[1], rail(), ce[2], gap(), ce[3], nq_ce, ce[4], gap(), ce[5], rail(),
         inverter[0], q_columns[0], inverter[1], rail(), inverter[2], q_columns[1]],
    ]
    # a feed before the output stage, without which X1 and X5 find no way through to CE1
    cell, stacks = row_cell("sw_trlat_1", rules, layers, islands, tight=True, feeds=(5,))

    nets = {
        "GATE": [Point(clock1, "g"), Point(clock2, "g")],
        "GB1": [Point(gb1, "c"), Point(back1, "g"), Point(tg1, "gp"), Point(hc4_node, "gn")],
        "G1": [Point(g1, "c"), Point(tg1, "gn"), Point(hc4_node, "gp")],
        "GB2": [Point(gb2, "c"), Point(back2, "g"), Point(tg2, "gp"), Point(tg3, "gn")],
        "G2": [Point(g2, "c"), Point(tg2, "gn"), Point(tg3, "gp")],
        "DL1": [Point(dl1, "c"), Point(di_inverter, "g")],
        "DI": [Point(di, "c"), Point(long1, "g")],
        "DL2": [Point(dl2, "c"), Point(long2, "g")],
        "DL3": [Point(dl3, "c"), Point(small, "g")],
        "DL4": [Point(dl4, "c"), Point(output, "g")],
        "X1": [Point(hc1, "gp"), Point(hc2, "gn"), *strips(x1)]
              + [Point(gate, "g") for gate in ce if gate.net == "X1"],
        "X5": [*strips(x5), Point(hc1, "gn"), Point(hc2, "gp")]
              + [Point(gate, "g") for gate in ce if gate.net == "X5"],
        "X3": [Point(x3, "c"), Point(hc3, "gp"), Point(hc4_rail, "gn")],
        "X4": [Point(x4, "c"), Point(hc3, "gn"), Point(hc4_rail, "gp")],
        "NQ": [Point(nq_keeper, "c"), Point(nq_ce, "c")] + [Point(gate, "g") for gate in inverter],
        "Q": [Point(column, "c") for column in q_columns] + [Point(keeper, "g")],
    }
    maze = Maze(cell, stacks)
    for diff in (x6, x2):
        maze.column(diff, diff.n)
    pins = [(d1, "D"), (clock1, "GATE")]
    for gate, net in pins:
        maze.claim(gate.x, net, *gate_pin_span(cell, stacks, gate))
    # the output stage's nets first, in which order the first schedule finds a routing
    maze.wire(dict(reversed(nets.items())))

    for gate, net in pins:
        gate_pin(cell, stacks, gate, net)
    column_pin(cell, stacks, q_columns[0], "Q")
    return cell
