sw_trlat_1, the time-redundant hardened latch
=============================================

sw_trlat_1 is the latch of "Low Power Soft Error Tolerant Latch for 40 nm CMOS Technology" (sections 2.2 to 2.4), re-sized for the kit's 1.2 V devices. It is transparent while GATE is high. D enters through an input stage of two inverters (DL1, then DI), and DI reaches the storage ring twice: at once through TG1 into X1, and through the delay element δ and TG2 into X5. The output C-element CE1 drives nq only while X1 and X5 agree, so a pulse on D shorter than δ never reaches Q. While GATE is low, HC4 and TG3 close the ring and every node is driven from its neighbours, so a strike on one node is restored by the others.

HC1, HC2 and HC3 are half C-elements as in the reference latch: one PMOS and one NMOS whose gates come from the two neighbouring nodes, so a node is driven only while both neighbours agree. While X1 and X5 differ, for δ after every D edge and after a strike on one of them, one of HC1 and HC2 has both devices on and conducts from VDD to VSS, and the other floats its node. HC1 and HC2 therefore have long channels (L = 0.5 µm), which keeps that current small. GATE drives two inverters only, GB1 and GB2, and each drives one inverter back, G1 and G2. GB1 and G1 control TG1 and HC4, GB2 and G2 control TG2 and TG3, so each clock path opens one write path only.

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
     - HC1 (PMOS gate X1, NMOS gate X5)
     - complement
   * - X4
     - HC2 (PMOS gate X5, NMOS gate X1)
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
   * - HC1, HC2 (L = 0.5 µm)
     - 0.15
     - 0.15
   * - HC3, HC4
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

The input stage and δ are the six stages of sw_dly_1, drawn by the same generator (swarm_tally/cells/sw_dly_1.py), and TG1 takes DI, the second stage. inv1 and every CE1 device are three times the kit's inverter (0.74 µm and 1.12 µm), because a kit-sized output stage is upset by about 12 fC at the slow corner, below the 25 fC of the strike rows. The write gates TG1 and TG2, the inverters that drive them and the second clock inverters are wider than the ring so that X1 and X5 follow a rising GATE quickly, although the NMOS of each write gate opens two inverter delays after GATE.

HC1 and HC2 were sized with the supply-split energy bench, the SET width bench at its least placement and the strike screen, on the schematic and then on the extracted layout at fast, where δ is shortest. As drawn, the least SET width at fast was 674 ps with both devices at W = 0.15 µm and L = 0.5 µm, and 549 ps at L = 1 µm. At L = 1 µm the gates of HC1 and HC2 load X1 and X5 about as much as the longer channel saves in conducted current, so the extracted energy fell by only 1 and 4 fJ per rising and falling D edge, and the cell grew by two sites. On an earlier drawing with HC1 and HC2 at the end of the row, where equal devices gave 432 ps, a 0.3 µm PMOS at L = 0.35 µm gave 740 ps and a 0.45 µm PMOS at L = 0.5 µm 690 ps, at 9 and 12 fJ and at 10 and 15 fJ more per rising and falling edge on the schematic.

The three cuts
--------------

The first cut (tests/cases/trlat_first_cut.spice) had half C-elements at L = 0.13 µm, which conducted hard for all of δ. The second cut (tests/cases/trlat_second_cut.spice, the schematic of c017209) made HC1 and HC2 full C-elements, a series PMOS pair and a series NMOS pair each gated by X1 and X5, which conduct no current while X1 and X5 differ and float X3 and X4 instead. The full C-element is not the reference latch's HC1 and HC2, so the third cut returns to half C-elements with long channels. The second cut stays a candidate cell for a later release.

The supply-split bench (benches/energy_sw_trlat_1.sp, written by ``python -m swarm_tally.energy sw_trlat_1 --write``) gives each stage of the schematic its own VDD source, toggles D while GATE is high at typ with a 96.6 ps slew and 23.4 fF on Q, and integrates each source's current over the edge less its leakage. On each cut's schematic (tests/test_energy.py::test_long_half_c_elements_draw_a_fraction_of_the_first_cuts_current runs all three) it gives, in fJ per rising and falling D edge:

