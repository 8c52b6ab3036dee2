sw_cnttff_1, the toggle bit with duplicated reset
================================================

sw_cnttff_1 is one bit of a ripple counter. Q toggles on every rising edge of CLK, and RESET_B low clears Q asynchronously. It is a master stage, transparent while CLK is low, and a slave stage, transparent while CLK is high, each built as the third cut of sw_trlat_1 (doc/trlat.rst) with its own input stage, δ, ring of half C-elements, CE1, keeper and two clock paths. The master's D is Q_N and the slave's D is the master's output M_Q. Q_N is driven from the slave's S\_NQ through a node of its own, QC, so that neither output waits for the other's edge. Its inverter is as strong as inv1, because Q_N clocks the next bit of the counter.

RESET_B reaches the storage through two branches, as in "Redundancy hardening design for single event upset tolerance in a dual interlocked storage cell flip-flop" (section 4.1). RB1 is one inverter from RESET_B, and its output R1 drives two NMOS that pull X1 of the master and of the slave to VSS. RB2 takes RESET_B through a delay chain drawn by the δ generator and drives R2, which pulls X5 of both stages to VSS. A reset therefore forces X1 at once and X5 one delay later, and the rings follow. A low pulse on RESET_B shorter than the delay, less the time X1 takes to come back after R1 falls, forces X1 only and is restored. A strike on R1 or on the delay chain forces one node of each stage, which its ring restores.

The schematic is cells/sw_cnttff_1.spice and the drawing script swarm_tally/cells/sw_cnttff_1.py, which draws both stages with the latch's own stage generator (swarm_tally/cells/sw_trlat_1.py, ``Stage``). Net names carry the stage's prefix: M\_X1 is X1 of the master and S\_X1 that of the slave.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - Q toggles on its rising edge
   * - RESET_B
     - input
     - Q is 0 while it is low, asynchronously
   * - Q
     - output
     - the count bit
   * - Q_N
     - output
     - complement of Q, the clock of the next bit
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Circuit
-------

Each stage is the latch's stage, with three differences. The master is transparent while CLK is low, so the first inverter of each of its clock paths drives the write gates' NMOS (G1 and G2) and the second their PMOS (GB1 and GB2), at the latch's sizes swapped so that the opening edge is the fast one. The input stage of both stages is stronger than the latch's: DL1's inverter has the kit inverter's widths (0.74 µm NMOS, 1.12 µm PMOS) in place of 0.3 µm, and DI's inverter has two fingers of those widths. One stage is always open, so a strike on its DL1, on DI, or on X1, which TG1 joins to DI, is an SET on that stage's D (design review finding 35). With the latch's input stage the strike screen of the schematic counted 5 upsets at 250 fC with CLK high at typ, on S\_DL1, S\_DI and S\_X1 (τ 164/50 and 250/50), 2 with DL1 alone widened, and none with both.

QC is a two-finger inverter from S\_NQ, and Q_N a three-finger inverter from QC, so Q_N is two stages behind S\_NQ and Q one. On the schematic at slow a strike of τ 50/10 ps upset QC from 32 fC with two fingers, as low as Q and Q_N, and from 45 fC with three, which would put a sixth finger on S\_NQ. S\_NQ drives five fingers, inv1's three and QC's two, so CLK to Q is 30 to 40 ps slower at typ than with Q_N as an inverter from Q, while Q_N no longer follows the load on Q (Timing).

The reset devices overpower the write path of the open stage, which the architecture allows in place of gating it. While RESET_B is low and CLK is low, the master is open and its D (Q_N) is 1, so its TG1 and TG2 drive X1 and X5 against the pulls. The pulls are 0.74 µm, the widest NMOS that leaves room for the split gates' pads, and hold M\_X1 at 0.21 V at fast and 0.14 V at slow in the schematic. The cell then draws a static current from VDD. The slave is reset against its ring only, and with CLK high its D, M\_Q, is already 0.

RB2's chain is sw_dly_1's chain without its second stage, so it inverts and R2 is high during reset. Its two long stages are 1.5 µm long where δ's are 1 µm. After R1 falls, X1 of a holding stage comes back through the 0.2 µm devices of HC4, which takes about a third of a nanosecond, and the widest RESET_B pulse that clears nothing is RB2's delay less that time. On the schematic at fast, with 1 µm long stages a 0.3 ns low pulse on RESET_B cleared a stored 1 at either clock level, with 1.25 µm a 0.5 ns pulse did, and with 1.5 µm 0.6 ns pulses held and 0.7 ns pulses cleared.

