Design review
=============

Each finding of the plan's design review has a test or a run that covers it. A row reads *planned* until that test exists in this repository, and then names it. The second table holds the second round: the cases of the second plan review, found by reading the plan, and the review of the plan's changes that followed.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Timing repair removes sw_dly_1, whose Liberty function is a buffer, and the hit filter is lost.
     - high
     - Every sw\_ instance is dont_touch before floorplanning.
     - planned: the column test fails when a library cell is missing from the final netlist.
   * - 2
     - Bisecting every node at every corner overruns CI by a wide margin.
     - high
     - CI screens at the specification's charges at typ and slow; bisection moves to the strike study; stage times are printed.
     - The strike rows run ``python -m swarm_tally.strike CELL --screen`` at typ and slow, one run per case, and the bisection is ``make strike-study`` (doc/strike/). .ci/run prints the time of every stage and the simulations and ngspice seconds of the strike and setwidth rows beside the budget lines.
   * - 3
     - A flip-flop's SET bench with the clock held measures nothing, because one stage is always closed.
     - high
     - The pulse ends at five offsets around the capturing edge; the δ-cut fault is planted in sw_trdfrbp_1 too.
     - planned: a unit case with δ shorted, and the sw_trdfrbp_1 δ-cut fault.
   * - 4
     - A kit-sized output stage upsets at about 12 fC at slow, below the 25 fC row.
     - high
     - inv1, CE1 and the keeper start near three times the kit inverter's width.
     - tests/test_trlat.py::test_output_stage_holds_25fc_at_slow strikes Q and NQ of the sw_trlat_1 schematic with 25 fC at slow and the fastest τ pair, and test_kit_sized_output_stage_is_upset_by_25fc_at_slow shows the same latch with a kit-sized output stage upset, both through the strike tool's screen. The strike rows of sw_trlat_1 run at typ and slow in signoff, and those of the other storage cells are planned (signoff/pending).
   * - 5
     - CE1's series nodes counted as internal fail 250 fC on a clean design, so the reset fault could not be caught.
     - high
     - The output set (outputs, nq and the nets of the stages driving them) is held to 25 fC.
     - swarm_tally.strike.classify finds the output set from the netlist's channel connections. tests/test_strike.py::test_plain_latch_output_set_is_q_and_the_nq_stage and test_extracted_latch_output_set_is_q_nq_and_the_ce1_series_nodes check it, and the strike rows of sw_trlat_1 hold CE1's series nodes to 25 fC. The shared-reset fault, tests/faults/sw_cnttff_1_shared_reset.patch, must turn sw_cnttff_1's clean strike row into a failing one (signoff's faults check, fault sw_cnttff_1_shared_reset).
   * - 6
     - A strike on a ripple clock net clocks the next bit, and a bench judging Q alone cannot see it.
     - high
     - An upset is any output, Q_N included, crossing VDD/2; a column strike list covers every clock-net driver.
     - The strike tool judges every output pin of the cell, and sw_cnttff_1's strike rows judge Q and Q_N at both clock levels (``signoff run``, doc/cnttff.rst). The column strike list is planned with the column.
   * - 7
     - Views written straight into the committed files make the rebuilt check compare a file with itself.
     - medium
     - views writes build/views/CELL, make views merges under build/, and only make update-views writes the committed copies.
     - signoff's rebuilt entries for lef/\*.lef, lib/\*.lib and verilog/\*.v against build/. tests/test_views.py::test_two_cells_gather_into_one_library_per_corner and tests/test_liberty.py::test_two_cells_views_merge_into_one_library merge two cells into one library holding both.
   * - 8
     - The mismatch parameters are not in section mos_tt_mismatch but in the file it includes.
     - medium
     - mc follows the includes and names each parameter with its file.
     - planned: a unit test that finds the eight parameters, and one on a garbled library.
   * - 9
     - With ``set rndseed`` every reset draws a new circuit, so one bisection measures many circuits.
     - medium
     - Each sample's deck carries ``.option seed=1000+k``.
     - planned: one sample run twice gives the same device currents, and the next sample differs.
   * - 10
     - Switching from shift to count gives clock multiplexers a rising edge, and the counters count before the first hit.
     - medium
     - The change from shift to count is made only while RESET_B is asserted.
     - planned: a column testbench case that resets in shift mode, switches to count and expects every count at 0.
   * - 11
     - A count and shift-in swap in schematic and layout leaves the Verilog model unchanged, so the column test passes.
     - medium
     - Two faults: one in schematic and layout for logic, one in the function table for the column test.
     - planned: the two fault entries (listed in signoff/pending).
   * - 12
     - Pins on a grid half a track off the Metal2 tracks have no legal Via1 access.
     - medium
     - Access points at x = 0.48 i µm and y = 0.42 j µm.
     - tests/test_pins.py checks every signal pin of every drawn cell, with cases half a track off and one point short.
   * - 13
     - The second column version used three row cells, so the routed check would fail for the others.
     - medium
     - Each second-group cell is given a role in the second version.
     - planned: signoff's routed check.
   * - 14
     - With D held at the stored value, a strike that opens a write path shows nothing.
     - high
     - Once the cell holds, D or SI is driven to the opposite of the stored value.
     - tests/test_strike.py::test_clock_strike_with_d_opposite_upsets_a_plain_latch strikes GATE_B of the kit's sg13g2_dlhq_1 at typ (τ 50/10 ps), which upsets at 22 to 25 fC, and test_clock_strike_with_d_at_the_stored_value_shows_nothing finds no upset up to 1000 fC with D at the stored value.