.. list-table::
   :header-rows: 1

   * - Stage
     - first cut
     - second cut
     - third cut
   * - HC1 and HC2
     - 49.6 / 66.5
     - −0.8 / 4.9
     - 5.9 / 12.7
   * - δ's output inverter
     - 23.5 / −0.2
     - 26.6 / −0.8
     - 26.5 / −1.0
   * - input stage
     - none
     - 27.8 / 5.6
     - 28.1 / 5.6
   * - CE1
     - −4.4 / 40.7
     - −4.5 / 39.8
     - −4.5 / 39.8
   * - every stage, less the load
     - 89.2 / 115.4
     - 60.6 / 63.8
     - 67.6 / 71.3

HC2 conducts after a rising D edge and HC1 after a falling one, each for δ. In the extracted layout δ is about 1.8 times as long as in the schematic, because the wiring of its long-channel stages loads them, so the conducted charge doubles too, and the extracted third cut spends 14 and 16 fJ more than the second cut per rising and falling edge where the schematic shows 7 and 8 fJ. The schematic without δ's small stage (tests/cases/trlat_without_small_stage.spice, δ fed from DL1 and the output inverter from the second long stage) gives 68.8 and 76.1 fJ: δ's output inverter takes the same 26.7 fJ on a rising edge, but the slower falling edge of δ keeps HC1 conducting 4.3 fJ longer.

The same bench is the second simulation of the Liberty's energy. On the schematic it gives 0.67 and 0.68 of the Liberty's D to Q energy at typ, outside the 25 % that the check allows, for the extracted wires of X1, X5, X3 and X4 and for the longer δ. Its test (tests/test_energy.py::test_real_bench_against_the_committed_library) stays in as a listed miss, and the check as a row of signoff/pending.

Figures of the three cuts at typ, delays and energies at an input slew of 96.6 ps and a load of 23.4 fF. Energy is the Liberty's internal energy of the D to Q arc, less the load's charge. Each column names its runs: the Liberty of ``make update-views``, the SET width rows and the mismatch row of ``signoff run signoff/swarm_tally.toml``, and the strike study of ``make strike-study``.

.. list-table::
   :header-rows: 1

   * - Figure
     - first cut
     - second cut
     - third cut
   * - runs
     - views at 7b3f442, signoff in CI at 0686af6
     - views and signoff at 6cfa5bc, unchanged at c017209
     - views at 96ef843, signoff at d508b66 and in CI at 96ef843, strike study at f50a6d5
   * - D to Q energy, rise / fall (fJ)
     - 126.2 / 158.4
     - 86.0 / 88.7
     - 100.3 / 104.6
   * - area (µm²)
     - 88.91
     - 97.98
     - 97.98
   * - GATE to Q, rise / fall (ps)
     - 462 / 365
     - 389 / 347
     - 398 / 361
   * - leakage (pW)
     - 784
     - 936
     - 1039
   * - least SET width at typ, slow, fast (ps)
     - 1126, 1962, 720
     - 1384, at least 2000, 890
     - 1129, at least 2000, 674
   * - placement of the least SET width
     - high pulse ending 0.5 δ before the edge
     - low pulse ending at the edge
     - high pulse ending 0.5 δ before the edge
   * - SET width under mismatch, 3-sigma low of 50 samples at typ (ps)
     - 1068
     - 1315
     - 1026
   * - least output-set critical charge at slow (fC)
     - 36
     - 35
     - 36

The third cut misses four of the bounds that its issue set from the second cut: D to Q energy at most 98 fJ, GATE to Q no slower than 389 and 347 ps, and leakage at most 936 pW. Each is a row of signoff/pending. The energy is the conducted charge above, doubled by the extracted δ. The leakage is mostly gate current of the long channels: in the schematic at typ, HC3 and HC4, which hold X5 and X1, supply 65 pW more each than in the second cut, for the gate area of HC1 and HC2 on X1 and X5 (0.15 µm² on each node against 0.10 µm²). GATE to Q is slower by 9 and 14 ps for the same gates and for 0.9 fF more wire on X5. Wider clock inverters, clock inverters back or write gates would shorten it, but none of those drawings could be routed in 54 sites.

SET filter width
----------------

