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
     - drawn, characterised at three corners, signed off for drawing, logic, Liberty and arcs
   * - sw_dly_1
     - non-inverting delay element, the δ of the latch
     - A, Y
     - 20
     - 36.29
     - drawn, characterised at three corners, signed off for drawing, logic, Liberty, arcs and its delay row
   * - sw_trlat_1
     - time-redundant hardened latch, transparent while GATE is high
     - D, GATE, Q
     - 54
     - 97.98
     - third cut drawn, characterised at three corners, signed off for drawing, logic, Liberty, arcs and its SET width, strike and keeper hold rows; doc/trlat.rst gives its design, its three cuts and the comparison with sg13g2_dlhq_1
   * - sw_cnttff_1
     - toggle bit with duplicated reset, toggles on the rising edge of CLK
     - CLK, RESET_B, Q, Q_N
     - 149
     - 270.35
     - drawn, characterised at three corners with a flip-flop's arcs, with strike, keeper hold, clock pulse and other-load rows; its reset filter and reset branch spacing rows are not built yet (signoff/pending); doc/cnttff.rst gives its design

Areas are the ``CELL.area_um2`` figures of ``signoff run signoff/swarm_tally.toml`` on the commit that last changed this table. Each cell's datasheet, with its delays, energy and leakage at typ and slow, is doc/datasheets/CELL.md. The other cells of the architecture are not built yet and are rows of signoff/pending.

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

