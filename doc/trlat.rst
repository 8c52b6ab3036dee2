sw_trlat_1, the time-redundant hardened latch
=============================================

sw_trlat_1 is transparent while GATE is high. D reaches the storage ring twice: at once through TG1 into X1, and through the delay element δ and TG2 into X5. The output C-element CE1 drives nq only while X1 and X5 agree, so a pulse on D shorter than δ never reaches Q. While GATE is low, HC4 and TG3 close the ring and every node is driven from its two neighbours, so a strike on one node is restored by the other three.

The schematic is cells/sw_trlat_1.spice and the drawing script swarm_tally/cells/sw_trlat_1.py. The cell is 49 sites wide (23.52 µm by 3.78 µm, 88.91 µm²). Figures below come from the netlist that ``signoff extract`` writes from the drawn layout unless a paragraph says otherwise.

Nodes
-----

.. list-table::
   :header-rows: 1

   * - Node
     - Driven by
     - Carries
   * - X1
     - TG1 from D while GATE is high, clocked HC4 (PMOS gate X4, NMOS gate X3) while GATE is low
     - data
   * - X5
     - TG2 from X6 while GATE is high, TG3 from X2 while GATE is low
     - data, δ later
   * - X3
     - HC1 (PMOS gate X1, NMOS gate X5)
     - complement
   * - X4
     - HC2 (PMOS gate X5, NMOS gate X1)
     - complement
   * - X2
     - HC3 (PMOS gate X3, NMOS gate X4)
     - data
   * - X6
     - δ from D
     - data, δ later
   * - NQ
     - CE1 from X1 and X5, weak keeper from Q
     - complement of Q
   * - Q
     - inv1 from NQ
     - output
   * - GB1, GB2
     - two separate inverters from GATE
     - GB1 controls TG1 and HC4, GB2 controls TG2 and TG3

Devices
-------

All devices are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 µm unless the table says otherwise. Widths are in µm.

.. list-table::
   :header-rows: 1

   * - Stage
     - NMOS
     - PMOS
   * - clock inverters (two)
     - 0.30
     - 0.42
   * - TG1, TG2, TG3, HC1 to HC4 (every device)
     - 0.30
     - 0.30
   * - δ: input inverter, two long stages (L = 1 µm), output inverter
     - 0.30, 0.15, 0.15, 0.50
     - 0.30, 0.20, 0.15, 0.74
   * - CE1 (three parallel stacks, each of two devices in series)
     - 0.74
     - 1.12
   * - inv1 (three fingers)
     - 3 × 0.74
     - 3 × 1.12
   * - keeper (L = 0.5 µm)
     - 0.15
     - 0.15

δ uses the devices of sw_dly_1. inv1 and every CE1 device are three times the kit's inverter (0.74 µm and 1.12 µm), because a kit-sized output stage is upset by about 12 fC at the slow corner, below the 25 fC of the strike rows.

SET filter width
----------------

The setwidth bench (python -m swarm_tally.setwidth) holds GATE high and applies a rectangular pulse of the opposite level on D. In the middle placement the pulse lies in the transparent phase. In the closing placements it ends 1.5 δ, 1 δ and 0.5 δ before the falling edge of GATE, at the edge and 0.5 δ after it, and Q must hold the old value 2 ns after the latch closes. A high pulse starts from a stored 0 and a low pulse from a stored 1.

Widths are bisected to 5 ps between the fixed ends 0 and 2000 ps. The searches of one run go side by side in rounds, one ngspice session a round. The first round holds both ends of each bracket and a run without a pulse, which must leave Q at the old value or the bench stops as broken. At each corner every placement and polarity starts from δ ± 10 %, with δ measured from D to X6 in the same deck. An end that does not hold is moved out by 50 ps, doubled each time and clipped to the fixed ends, at most six times. A case that still filters a 2000 ps pulse is reported as at least 2000 ps, and a bracket whose narrow end is stored while its wide end is filtered stops the bench with the case named. A cell without a delay net, or with δ under 50 ps, is searched from the full range.

