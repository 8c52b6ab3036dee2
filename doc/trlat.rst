sw_trlat_1, the time-redundant hardened latch
=============================================

sw_trlat_1 is transparent while GATE is high. D enters through an input stage of two inverters (DL1, then DI), and DI reaches the storage ring twice: at once through TG1 into X1, and through the delay element δ and TG2 into X5. The output C-element CE1 drives nq only while X1 and X5 agree, so a pulse on D shorter than δ never reaches Q. While GATE is low, HC4 and TG3 close the ring and every node is driven from its neighbours, so a strike on one node is restored by the others.

HC1 and HC2, which drive X3 and X4 from X1 and X5, are full C-elements (a series PMOS pair and a series NMOS pair, each gated by X1 and X5). While X1 and X5 differ, during δ after every D edge or after a strike on one of them, they float their node instead of driving it, so no current flows from VDD to VSS through them and X3 and X4 keep the old value until both inputs agree. GATE drives two inverters only, GB1 and GB2, and each drives one inverter back, G1 and G2. GB1 and G1 control TG1 and HC4, GB2 and G2 control TG2 and TG3, so each clock path opens one write path only.

The schematic is cells/sw_trlat_1.spice and the drawing script swarm_tally/cells/sw_trlat_1.py. The cell is 54 sites wide (25.92 µm by 3.78 µm, 97.98 µm²). Figures below come from the netlist that ``signoff extract`` writes from the drawn layout unless a paragraph says otherwise.

Nodes
-----

.. list-table::
   :header-rows: 1

   * - Node
     - Driven by
     - Carries
   * - DL1, DI
     - the input stage from D
     - complement of D, D
   * - X1
     - TG1 from DI while GATE is high, clocked HC4 (PMOS gate X4, NMOS gate X3) while GATE is low
     - data
   * - X5
     - TG2 from X6 while GATE is high, TG3 from X2 while GATE is low
     - data, δ later
   * - X3
     - HC1, a C-element of X1 and X5
     - complement
   * - X4
     - HC2, a C-element of X1 and X5
     - complement
   * - X2
     - HC3 (PMOS gate X3, NMOS gate X4)
     - data
   * - DL2, DL3, DL4, X6
     - δ from DI: two long-channel stages, a small stage and the output inverter
     - X6 is D, δ later
   * - NQ
     - CE1 from X1 and X5, weak keeper from Q
     - complement of Q
   * - Q
     - inv1 from NQ
     - output
   * - GB1, G1, GB2, G2
     - two separate clock paths from GATE
     - GB1 and G1 control TG1 and HC4, GB2 and G2 control TG2 and TG3

Devices
-------

All devices are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 µm unless the table says otherwise. Widths are in µm.

.. list-table::
   :header-rows: 1

   * - Stage
     - NMOS
     - PMOS
   * - clock inverters from GATE (two)
     - 0.45
     - 0.42
   * - clock inverters back, G1 and G2 (two)
     - 0.30
     - 0.84
   * - input stage: DL1, DI
     - 0.30, 0.74
     - 0.30, 1.12
   * - TG1, TG2
     - 0.50
     - 0.48
   * - TG3
     - 0.30
     - 0.30
   * - HC3, HC4, and each device of HC1 and HC2
     - 0.20
     - 0.20
   * - δ: two long stages (L = 1 µm), small stage, output inverter
     - 0.15, 0.15, 0.15, 0.74
     - 0.25, 0.15, 0.15, 1.12
   * - CE1 (three parallel stacks, each of two devices in series)
     - 0.74
     - 1.12
   * - inv1 (three fingers)
     - 3 × 0.74
     - 3 × 1.12
   * - keeper (L = 0.5 µm)
     - 0.15
     - 0.15