In W/L the keeper is 0.3, against 2.8 for the NMOS stack and 4.3 for the PMOS stack, so the stack that both inputs turn on overrides it. The stack devices have the kit inverter's widths (0.74 µm NMOS, 1.12 µm PMOS). signoff's logic check holds the transistors to the Verilog model at every corner, hold states included. Its series stacks drive less than a kit inverter of the same widths, so the output reaches the 2.5 ns slew limit at 264 fF at typ and at 169 fF at slow, which the Liberty files give as max_capacitance (the kit's inverters allow 0.3 pF). The figures are from ``make views`` on the commit that last changed this paragraph.

sw_dly_1
~~~~~~~~

Six inverting stages form the delay, drawn by the generator that also draws the latch's input stage and δ. The first stage is small so that A presents a light load and the second buffers it, the third and fourth are long-channel devices (L = 1 µm, W = 0.15 µm, with a 0.25 µm PMOS in the third to even out rise and fall), the fifth is a narrow inverter, so that the slow edge of the fourth drives no wide inverter through its switching region, and the sixth drives the output. The second and sixth stages are 0.74 µm NMOS and 1.12 µm PMOS, because in the latch they drive TG1 and TG2 and CE1's inputs behind them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise (ps)
     - Fall (ps)
   * - typ (tt, 1.20 V, 25 °C)
     - 964.3
     - 1023.7
   * - slow (ss, 1.08 V, 125 °C)
     - 1745.5
     - 1747.5
   * - fast (ff, 1.32 V, −40 °C)
     - 610.3
     - 663.0

The delays are from A to Y at 50 % of VDD, with an 18.6 ps input slew and a 1 fF load, the least index values of the kit's tables. They come from benches/delay_sw_dly_1.sp as run by ``signoff run signoff/swarm_tally.toml`` on the extracted netlist (spec row sw_dly_1_delay, build/signoff/swarm_tally/spec/values.csv), on the commit that last changed this table. The row's limit, at least 500 ps for the smaller edge at every corner, is met with 22 % to spare at the fast corner. The slowest edge, 1.75 ns at the slow corner, stays under the 5 ns of the shortest HIT pulse and of the shortest gap between two, which a hit filter needs to return before the next pulse. With the first long stage's PMOS at 0.15 µm, as 76c9951 had it, the falling edge took 2.33 ns at slow. For comparison, the kit's longest delay cell sg13g2_dlygate4sd3_1 gives 240 ps at the fast corner in 16.33 µm² (its Liberty table at the same slew and load).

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

A cell with many nets, sw_trlat_1 first, is packed and routed instead of drawn on the grid. Its islands are placed at the least pitch that still leaves room for a Metal1 wire with a Via1 pad over every gate and every contact column (0.37 µm from contact to gate), and only the items that carry a pin sit on the 0.48 µm grid. A gate may be split in the gap between the rows, so that its NMOS and PMOS halves take different nets, as the transmission gates and half C-elements need. Nets are then routed by swarm_tally/maze.py on a grid whose columns are the contact and gate positions and whose rows are the seven Metal2 tracks that fit between the rails, 0.41 µm apart. Metal1 runs along both, Metal2 along the tracks, and every net's Metal1 that the stacks already drew (contact strips, gate pads, columns, pins) is fixed. The router negotiates congestion: each round routes every net as a tree from its pieces and raises the cost of places that two nets share, until none is shared. It keeps Via1 pads one column apart on a track, Metal2 of two nets one column apart, and a lone via on a short strip or gate pad has the next track of its column for the Metal1 area. A fixed list of congestion schedules is tried in turn, and routing fails with the places still shared if none succeeds. A gap between two islands can be widened by one wire to give the router a free column. A gate split in the gap has a contact pad on each of the two levels, so the device rows must leave the pads' height and spacing between the levels (0.48 µm of GatPoly), and the drawing stops where the widest NMOS or PMOS of the row would not.

rules/sg13g2.csv holds each rule as the kit's deck names it, with its value, its unit and the kit file and key it is read from. ``python -m swarm_tally.kit`` compares every row with the kit's deck under $PDK_ROOT, both the JSON of default values and the rule files that read it or state a value.

Views
-----

``python -m swarm_tally.views CELL --corners typ,slow,fast`` runs ``signoff extract`` for the cell and characterises build/extracted/CELL.spice, the netlist that signoff itself simulates. It writes under build/views/CELL only.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - CELL.lef
     - abstract of the drawn layout
   * - CELL__CORNER.lib
     - a library of this cell alone, at one corner
   * - CELL.v
     - Verilog model with specify delays
   * - CELL.md, CELL.png
     - datasheet and its delay plot
   * - sim/CORNER/
     - the ngspice deck and log of each corner

``make views`` then runs ``python -m swarm_tally.library``, which merges the one-cell libraries into build/lib/swarm_tally_CORNER.lib, one library per corner holding every cell, and copies the LEF, Verilog and datasheets to build/lef, build/verilog and build/datasheets. signoff reads build/. ``make update-views`` alone copies them to lef/, lib/, verilog/ and doc/datasheets/, and signoff's rebuilt entries compare lef/, lib/ and verilog/ with build/.

In the LEF a pin holds all Metal1 that touches its labelled pin shape, supplies included, and every other piece of Metal1 is an obstruction. Pins are written in the schematic's port order, which is the order signoff's LVS takes.

Characterisation
~~~~~~~~~~~~~~~~

Every cell and corner is characterised at once, and their ngspice sessions, each with one thread in its own folder, share the cores that the process may use (``--workers`` sets another count). The cell's script gives its function, as Liberty expressions of the outputs and, for a cell with memory, a level-sensitive state table, and a sequence of input edges that starts from every input low. The C-element's sequence is B+ A+ A- B- A+ B+ B- A-. Before anything is simulated, the function is walked through every state that single input edges reach, and a sequence that misses an output edge of any input in any side state is refused.

The slews and loads are the kit's 7 by 7 index, read from the kit's typical Liberty (template TIMING_DELAY_7x7ds1). Every output of the cell carries the table's load while any arc is measured. Each input edge is a straight ramp whose 20 % to 80 % time is the index slew. Delays are taken from 50 % to 50 % and slews from 20 % to 80 %. Where an arc occurs in several side states, each table entry keeps the greatest delay, slew and energy.

The least slew at the least and at the greatest load runs the whole sequence first, each point in a session of its own, with every step lasting the full ramp plus 3 ns plus 20 ns per pF of load. From these two transients each step's settling is read: the time after its ramp ends at which all but 0.1 % of its supply current (taken as an absolute value, less the leakage at the end of the step) has flowed and every output lies within 0.5 % of its rail. A step still moving in the last tenth of its window has not settled, and the point then runs again with every window doubled, at most three times, or the corner fails. A point at which some measure finds no crossing runs again doubled in the same way, because a latch whose δ outlasts a step's window filters that step as it filters a short pulse (sw_trlat_1 at the slow corner, where δ is about 3 ns). Every other point takes for each step the full ramp plus 1.25 times the settling, read on a straight line in load between the two first points, plus 0.1 ns. The energy of an arc into a large load is a small difference between the supply's charge and the load's, so these shares are small: at the slow corner sw_dly_1 needs 11.5 ns after a rising input at 0.3 pF before its output is within 1 mV of VDD.

At the least load every slew runs the whole sequence, for the hidden energies and the pin capacitance. At the other loads only the steps that switch an output run, each as a transient of its own that starts 50 ps after the operating point of the state before it, since the load moves no other step. Every output must lie within 5 % of its rail at the end of each step, and every transient must reach its end, or the run fails.

Table transients take a step limit of 10 ps below 20 fF and 20 ps above, and those below 20 fF run with trtol 0.01 in place of 0.15. An output edge there lasts 15 to 100 ps, and with trtol 0.15 ngspice steps across it at the 10 ps limit and reads the slew up to 7 % long. The tighter tolerance shortens the steps across each edge only, and costs a least-load transient of sw_cnttff_1 about 7 % more time points, where a step limit short enough for the edge takes four times as many. ``python -m swarm_tally.leastload`` simulates the least-load entries again with step limits of 1 and 0.5 ps (row sw_cnttff_1_least_load), and sw_cnttff_1's slews lie less than 0.7 ps above it at every corner (on the committed views).

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - internal energy
     - VDD times the charge drawn from VDD during the step, less leakage, and less the load's C·VDD² where the output rises
   * - hidden energy
     - the same for an input edge that moves no output, at the least load, on the input pin under the side state as ``when``
   * - pin capacitance
     - input charge over the swing, for every edge at each point where the whole sequence runs. ``capacitance`` is the mean of the rise and fall means, and the ranges give the least and greatest
   * - leakage
     - power of every source at the DC operating point of each state of the sequence, with the held outputs set by ``.nodeset``. ``cell_leakage_power`` is the mean over the states
   * - max_capacitance
     - the largest load at which no output slew of the tables passes the greatest index slew (2.5074 ns), interpolated between loads

The C-element is written as a statetable with ``state_function``, which OpenSTA 3.1 and Yosys read without warning and which signoff's logic, liberty and arcs checks judge. The Verilog model is written from the same function, a primitive that spells out the state table over 0, 1 and x for a cell with memory and a buffered assignment for a combinational output. Its specify delays are cell_rise and cell_fall of the typical Liberty at the second slew and second load of the index (96.6 ps, 23.4 fF), read back from build/views/CELL/CELL__typ.lib.

A latch (sw_trlat_1) is written as the kit writes one, with a ``latch`` group whose ``data_in`` is D and whose ``enable`` is GATE. D to Q is a combinational arc of the transparent phase and GATE to Q a ``rising_edge`` arc. Setup and hold of D against the falling edge of GATE are 4 by 4 tables on the kit's constraint index (0.0186, 0.51636, 1.263 and 2.5074 ns on both pins), for both edges of D, and ``min_pulse_width`` of GATE is the least high pulse that stores a changed D, for both stored values. Each entry is found by bisection to 5 ps. A trial passes when Q and every storage net (X1 to X5, NQ) hold their levels 1.5 D to Q delays after the last edge, and for hold Q must never move more than half the swing. A trial may end early once the last edge has passed and Q and every storage net lie within 10 % of the rails of the state the race moves the latch to. A trial that ends before its window in any other way fails the corner, so an output that crosses and comes back is never read as decided. Every search keeps fixed ends, two D to Q delays and the input ramps on either side of the edge (zero below a pulse), and runs both ends of its first bracket at once. The first entry of a table searches between the fixed ends. A hold entry starts 10 ps either side of its setup entry mirrored about the latch's aperture, the sum of setup and hold at the nearest entry where both are known. Inside a table an entry starts 10 ps either side of the sum of its two neighbours less their common neighbour, because each slew adds a share of its own, and in the first row and column it starts from its neighbour carried on along the trend of the entry before it. An end that does not hold is moved out by 40 ps, doubled each time and clipped to the fixed ends, at most eight times. A search whose low end works while its high end fails, or that cannot straddle within its fixed ends, stops the corner with the cell, arc and slews named. The worst over side states is kept. The cell starts each transient at the operating point of its stored value, which ``.nodeset`` on the storage nets sets, and every transient is integrated with the gear method, as signoff's own runs are, because the default step grows past a 40 ps output edge and gave slews up to 11 % high. Its trtol is 0.15, and 0.01 in the table's transients below 20 fF (above). The nets that inverters drive from an input (in sw_trlat_1 DL1 to DL4, DI, X6 and the four clock nets) get ``.nodeset`` at the level that the input gives them, in the characteriser's tables and races and in the strike bench alike (swarm_tally/spice.py, ``driven``), so a race session also resets where the input levels its probes start from change. Without them ngspice started DI at 0 V against a D of 1, its first Newton iterations failed, and gmin stepping, which drops every nodeset, put the latch in the other state, at the slow corner and on the schematic.

An unknown corner, a missing or garbled netlist, an ngspice error, a measurement that does not trigger, an output that does not settle and a transient that ends short each stop views with the cell, corner, arc and table point named, and no Liberty of that cell is left for the corners asked for. No run is bounded in time. Before every transient a deck sets ``stop after N`` time points, four per step limit of its longest transient and 2,000 to spare (``reset`` clears it, so it is set again after each), and a transient that reaches it fails as one that hit its bound. The setwidth and strike benches set the same bound, and their runs that end short fail with their folder named. The characteriser and both benches write their decks, run their sessions and check logs, bounds and ends through swarm_tally/spice.py, which also holds the bracketed bisection with fixed ends that the constraint and SET-width searches share, and none of them imports from another.

Checks of the characteriser
~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's arcs check simulates each table again at one grid point and at sharp bends, and compares pin capacitance, three leakage states and each pin's energy. For both cells it passes at typ, slow and fast (``signoff run signoff/swarm_tally.toml`` on the commit that last changed this section). The figures that it does not simulate again are compared in tests/test_crosscheck.py with a second bench or a hand estimate from the extracted netlist and the kit's nominal model cards (sg13g2_moslv_parm.lib).

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Bound
     - Result at typ
   * - delay, sw_celem2_1 A to Y falling at 96.6 ps and 23.4 fF
     - a hand-built deck with a pulse source and a 1 ps step
     - 2 %
     - within the bound
   * - internal energy, sw_dly_1 rise plus fall at 18.6 ps and 1 fF
     - C·VDD² of n1, n2, n3 and Y, from wire, gate and junction capacitance
     - factor of 2
     - 25.9 fJ against 20.6 fJ
   * - pin capacitance, sw_dly_1 A
     - gate, overlap and wire capacitance on the pin
     - 25 %
     - 1.41 fF against 1.30 fF
   * - pin capacitance, sw_celem2_1 A and B
     - the same
     - 25 %
     - 2.35 and 2.40 fF against 3.01 and 3.06 fF

The gate estimate takes two thirds of Cox·W·Leff for the channel, because the channel only inverts above threshold. The estimate lies 22 % above the stacked C-element inputs, close to the bound, where a series device whose source is an internal node inverts later still. The results are those of ``python -m pytest tests/test_crosscheck.py`` on the commit that last changed this section.

Strikes
~~~~~~~

``python -m swarm_tally.strike CELL`` strikes the extracted netlist of a storage cell (one whose script names its STORAGE nets) in hold. The enable is at its closing level and D at the level opposite the stored value, so that a strike which opens a write path writes the other value and shows (design review finding 14). The operating point of each stored value is set by ``.nodeset`` on the storage nets, and a run without charge for each stored value must hold it, or the bench stops and names the cell as broken. One node at a time takes the current

    I(t) = Q / (τα − τβ) · (e^(−t/τα) − e^(−t/τβ))

from its start on, drawn out of a node whose operating point lies above VDD/2 and driven into one below. A case upsets when any output crosses VDD/2 at any time, or when a storage net is left short of its level (below). Each strike has a slot of 5 τα and 0.5 ns, to which a hold adds every delay that stands between its held stage and the output (design review finding 28). The τ pairs are (50, 10), (100, 25), (164, 50) and (250, 50) ps.

The strikes of one hold, stored value and τ pair are made one after another in one transient, each in its own slot, and the transient stops when an output crosses VDD/2. The upset belongs to the last strike started before the crossing, and the rest of the sequence runs again from the next strike, in a new transient that starts from the operating point. Just before each strike every net of the cell must lie within 10 % of VDD of its operating-point level. Where one does not, the strike is not made: the transient stops there and the rest runs again from that strike, from the operating point. The strike before it stands, since its whole slot passed without a crossing. Every transient writes the waves of every net, and the bench judges each strike from them again. A transient that hits its count bound, or ends short without a crossing or a recovery stop that its waves confirm, fails with its folder named. The step limit is 100 ps, and a breakpoint at each strike's start and at every τβ after it up to 8 τβ makes ngspice take small steps while the strike current rises and falls back. With breakpoints up to 3 τβ only, the critical charges of the PMOS series nodes of CE1 at slow came out 2 fC below those of a step limit of τβ/20 throughout. ``--fixed-step`` gives the former control, one transient per strike with a step limit of τβ/5 throughout.

At the end of each strike's window (5 τα plus 0.5 ns, plus the hold's own delay), every storage net of the cell must be back within 10 % of VDD of its level in the operating point of that hold and stored value (design review finding 33). While a ring node recovers, CE1's inputs differ and the keeper holds nq, so Q can stay put for the whole window while the ring settles in the wrong state. A strike that leaves a storage net short is followed over up to three doublings of its window (two, four and eight windows). It holds at the first of these ends at which every storage net is back. A storage net still short at the end of the third doubling is an upset, and so is an output crossing VDD/2 at any time up to the end at which the strike is judged. Nets that store nothing, such as the series nodes of CE1 or the nodes of δ, only delay the next strike of a sequence. In the screen, a strike found short at the end of its window is made again alone from the operating point, in a transient that stops at the first end at which the storage nets are back and otherwise runs to the eighth window. The study and the ``--fixed-step`` screen make every strike in this way. Every transient is bounded by a count of time points that covers its last end. The screen prints the number of strikes followed past their window as ``followed``. tests/test_strike.py holds a ring left in the wrong state with Q held (an upset), storage nets back in the first and in the third doubling (held), one that never comes back (an upset), one that would come back only in a fourth doubling (an upset, with no run past eight windows), and a followed run that hits its count bound (an error), each in the sequence screen and with one transient per strike, the path that the study takes, on the fixture tests/cases/strike_slow_storage.spice. The study itself is run on the ring left in the wrong state, which the former rule passed and which now has a critical charge.