A mismatch sample bisects only the case with the least nominal width, from 20 ps either side of it, and runs every other case once at the width found. A case that fails its single run is bisected too, from 40 ps below that width, so the sample's least width is exact to 5 ps as long as a wider pulse is never safer. The nominal widths are kept in build/setwidth/sw_trlat_1/nominal_CORNER_KEY.json, keyed by the netlist and the header less its comments, mismatch sections and seed, so that a sample's header leads to the nominal row's. The first row that needs them, the nominal row or a sample, simulates them under a lock with its header less those lines, and every other row reads them and says so. A header without mismatch sections draws nothing, so its seed changes no run. Each sample's result is kept in sample_KEY.json, keyed by the netlist, the header text and the seed, so that a second run of the same sample (mc) reads it and says so. Both keys also hold the code of swarm_tally/setwidth.py and spice.py, so that a changed bench never reads the results of the one before it. A cache file that cannot be read, or whose stored netlist, header or seed differ from its key, stops the bench.

Widths in ps, from the nominal runs of signoff's setwidth rows (``python -m swarm_tally.setwidth sw_trlat_1`` on signoff's extracted netlist and header) in CI on a clean clone of 0686af6:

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
     - 1397
     - 1485
     - at least 2000
     - at least 2000
     - 889
     - 930
   * - 1.5 δ before
     - 1397
     - 1485
     - at least 2000
     - at least 2000
     - 889
     - 930
   * - 1 δ before
     - 1190
     - 1444
     - at least 2000
     - at least 2000
     - 782
     - 920
   * - 0.5 δ before
     - 1126
     - 1306
     - 1962
     - at least 2000
     - 720
     - 825
   * - at the edge
     - 1310
     - 1406
     - at least 2000
     - at least 2000
     - 820
     - 870
   * - 0.5 δ after
     - 1890
     - 1978
     - at least 2000
     - at least 2000
     - 1189
     - 1230

The least width is 1126 ps at typ, 1962 ps at slow and 720 ps at fast, always set by a high pulse ending 0.5 δ before the closing edge, where X1 has already returned to the old value while X5 carries the delayed pulse when the ring closes, so HC1 and HC2 see unequal inputs (design review finding 17). Every corner meets the 500 ps of row sw_trlat_1_setwidth, the fast corner by 220 ps. The searches of 2235732, each from 0 to 2000 ps, gave 1125, 1964 and 718 ps. δ measured from D to X6 in the same runs is 1190 ps at typ, 2136 ps at slow and 754 ps at fast. The wiring of the long-channel stages adds about a third to δ against the schematic (873 ps at typ, 1516 ps at slow, 572 ps at fast), so the schematic's least widths were lower (796, 1343 and 527 ps).

Under mismatch (row sw_trlat_1_setwidth_mc, 50 samples at typ, the same CI run) the least width is set by the same case in every sample. Its mean is 1127 ps with a standard deviation of 19.6 ps, so the 3-sigma low is 1068 ps, against 1069 ps from the full searches of each sample at 2235732. The test tests/test_setwidth_crosscheck.py runs five further samples on the extracted netlist both ways, the search above and every case bisected from 0 to 2000 ps, and requires the same least width within 5 ps and the same case.

The test tests/test_setwidth.py::test_width_agrees_with_sw_dly_1_simulated_apart compares the width at typ with the delay of sw_dly_1 simulated apart, within 25 %. The δ-cut fault (tests/faults/sw_trlat_1_delta_cut.patch) lets TG2 take D directly, and in the same CI run its least width at typ is 130 ps, with δ still measured at X6, so the search reaches it by widening downwards from the δ bracket and the row fails as it must.

Strikes
-------

In hold a strike on one of X1 to X5 moves one input of CE1, which then drives nq neither way, and the keeper holds nq until the ring has restored the node. A strike on a clock net opens one write path only, because GATE_B1 and GATE_B2 are separate, and that path writes X1 or X5 alone. The nodes that can upset Q are therefore those of the output stage (Q, nq and the series nodes of CE1), which the strike rows hold to 25 fC, while the 13 internal nodes are held to 250 fC.

