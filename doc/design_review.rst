Design review
=============

Each finding of the plan's design review has a test or a run that covers it. A row reads *planned* until that test exists in this repository, and then names it. The second table holds the cases of the second plan review, which were found by reading the plan and not by simulation.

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
     - planned for the strike rows. .ci/run already prints the time of every stage.
   * - 3
     - A flip-flop's SET bench with the clock held measures nothing, because one stage is always closed.
     - high
     - The pulse ends at five offsets around the capturing edge; the δ-cut fault is planted in sw_trdfrbp_1 too.
     - planned: a unit case with δ shorted, and the sw_trdfrbp_1 δ-cut fault.
   * - 4
     - A kit-sized output stage upsets at about 12 fC at slow, below the 25 fC row.
     - high
     - inv1, CE1 and the keeper start near three times the kit inverter's width.
     - planned: the strike row of each storage cell at slow.
   * - 5
     - CE1's series nodes counted as internal fail 250 fC on a clean design, so the reset fault could not be caught.
     - high
     - The output set (outputs, nq and the nets of the stages driving them) is held to 25 fC.
     - planned: the strike rows, and the shared-reset fault turning a clean row into a failing one.
   * - 6
     - A strike on a ripple clock net clocks the next bit, and a bench judging Q alone cannot see it.
     - high
     - An upset is any output, Q_N included, crossing VDD/2; a column strike list covers every clock-net driver.
     - planned: strike rows on Q_N and the column strike list.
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
     - planned: a strike-tool unit case in which a clock-net strike upsets a plain latch.

Second review
-------------

None of these parts is built yet, so each case stands as a rule in the reference manual (doc/library.rst, section Rules for cells not built yet) and as a row of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 26 30

   * - #
     - Case
     - State
     - Pending row
   * - 1
     - A strike on a buffer of RESET_B, the mode net, SCLK or a latch GATE net reaches many bits at once; no bench strikes those drivers.
     - not built yet
     - case:column_control_strike
   * - 2
     - A flip-flop strike screen at one clock level reaches the least case count without ever striking the master's output stage while the slave is open.
     - not built yet
     - case:flipflop_both_clock_levels
   * - 3
     - The latch SET bench ends its pulse 2 ns before GATE falls, so a pulse just shorter than δ that unbalances X3 and X4 at the closing edge is never tried.
     - not built yet
     - case:latch_closing_edge_pulse
   * - 4
     - The mask latches of pixels 2 and 3 follow the chain while it is reset and read, so a mask loaded from the chain is lost.
     - not built yet
     - case:mask_latch_load
   * - 5
     - A rising-edge mode register changes the clock multiplexers while SCLK is high, which gives a counter bit a rising edge before read-out.
     - not built yet
     - case:mode_register_edge