The second cut of sw_trlat_1, whose HC1 and HC2 were full C-elements, fails this judgement: 25 fC or 250 fC on X3 or X4 with 1 stored leaves its ring hung with X1 near 0.16 V while Q stays at VDD, since the full C-elements float while X1 and X5 differ. The screen of d508b66 (``python -m swarm_tally.strike sw_trlat_1 --screen``) on the netlist extracted at c017209 counts 6 upsets at 25 fC and 8 at 250 fC at typ, and 8 and 10 at slow. The third cut's half C-elements pull the node back, and its screen counts none.

A flip-flop's holds are named in its cell script (HOLDS): sw_cnttff_1 is struck with CLK held low and with CLK held high, RESET_B high, and each hold has its own storage levels (with CLK low the open master follows Q_N). Both stages' storage nets are judged at the end of every window, upsets are summed over both holds, and the 25 fC strikes of each hold are counted on their own (cases_25fc_clk_low and cases_25fc_clk_high). A hold may name a delay, from the crossing of one net to the crossing of another, with its input levels and the pin that is stepped. The bench measures it in the same deck at the same corner, the larger of rise and fall, and adds it to every slot of the hold. This is how a flip-flop struck with CLK high waits for the slave's δ, through which a master upset reaches Q. A case may also strike several nets together (``--node X1+X5``), each with the full charge and the sign of its own level.