The setwidth bench (python -m swarm_tally.setwidth) holds GATE high and applies a rectangular pulse of the opposite level on D. In the middle placement the pulse lies in the transparent phase. In the closing placements it ends 1.5 δ, 1 δ and 0.5 δ before the falling edge of GATE, at the edge and 0.5 δ after it, and Q must hold the old value 2 ns after the latch closes. This judgement misses a pulse that is stored late. At typ a high pulse narrower than the 0.5 δ figure, ending 0.5 δ before the closing edge, fails: X1 and X5 still differ when the latch closes, and Q flips in hold several nanoseconds later. The widths of the closing placements, and the least widths and the 3-sigma low taken from them, are therefore not bounds on the pulses that are stored. A high pulse starts from a stored 0 and a low pulse from a stored 1.

Widths are bisected to 5 ps between the fixed ends 0 and 2000 ps. The searches of one run go side by side in rounds, one ngspice session a round. The first round holds both ends of each bracket and a run without a pulse, which must leave Q at the old value or the bench stops as broken. At each corner every placement and polarity starts from δ ± 10 %, with δ measured from D to X6 in the same deck. An end that does not hold is moved out by 50 ps, doubled each time and clipped to the fixed ends, at most six times. A case that still filters a 2000 ps pulse is reported as at least 2000 ps, and a bracket whose narrow end is stored while its wide end is filtered stops the bench with the case named. A cell without a delay net, or with δ under 50 ps, is searched from the full range.

A mismatch sample bisects only the case with the least nominal width, from 20 ps either side of it, and runs every other case once at the width found. A case that fails its single run is bisected too, from 40 ps below that width, so the sample's least width is exact to 5 ps as long as a wider pulse is never safer. The nominal widths are kept in build/setwidth/sw_trlat_1/nominal_CORNER_KEY.json, keyed by the netlist and the header less its comments, mismatch sections and seed, so that a sample's header leads to the nominal row's. The first row that needs them, the nominal row or a sample, simulates them under a lock with its header less those lines, and every other row reads them and says so. A header without mismatch sections draws nothing, so its seed changes no run. Each sample's result is kept in sample_KEY.json, keyed by the netlist, the header text and the seed, so that a second run of the same sample (mc) reads it and says so. Both keys also hold the code of swarm_tally/setwidth.py and spice.py, so that a changed bench never reads the results of the one before it. A cache file that cannot be read, or whose stored netlist, header or seed differ from its key, stops the bench.

Widths in ps, from the nominal runs of signoff's setwidth rows (``python -m swarm_tally.setwidth sw_trlat_1`` on signoff's extracted netlist and header) in ``signoff run signoff/swarm_tally.toml`` at d508b66:

.. list-table::
   :header-rows: 1

   * - Placement
     - typ high
     - typ low
     - slow high
     - slow low
     - fast high
     - fast low
   * - middle, 1.5 δ and 1 δ before
     - 1419
     - 1335
     - at least 2000
     - at least 2000
     - 876
     - 849
   * - 0.5 δ before
     - 1129
     - 1335
     - at least 2000
     - at least 2000
     - 674
     - 849
   * - at the edge
     - 1480
     - 1309
     - at least 2000
     - at least 2000
     - 909
     - 843
   * - 0.5 δ after
     - at least 2000
     - 1996
     - at least 2000
     - at least 2000
     - 1343
     - 1271

The least width is 1129 ps at typ and 674 ps at fast, and at least 2000 ps at slow, each set by a high pulse that ends 0.5 δ before the closing edge, 21 % and 23 % below the middle placement. Such a pulse has ended in X1 when the latch closes while its delayed copy still stands in X5, and the ring must restore X5 through HC3 and TG3 from X3 and X4, which HC1 and HC2 pulled part of the way while X1 and X5 differed. The NMOS of each half C-element is the stronger device, and a low pulse, which leaves X3 and X4 low, loses nothing at that placement. The fast corner meets the 500 ps of row sw_trlat_1_setwidth at the least placement by 174 ps, which sets δ's lower end (design review finding 36). δ measured from D to X6 in the same runs is 1394 ps at typ, 2540 ps at slow and 872 ps at fast.

Under mismatch (row sw_trlat_1_setwidth_mc, 50 samples at typ, the same run) every sample's least width lies at the same placement. Its mean is 1128 ps with a standard deviation of 34.1 ps, so the 3-sigma low is 1026 ps, and the least sample is 1059 ps. The test tests/test_setwidth_crosscheck.py runs five further samples on the extracted netlist both ways, the search above and every case bisected from 0 to 2000 ps, and requires the same least width within 5 ps and the same case.