Layout
------

The cell is 149 sites wide (71.52 µm by 3.78 µm, 270.35 µm²). Both stages face the middle of the cell with their output stages, the master drawn right to left and the slave left to right, and each stage's islands run from the output stage outwards: CE1 and inv1, the input inverters, HC1 and HC2, TG1 with HC4, δ's long stages, the clock inverters, and the rest of the ring with δ's output. The middle holds, from left to right, the pulls on both X1 with RB1, one island with QC's inverter and Q_N's, RB2's chain and the pulls on both X5. M\_Q, S\_NQ and Q_N then run between neighbouring islands, and each stage's own nets stay within its half.

The architecture places RB1 and RB2 at opposite ends of the cell. Drawn so, RESET_B crosses both stages and R1 and R2 one stage each, on top of each stage's own ring, clock and data nets, and the router found no routing for any order of the islands that was tried. The two branches therefore stand side by side in the middle, with the QC and Q_N inverters between them, so that no Activ of one branch comes near the other. The spacing measurement from the layout is a later row (sw_cnttff_1_reset_spacing in signoff/pending).

CLK reaches a clock gate of each stage, one at each end of the cell, on a Metal2 track of its own over the VSS rail, 0.41 µm below the lowest routing track. It holds no via, so it never reaches the rail, and at each end a Metal2 stub rises to a via on the lowest track and Metal1 to the gate's pad, which the router then keeps clear. Rows flip at the rail, so the next row's own pass track lies 0.22 µm away, above the 0.21 µm Metal2 spacing. The cell is routed with pressure that starts at 0.2 and grows by 1.1 a round, with 4 added to the history of each place that two nets share, which takes about 35 s. The schedule that routed the cell before QC (0.3, 1.1 and 3) leaves four places shared. Feed columns stand on both sides of each stage's TG1 and HC4.

Timing
------

The Liberty files hold CLK to Q and Q_N as rising_edge arcs, RESET_B to Q as a clear arc and RESET_B to Q_N as a preset arc, recovery and removal of RESET_B against the rising edge of CLK, and the least high and low pulses of CLK and the least low pulse of RESET_B. The datasheet (doc/datasheets/sw_cnttff_1.md) gives them at typ and slow, and a few are repeated here at the least slew and load of the kit's index (18.6 ps, 1 fF), from ``python -m swarm_tally.views sw_cnttff_1`` on the drawing of 6c74bdc.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ (ps)
     - slow (ps)
     - fast (ps)
   * - CLK to Q, falling and rising
     - 360, 426
     - 586, 689
     - 237, 271
   * - CLK to Q_N, falling and rising
     - 478, 410
     - 771, 665
     - 305, 269
   * - RESET_B to Q falling
     - 2111
     - 3793
     - 1334

RESET_B reaches Q through RB2's delay, because X5 is forced only after it, and the least low pulse on RESET_B that clears a stored 1 (2150 ps at typ, 3874 ps at slow) and the recovery time (1876 and 3229 ps) include it. CLK loads its pin with 19.3 fF at typ, the four clock inverters of the two stages, which a counter's previous bit drives through Q_N. The cell leaks about 3 nW in every state but one: while RESET_B is low with CLK low the master's open write path drives against the pulls, and the cell draws 350 µW at typ, which brings the Liberty's mean leakage over all states to 58 µW (cnttff:reset_current in signoff/pending).

The characteriser puts the table's load on both outputs, so its tables hold for another load on the other output only as far as each output's delay follows its own load alone. ``python -m swarm_tally.crossload sw_cnttff_1`` measures CLK to Q and to Q_N at 23.4 fF with 96.6 ps on CLK while the other output carries 1 fF, 23.4 fF or its max_capacitance (0.3 pF), and compares each delay with the Liberty's table. Q_N still moves by 10 ps between Q at 1 fF and at 0.3 pF at slow, because Q reaches S\_NQ, the one node that both outputs' stages share, through inv1's gate and the keeper. Q moves by under 0.2 ps with the load on Q_N. The largest difference from the tables is 0.21, 0.18 and 0.20 of the allowance (5 % or 2 ps) at typ, slow and fast, and with equal loads 0.08, 0.08 and 0.06 (``signoff run`` on the drawing of 6c74bdc, rows sw_cnttff_1_other_load and sw_cnttff_1_other_load_equal).

Hardening
---------

