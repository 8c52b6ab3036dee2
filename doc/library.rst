swarm-tally cell library
========================

The library holds single-event hardened cells for IHP SG13G2 at 1.2 V, drawn with the kit's thin-oxide devices sg13_lv_nmos and sg13_lv_pmos only. Each cell is generated from source by a klayout.db script, and signoff runs the kit's KLayout DRC deck, extracts it with Magic, compares it with its schematic in Netgen and simulates the extracted netlist. The cells abut the kit's standard cells in a row.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Ports
     - Sites
     - Area (µm²)
     - State
   * - sw_celem2_1
     - inverting two-input Muller C-element with a weak keeper
     - A, B, Y
     - 9
     - 16.33
     - drawn, signed off for drawing and logic
   * - sw_dly_1
     - non-inverting delay element, the δ of the latch
     - A, Y
     - 16
     - 29.03
     - drawn, signed off for drawing, logic and its delay row

Areas are the ``CELL.area_um2`` figures of ``signoff run signoff/swarm_tally.toml`` on the commit that last changed this table. The other cells of the architecture are not built yet and are rows of signoff/pending.

sw_celem2_1
~~~~~~~~~~~

Y falls when A and B are both high, rises when both are low, and holds while they differ. The hold is static: a minimum inverter senses Y into YB, and a weak inverter from YB drives Y back.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain, gate, source
     - W / L (µm)
   * - XMP1, XMP2
     - series pull-up from VDD through A and B to Y
     - 1.12 / 0.13
   * - XMN1, XMN2
     - series pull-down from Y through B and A to VSS
     - 0.74 / 0.13
   * - XMP3, XMN3
     - sense inverter, Y to YB
     - 0.30 / 0.13
   * - XMP4, XMN4
     - keeper, YB to Y
     - 0.15 / 0.50

In W/L the keeper is 0.3, against 2.8 for the NMOS stack and 4.3 for the PMOS stack, so the stack that both inputs turn on overrides it. The stack devices have the kit inverter's widths (0.74 µm NMOS, 1.12 µm PMOS). signoff's logic check holds the transistors to the Verilog model at every corner, hold states included.

sw_dly_1
~~~~~~~~

Four inverting stages form the delay. The first stage is small so that A presents a light load, the second and third are long-channel devices (L = 1 µm, W = 0.15 µm, with a 0.2 µm PMOS in the second stage to even out rise and fall), and the fourth drives the output.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise (ps)
     - Fall (ps)
   * - typ (tt, 1.20 V, 25 °C)
     - 944.6
     - 956.4
   * - slow (ss, 1.08 V, 125 °C)
     - 1604.4
     - 1697.9
   * - fast (ff, 1.32 V, −40 °C)
     - 615.5
     - 612.3

The delays are from A to Y at 50 % of VDD, with an 18.6 ps input slew and a 1 fF load, the least index values of the kit's tables. They come from benches/delay_sw_dly_1.sp as run by ``signoff run signoff/swarm_tally.toml`` on the extracted netlist (spec row sw_dly_1_delay, build/signoff/swarm_tally/spec/values.csv), on the commit that last changed this table. The row's limit, at least 500 ps for the smaller edge at every corner, is met with 22 % to spare at the fast corner. The slowest edge, 1.70 ns at the slow corner, stays under the 2 ns of the shortest HIT pulse. For comparison, the kit's longest delay cell sg13g2_dlygate4sd3_1 gives 240 ps at the fast corner in 16.33 µm² (its Liberty table at the same slew and load).

Row conventions
---------------

The row conventions are those of the kit's cells, so the library's cells share rows with them.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Row height, site
     - 3.78 µm, CoreSite of 0.48 µm
   * - VSS and VDD rails
     - Metal1, y from −0.22 to 0.22 µm and from 3.56 to 4.00 µm, full width
   * - Substrate tie
     - Activ with pSD, y from −0.15 to 0.15 µm, contacts at x = 0.24 + 0.48 k µm
   * - Well tie
     - Activ without pSD, y from 3.63 to 3.93 µm, contacts at the same x
   * - NWell
     - y from 1.75 to 4.17 µm, 0.24 µm beyond each side
   * - Signal pins
     - Metal1, each covering at least two access points at x = 0.48 i µm, y = 0.42 j µm (i from 1 to the width in sites less 1, j from 2 to 7)

The NMOS diffusion starts at y = 0.48 µm, where pSD.j holds against the substrate tie's pSD, and ends below the NWell by NW.d. The PMOS diffusion ends at y = 3.30 µm, where pSD.i holds inside the PMOS pSD, which stops pSD.d1 short of the well tie.

Drawing
-------

``python -m swarm_tally.draw CELL --rules rules/sg13g2.csv`` writes build/gds/CELL.gds. A cell script lists its devices as islands of shared diffusion, in which source and drain columns alternate with vertical gates that cross both rows. Every contacted column and every gate of a series stack sits on the 0.48 µm grid, and a single gate between two contacted columns sits midway. Gate contacts lie between the rows at two levels, so that a Metal1 track at one level can pass a gate contacted at the other. A device folded into several fingers alternates source and drain columns, and its gates are joined by a GatPoly bar at their pad level with one contact. Where two Metal1 paths must cross, a Metal2 wire between two Via1 jumps over the columns between them, and it keeps 0.1 µm clear of the cell sides. Device widths are the script's, and every spacing, width and enclosure comes from the rule table. Before anything is drawn, the row conventions and each device width are checked against the rules, and a mismatch stops the run with the rule's name.

rules/sg13g2.csv holds each rule as the kit's deck names it, with its value, its unit and the kit file and key it is read from. ``python -m swarm_tally.kit`` compares every row with the kit's deck under $PDK_ROOT, both the JSON of default values and the rule files that read it or state a value.

Views
-----

``python -m swarm_tally.views CELL`` writes build/views/CELL/CELL.lef from the drawn layout. A pin holds all Metal1 that touches its labelled pin shape, supplies included, and every other piece of Metal1 is an obstruction. Pins are written in the schematic's port order, which is the order signoff's LVS takes. ``make views`` gathers the LEF files under build/lef, and ``make update-views`` alone copies them to lef/, which signoff's rebuilt check compares with build/lef.

Rules for cells not built yet
-----------------------------

These rules come from the second plan review. Each is a row of signoff/pending until the part it governs is built.

- The column strike study strikes every driver of RESET_B, the mode net, SCLK and every latch GATE net, buffers inserted by the flow included, and no stored bit may change. Drivers are sized, filtered or duplicated until that holds.
- The strike rows of a flip-flop run with CLK held low and with CLK held high, for both stored values, and each level on its own reaches the specification's least case count.
- The SET bench of a latch also ends its pulse at offsets around the closing edge of GATE and checks Q after the latch closes. The reported width is the least over all offsets and both polarities, under mismatch too.
- The mask latches of pixels 2 and 3 are loaded by a strobe of their own, which closes them before RESET_B is asserted and stays low during read-out. Their chain positions are stated, and the testbench checks both mask values after a reset and after a read-out.
- The mode register changes only while SCLK is low (it is clocked by inverted SCLK), and the column's manual states which SCLK edge loads pixels 0 and 1 and which first shifts all four.