The nodes are every net of the cell's transistors except the supplies and the input pins. The output set is found from the netlist's connectivity, without a list of names. The nets joined to an output through transistor channels (never through a supply or an input pin) form the stages that drive the outputs. The nets at the gates of those stages (nq) and the nets joined to them through channels (the series nodes of CE1) complete the set. Every other node is internal. For sw_trlat_1 the output set is Q, nq and the six series nodes of CE1, which Magic names after their position (net_20_905_2_18 and the like), and the 17 internal nodes are X1 to X6, DI, DL1 to DL4, GB1, GB2, G1, G2 and the series nodes of HC4 (P6, N7).

``--screen`` is the gate that signoff's strike bench runs at typ and slow: one run at 25 fC on every node and one at 250 fC on every internal node, for both stored values and every τ pair. It prints ``upsets_25fc``, ``upsets_internal_250fc`` and ``cases_25fc``, with every upset named. Without ``--screen`` the study runs each case at 1000 fC, 25 fC and 250 fC and bisects the cases that upset at 1000 fC between 0 and 1000 fC in 10 steps, to about 1 fC. A case that holds at 1000 fC is reported as "none up to 1000 fC". A case is monotonic when every charge that held lies below every charge that upset, and any other case is reported as not monotonic with its least upsetting charge. ``make strike-study`` runs the study for every storage cell at typ, slow and fast and writes doc/strike/CELL.rst, the only files it writes.