The input stage and δ are the six stages of sw_dly_1, drawn by the same generator (swarm_tally/cells/sw_dly_1.py), and TG1 takes DI, the second stage. inv1 and every CE1 device are three times the kit's inverter (0.74 µm and 1.12 µm), because a kit-sized output stage is upset by about 12 fC at the slow corner, below the 25 fC of the strike rows. The write gates TG1 and TG2, the inverters that drive them and the second clock inverters are wider than the ring so that X1 and X5 follow a rising GATE as fast as in the first cut, although the NMOS of each write gate now opens two inverter delays after GATE. HC1 to HC4 are narrower than the first cut's ring, because X3 and X4 are charged on every falling D edge and their gates load them, and the strike study finds no internal node that upsets Q up to 1000 fC with them.

The second cut
--------------

The first cut (cells/sw_trlat_1.spice at 7b3f442) spent 126 and 158 fJ per rising and falling D edge at typ beyond the load, ten times sg13g2_dlhq_1. The supply-split bench (benches/energy_sw_trlat_1.sp, written by ``python -m swarm_tally.energy sw_trlat_1 --write``) gives each stage of the schematic its own VDD source, toggles D while GATE is high at typ with a 96.6 ps slew and 23.4 fF on Q, and integrates each source's current over the edge less its leakage. Run on each schematic (the first cut's is tests/cases/trlat_first_cut.spice, and tests/test_energy.py::test_second_cut_removes_the_current_of_the_half_c_elements runs both) it gives, in fJ per rising and falling D edge:

.. list-table::
   :header-rows: 1

   * - Stage
     - first cut
     - second cut
   * - HC1 and HC2
     - 49.6 / 66.5
     - −0.8 / 4.9
   * - δ's output inverter
     - 23.5 / −0.2
     - 26.6 / −0.8
   * - rest of δ (first cut: with its input inverter)
     - 6.5 / 11.3
     - 1.3 / 13.4
   * - input stage
     - none
     - 27.8 / 5.6
   * - CE1
     - −4.4 / 40.7
     - −4.5 / 39.8
   * - inv1, less the load's 33.7 fJ
     - 13.3 / −3.8
     - 13.3 / −3.5
   * - every stage, less the load
     - 89.2 / 115.4
     - 60.6 / 63.8

While X1 and X5 differ, a half C-element of the first cut whose inputs disagree had both devices on, and HC2 on a rising edge and HC1 on a falling one conducted from VDD to VSS for all of δ. Longer channels in HC1 and HC2 would only have divided that current. The full C-elements remove it and cost two gate columns, and they also hold X3 and X4 at the old value when a pulse inside δ ends at the closing edge, which was design review finding 17: a pulse that ends near the closing edge is now filtered within 23 ps as well as one in the transparent phase (below). The internal nodes gave up no margin for it: no strike up to 1000 fC on any of them upsets Q (doc/strike/sw_trlat_1.rst).

The 24 fJ of δ's output inverter is not the current of its slow input edge. It is the charge of X6, X5 and CE1's three X5 inputs, which that inverter supplies on every rising D edge, as the input stage now supplies X1's. The schematic without the small stage (tests/cases/trlat_without_small_stage.spice, with δ fed from DL1 and the output inverter from the second long stage) gives 61.0 and 64.5 fJ against 60.6 and 63.8 fJ with it, and the output inverter takes 26.8 fJ on a rising edge against 26.6 fJ (tests/test_energy.py). The small stage stays because it keeps the chain's count of inverters even once TG1 takes DI, and because it spares sw_dly_1, which drives the column's hit filters, a slow edge on a wide inverter.

The input stages take CE1's three X1 inputs and the clock inverters off D and GATE. The D edge now pays for X1's charge through DI, which the driver of D paid before, so the input stage's 27.8 fJ on a rising edge is mostly load moved into the cell. The extracted layout adds about 25 fJ to either edge over the schematic, most of it the wires of X1, X5, X3 and X4 (9.7, 6.1, 4.8 and 5.9 fF in the extracted netlist), which run between the ring and the output stage. The same bench is the second simulation of the Liberty's energy: on the schematic it gives 0.71 and 0.72 of the Liberty's D to Q energy at typ (60.6 and 63.8 fJ against 86.0 and 88.7 fJ), outside the 25 % that the check allows, for those wires. Its test (tests/test_energy.py::test_real_bench_against_the_committed_library) stays in as a listed miss, and the check as a row of signoff/pending.

