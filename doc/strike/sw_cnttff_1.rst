Critical charge of sw_cnttff_1
==============================

Written by ``python -m swarm_tally.strike sw_cnttff_1 --node all --corner typ,slow,fast`` (swarm_tally/strike.py) on the netlist extracted at commit 66623c8. Each case is the least charge that moves an output past VDD/2, or that leaves a storage net more than 10 % of VDD from its level at the end of the strike's window and of each of its 3 doublings. It is found by a run at 1000 fC and a bisection between 0 and 1000 fC in 10 steps (about 1 fC). The output set is held to 25 fC and the internal nodes to 250 fC.

Corner typ
----------

The least critical charge is 51 fC, on s_nq (output node) with 0 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
3466 runs, 2219 s of ngspice.

========================================================== ======== ====== ================== ================== ================== ==================
Node                                                       Class    Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
========================================================== ======== ====== ================== ================== ================== ==================
net_44_665_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output   0      185 fC             267 fC             377 fC             478 fC
net_44_665_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output   1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_45_885_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output   0      184 fC             265 fC             374 fC             475 fC
net_45_885_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output   1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_47_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output   0      184 fC             265 fC             375 fC             476 fC
net_47_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output   1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
Q, clk_low                                                 output   0      83 fC              146 fC             233 fC             309 fC
Q, clk_low                                                 output   1      64 fC              111 fC             178 fC             234 fC
Q_N, clk_low                                               output   0      56 fC              103 fC             169 fC             226 fC
Q_N, clk_low                                               output   1      72 fC              135 fC             223 fC             298 fC
s_nq, clk_low                                              output   0      53 fC              80 fC              117 fC             149 fC
s_nq, clk_low                                              output   1      70 fC              115 fC             174 fC             226 fC
s_x1, clk_low                                              internal 0      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
s_x1, clk_low                                              internal 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_44_665_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output   0      179 fC             254 fC             357 fC             453 fC
net_44_665_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output   1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_45_885_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output   0      178 fC             253 fC             356 fC             452 fC
net_45_885_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output   1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_47_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output   0      178 fC             253 fC             356 fC             452 fC
net_47_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output   1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
Q, clk_high                                                output   0      83 fC              146 fC             233 fC             309 fC
Q, clk_high                                                output   1      64 fC              111 fC             178 fC             234 fC
Q_N, clk_high                                              output   0      56 fC              103 fC             169 fC             226 fC
Q_N, clk_high                                              output   1      72 fC              135 fC             223 fC             298 fC
s_nq, clk_high                                             output   0      51 fC              77 fC              112 fC             144 fC
s_nq, clk_high                                             output   1      69 fC              111 fC             167 fC             216 fC
s_x1, clk_high                                             internal 0      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
s_x1, clk_high                                             internal 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC 854 fC
========================================================== ======== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_44_665_0_48, net_45_885_0_48, net_47_105_0_48, m_di, m_dl1, m_dl2, m_dl3, m_dl4, m_g1, m_g2, m_gb1, m_gb2, m_n7, m_nq, m_p6, m_q, m_x1, m_x2, m_x3, m_x4, m_x5, m_x6, net_22_435_0_48, net_22_435_2_18, net_23_655_0_48, net_23_655_2_18, net_24_875_0_48, net_24_875_2_18, r1, r2, rd1, rd2, rd3, rd4, s_di, s_dl1, s_dl2, s_dl3, s_dl4, s_g1, s_g2, s_gb1, s_gb2, s_n7, s_p6, s_x2, s_x3, s_x4, s_x5, s_x6, with either stored value and any τ pair.

Corner slow
-----------

The least critical charge is 36 fC, on Q_N (output node) with 0 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
3456 runs, 2133 s of ngspice.

