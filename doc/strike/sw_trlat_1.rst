Critical charge of sw_trlat_1
=============================

Written by ``python -m swarm_tally.strike sw_trlat_1 --node all --corner typ,slow,fast`` (swarm_tally/strike.py) on the netlist extracted at commit 6cfa5bc. Each case is the least charge that moves an output past VDD/2, after a run at 1000 fC and a bisection between 0 and 1000 fC in 10 steps (about 1 fC). The output set is held to 25 fC and the internal nodes to 250 fC.

Corner typ
----------

The least critical charge is 49 fC, on nq (output node) with 0 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
976 runs, 134 s of ngspice.

============================================ ====== ====== ================== ================== ================== ==================
Node                                         Class  Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
============================================ ====== ====== ================== ================== ================== ==================
net_20_015_2_18 (PMOS channels, gates x1 x5) output 0      155 fC             236 fC             345 fC             443 fC
net_20_015_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_21_235_2_18 (PMOS channels, gates x1 x5) output 0      155 fC             236 fC             345 fC             443 fC
net_21_235_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_22_455_2_18 (PMOS channels, gates x1 x5) output 0      155 fC             236 fC             345 fC             443 fC
net_22_455_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
nq                                           output 0      49 fC              76 fC              111 fC             144 fC
nq                                           output 1      66 fC              111 fC             171 fC             223 fC
Q                                            output 0      73 fC              137 fC             224 fC             298 fC
Q                                            output 1      55 fC              102 fC             168 fC             225 fC
============================================ ====== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_20_015_0_48, net_21_235_0_48, net_22_455_0_48, di, dl1, dl2, dl3, dl4, g1, g2, gb1, gb2, n10, n7, n8, p10, p6, p8, x1, x2, x3, x4, x5, x6, with either stored value and any τ pair.

Corner slow
-----------

The least critical charge is 35 fC, on nq (output node) with 0 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
976 runs, 120 s of ngspice.

============================================ ====== ====== ================== ================== ================== ==================
Node                                         Class  Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
============================================ ====== ====== ================== ================== ================== ==================
net_20_015_2_18 (PMOS channels, gates x1 x5) output 0      154 fC             209 fC             283 fC             355 fC
net_20_015_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_21_235_2_18 (PMOS channels, gates x1 x5) output 0      154 fC             209 fC             283 fC             355 fC
net_21_235_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_22_455_2_18 (PMOS channels, gates x1 x5) output 0      154 fC             209 fC             283 fC             355 fC
net_22_455_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
nq                                           output 0      35 fC              52 fC              73 fC              94 fC
nq                                           output 1      45 fC              70 fC              104 fC             134 fC
Q                                            output 0      44 fC              80 fC              128 fC             168 fC
Q                                            output 1      35 fC              62 fC              101 fC             134 fC
============================================ ====== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_20_015_0_48, net_21_235_0_48, net_22_455_0_48, di, dl1, dl2, dl3, dl4, g1, g2, gb1, gb2, n10, n7, n8, p10, p6, p8, x1, x2, x3, x4, x5, x6, with either stored value and any τ pair.

Corner fast
-----------

The least critical charge is 69 fC, on nq (output node) with 0 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
976 runs, 113 s of ngspice.

============================================ ====== ====== ================== ================== ================== ==================
Node                                         Class  Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
============================================ ====== ====== ================== ================== ================== ==================
net_20_015_2_18 (PMOS channels, gates x1 x5) output 0      215 fC             352 fC             536 fC             698 fC
net_20_015_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_21_235_2_18 (PMOS channels, gates x1 x5) output 0      215 fC             352 fC             536 fC             698 fC
net_21_235_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_22_455_2_18 (PMOS channels, gates x1 x5) output 0      215 fC             352 fC             536 fC             698 fC
net_22_455_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
nq                                           output 0      69 fC              115 fC             176 fC             229 fC
nq                                           output 1      92 fC              160 fC             250 fC             328 fC
Q                                            output 0      109 fC             210 fC             350 fC             469 fC
Q                                            output 1      87 fC              168 fC             283 fC             380 fC
============================================ ====== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_20_015_0_48, net_21_235_0_48, net_22_455_0_48, di, dl1, dl2, dl3, dl4, g1, g2, gb1, gb2, n10, n7, n8, p10, p6, p8, x1, x2, x3, x4, x5, x6, with either stored value and any τ pair.

