from swarm_tally.cells.common import column_pin, gate_pin, gate_pin_span, row_cell
from swarm_tally.maze import Maze, Point
from swarm_tally.layout import Diff, Gate, fingers
from swarm_tally.logic import Logic
from swarm_tally.cells import sw_dly_1

SUMMARY = ("Time-redundant hardened latch, transparent while GATE is high. D reaches the storage ring twice, "
           "at once and through δ, so that the latch filters a short pulse on D.")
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
# a stage whose D is a strike-prone internal net takes its input inverter at the kit's size and DI from two fingers,
# so that a 250 fC strike on DL1, DI or an open X1 ends well inside δ
STRONG_INPUT_N, STRONG_INPUT_P = 740, 1120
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


class Stage:
    """Islands and nets of one latch, with its nets named under prefix. open_low makes the stage transparent while its
    clock is low: the first inverter of each clock path then drives the write gates' NMOS, at the back inverter's
    sizes, and the back inverter their PMOS. pins names the ports whose gate or column sits on the access grid."""

    def __init__(self, prefix="", data="D", clock="GATE", output="Q", open_low=False, pins=("D", "GATE", "Q"),
                 strong_input=False):
        def p(net):
            return prefix + net

        self.prefix = prefix
        # the data input stage and δ are sw_dly_1's own gates; TG1 takes DI, the input stage's second inverter
        d1, di_inverter, long1, long2, small, out = sw_dly_1.stages((data, p("DL1"), p("DI"), p("DL2"), p("DL3"), p("DL4")),
                                                                    pads=("lo", "hi", "lo", "lo", "lo", "lo"),
                                                                    grid="D" in pins)
        dl1, di, dl2, dl3, dl4, x6 = (Diff(net, net) for net in (p("DL1"), p("DI"), p("DL2"), p("DL3"), p("DL4"), p("X6")))
        if strong_input:
            d1.wn, d1.wp = STRONG_INPUT_N, STRONG_INPUT_P

        tg1, tg2 = write(p("G1"), p("GB1")), write(p("G2"), p("GB2"))
        tg3, hc3 = ring(p("GB2"), p("G2")), hold(p("X4"), p("X3"))
        hc4_rail, hc4_node = hold(p("X3"), p("X4")), hold(p("GB1"), p("G1"))
        # HC1 and HC2 take X1 and X5 on opposite halves, so that one of them conducts while X1 and X5 differ
        hc1, hc2 = half(p("X5"), p("X1")), half(p("X1"), p("X5"))
        x2, x3, x4 = Diff(p("X2"), p("X2")), Diff(p("X3"), p("X3")), Diff(p("X4"), p("X4"))
        x1, x5 = Diff(p("X1"), p("X1")), Diff(p("X5"), p("X5"))

        # each clock path is an inverter from the clock and one back; the two from the clock stand side by side
        first = (CLOCK_N, CLOCK_P) if not open_low else (BACK_N, BACK_P)
        back = (BACK_N, BACK_P) if not open_low else (CLOCK_N, CLOCK_P)
        first1, back1_out = (p("GB1"), p("G1")) if not open_low else (p("G1"), p("GB1"))
        first2, back2_out = (p("GB2"), p("G2")) if not open_low else (p("G2"), p("GB2"))
        clock1, back1 = Gate(clock, *first, grid="GATE" in pins), Gate(first1, *back)
        clock2, back2 = Gate(clock, *first), Gate(first2, *back)
        gb1, g1, gb2, g2 = Diff(first1, first1), Diff(back1_out, back1_out), Diff(first2, first2), Diff(back2_out, back2_out)

        keeper = Gate(output, KEEPER_W, KEEPER_W, KEEPER_L)
        ce = [Gate(p(net), OUTPUT_N, OUTPUT_P) for net in ("X5", "X1", "X1", "X5", "X5", "X1")]
        inverter = [Gate(p("NQ"), OUTPUT_N, OUTPUT_P) for _ in range(OUTPUT_FINGERS)]
        nq_keeper, nq_ce = Diff(p("NQ"), p("NQ")), Diff(p("NQ"), p("NQ"))
        q_columns = [Diff(output, output, grid="Q" in pins), Diff(output, output)]

        def rail():
            return Diff("VSS", "VDD")

        def gap():
            return Diff(None, None)

        # δ's long stages, the input stage with TG1, HC4 and the first clock path's second inverter, both inverters from
        # the clock, the rest of the ring with δ's output and the second clock path's second inverter, HC1 and HC2, the
        # output stage
        write1 = [tg1, x1, hc4_node, gap(), hc4_rail, rail(), back1, g1]
        if strong_input:
            # DI from two fingers, and TG1 in an island of its own that starts from a second DI column
            inputs = [dl1, d1] + fingers(p("DL1"), ("VSS", "VDD"), (p("DI"), p("DI")), 2, di_inverter.wn, di_inverter.wp,
                                         pad=di_inverter.pad)
            di = inputs[4]
            write1 = [Diff(p("DI"), p("DI"))] + write1
            input_islands = [inputs, write1]
        else:
            input_islands = [[dl1, d1, rail(), di_inverter, di] + write1]
        self.islands = [
            [dl2, long1, rail(), long2, dl3],
            *input_islands,
            [gb1, clock1, rail(), clock2, gb2],
            [dl4, small, rail(), out, x6, tg2, x5, tg3, x2, hc3, rail(), back2, g2],
            [x3, hc1, rail(), hc2, x4],
            [rail(), keeper, nq_keeper, ce[0], gap(), ce[1], rail(), ce[2], gap(), ce[3], nq_ce, ce[4], gap(), ce[5], rail(),
             inverter[0], q_columns[0], inverter[1], rail(), inverter[2], q_columns[1]],
        ]
        clock_halves = {
            p("GB1"): [Point(tg1, "gp"), Point(hc4_node, "gn")],
            p("G1"): [Point(tg1, "gn"), Point(hc4_node, "gp")],
            p("GB2"): [Point(tg2, "gp"), Point(tg3, "gn")],
            p("G2"): [Point(tg2, "gn"), Point(tg3, "gp")],
        }
        clock_points = {first1: [Point(gb1, "c"), Point(back1, "g")], back1_out: [Point(g1, "c")],
                        first2: [Point(gb2, "c"), Point(back2, "g")], back2_out: [Point(g2, "c")]}
        self.nets = {
            clock: [Point(clock1, "g"), Point(clock2, "g")],
            **{net: clock_points[net] + clock_halves[net] for net in (p("GB1"), p("G1"), p("GB2"), p("G2"))},
            p("DL1"): [Point(dl1, "c"), Point(input_islands[0][3], "g")],
            p("DI"): [Point(di, "c"), Point(long1, "g")] + ([Point(write1[0], "c")] if strong_input else []),
            p("DL2"): [Point(dl2, "c"), Point(long2, "g")],
            p("DL3"): [Point(dl3, "c"), Point(small, "g")],
            p("DL4"): [Point(dl4, "c"), Point(out, "g")],
            p("X1"): [Point(hc1, "gp"), Point(hc2, "gn"), *strips(x1)]
                     + [Point(gate, "g") for gate in ce if gate.net == p("X1")],
            p("X5"): [*strips(x5), Point(hc1, "gn"), Point(hc2, "gp")]
                     + [Point(gate, "g") for gate in ce if gate.net == p("X5")],
            p("X3"): [Point(x3, "c"), Point(hc3, "gp"), Point(hc4_rail, "gn")],
            p("X4"): [Point(x4, "c"), Point(hc3, "gn"), Point(hc4_rail, "gp")],
            p("NQ"): [Point(nq_keeper, "c"), Point(nq_ce, "c")] + [Point(gate, "g") for gate in inverter],
            output: [Point(column, "c") for column in q_columns] + [Point(keeper, "g")],
        }
        # columns joined straight across before routing
        self.columns = [(x6, x6.n), (x2, x2.n)]
        self.data_gate, self.clock_gate, self.output_columns = d1, clock1, q_columns
        self.clock_gates = (clock1, clock2)

    def reordered(self, order):
        """The islands in another order, given as indices into the usual one."""
        self.islands = [self.islands[index] for index in order]
        return self

    def mirrored(self):
        """The stage drawn right to left."""
        self.islands = [island[::-1] for island in self.islands[::-1]]
        return self


def draw(rules, layers):
    stage = Stage()
    # a feed before the output stage, without which X1 and X5 find no way through to CE1
    cell, stacks = row_cell("sw_trlat_1", rules, layers, stage.islands, tight=True, feeds=(5,))

    maze = Maze(cell, stacks)
    for diff, net in stage.columns:
        maze.column(diff, net)
    pins = [(stage.data_gate, "D"), (stage.clock_gate, "GATE")]
    for gate, net in pins:
        maze.claim(gate.x, net, *gate_pin_span(cell, stacks, gate))
    # the output stage's nets first, in which order the first schedule finds a routing
    maze.wire(dict(reversed(stage.nets.items())))

    for gate, net in pins:
        gate_pin(cell, stacks, gate, net)
    column_pin(cell, stacks, stage.output_columns[0], "Q")
    return cell