SET filter width
----------------

The setwidth bench (python -m swarm_tally.setwidth) holds GATE high and applies a rectangular pulse of the opposite level on D. In the middle placement the pulse lies in the transparent phase. In the closing placements it ends 1.5 δ, 1 δ and 0.5 δ before the falling edge of GATE, at the edge and 0.5 δ after it, and Q must hold the old value 2 ns after the latch closes. A high pulse starts from a stored 0 and a low pulse from a stored 1.

Widths are bisected to 5 ps between the fixed ends 0 and 2000 ps. The searches of one run go side by side in rounds, one ngspice session a round. The first round holds both ends of each bracket and a run without a pulse, which must leave Q at the old value or the bench stops as broken. At each corner every placement and polarity starts from δ ± 10 %, with δ measured from D to X6 in the same deck. An end that does not hold is moved out by 50 ps, doubled each time and clipped to the fixed ends, at most six times. A case that still filters a 2000 ps pulse is reported as at least 2000 ps, and a bracket whose narrow end is stored while its wide end is filtered stops the bench with the case named. A cell without a delay net, or with δ under 50 ps, is searched from the full range.

A mismatch sample bisects only the case with the least nominal width, from 20 ps either side of it, and runs every other case once at the width found. A case that fails its single run is bisected too, from 40 ps below that width, so the sample's least width is exact to 5 ps as long as a wider pulse is never safer. The nominal widths are kept in build/setwidth/sw_trlat_1/nominal_CORNER_KEY.json, keyed by the netlist and the header less its comments, mismatch sections and seed, so that a sample's header leads to the nominal row's. The first row that needs them, the nominal row or a sample, simulates them under a lock with its header less those lines, and every other row reads them and says so. A header without mismatch sections draws nothing, so its seed changes no run. Each sample's result is kept in sample_KEY.json, keyed by the netlist, the header text and the seed, so that a second run of the same sample (mc) reads it and says so. Both keys also hold the code of swarm_tally/setwidth.py and spice.py, so that a changed bench never reads the results of the one before it. A cache file that cannot be read, or whose stored netlist, header or seed differ from its key, stops the bench.

Widths in ps, from the nominal runs of signoff's setwidth rows (``python -m swarm_tally.setwidth sw_trlat_1`` on signoff's extracted netlist and header) in ``signoff run signoff/swarm_tally.toml`` at 6cfa5bc:

.. list-table::
   :header-rows: 1

   * - Placement
     - typ high
     - typ low
     - slow high
     - slow low
     - fast high
     - fast low
   * - middle
     - 1472
     - 1407
     - at least 2000
     - at least 2000
     - 910
     - 893
   * - 1.5 δ, 1 δ and 0.5 δ before
     - 1472
     - 1407
     - at least 2000
     - at least 2000
     - 910
     - 893
   * - at the edge
     - 1559
     - 1384
     - at least 2000
     - at least 2000
     - 970
     - 890
   * - 0.5 δ after
     - at least 2000
     - at least 2000
     - at least 2000
     - at least 2000
     - 1426
     - 1342

The least width is 1384 ps at typ and 890 ps at fast, and at least 2000 ps at slow, set by a low pulse that ends at the closing edge, 23 ps and 3 ps below the middle placement. The first cut lost 160 to 270 ps at the placements before the edge (design review finding 17), because its half C-elements pulled X3 and X4 half way while X1 and X5 differed. Every corner meets the 500 ps of row sw_trlat_1_setwidth, the fast corner by 390 ps. δ measured from D to X6 in the same runs is 1468 ps at typ, 2678 ps at slow and 916 ps at fast, against 1190, 2136 and 754 ps in the first cut, because the input stage and the small stage add two inverters and DI and X6 drive the write gates and CE1's inputs.

