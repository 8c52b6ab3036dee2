Critical charge of sw_trlat_1
=============================

Written by ``python -m swarm_tally.strike sw_trlat_1 --node all --corner typ,slow,fast`` (swarm_tally/strike.py) on the netlist extracted at commit 76c9951. Each case is the least charge that moves an output past VDD/2, after a run at 1000 fC and a bisection between 0 and 1000 fC in 10 steps (about 1 fC). The output set is held to 25 fC and the internal nodes to 250 fC.

Corner typ
----------

The least critical charge is 48 fC, on nq (output node) with 0 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
976 runs, 119 s of ngspice.

============================================ ====== ====== ================== ================== ================== ==================
Node                                         Class  Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
============================================ ====== ====== ================== ================== ================== ==================
net_20_015_2_18 (PMOS channels, gates x1 x5) output 0      154 fC             233 fC             340 fC             436 fC
net_20_015_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_21_235_2_18 (PMOS channels, gates x1 x5) output 0      154 fC             233 fC             340 fC             436 fC
net_21_235_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_22_455_2_18 (PMOS channels, gates x1 x5) output 0      154 fC             233 fC             340 fC             436 fC
net_22_455_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
nq                                           output 0      48 fC              75 fC              110 fC             143 fC
nq                                           output 1      66 fC              110 fC             169 fC             220 fC
Q                                            output 0      73 fC              137 fC             224 fC             298 fC
Q                                            output 1      55 fC              102 fC             168 fC             225 fC
============================================ ====== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_20_015_0_48, net_21_235_0_48, net_22_455_0_48, di, dl1, dl2, dl3, dl4, g1, g2, gb1, gb2, n10, n7, n8, p10, p6, p8, x1, x2, x3, x4, x5, x6, with either stored value and any τ pair.

Corner slow
-----------

The least critical charge is 35 fC, on nq (output node) with 0 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
976 runs, 100 s of ngspice.

============================================ ====== ====== ================== ================== ================== ==================
Node                                         Class  Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
============================================ ====== ====== ================== ================== ================== ==================
net_20_015_2_18 (PMOS channels, gates x1 x5) output 0      154 fC             208 fC             281 fC             353 fC
net_20_015_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_21_235_2_18 (PMOS channels, gates x1 x5) output 0      154 fC             208 fC             281 fC             353 fC
net_21_235_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_22_455_2_18 (PMOS channels, gates x1 x5) output 0      154 fC             208 fC             281 fC             353 fC
net_22_455_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
nq                                           output 0      35 fC              52 fC              73 fC              93 fC
nq                                           output 1      45 fC              69 fC              103 fC             132 fC
Q                                            output 0      44 fC              80 fC              128 fC             168 fC
Q                                            output 1      35 fC              62 fC              101 fC             134 fC
============================================ ====== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_20_015_0_48, net_21_235_0_48, net_22_455_0_48, di, dl1, dl2, dl3, dl4, g1, g2, gb1, gb2, n10, n7, n8, p10, p6, p8, x1, x2, x3, x4, x5, x6, with either stored value and any τ pair.

Corner fast
-----------

The least critical charge is 68 fC, on nq (output node) with 0 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
976 runs, 108 s of ngspice.

============================================ ====== ====== ================== ================== ================== ==================
Node                                         Class  Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
============================================ ====== ====== ================== ================== ================== ==================
net_20_015_2_18 (PMOS channels, gates x1 x5) output 0      213 fC             348 fC             527 fC             688 fC
net_20_015_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_21_235_2_18 (PMOS channels, gates x1 x5) output 0      213 fC             348 fC             527 fC             688 fC
net_21_235_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_22_455_2_18 (PMOS channels, gates x1 x5) output 0      213 fC             348 fC             527 fC             688 fC
net_22_455_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
nq                                           output 0      68 fC              114 fC             175 fC             228 fC
nq                                           output 1      91 fC              158 fC             248 fC             324 fC
Q                                            output 0      109 fC             210 fC             350 fC             469 fC
Q                                            output 1      87 fC              168 fC             283 fC             380 fC
============================================ ====== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_20_015_0_48, net_21_235_0_48, net_22_455_0_48, di, dl1, dl2, dl3, dl4, g1, g2, gb1, gb2, n10, n7, n8, p10, p6, p8, x1, x2, x3, x4, x5, x6, with either stored value and any τ pair.