signoff's strike bench runs ``python -m swarm_tally.strike sw_trlat_1 --screen`` on the extracted netlist at typ and slow. It strikes the 21 nodes with 25 fC and the 13 internal nodes with 250 fC, for both stored values and all four τ pairs, 168 and 104 cases at each corner, and no case upsets. The three rows sw_trlat_1_strike, sw_trlat_1_strike_internal and sw_trlat_1_strike_cases pass at both corners.

The study (doc/strike/sw_trlat_1.rst, written by ``make strike-study``) bisects the critical charge of every node at typ, slow and fast. No strike up to 1000 fC on an internal node moves Q past VDD/2, nor one on the NMOS series nodes of CE1. The least critical charges are on nq with 0 stored at the fastest τ pair:

.. list-table::
   :header-rows: 1

   * - Node, stored value
     - typ
     - slow
     - fast
   * - nq, 0
     - 50 fC
     - 36 fC
     - 70 fC
   * - nq, 1
     - 67 fC
     - 46 fC
     - 93 fC
   * - Q, 0
     - 74 fC
     - 45 fC
     - 110 fC
   * - Q, 1
     - 56 fC
     - 36 fC
     - 88 fC
   * - PMOS series nodes of CE1, 0
     - 161 fC
     - 166 fC
     - 221 fC

All at τ 50/10 ps, the pair that gives the least charge for every node. The output stage thus clears the 25 fC rows by 11 fC at slow, on nq with 0 stored and on Q with 1 stored. In every case of the study each charge that held lies below each charge that upset, so the screen's single run at 25 fC and 250 fC stands for all smaller charges. The same latch with inv1 and CE1 at the kit inverter's width is upset by 25 fC at slow (tests/test_trlat.py), which is design review finding 4. With three times the width the area of the output stage is 7.7 µm of the row's 23.52 µm.

Layout
------

The devices stand in one row, left to right: the first two stages of δ, its last two with TG2, the clock inverter of GATE_B2, TG3 with HC3 and HC1, HC2 with the clocked HC4, the clock inverter of GATE_B1, TG1, then the keeper, CE1 and inv1. Each clock inverter stands between the two clocked columns it drives, so GATE and GATE_B change sides of the gap there. The transmission gates and half C-elements have split gates, whose NMOS and PMOS halves take different nets. Nets are routed by swarm_tally/maze.py on Metal1 and Metal2.

Comparison with sg13g2_dlhq_1
-----------------------------

Figures at typ from lib/swarm_tally_typ.lib and the kit's sg13g2_stdcell_typ_1p20V_25C.lib, delays at an input slew of 96.6 ps and a load of 23.4 fF, setup and hold at 18.6 ps on both pins, and area from both LEF files.

.. list-table::
   :header-rows: 1

   * - Figure
     - sw_trlat_1
     - sg13g2_dlhq_1
   * - area (µm²)
     - 88.91
     - 30.84
   * - D to Q, rise / fall (ps)
     - 1533 / 1622
     - 277 / 246
   * - GATE to Q, rise / fall (ps)
     - 462 / 365
     - 251 / 252
   * - setup, D rise / fall (ps)
     - 1288 / 1369
     - 103 / 46
   * - hold, D rise / fall (ps)
     - −1276 / −1322
     - −95 / −37
   * - leakage (pW)
     - 784
     - 369

The latch is 2.88 times the kit latch's area, above the goal of twice. Three parts set it, measured along the row from the drawing script's placement. δ takes the first 5.5 µm, most of it in the two 1 µm gates and the contacts beside them. The output stage at three times the kit inverter (the keeper, three CE1 stacks and three inv1 fingers) takes the last 7.7 µm. The ring with its write and clock devices takes the 10.3 µm between, because every contact stands 0.37 µm from its gates so that a wire and a via fit over both, and the gap between the ring halves carries one more wire. D to Q and the setup time are δ plus CE1 and inv1, the price of the filter, and a negative hold of about the same size lets D change up to δ before GATE falls.