Second round
------------

The reviewer found sound the delayed RB2 against a transparent stage and against a clock edge, the change from shift to count during a minimum RESET_B pulse, the change from count to shift at the falling edge, MASK_LOAD against RESET_B, the 32-edge read-out through the lock-up latch, the two-level strike rule and the mismatch placement rule.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A strike on a RESET_B buffer clears every count behind it, and one on a mode buffer gives false clock edges. No bench struck those drivers.
     - high
     - RB2 takes RESET_B through a delay of its own, and the column strike study covers every driver of a clock, gate, reset or select net.
     - The reset part: sw_cnttff_1's RB1 and RB2 (doc/cnttff.rst), whose strike rows strike R1, R2 and every node of RB2's chain at both clock levels with RESET_B high (``signoff run``), and whose strike study covers them at every corner (doc/strike/sw_cnttff_1.rst). planned: the reset filter rows and the column strike study (swarm_tally:spec:*_reset_filter, column:strike_list, case:column_control_strike).
   * - 16
     - A flip-flop struck at one clock level reaches its least case count without striking the master's output stage while the slave is open.
     - high
     - Every flip-flop strike is made with CLK low and with CLK high, and each level reaches the least count on its own.
     - swarm_tally/strike.py strikes a flip-flop with CLK held low and with CLK held high (the cell's HOLDS) and prints cases_25fc_clk_low and cases_25fc_clk_high; sw_cnttff_1's rows sw_cnttff_1_strike_cases_clk_low and _clk_high run at typ and slow (``signoff run``, doc/cnttff.rst), and tests/test_strike_flipflop.py holds the per-level counts and their sums. The rows of sw_trdfrbp_1, sw_cntshf_1 and sw_tmrbit_1 are planned (signoff/pending).
   * - 17
     - A latch pulse just shorter than δ that ends at the closing edge leaves X1 and X5 unequal while HC1 and HC2 fight or float, and can be stored.
     - high
     - The pulse also ends at five offsets around the closing edge, Q is checked after closing, and the least over placements and polarities is reported, under mismatch too.
     - swarm_tally/setwidth.py with tests/test_setwidth.py, and signoff's rows sw_trlat_1_setwidth and sw_trlat_1_setwidth_mc, which pass. In the third cut, whose HC1 and HC2 are half C-elements with long channels, the least width is set by a high pulse ending 0.5 δ before the closing edge, 21 % and 23 % below the middle placement at typ and fast: 1129 ps at typ, at least 2000 ps at slow and 674 ps at fast. The 3-sigma low of 50 mismatch samples at typ is 1026 ps. The second cut's full C-elements had brought the loss down to 23 ps (1384, at least 2000 and 890 ps at 6cfa5bc). Figures from ``signoff run signoff/swarm_tally.toml`` at d508b66 (doc/trlat.rst).
   * - 18
     - The mask latches followed the chain while it was reset and read, so a mask loaded from the chain was lost.
     - medium
     - A MASK_LOAD strobe, pulsed after the mask is shifted in and before RESET_B, stays low through counting and read-out.
     - planned: the column testbench checks both mask values after a reset and after a read-out (case:mask_latch_load).
   * - 19
     - A rising-edge mode register changed the clock multiplexers while SCLK was high, which gave a bit a rising edge before read-out.
     - medium
     - The mode register samples SHIFT on the falling edge of SCLK, and RESET_B clears MODE.
     - planned: the column read-out with a count of 1 in pixel 2 (case:mode_register_edge).
   * - 20
     - The reset delay sized at 500 ps at fast leaves about 420 to 460 ps of filter once RB1's release and the ring's restore are taken off.
     - high
     - The delay is sized from the reset filter row with that loss and a margin, and a bench bisects the RESET_B pulse for both values and both clock levels.
     - RB2's long stages are 1.5 µm long, because X1 takes about a third of a nanosecond to come back after RB1 releases it. On the schematic at fast, RESET_B pulses from 0.3 ns cleared a stored 1 with 1 µm long stages (doc/cnttff.rst). planned: the reset filter rows at every corner (sw_cnttff_1_reset_filter in signoff/pending, issue 28).
   * - 21
     - CI did not fit in 60 minutes by the plan's own numbers once the placements, the mismatch rows and the second group were counted.
     - high
     - The budget is written per locked row, benches run many cases per process and end each transient once decided, and the characteriser cuts its cost before the second group.
     - .ci/run prints the time of every stage and the cost of the SET width and strike rows. In CI on a clean clone of 9d151d6 (6 cores) the SET width rows of sw_trlat_1 took 1,222 simulations and 463 s of ngspice in 53 bench runs (3 corners and 50 samples), against 4,583 simulations and 2,672 s at 2235732 and the latch's line of 700 s. Each sample bisects one case from a 40 ps bracket and runs the other eleven once, 18 or 20 simulations. The strike rows took 43 s of ngspice against 317 s and the line of 150 s. doc/library.rst, section Run time, gives every stage.
   * - 22
     - The second version's shift stages of pixels 0 and 1 selected on SHIFT, so the first read-out edge shifted them instead of loading the counts.
     - medium
     - Those multiplexers select on MODE, and the first version's read-out is written separately.
     - planned: the Icarus read-out with a distinct count in every pixel, on RTL and routed netlist (column:second_version).
   * - 23
     - The mode register's clock inverter was struck by no bench, and a strike on it sets MODE early.
     - medium
     - The column strike study covers every net that reaches a clock, gate, reset or select pin.
     - planned: the column strike study on that inverter at SCLK low and high (column:strike_list).
   * - 24
     - A column strike bench of a driver that feeds only a multiplexer holds no storage and can never fail.
     - medium
     - A driver that feeds logic is simulated with the whole path to the first storage cell, and a planted weak driver must make the study fail.
     - planned: the column strike study with the planted weak-driver case (column:strike_list).

Third round
-----------

The third round is the review of the cost of verification after the hardened latch landed, and finding 30 came from the run of CI pinned to 2 cores.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The flip-flop lines were far below the work they stand for: at the latch's 0.58 s per strike, sw_cnttff_1's strike rows need about 2,500 s against a 650 s line.
     - high
     - Flip-flop lines scaled from the latch's measured cost, and the strikes of one stored value and τ pair made in sequence in one transient, each after a recovery check.
     - swarm_tally/strike.py makes the strikes of one hold, stored value and τ pair in sequence, each after a recovery check, with a step that follows the strike. tests/test_strike.py holds an upset in the middle of a sequence that reruns the rest, a node not back at its level that is waited for and never struck early, and a sequence that ends short or hits its count bound. tests/test_strike_crosscheck.py compares the sequence with one transient per strike at a step of τβ/5: the same upsets case by case on a plain latch (tests/cases/strike_plain_latch.spice) at typ and on sw_trlat_1 at slow, and the same critical charge within one bisection step on Q, nq, X1 and a PMOS series node of CE1. The strike rows of sw_trlat_1 took 43 s of ngspice in CI on a clean clone of 9d151d6, which .ci/run prints.
   * - 26
     - The release did not fit by the plan's own lines: about 22,500 CPU seconds with the flip-flop lines corrected, over CI's 2-hour limit on 2 cores.
     - high
     - Lines for the reset filter and fault rows, mc sharing the SET-width samples, stages keeping two thirds of 8 cores busy, and the 2-core risk stated.
     - .ci/run prints the wall time, CPU seconds and share of the cores of every stage and the total (.ci/stages.sh, tests/test_ci.py). The characteriser's cost per cell and corner is in doc/library.rst, section Run time. setwidth keeps each sample's result in a cache keyed by netlist, header text and seed, which mc is to read (tests/test_setwidth.py, the cache tests). mc itself is planned.
   * - 27
     - The bracket search had no ends, so widening a bracket whose ends both pass never stopped, and decks without δ had no centre.
     - high
     - Fixed ends, widening by a doubled step at most a counted number of times, an inverted bracket an error.
     - For the characteriser's constraint searches: swarm_tally/characterise.py (bisect) and tests/test_latch.py (a boundary just outside the first bracket on either side, a bracket widened more than once, the count of widenings, an inverted bracket, both fixed ends, a bracket clipped to them). For the SET-width search: the same bisection, moved to swarm_tally/spice.py, with the run without a pulse in the first round and 2000 ps reported as at least 2000 ps. tests/test_spice.py and tests/test_setwidth.py hold a width just outside the first bracket on either side, a bracket widened more than once and clipped to the fixed ends, the inverted bracket with its case named, the run without a pulse that fails, a case at the top end, a sample that cannot straddle, and the full range of a cell without δ.
   * - 28
     - An early stop missed an upset that arrives through a δ, because the transient ended before the slave's δ and output stage.
     - high
     - A transient ends early only on a settled crossing, and a run without one holds a window with every δ between its last event and the judged output.
     - For the characteriser's races: a race ends early only once Q and every storage net have settled in the other state after the last edge, and otherwise runs 1.5 D to Q delays (δ included) past it; tests/test_latch.py holds a race that crosses and comes back, and one with a storage net short of its rail, as errors. For the strike bench: a hold names the delay between its held stage and the output, which the bench measures in the same deck and adds to every strike's slot. tests/test_strike.py::test_master_upset_with_clk_high_counts_only_with_the_slave_delay_in_its_slot strikes X1 and X5 of the master of a master-slave pair (tests/cases/strike_ms_pair.spice) together with CLK high, at slow and τ 50/10 ps, and counts the upset with the slave's δ (1444 ps) in the slot, while the slot without it ends before Q moves. A test added with the toggle bit judges only the slave's X5 and NQ, so that the upset is missed without the delay rather than caught by following the master's storage nets. For sw_cnttff_1 the CLK-high delay has no D pin to step: CLK is stepped low and back, and the delay is M\_Q to S\_X6 after the falling edge plus CLK to Q after the rising edge, 1559 ps at typ and 2765 ps at slow in every slot (doc/cnttff.rst, Hardening), and tests/test_strike_flipflop.py::test_di_strike_that_outlasts_delta_with_clk_high_is_an_upset counts an upset for a strike on the open slave's DI that outlasts δ.
   * - 29
     - The flip-flop's δ-cut fault, cut only from the master's CE1, would be filtered by the slave, so its SET-width row would still pass.
     - medium
     - The fault bypasses δ in the master (its TG2 takes D directly).
     - planned: the fault entry of sw_trdfrbp_1 (fault:sw_trdfrbp_1_delta_cut in signoff/pending).
   * - 30
     - CI pinned to 2 cores failed after 904 s, because every ngspice process had a 600 s wall-clock limit and the views tool counted the machine's cores.
     - high
     - No bench or tool limits a run in seconds; limits are counts; workers follow the cores the process may use.
     - swarm_tally/spice.py runs ngspice without a time limit, and the characterisation, setwidth and strike decks bound every transient by ``stop after`` a count of time points (tests/test_windows.py, test_transient_that_hits_its_count_bound_fails, tests/test_latch.py, test_race_that_hits_its_count_bound_fails, and the count-bound cases of tests/test_setwidth.py and tests/test_strike.py). Workers follow os.sched_getaffinity (test_cores_follow_the_affinity). .ci/run on a clean clone pinned to 2 cores: see doc/library.rst, section Run time.

Fourth round
------------

The fourth round is the review of the latch's third cut, which returns HC1 and HC2 to the reference latch's half C-elements, and of the toggle bit's clock timing against the column's hit timing. Finding 34 came from a random draw of design mutations at that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - HC1 and HC2 of the second cut were full C-elements, while the reference latch has half C-elements HC1 to HC3, so sw_trlat_1 was not the latch it names.
     - high
     - Half C-elements with long channels; the full C-element version's figures kept as a record.
     - cells/sw_trlat_1.spice (XMP8 and XMN8 drive X3, XMP10 and XMN10 drive X4, each W = 0.15 µm and L = 0.5 µm) and tests/test_trlat.py::test_hc1_and_hc2_are_half_c_elements, which reads the schematic. signoff's lvs of sw_trlat_1 matches the drawn layout to it. doc/trlat.rst gives the three cuts side by side, each figure with its run, and tests/test_energy.py::test_long_half_c_elements_draw_a_fraction_of_the_first_cuts_current runs the supply-split bench on all three schematics.
   * - 32
     - With pulses 2 ns wide and 2 ns apart a toggle bit of two sw_trlat_1 stages misses counts at slow.
     - high
     - HIT pulses at least 5 ns wide and apart; the least half period of a counter bit at most 4.5 ns at slow.
     - planned: the clock pulse rows of sw_cnttff_1 and sw_cntshf_1 (signoff/pending) and the Icarus test at the least HIT width and spacing (column:first_version).
   * - 33
     - A strike that leaves a ring node short of its level at the end of the window counted as held, while the keeper held nq.
     - high
     - Every storage net must be back within 10 % of VDD of its level at the end of the window; one that is not is followed for up to three doublings and then counted as an upset.
     - swarm_tally/strike.py judges every storage net at the end of each window, in the sequence screen, in the one-transient-per-strike screen and in the study, and follows a short strike over up to three doublings (doc/library.rst, Strikes). tests/test_strike.py, on the fixture tests/cases/strike_slow_storage.spice: a ring left in the wrong state with Q held (upset), storage nets back in the first and in the third doubling (held), one that never comes back (upset), one that would come back only in a fourth doubling (upset, with no run past eight windows), and a followed run that hits its count bound (an error), in the sequence screen and with one transient per strike, the path of the study, and the study itself on the ring left in the wrong state; tests/test_strike_crosscheck.py compares the following step with the fixed step on the same fixture. The strike rows of sw_trlat_1 pass at typ and slow with it in ``signoff run`` at d508b66, after following 93 and 134 strikes, while the second cut's full C-elements leave X1 hung after a strike on X3 or X4 and fail it. sw_cnttff_1's screen judges the storage nets of both stages at each clock level, with the levels of that hold, and followed 255 and 320 strikes at typ and slow without an upset (doc/cnttff.rst, Hardening).
   * - 34
     - A random draw that deleted the keeper's NMOS passed the strike screen and the SET width bench, although nq then floats whenever CE1's inputs differ.
     - high
     - A hold bench holds X1 opposite to X5 and draws 10 nA from nq for 1 µs at slow, and Q must stay within 10 % of its rail.
     - swarm_tally/keeper.py, run by signoff's keeper bench for row sw_trlat_1_keeper_hold, which passes at slow with Q moving less than 0.001 % of VDD (``signoff run`` at d508b66). tests/test_keeper.py deletes the keeper's NMOS and its PMOS from the extracted netlist in turn, and each fails the row; the patches tests/faults/sw_trlat_1_keeper_nmos_cut.patch and sw_trlat_1_keeper_pmos_cut.patch do the same on the schematic, where the PMOS deletion moves Q 7.9 % only and passes, a listed miss (case:keeper_pmos_schematic). The time nq takes without a keeper is compared with C(nq) × VDD / (2 × 10 nA), within a factor of 2.
   * - 35
     - In a flip-flop one stage is always open, and a strike on its DI or DL1 is an SET on its D.
     - medium
     - DI's driver keeps a 250 fC strike at slow shorter than the stage's SET width, or TG1 and δ take separate input inverters.
     - Both stages of sw_cnttff_1 take DL1's inverter at the kit inverter's widths and DI from two fingers. With the latch's input stage the schematic's screen counted 5 upsets at 250 fC on S\_DL1, S\_DI and S\_X1 with CLK high at typ, and none with the stronger one (doc/cnttff.rst). The strike rows of sw_cnttff_1 strike both stages' DL1 and DI at both clock levels (``signoff run``).
   * - 36
     - δ's lower end was set by the middle placement, while with half C-elements a pulse ending just before the closing edge is filtered for about a quarter less.
     - medium
     - The lower end of δ is set from the least placement.
     - The SET width rows of sw_trlat_1 at every corner, with the least placement reported: 674 ps at fast, set by a high pulse ending 0.5 δ before the closing edge, against 876 ps in the middle placement (``signoff run`` at d508b66, doc/trlat.rst). HC1 and HC2 were sized against that placement at fast.
   * - 37
     - HIT was required quiet only from the load edge, while a late hit still ripples through the counter when the shift stages load.
     - medium
     - HIT quiet from 12 ns before the load edge and the edge that sets MODE; the routed block's timing check confirms it.
     - planned: the Icarus test with one HIT ending 12 ns before the load edge, and the routed block's timing check at slow (column:first_version).
   * - 38
     - The plan's own figures put the first group just over 60 minutes on 2 cores and this release at 64 minutes on 8 cores.
     - medium
     - The scope table restated from the measured figures; the latch's characterisation and the unit tests back under their lines before the second group.
     - .ci/run prints the CPU seconds of every stage and of the simulated rows. The latch's characterisation, its strike rows and the unit tests stand over their lines in signoff/pending with their counts and seconds (budget:sw_trlat_1_third_cut, budget:unit_tests), so the second group is not drawn yet. sw_cnttff_1's characterisation and strike rows stand over their lines too (budget:sw_cnttff_1).

Faults found in landed cells
----------------------------

Each of these faults was found in a cell after it landed, with a failing case, and was mended in the cell or its tools.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - sw_cnttff_1's CLK to Q_N waited for Q's edge, so with Q at 300 fF it was 564 ps slower than the Liberty at slow.
     - high
     - Q_N from S\_NQ through an inverter of its own.
     - Row sw_cnttff_1_other_load (crossload_sw_cnttff_1).
   * - L2
     - sw_cnttff_1's least-load slews at slow were up to 2.3 ps long, because the characteriser's 10 ps step limit is a quarter of the edge.
     - low
     - trtol 0.01 below 20 fF.
     - Row sw_cnttff_1_least_load (leastload_sw_cnttff_1).