The test tests/test_setwidth.py::test_width_agrees_with_sw_dly_1_simulated_apart compares the least width at typ with the slower edge of sw_dly_1 simulated apart, within 25 %, and it passes (1129 against 1024 ps). The δ-cut fault (tests/faults/sw_trlat_1_delta_cut.patch) makes δ's small stage take DI, so that X6 follows D within two inverters, and the row must fail with it. Its drawing adds a feed column before HC1 and HC2 for DI's longer wire.

Keeper hold
-----------

signoff's keeper bench runs ``python -m swarm_tally.keeper sw_trlat_1`` on the extracted netlist at slow. It holds the latch with GATE low and D opposite the stored value, and holds X1 opposite X5 through voltage sources on both internal nets, so that neither stack of CE1 conducts and only the keeper holds nq. X5 is held as well because with X1 forced HC1 or HC2 stops holding its node, and TG3 could then carry X2 onto X5. A current of 10 nA is drawn from nq against its level for 1 µs, out of nq while it is high and into it while it is low. nq starts at its rail through ``.ic``, which clamps it only in the operating point, so a netlist without a keeper starts from the same state. Each stored value is one transient with a 5 ns step limit and a bound on its time points, and both run in one ngspice process. The waves of Q and nq are written with wrdata and judged in Python. The bench prints q_move_pct, the largest distance of Q from its rail over both stored values in % of VDD, with the stored value that set it. Row sw_trlat_1_keeper_hold allows 10 %. A netlist without nq, X1, X5 or Q fails with the net named, and so does a wave file that is missing, holds fewer points than the transient took or ends before the window, and no figure is printed then.

In ``signoff run`` at d508b66 Q moved less than 0.001 % of VDD and nq 0.058 % with 0 stored and 0.020 % with 1 stored. nq carries about 23 fF (4.0 fF of wiring, 15.4 fF of inv1's gates and 4.0 fF of CE1's drains), so 10 nA moves it by VDD/2 only after about 1 µs, and a missing keeper device is caught with little margin. tests/test_keeper.py deletes the keeper's NMOS and PMOS from the extracted netlist in turn, and each fails the row. It also applies tests/faults/sw_trlat_1_keeper_nmos_cut.patch and sw_trlat_1_keeper_pmos_cut.patch to the schematic. Without the NMOS the row fails, but without the PMOS nq falls only 45.8 % of VDD in the window and Q moves 7.9 %, so the row passes, and that case is a listed miss (signoff/pending). The second calculation deletes both keeper devices from the extracted netlist and compares the time nq takes to move by VDD/2 with C(nq) × VDD / (2 × 10 nA), C(nq) summed from the netlist's wire capacitors and the kit's gate, overlap and junction figures, within a factor of 2. On the netlist extracted at d508b66 it took 1283 ns with 0 stored and 1021 ns with 1 stored, against 1266 ns from 23.45 fF, because with 1 stored the leakage of the off devices at 125 °C adds to the 10 nA.

Strikes
-------

In hold a strike on one of X1 to X5 moves one input of CE1, which then drives nq neither way, and the keeper holds nq until the ring has restored the node. A strike on X1 or X5 also sets one of HC1 and HC2 conducting and floats the other's node until the struck node is back. A strike on a clock net opens one write path only, because the two clock paths are separate, and that path writes X1 or X5 alone. The nodes that can upset Q are therefore those of the output stage (Q, nq and the series nodes of CE1), which the strike rows hold to 25 fC, while the 17 internal nodes are held to 250 fC.

signoff's strike bench runs ``python -m swarm_tally.strike sw_trlat_1 --screen`` on the extracted netlist at typ and slow. It strikes the 25 nodes with 25 fC and the 17 internal nodes with 250 fC, for both stored values and all four τ pairs, 200 and 136 cases at each corner, and judges every storage net at the end of each window as doc/library.rst describes. In ``signoff run`` at d508b66 no case upsets, and the three rows sw_trlat_1_strike, sw_trlat_1_strike_internal and sw_trlat_1_strike_cases pass at both corners. 93 strikes at typ and 134 at slow left a storage net short at the end of their window and were followed, and each was back within the doublings. The second cut fails the same screen on X3 and X4 (doc/library.rst, Strikes).