The critical charge of Q is compared with a hand estimate in tests/test_strike_estimate.py. C is the whole capacitance of Q in hold, Im(Y)/ω of a small-signal run at 100 MHz, of which the extracted capacitors on Q are 3.38 fF. I is the current with which inv1 restores Q when Q is forced to VDD/2. The estimate is the least charge Q for which Q·F(t) − I·t reaches C·VDD/2 at some t, where F(t) is the share of the pulse's charge delivered by t. It lies above the bisected figure, because inv1 gives its full current only once Q has moved half way, and the bound is a factor of 1.5.

.. list-table::
   :header-rows: 1

   * - Stored, τ pair
     - C
     - I
     - Estimate
     - Bisected
   * - 0, 50/10 ps
     - 9.01 fF
     - 0.749 mA
     - 79.0 fC
     - 74.2 fC
   * - 0, 250/50 ps
     - 9.01 fF
     - 0.749 mA
     - 350.3 fC
     - 299.8 fC
   * - 1, 50/10 ps
     - 9.41 fF
     - 0.580 mA
     - 63.9 fC
     - 54.7 fC
   * - 1, 250/50 ps
     - 9.41 fF
     - 0.580 mA
     - 274.6 fC
     - 224.6 fC

The figures are those of ``python -m pytest -s tests/test_strike_estimate.py`` at typ on the commit that added it.