Under mismatch (row sw_trlat_1_setwidth_mc, 50 samples at typ, the same run) the least width has a mean of 1381 ps and a standard deviation of 21.9 ps, so the 3-sigma low is 1315 ps. The test tests/test_setwidth_crosscheck.py runs five further samples on the extracted netlist both ways, the search above and every case bisected from 0 to 2000 ps, and requires the same least width within 5 ps and the same case.

The test tests/test_setwidth.py::test_width_agrees_with_sw_dly_1_simulated_apart compares the width at typ with the slower edge of sw_dly_1 simulated apart, within 25 %. In this cut the width is 1.35 times that delay (1384 against 1024 ps), because in the latch DI and X6 also drive TG1, TG2 and CE1's inputs, so the test stays in as a listed miss (signoff/pending, crosscheck:setwidth_sw_dly_1). The δ-cut fault (tests/faults/sw_trlat_1_delta_cut.patch) makes δ's small stage take DI, so that X6 follows D within two inverters, and the row must fail with it.

Strikes
-------

In hold a strike on one of X1 to X5 moves one input of CE1, which then drives nq neither way, and the keeper holds nq until the ring has restored the node. A strike on X1 or X5 also leaves HC1 and HC2 with unequal inputs, so X3 and X4 float at their levels instead of being pulled half way. A strike on a clock net opens one write path only, because the two clock paths are separate, and that path writes X1 or X5 alone. The nodes that can upset Q are therefore those of the output stage (Q, nq and the series nodes of CE1), which the strike rows hold to 25 fC, while the 21 internal nodes are held to 250 fC.

signoff's strike bench runs ``python -m swarm_tally.strike sw_trlat_1 --screen`` on the extracted netlist at typ and slow. It strikes the 29 nodes with 25 fC and the 21 internal nodes with 250 fC, for both stored values and all four τ pairs, 232 and 168 cases at each corner, and no case upsets. The three rows sw_trlat_1_strike, sw_trlat_1_strike_internal and sw_trlat_1_strike_cases pass at both corners.

The study (doc/strike/sw_trlat_1.rst, written by ``make strike-study``) bisects the critical charge of every node at typ, slow and fast. No strike up to 1000 fC on an internal node moves Q past VDD/2, nor one on the NMOS series nodes of CE1. The least critical charges are on nq with 0 stored and on Q with 1 stored, at the fastest τ pair:

.. list-table::
   :header-rows: 1

   * - Node, stored value
     - typ
     - slow
     - fast
   * - nq, 0
     - 49 fC
     - 35 fC
     - 69 fC
   * - nq, 1
     - 66 fC
     - 45 fC
     - 92 fC
   * - Q, 0
     - 73 fC
     - 44 fC
     - 109 fC
   * - Q, 1
     - 55 fC
     - 35 fC
     - 87 fC
   * - PMOS series nodes of CE1, 0
     - 155 fC
     - 154 fC
     - 215 fC

All at τ 50/10 ps, the pair that gives the least charge for every node. The output stage is the first cut's and clears the 25 fC rows by 10 fC at slow, but its least charge there is 35 fC against the first cut's 36 fC, one step of the bisection, because nq and Q carry 3.3 and 3.0 fF of wire against 4.2 and 3.4 fF in the first cut's drawing. The second cut asked for at least 36 fC, so this figure stays in signoff/pending. In every case of the study each charge that held lies below each charge that upset, so the screen's single run at 25 fC and 250 fC stands for all smaller charges. The same latch with inv1 and CE1 at the kit inverter's width is upset by 25 fC at slow (tests/test_trlat.py), which is design review finding 4.

Layout
------