========================================================== ====== ====== ================== ================== ================== ==================
Node                                                       Class  Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
========================================================== ====== ====== ================== ================== ================== ==================
net_44_665_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 0      206 fC             264 fC             342 fC             420 fC
net_44_665_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_45_885_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 0      204 fC             261 fC             340 fC             416 fC
net_45_885_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_47_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 0      204 fC             262 fC             340 fC             417 fC
net_47_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
Q, clk_low                                                 output 0      53 fC              88 fC              136 fC             178 fC
Q, clk_low                                                 output 1      44 fC              71 fC              109 fC             144 fC
Q_N, clk_low                                               output 0      36 fC              63 fC              102 fC             135 fC
Q_N, clk_low                                               output 1      44 fC              78 fC              126 fC             167 fC
s_nq, clk_low                                              output 0      39 fC              57 fC              78 fC              98 fC
s_nq, clk_low                                              output 1      49 fC              73 fC              106 fC             137 fC
net_44_665_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 0      208 fC             263 fC             337 fC             411 fC
net_44_665_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_45_885_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 0      207 fC             262 fC             336 fC             410 fC
net_45_885_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_47_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 0      207 fC             262 fC             336 fC             410 fC
net_47_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
Q, clk_high                                                output 0      53 fC              88 fC              136 fC             178 fC
Q, clk_high                                                output 1      44 fC              71 fC              109 fC             144 fC
Q_N, clk_high                                              output 0      36 fC              63 fC              102 fC             135 fC
Q_N, clk_high                                              output 1      44 fC              78 fC              126 fC             167 fC
s_nq, clk_high                                             output 0      38 fC              54 fC              74 fC              94 fC
s_nq, clk_high                                             output 1      48 fC              71 fC              103 fC             131 fC
========================================================== ====== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_44_665_0_48, net_45_885_0_48, net_47_105_0_48, m_di, m_dl1, m_dl2, m_dl3, m_dl4, m_g1, m_g2, m_gb1, m_gb2, m_n7, m_nq, m_p6, m_q, m_x1, m_x2, m_x3, m_x4, m_x5, m_x6, net_22_435_0_48, net_22_435_2_18, net_23_655_0_48, net_23_655_2_18, net_24_875_0_48, net_24_875_2_18, r1, r2, rd1, rd2, rd3, rd4, s_di, s_dl1, s_dl2, s_dl3, s_dl4, s_g1, s_g2, s_gb1, s_gb2, s_n7, s_p6, s_x1, s_x2, s_x3, s_x4, s_x5, s_x6, with either stored value and any τ pair.

Corner fast
-----------

The least critical charge is 72 fC, on s_nq (output node) with 0 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
3466 runs, 2203 s of ngspice.

========================================================== ======== ====== ================== ================== ================== ==================
Node                                                       Class    Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
========================================================== ======== ====== ================== ================== ================== ==================
net_44_665_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output   0      246 fC             383 fC             568 fC             735 fC
net_44_665_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output   1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_45_885_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output   0      244 fC             381 fC             565 fC             731 fC
net_45_885_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output   1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_47_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output   0      244 fC             381 fC             565 fC             732 fC
net_47_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output   1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
Q, clk_low                                                 output   0      120 fC             221 fC             361 fC             481 fC
Q, clk_low                                                 output   1      99 fC              180 fC             294 fC             393 fC
Q_N, clk_low                                               output   0      87 fC              169 fC             284 fC             382 fC
Q_N, clk_low                                               output   1      107 fC             209 fC             352 fC             473 fC
s_nq, clk_low                                              output   0      74 fC              120 fC             182 fC             236 fC
s_nq, clk_low                                              output   1      96 fC              163 fC             254 fC             332 fC
s_di, clk_low                                              internal 0      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
s_di, clk_low                                              internal 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_44_665_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output   0      237 fC             365 fC             542 fC             702 fC
net_44_665_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output   1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_45_885_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output   0      236 fC             364 fC             540 fC             701 fC
net_45_885_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output   1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_47_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output   0      236 fC             364 fC             541 fC             701 fC
net_47_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output   1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
Q, clk_high                                                output   0      120 fC             221 fC             361 fC             481 fC
Q, clk_high                                                output   1      99 fC              180 fC             294 fC             393 fC
Q_N, clk_high                                              output   0      87 fC              169 fC             284 fC             382 fC
Q_N, clk_high                                              output   1      107 fC             210 fC             352 fC             473 fC
s_nq, clk_high                                             output   0      72 fC              116 fC             175 fC             229 fC
s_nq, clk_high                                             output   1      94 fC              158 fC             243 fC             317 fC
s_di, clk_high                                             internal 0      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
s_di, clk_high                                             internal 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC 989 fC
========================================================== ======== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_44_665_0_48, net_45_885_0_48, net_47_105_0_48, m_di, m_dl1, m_dl2, m_dl3, m_dl4, m_g1, m_g2, m_gb1, m_gb2, m_n7, m_nq, m_p6, m_q, m_x1, m_x2, m_x3, m_x4, m_x5, m_x6, net_22_435_0_48, net_22_435_2_18, net_23_655_0_48, net_23_655_2_18, net_24_875_0_48, net_24_875_2_18, r1, r2, rd1, rd2, rd3, rd4, s_dl1, s_dl2, s_dl3, s_dl4, s_g1, s_g2, s_gb1, s_gb2, s_n7, s_p6, s_x1, s_x2, s_x3, s_x4, s_x5, s_x6, with either stored value and any τ pair.

