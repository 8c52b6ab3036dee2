# Fault patches

Each patch here is a deliberate test bug that signoff's faults check applies, with `patch -p1`, to a copy of the project. Its first lines say so, and its [[fault]] entry in signoff/swarm_tally.toml names the check that must fail. The product never carries a switch for a fault. The architecture's faults come with the cells they test and stand in signoff/pending until then.

The two keeper patches (sw_trlat_1_keeper_nmos_cut.patch and sw_trlat_1_keeper_pmos_cut.patch) are no [[fault]] entries. tests/test_keeper.py applies each to a copy of the schematic, and the keeper hold bench must fail on it.

sw_cnttff_1_shared_reset.patch drives the pulls on X5 of both stages from RB1's node R1, in the schematic and in the drawing, and the strike row of sw_cnttff_1 must fail on it. The faulted drawing routes R1's longer way with a congestion schedule of its own.
