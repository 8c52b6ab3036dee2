Critical charge of sw_trlat_1
=============================

Written by ``python -m swarm_tally.strike sw_trlat_1 --node all --corner typ,slow,fast`` (swarm_tally/strike.py) on the netlist extracted at commit 705e118. Each case is the least charge that moves an output past VDD/2, after a run at 1000 fC and a bisection between 0 and 1000 fC in 10 steps (about 1 fC). The output set is held to 25 fC and the internal nodes to 250 fC.

Corner typ
----------

The least critical charge is 50 fC, on nq (output node) with 0 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
784 runs, 61 s of ngspice.

============================================ ====== ====== ================== ================== ================== ==================
Node                                         Class  Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
============================================ ====== ====== ================== ================== ================== ==================
net_17_425_2_18 (PMOS channels, gates x1 x5) output 0      161 fC             239 fC             344 fC             439 fC
net_17_425_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_18_645_2_18 (PMOS channels, gates x1 x5) output 0      161 fC             239 fC             344 fC             439 fC
net_18_645_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_19_865_2_18 (PMOS channels, gates x1 x5) output 0      161 fC             239 fC             344 fC             440 fC
net_19_865_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
nq                                           output 0      50 fC              77 fC              113 fC             146 fC
nq                                           output 1      67 fC              112 fC             172 fC             223 fC
Q                                            output 0      74 fC              139 fC             226 fC             300 fC
Q                                            output 1      56 fC              103 fC             168 fC             226 fC
============================================ ====== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_17_425_0_48, net_18_645_0_48, net_19_865_0_48, dl1, dl2, dl3, gb1, gb2, n7, p6, x1, x2, x3, x4, x5, x6, with either stored value and any τ pair.

Corner slow
-----------

The least critical charge is 36 fC, on nq (output node) with 0 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
784 runs, 60 s of ngspice.

============================================ ====== ====== ================== ================== ================== ==================
Node                                         Class  Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
============================================ ====== ====== ================== ================== ================== ==================
net_17_425_2_18 (PMOS channels, gates x1 x5) output 0      167 fC             218 fC             289 fC             359 fC
net_17_425_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_18_645_2_18 (PMOS channels, gates x1 x5) output 0      166 fC             218 fC             289 fC             358 fC
net_18_645_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_19_865_2_18 (PMOS channels, gates x1 x5) output 0      167 fC             219 fC             290 fC             359 fC
net_19_865_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
nq                                           output 0      36 fC              53 fC              74 fC              95 fC
nq                                           output 1      46 fC              71 fC              104 fC             134 fC
Q                                            output 0      45 fC              81 fC              129 fC             170 fC
Q                                            output 1      36 fC              63 fC              102 fC             135 fC
============================================ ====== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_17_425_0_48, net_18_645_0_48, net_19_865_0_48, dl1, dl2, dl3, gb1, gb2, n7, p6, x1, x2, x3, x4, x5, x6, with either stored value and any τ pair.

Corner fast
-----------

The least critical charge is 70 fC, on nq (output node) with 0 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
784 runs, 60 s of ngspice.

============================================ ====== ====== ================== ================== ================== ==================
Node                                         Class  Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
============================================ ====== ====== ================== ================== ================== ==================
net_17_425_2_18 (PMOS channels, gates x1 x5) output 0      221 fC             354 fC             532 fC             691 fC
net_17_425_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_18_645_2_18 (PMOS channels, gates x1 x5) output 0      221 fC             353 fC             532 fC             691 fC
net_18_645_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_19_865_2_18 (PMOS channels, gates x1 x5) output 0      221 fC             354 fC             532 fC             692 fC
net_19_865_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
nq                                           output 0      70 fC              116 fC             178 fC             231 fC
nq                                           output 1      93 fC              161 fC             251 fC             328 fC
Q                                            output 0      110 fC             212 fC             352 fC             471 fC
Q                                            output 1      88 fC              169 fC             283 fC             381 fC
============================================ ====== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_17_425_0_48, net_18_645_0_48, net_19_865_0_48, dl1, dl2, dl3, gb1, gb2, n7, p6, x1, x2, x3, x4, x5, x6, with either stored value and any τ pair.