The sequences of one corner are shared out over ngspice sessions. Between the transients of one sequence the strikes are moved by ``alter`` of a source, without a ``reset``, and the study's bisection alters the charge in the same way. An unknown node, a netlist that lacks a pin of the cell, a τα not above τβ, an unreadable netlist line and an ngspice error each stop the bench with a message, and no report is written.

Run time
~~~~~~~~

Every figure below is the CPU time (user and system) of the ngspice processes, which ``make views`` prints as each cell and corner finishes. Wall time per process is no measure on a shared machine, because eight busy virtual cores run each process more slowly.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Transients
     - CPU s
   * - sw_celem2_1
     - typ, slow, fast
     - 175, 175, 174
     - 12.3, 13.3, 9.2
   * - sw_dly_1
     - typ, slow, fast
     - 90, 92, 90
     - 5.6, 6.3, 4.9
   * - sw_trlat_1
     - typ, slow, fast
     - 581, 620, 559
     - 139.6, 182.6, 116.3

These are from ``make update-views`` on 8 cores with nothing else running, at the commit that wrote the committed views: 382 sessions and 490 CPU s in 96 s of wall time. The same three cells took 891 CPU s by the characteriser of 2235732, measured in the same way (sw_trlat_1 alone: 291, 342 and 256 s at typ, slow and fast, with 690, 701 and 656 transients). The latch's table costs 57 CPU s a corner at typ instead of 121, by fitted windows and by single steps beyond the least load, and its races 88 s instead of 170, by 419 trials instead of 641. An entry whose bracket holds takes four trials, both ends and two halvings. The four searches from fixed ends take 50 trials, and the first rows and columns about 130, because their trend misses by up to 130 ps.

The tables come out within 2 % or 5 ps, and 5 % for energy and capacitance, of those of 2235732 at typ and fast. The exceptions are at slow. Each was run again on the extracted netlist with the new deck and the old windows, and with longer ones.

.. list-table::
   :header-rows: 1

   * - Entry at slow
     - 2235732
     - now
     - old windows
     - longer windows
   * - sw_dly_1 rise energy at 96.6 ps and 0.3 pF (24 of 98 entries past 5 %, all at 0.18 and 0.3 pF)
     - 6.1 fJ
     - 9.2 fJ
     - 6.1 fJ
     - 9.2 fJ (20 ns)
   * - sw_celem2_1 rise energy from A at 18.6 ps and 0.3 pF (14 of 224 past 5 %, all at 0.3 pF)
     - 42.2 fJ
     - 48.7 fJ
     - 42.2 fJ
     - 48.6 and 48.6 fJ (twice and four times)
   * - sw_trlat_1 GATE to Q falling at 18.6 ps and 1 fF
     - 516 ps
     - 504 ps
     - 516 ps
     - 504 and 506 ps (twice and four times)
   * - sw_trlat_1 hidden energy of GATE rising with D and Q low at 18.6 ps
     - −0.845 fJ
     - −0.901 fJ
     - −0.901 fJ
     - −0.900 and −0.899 fJ (twice and four times)

At 0.3 pF the old steps ended with the output short of its rail (sw_dly_1 at 1.0705 V and sw_celem2_1 at 1.0605 V against 1.08 V), and the missing charge of the load was taken from the arc's energy. The latch's 3 ns steps at slow ended before δ had settled, which moved the next GATE edge's delay. The hidden energy is a net supply charge below 1 fC, which the 20 ps step limit resolves only to about 10 %: with a 1 ps limit the old deck and the new one give 0.731 and 0.740 fC of supply charge, against 0.773 and 0.825 fC at 20 ps. ``python -m swarm_tally.compare OLD NEW`` compared the three Liberty files of 2235732 with those written now: 4,941 entries, 40 outside the limits, all in the rows above.

