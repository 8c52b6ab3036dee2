Critical charge of sw_trlat_1
=============================

Written by ``python -m swarm_tally.strike sw_trlat_1 --node all --corner typ,slow,fast`` (swarm_tally/strike.py) on the netlist extracted at commit f50a6d5. Each case is the least charge that moves an output past VDD/2, or that leaves a storage net more than 10 % of VDD from its level at the end of the strike's window and of each of its 3 doublings. It is found by a run at 1000 fC and a bisection between 0 and 1000 fC in 10 steps (about 1 fC). The output set is held to 25 fC and the internal nodes to 250 fC.

Corner typ
----------

The least critical charge is 50 fC, on nq (output node) with 0 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
880 runs, 174 s of ngspice.

============================================ ====== ====== ================== ================== ================== ==================
Node                                         Class  Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
============================================ ====== ====== ================== ================== ================== ==================
net_19_685_2_18 (PMOS channels, gates x1 x5) output 0      164 fC             245 fC             353 fC             451 fC
net_19_685_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_20_905_2_18 (PMOS channels, gates x1 x5) output 0      164 fC             245 fC             353 fC             450 fC
net_20_905_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_22_125_2_18 (PMOS channels, gates x1 x5) output 0      164 fC             245 fC             353 fC             451 fC
net_22_125_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
nq                                           output 0      50 fC              77 fC              112 fC             145 fC
nq                                           output 1      68 fC              112 fC             171 fC             222 fC
Q                                            output 0      76 fC              140 fC             227 fC             301 fC
Q                                            output 1      56 fC              103 fC             169 fC             227 fC
============================================ ====== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_19_685_0_48, net_20_905_0_48, net_22_125_0_48, di, dl1, dl2, dl3, dl4, g1, g2, gb1, gb2, n7, p6, x1, x2, x3, x4, x5, x6, with either stored value and any τ pair.

Corner slow
-----------

The least critical charge is 36 fC, on nq (output node) with 0 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
880 runs, 173 s of ngspice.

============================================ ====== ====== ================== ================== ================== ==================
Node                                         Class  Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
============================================ ====== ====== ================== ================== ================== ==================
net_19_685_2_18 (PMOS channels, gates x1 x5) output 0      168 fC             223 fC             298 fC             370 fC
net_19_685_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_20_905_2_18 (PMOS channels, gates x1 x5) output 0      167 fC             223 fC             297 fC             369 fC
net_20_905_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_22_125_2_18 (PMOS channels, gates x1 x5) output 0      169 fC             224 fC             299 fC             371 fC
net_22_125_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
nq                                           output 0      36 fC              54 fC              75 fC              95 fC
nq                                           output 1      46 fC              71 fC              104 fC             134 fC
Q                                            output 0      46 fC              82 fC              130 fC             171 fC
Q                                            output 1      37 fC              64 fC              103 fC             136 fC
============================================ ====== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_19_685_0_48, net_20_905_0_48, net_22_125_0_48, di, dl1, dl2, dl3, dl4, g1, g2, gb1, gb2, n7, p6, x1, x2, x3, x4, x5, x6, with either stored value and any τ pair.

Corner fast
-----------

The least critical charge is 70 fC, on nq (output node) with 0 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
880 runs, 177 s of ngspice.

============================================ ====== ====== ================== ================== ================== ==================
Node                                         Class  Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
============================================ ====== ====== ================== ================== ================== ==================
net_19_685_2_18 (PMOS channels, gates x1 x5) output 0      225 fC             361 fC             544 fC             706 fC
net_19_685_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_20_905_2_18 (PMOS channels, gates x1 x5) output 0      225 fC             360 fC             544 fC             706 fC
net_20_905_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_22_125_2_18 (PMOS channels, gates x1 x5) output 0      225 fC             361 fC             544 fC             707 fC
net_22_125_2_18 (PMOS channels, gates x1 x5) output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
nq                                           output 0      70 fC              116 fC             177 fC             230 fC
nq                                           output 1      93 fC              160 fC             249 fC             326 fC
Q                                            output 0      111 fC             212 fC             352 fC             472 fC
Q                                            output 1      89 fC              170 fC             284 fC             382 fC
============================================ ====== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_19_685_0_48, net_20_905_0_48, net_22_125_0_48, di, dl1, dl2, dl3, dl4, g1, g2, gb1, gb2, n7, p6, x1, x2, x3, x4, x5, x6, with either stored value and any τ pair.