The study (doc/strike/sw_trlat_1.rst, written by ``make strike-study`` at f50a6d5) bisects the critical charge of every node at typ, slow and fast under the same judgement. No strike up to 1000 fC on an internal node upsets the latch, nor one on the NMOS series nodes of CE1. The least critical charges are on nq with 0 stored and on Q with 1 stored, at the fastest τ pair:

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
     - 68 fC
     - 46 fC
     - 93 fC
   * - Q, 0
     - 76 fC
     - 46 fC
     - 111 fC
   * - Q, 1
     - 56 fC
     - 37 fC
     - 89 fC
   * - PMOS series nodes of CE1, 0
     - 164 fC
     - 167 fC
     - 225 fC

All at τ 50/10 ps, the pair that gives the least charge for every node. The output stage is the second cut's and clears the 25 fC rows by 11 fC at slow, and its least charge there, 36 fC, meets the 35 fC that the third cut had to keep. In every case of the study each charge that held lies below each charge that upset, so the screen's single run at 25 fC and 250 fC stands for all smaller charges. The same latch with inv1 and CE1 at the kit inverter's width is upset by 25 fC at slow (tests/test_trlat.py), which is design review finding 4.

Layout
------

The devices stand in one row, left to right: the two long stages of δ; the input stage with TG1, the clocked HC4 and the first clock path's second inverter; both inverters from GATE; the small stage and output of δ with TG2, TG3, HC3 and the second clock path's second inverter; HC1 and HC2; then the keeper, CE1 and inv1. The transmission gates and all four half C-elements have split gates, whose NMOS and PMOS halves take different nets. Nets are routed by swarm_tally/maze.py on Metal1 and Metal2, the output stage's nets first, in which order the first congestion schedule finds a routing.

HC1 and HC2 take 2.62 µm of the row with a feed column before the output stage, against 2.95 µm for the second cut's C-elements. Without the feed X1 and X5 find no way through to CE1. With HC1 and HC2 at the end of the row, after the output stage, the cell routes in 53 sites without a feed, but X3 and X4 then carry 9.0 and 8.3 fF of wire, against 4.1 and 4.9 fF here, the least SET width at fast falls to 432 ps and the D to Q energy rises to 106 and 107 fJ. Of the other orders tried, one more routed in 54 sites, with HC2 before HC1 and a feed before them, and it spent 108 and 110 fJ.

Comparison with sg13g2_dlhq_1
-----------------------------

Figures at typ from lib/swarm_tally_typ.lib (``make update-views`` at the commit that wrote it) and the kit's sg13g2_stdcell_typ_1p20V_25C.lib, delays and energies at an input slew of 96.6 ps and a load of 23.4 fF, setup and hold at 18.6 ps on both pins, and area from the LEF files. Energy is the Liberty's internal energy of the D to Q arc, less the load's charge.

.. list-table::
   :header-rows: 1

   * - Figure
     - sw_trlat_1
     - sg13g2_dlhq_1
   * - area (µm²)
     - 97.98
     - 30.84
   * - D to Q internal energy, rise / fall (fJ)
     - 100.3 / 104.6
     - 14.8 / 15.7
   * - D to Q, rise / fall (ps)
     - 1696 / 1576
     - 277 / 246
   * - GATE to Q, rise / fall (ps)
     - 398 / 361
     - 251 / 252
   * - setup, D rise / fall (ps)
     - 1479 / 1336
     - 103 / 46
   * - hold, D rise / fall (ps)
     - −1459 / −1296
     - −95 / −37
   * - D and GATE capacitance (fF)
     - 1.43 and 3.54
     - 2.3 and 2.3
   * - leakage (pW)
     - 1039
     - 369

sw_trlat_1 is 3.18 times the kit latch's area, against the goal of twice (61.7 µm²). In the schematic at typ, in hold with 1 stored, the four clock inverters take 135 pW, the input stage 90 to 215 pW, δ's long stages 69 to 263 pW, inv1 191 pW and HC3 and HC4 together 310 to 386 pW, each stage counted with the gates that it drives. D to Q, setup and hold grow with δ.