CI ran twice on clean clones of 9d151d6 with an empty HOME, side by side on this 8-core machine: ``taskset -c 2-7 bash .ci/run`` on 6 cores and ``taskset -c 0,1 bash .ci/run`` on 2. Both exited 0 with SIGNOFF OPEN, rebuilt, lock and faults passing. Pinned to 2 cores CI took 16.4 minutes, where at 2235732 it failed after 904 s.

.. list-table::
   :header-rows: 1

   * - Stage
     - 6 cores: wall, CPU s, share
     - 2 cores: wall, CPU s, share
   * - install
     - 6 s, 6, 16 %
     - 7 s, 7, 49 %
   * - draw and characterise
     - 145 s, 638, 73 %
     - 274 s, 534, 97 %
   * - unit tests (549 passed)
     - 127 s, 416, 55 %
     - 262 s, 498, 95 %
   * - signoff run
     - 191 s, 731, 64 %
     - 444 s, 811, 91 %
   * - total
     - 469 s, 1,792 CPU s
     - 986 s, 1,849 CPU s

The same pair of runs on 0686af6, whose strike step stopped its breakpoints at 3 τβ, took 1,563 and 1,487 CPU s. Its stages took 7 to 30 % less CPU, and its SET width rows, the same 1,222 simulations as here, took 363 s of ngspice against 463 s, so CPU seconds on this machine vary by about a fifth between runs of the same work.

On all 8 cores with nothing else running, CI on a clean clone of 8d9f84d exited 0 in 501 s with 2,859 CPU s: draw and characterise 135 s and 700 CPU s (65 % of the cores), unit tests 40 s and 258 CPU s, signoff 318 s and 1,894 CPU s. The stage ends on the latch's races at slow, which run alone for their last 23 s. Sharing each race round down to two trials a session kept 88 % of the cores busy but cost a fifth more CPU (824 against 687 CPU s of ngspice, ``python -m swarm_tally.views`` on 8 cores), so a session takes at least four trials.

The unit tests exceed their line of 400 CPU s, and the second simulation of the SET-width search on five samples (tests/test_setwidth_crosscheck.py) takes 239 CPU s of them alone (``python -m pytest -n 8 tests/test_setwidth_crosscheck.py`` at 0686af6), so the line is a row of signoff/pending. In the 6-core run sw_trlat_1 took 176, 236 and 152 CPU s of ngspice at typ, slow and fast (564 in all), against the line of 800.

Every bench writes its counts after its figures, and .ci/run adds them up after signoff. The SET width rows of sw_trlat_1 (three corners and 50 mismatch samples at typ) ran 1,222 simulations with 463 s of ngspice in the 6-core run and 476 s in the 2-core run, against 4,583 simulations and 2,672 s at 2235732 and the latch's line of 1,300 simulations and 700 s. The nominal runs took 127, 44 and 119 simulations at typ, slow and fast, from brackets around δ, and each sample 18 or 20: its δ, the run without a pulse, both ends of a 40 ps bracket, three or five halvings and eleven single runs. In all 50 samples the least width lies at the nominal least case and no single run failed. The least widths are within 2 ps of those of 2235732 at every corner and the 3-sigma low within 1 ps (doc/trlat.rst).

The strike rows of sw_trlat_1 (typ and slow) judged 272 strikes a corner in 164 and 184 transients, with 43 s of ngspice in the 6-core run and 70 s in the 2-core run, against 317 s at 2235732 and the line of 150 s. Their results are those of 2235732: no upset in 168 cases at 25 fC and 104 at 250 fC at each corner. Run alone with ``--workers 1`` on build/extracted/sw_trlat_1.spice, the former screen took 64 s of ngspice at each corner and this one 21 s at typ and at slow (the two corners side by side). After most strikes some net of sw_trlat_1 is not back within 10 % of VDD before the next slot (the series nodes of CE1 and HC4, which float in hold, and the long-channel stages of δ), so 154 of the 164 transients at typ and 174 of the 184 at slow start again from the operating point. ``make strike-study`` bisected 2,352 cases at three corners in 30 s on 8 cores with 182 s of ngspice, against 1,005 s before.