The strike bench holds the bit with CLK low and with CLK high in turn, RESET_B high, and strikes every net except the supplies and the input pins with both stored values and the four τ pairs of the specification. With CLK low the master is open and follows Q_N, so its storage nets carry the complement of Q, and with CLK high it holds Q and the slave follows it. Q and Q_N are judged for a crossing of VDD/2 at any time, and the storage nets of both stages at the end of every window. With CLK high a master upset reaches Q only through the slave's input stage, δ and output stage, so that hold's slots hold the delay from M\_Q to S\_X6 and from CLK to Q, both measured in the same deck: 1168 and 421 ps at typ, 2131 and 682 ps at slow. The open stage's DL1, DI and X1 are struck like every other net.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
   * - strikes of 25 fC that upset, of 928 (464 at each clock level)
     - 0
     - 0
   * - strikes of 250 fC on internal nodes that upset, of 768
     - 0
     - 0
   * - strikes followed past their window
     - 255
     - 320
   * - ngspice CPU seconds
     - 1933
     - 2030

These are from signoff's strike bench (``python -m swarm_tally.strike sw_cnttff_1 --screen``) in ``signoff run`` on the drawing of 6c74bdc. The output set is Q, Q_N, QC, S\_NQ and the six series nodes of the slave's CE1. M\_Q and M\_NQ are internal and are held to 250 fC, because with CLK high a strike on them is an SET on the slave's D.

The strike study (doc/strike/sw_cnttff_1.rst, written by ``python -m swarm_tally.strike sw_cnttff_1 --node all --corner typ,slow,fast`` on the netlist extracted at 6c74bdc) bisects every node at both clock levels, the reset branches' R1, R2 and RD1 to RD4 among them with RESET_B high. The least critical charge is 52 fC at typ and 75 fC at fast, on QC, and 36 fC at slow, on Q, each with 1 stored and τ 50/10 ps. At slow QC upsets from 37 fC, Q_N from 38 fC and S\_NQ from 42 fC. No internal node upsets below 1000 fC. The study took 10,992 runs and 7,458 s of ngspice on a machine shared with other runs.

The keeper hold bench holds X1 opposite to X5 in one stage at a time, at each clock level and with each stored value, draws 10 nA from that stage's NQ for 1 µs at slow and judges that stage's own output (M\_Q or Q). On the extracted netlist the largest move is below 0.001 % of VDD. Without the master's keeper (XMP18M and XMN18M deleted from the schematic) M\_Q moves 48.2 % of VDD. Without the slave's keeper S\_NQ moves only 44.2 % of VDD in the window and Q 3.8 %, which passes the row, because QC's inverter loads S\_NQ beside inv1 (case:keeper_slave_schematic in signoff/pending, tests/test_keeper_flipflop.py).

Clock
-----

The clock pulse bench bisects the least half period of CLK, high and low for equal times with 100 ps ramps, at which the bit toggles on every one of 16 rising edges, from each stored value, and checks the result with a 32-edge run 5 % above it, which must toggle on every edge, and one 5 % below, which must miss one. On the extracted netlist at slow the least half period is 2620 ps with 0 stored and 2640 ps with 1 stored, so the figure is 2640 ps against the row's 4500 ps, and the 32-edge runs toggle 32 times at 2772 ps and 28 times at 2508 ps (signoff's pulse bench in ``signoff run`` on the drawing of 6c74bdc, 22 runs, 476 s of ngspice). Near the threshold the edge that the bit misses moves, so a longer half period can miss where a shorter one did not: at 66623c8 the second stored value's search started from a bracket one step wide, 2590 and 2600 ps, and found it inverted, so it now starts a tenth either side of the first result. The Liberty's least pulse widths of CLK are measured from a settled state, so they do not include the master's δ after each edge and are far shorter than the half period at which the bit counts.

Cost
----

The bit has 124 transistors against the latch's 50, and ngspice takes about 4 ms a time point on it. ``python -m swarm_tally.views sw_cnttff_1`` on the drawing of 6c74bdc, on 8 cores with nothing else running, took 5,264 CPU s of ngspice (1,663, 2,176 and 1,425 s at typ, slow and fast, 532, 560 and 522 transients), against the architecture's line of 1,100. The strike screen took 1,933 and 2,030 s at typ and slow, against 900 for both. Most of its transients stop before a strike because a series node of CE1 or HC4 or a node of δ is not yet back within 10 % of its operating point, and run again from there (811 and 887 of 1,696 strikes). The keeper hold bench took 12 s at slow, the clock pulse bench 476 s, and the other-load bench 93 to 94 s at each corner. Both over-runs are in signoff/pending (budget:sw_cnttff_1).