The devices stand in one row, left to right: the two long stages of δ; the input stage with TG1, the clocked HC4 and the first clock path's second inverter; both inverters from GATE; the small stage and output of δ with TG2, TG3, HC3 and the second clock path's second inverter; the C-elements HC1 and HC2; then the keeper, CE1 and inv1. The transmission gates, HC3 and HC4 have split gates, whose NMOS and PMOS halves take different nets. The two inverters from GATE stand side by side, so GATE is 0.8 fF of wire and the pin 3.54 fF in all, and HC3 and HC4 stand on either side of the C-elements that drive X3 and X4. Nets are routed by swarm_tally/maze.py on Metal1 and Metal2.

The first cut's row was 5.5 µm of δ, 10.3 µm of ring with its write and clock devices and 7.7 µm of output stage, 23.52 µm in all. The second cut's is 3.44 µm for the long stages of δ, 4.95 µm for the input stage with TG1, HC4 and a clock inverter, 2.10 µm for the inverters from GATE, 4.95 µm for the rest of δ with TG2, TG3, HC3 and a clock inverter, 2.95 µm for the C-elements and 7.54 µm for the output stage, 25.92 µm in all. The twelve devices added (the C-elements' second pairs, DI, the small stage and the clock inverters back) take 2.4 µm more than the placement and the shared diffusions saved. Every contact still stands 0.37 µm from its gates so that a wire and a via fit over both, which is what a denser drawing would have to give up, and no order of these islands places them in fewer than 54 sites.

Comparison with sg13g2_dlhq_1
-----------------------------

Figures at typ from lib/swarm_tally_typ.lib (``make update-views`` at the commit that wrote it, for the second cut; at 7b3f442 for the first) and the kit's sg13g2_stdcell_typ_1p20V_25C.lib, delays and energies at an input slew of 96.6 ps and a load of 23.4 fF, setup and hold at 18.6 ps on both pins, and area from the LEF files. Energy is the Liberty's internal energy of the D to Q arc, less the load's charge.

.. list-table::
   :header-rows: 1

   * - Figure
     - sw_trlat_1
     - first cut
     - sg13g2_dlhq_1
   * - area (µm²)
     - 97.98
     - 88.91
     - 30.84
   * - D to Q internal energy, rise / fall (fJ)
     - 86.0 / 88.7
     - 126.2 / 158.4
     - 14.8 / 15.7
   * - D to Q, rise / fall (ps)
     - 1759 / 1650
     - 1533 / 1622
     - 277 / 246
   * - GATE to Q, rise / fall (ps)
     - 389 / 347
     - 462 / 365
     - 251 / 252
   * - setup, D rise / fall (ps)
     - 1618 / 1446
     - 1288 / 1369
     - 103 / 46
   * - hold, D rise / fall (ps)
     - −1558 / −1376
     - −1276 / −1322
     - −95 / −37
   * - D and GATE capacitance (fF)
     - 1.41 and 3.54
     - 10.2 and 10.0
     - 2.3 and 2.3
   * - leakage (pW)
     - 936
     - 784
     - 369

The second cut meets the energy of at most 90 fJ on both edges, the pin capacitances of at most 5 fF and GATE to Q no slower than the first cut. Its area and leakage are worse than the first cut's, 97.98 against 88.91 µm² and 936 against 784 pW, against the second cut's bounds of 90 µm² and 784 pW, and both stay in signoff/pending. It is 3.18 times the kit latch's area, against the goal of twice (61.7 µm²). Leakage rose with the twelve added devices and the wider write path. In the schematic at typ, averaged over the six states, the input stage takes 173 pW, the four clock inverters 127 pW, δ's long stages 150 pW, CE1 113 pW and inv1 182 pW, each stage counted with the gates that it drives, 961 pW in all. D to Q, setup and hold grow with δ, which now holds the input stage and the small stage too, and whose DI and X6 also drive the write gates and CE1's inputs.