The figures above are those of the first cut of sw_trlat_1. Its second cut (doc/trlat.rst) has 60 devices instead of 48 and a δ of 1468 ps at typ instead of 1190 ps (1740 ps at b373101, before the first long stage's PMOS went back to 0.25 µm), and it costs more in every stage. CI on a clean clone of b373101 on 8 cores, with an empty HOME, exited 0 with SIGNOFF OPEN in 570 s of wall time and 2,721 CPU s, against 388 s and 1,613 CPU s at 7b3f442 on the same machine.

.. list-table::
   :header-rows: 1

   * - Item
     - 7b3f442
     - b373101
     - line
   * - sw_trlat_1 characterisation at typ, slow and fast (CPU s of ngspice)
     - 142, 188, 122
     - 297, 373, 260
     - 800 in all
   * - SET width rows (simulations, s of ngspice)
     - 1,222, 360
     - 1,241, 671
     - 1,300, 700
   * - strike rows (simulations, s of ngspice)
     - 544, 46
     - 800, 147
     - 150 s
   * - unit tests (CPU s)
     - 484
     - 579
     - 400

The same latch characterised alone by ``python -m swarm_tally.views`` on 7 cores took 744 CPU s, so about a fifth of CI's figure is the cost of eight busy cores. The SET width rows ran as many simulations as before, each about 1.9 times as long, because every window holds δ. The strike rows strike 29 nodes instead of 21 (400 strikes a corner instead of 272), and as in the first cut nearly every strike leaves some net short of its level, so 257 of 267 transients at typ and 281 of 291 at slow start again from the operating point (``signoff run`` at 6cfa5bc). These lines stand in signoff/pending (budget:sw_trlat_1_second_cut and budget:unit_tests).

The third cut of sw_trlat_1 (doc/trlat.rst) has 56 devices, and its strike rows follow every strike that leaves a storage net short at the end of its window (Strikes, above). CI on a clean clone of 96ef843 on 8 cores with nothing else running, with an empty HOME, exited 0 with SIGNOFF OPEN in 844 s of wall time and 3,989 CPU s, with rebuilt, lock and faults passing.

.. list-table::
   :header-rows: 1

   * - Stage
     - wall
     - CPU s
     - share of 8 cores
   * - install
     - 8 s
     - 8
     - 12 %
   * - draw and characterise
     - 243 s
     - 1,290
     - 66 %
   * - unit tests (686 passed, 2 listed misses)
     - 340 s
     - 1,168
     - 43 %
   * - signoff run
     - 252 s
     - 1,523
     - 75 %

.. list-table::
   :header-rows: 1

   * - Item
     - b373101, second cut
     - 96ef843, third cut
     - line
   * - sw_trlat_1 characterisation at typ, slow and fast (CPU s of ngspice)
     - 297, 373, 260
     - 352, 496, 314
     - 800 in all
   * - SET width rows (simulations, s of ngspice)
     - 1,241, 671
     - 1,222, 925
     - 1,300, 700
   * - strike rows (simulations, s of ngspice)
     - 800, 147
     - 672, 221
     - 150 s
   * - unit tests (CPU s)
     - 579
     - 1,168
     - 400

Most of the rise is the machine's. The second cut, characterised alone on 8 cores of the same machine by ``python -m swarm_tally.views sw_trlat_1`` at c017209, took 463, 605 and 405 CPU s of ngspice at typ, slow and fast (1,473 in all), where the third cut took 358, 502 and 312 s (1,172) in ``make views`` with nothing else running. The SET width rows ran as many simulations as at b373101, each 1.4 times as long. The strike rows struck 25 nodes instead of 29 and followed 93 strikes at typ and 134 at slow past their window, each made again alone over up to eight windows. The unit tests grew with the strike screen's second simulation on the extracted latch, whose followed strikes run eight windows at a fixed step of τβ/5 (144 s of test time in a run with 8 workers at d508b66), beside the five-sample second simulation of the SET-width search (306 s). These lines stand in signoff/pending (budget:sw_trlat_1_third_cut and budget:unit_tests).

Rules for cells not built yet
-----------------------------

These rules come from the second plan review. Each is a row of signoff/pending until the part it governs is built.

- The column strike study strikes every driver of RESET_B, the mode net, SCLK and every latch GATE net, buffers inserted by the flow included, and no stored bit may change. Drivers are sized, filtered or duplicated until that holds.
- The strike rows of a flip-flop run with CLK held low and with CLK held high, for both stored values, and each level on its own reaches the specification's least case count.
- The mask latches of pixels 2 and 3 are loaded by a strobe of their own, which closes them before RESET_B is asserted and stays low during read-out. Their chain positions are stated, and the testbench checks both mask values after a reset and after a read-out.
- The mode register changes only while SCLK is low (it is clocked by inverted SCLK), and the column's manual states which SCLK edge loads pixels 0 and 1 and which first shifts all four.
