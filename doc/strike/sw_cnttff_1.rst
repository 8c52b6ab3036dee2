Critical charge of sw_cnttff_1
==============================

Written by ``python -m swarm_tally.strike sw_cnttff_1 --node all --corner typ,slow,fast`` (swarm_tally/strike.py) on the netlist extracted at commit 6c74bdc. Each case is the least charge that moves an output past VDD/2, or that leaves a storage net more than 10 % of VDD from its level at the end of the strike's window and of each of its 3 doublings. It is found by a run at 1000 fC and a bisection between 0 and 1000 fC in 10 steps (about 1 fC). The output set is held to 25 fC and the internal nodes to 250 fC.

Corner typ
----------

The least critical charge is 52 fC, on qc (output node) with 1 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
3664 runs, 2530 s of ngspice.

========================================================== ====== ====== ================== ================== ================== ==================
Node                                                       Class  Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
========================================================== ====== ====== ================== ================== ================== ==================
net_46_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 0      183 fC             259 fC             365 fC             464 fC
net_46_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_47_325_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 0      183 fC             259 fC             365 fC             464 fC
net_47_325_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_48_545_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 0      183 fC             260 fC             366 fC             466 fC
net_48_545_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
Q, clk_low                                                 output 0      72 fC              137 fC             225 fC             299 fC
Q, clk_low                                                 output 1      55 fC              103 fC             169 fC             226 fC
Q_N, clk_low                                               output 0      58 fC              104 fC             170 fC             229 fC
Q_N, clk_low                                               output 1      75 fC              138 fC             226 fC             301 fC
qc, clk_low                                                output 0      63 fC              107 fC             168 fC             221 fC
qc, clk_low                                                output 1      52 fC              84 fC              130 fC             170 fC
s_nq, clk_low                                              output 0      58 fC              85 fC              121 fC             153 fC
s_nq, clk_low                                              output 1      75 fC              119 fC             177 fC             229 fC
net_46_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 0      179 fC             250 fC             351 fC             444 fC
net_46_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_47_325_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 0      179 fC             250 fC             351 fC             444 fC
net_47_325_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_48_545_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 0      180 fC             251 fC             351 fC             445 fC
net_48_545_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
Q, clk_high                                                output 0      72 fC              137 fC             225 fC             299 fC
Q, clk_high                                                output 1      55 fC              103 fC             169 fC             226 fC
Q_N, clk_high                                              output 0      58 fC              104 fC             170 fC             229 fC
Q_N, clk_high                                              output 1      75 fC              138 fC             226 fC             301 fC
qc, clk_high                                               output 0      63 fC              107 fC             168 fC             221 fC
qc, clk_high                                               output 1      52 fC              84 fC              130 fC             170 fC
s_nq, clk_high                                             output 0      56 fC              82 fC              117 fC             148 fC
s_nq, clk_high                                             output 1      74 fC              116 fC             171 fC             220 fC
========================================================== ====== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_46_105_0_48, net_47_325_0_48, net_48_545_0_48, m_di, m_dl1, m_dl2, m_dl3, m_dl4, m_g1, m_g2, m_gb1, m_gb2, m_n7, m_nq, m_p6, m_q, m_x1, m_x2, m_x3, m_x4, m_x5, m_x6, net_22_435_0_48, net_22_435_2_18, net_23_655_0_48, net_23_655_2_18, net_24_875_0_48, net_24_875_2_18, r1, r2, rd1, rd2, rd3, rd4, s_di, s_dl1, s_dl2, s_dl3, s_dl4, s_g1, s_g2, s_gb1, s_gb2, s_n7, s_p6, s_x1, s_x2, s_x3, s_x4, s_x5, s_x6, with either stored value and any τ pair.

Corner slow
-----------

The least critical charge is 36 fC, on Q (output node) with 1 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
3664 runs, 2540 s of ngspice.

========================================================== ====== ====== ================== ================== ================== ==================
Node                                                       Class  Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
========================================================== ====== ====== ================== ================== ================== ==================
net_46_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 0      198 fC             244 fC             313 fC             386 fC
net_46_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_47_325_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 0      198 fC             244 fC             313 fC             386 fC
net_47_325_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_48_545_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 0      199 fC             245 fC             315 fC             387 fC
net_48_545_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
Q, clk_low                                                 output 0      44 fC              79 fC              128 fC             169 fC
Q, clk_low                                                 output 1      36 fC              63 fC              102 fC             135 fC
Q_N, clk_low                                               output 0      38 fC              65 fC              104 fC             137 fC
Q_N, clk_low                                               output 1      47 fC              81 fC              129 fC             170 fC
qc, clk_low                                                output 0      42 fC              66 fC              100 fC             129 fC
qc, clk_low                                                output 1      37 fC              57 fC              83 fC              106 fC
s_nq, clk_low                                              output 0      43 fC              60 fC              82 fC              102 fC
s_nq, clk_low                                              output 1      53 fC              78 fC              110 fC             140 fC
net_46_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 0      202 fC             246 fC             312 fC             383 fC
net_46_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_47_325_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 0      202 fC             246 fC             312 fC             382 fC
net_47_325_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_48_545_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 0      203 fC             247 fC             313 fC             383 fC
net_48_545_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
Q, clk_high                                                output 0      44 fC              79 fC              128 fC             169 fC
Q, clk_high                                                output 1      36 fC              63 fC              102 fC             135 fC
Q_N, clk_high                                              output 0      38 fC              65 fC              104 fC             137 fC
Q_N, clk_high                                              output 1      47 fC              81 fC              128 fC             170 fC
qc, clk_high                                               output 0      42 fC              66 fC              100 fC             129 fC
qc, clk_high                                               output 1      37 fC              57 fC              83 fC              106 fC
s_nq, clk_high                                             output 0      42 fC              59 fC              79 fC              98 fC
s_nq, clk_high                                             output 1      52 fC              76 fC              106 fC             135 fC
========================================================== ====== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_46_105_0_48, net_47_325_0_48, net_48_545_0_48, m_di, m_dl1, m_dl2, m_dl3, m_dl4, m_g1, m_g2, m_gb1, m_gb2, m_n7, m_nq, m_p6, m_q, m_x1, m_x2, m_x3, m_x4, m_x5, m_x6, net_22_435_0_48, net_22_435_2_18, net_23_655_0_48, net_23_655_2_18, net_24_875_0_48, net_24_875_2_18, r1, r2, rd1, rd2, rd3, rd4, s_di, s_dl1, s_dl2, s_dl3, s_dl4, s_g1, s_g2, s_gb1, s_gb2, s_n7, s_p6, s_x1, s_x2, s_x3, s_x4, s_x5, s_x6, with either stored value and any τ pair.

Corner fast
-----------

The least critical charge is 75 fC, on qc (output node) with 1 stored and τ 50/10 ps.
Every case is monotonic in charge: each run that holds lies below each run that upsets.
3664 runs, 2388 s of ngspice.

========================================================== ====== ====== ================== ================== ================== ==================
Node                                                       Class  Stored τ 50/10 ps         τ 100/25 ps        τ 164/50 ps        τ 250/50 ps
========================================================== ====== ====== ================== ================== ================== ==================
net_46_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 0      243 fC             376 fC             558 fC             723 fC
net_46_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_47_325_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 0      243 fC             376 fC             559 fC             723 fC
net_47_325_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_48_545_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 0      245 fC             377 fC             560 fC             725 fC
net_48_545_2_18 (PMOS channels, gates s_x1 s_x5), clk_low  output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
Q, clk_low                                                 output 0      108 fC             211 fC             352 fC             471 fC
Q, clk_low                                                 output 1      87 fC              169 fC             284 fC             381 fC
Q_N, clk_low                                               output 0      90 fC              171 fC             286 fC             384 fC
Q_N, clk_low                                               output 1      110 fC             212 fC             354 fC             476 fC
qc, clk_low                                                output 0      90 fC              160 fC             257 fC             341 fC
qc, clk_low                                                output 1      75 fC              131 fC             209 fC             276 fC
s_nq, clk_low                                              output 0      79 fC              125 fC             186 fC             240 fC
s_nq, clk_low                                              output 1      101 fC             167 fC             257 fC             335 fC
net_46_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 0      238 fC             363 fC             536 fC             694 fC
net_46_105_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_47_325_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 0      238 fC             363 fC             536 fC             694 fC
net_47_325_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
net_48_545_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 0      239 fC             364 fC             537 fC             695 fC
net_48_545_2_18 (PMOS channels, gates s_x1 s_x5), clk_high output 1      none up to 1000 fC none up to 1000 fC none up to 1000 fC none up to 1000 fC
Q, clk_high                                                output 0      108 fC             211 fC             352 fC             471 fC
Q, clk_high                                                output 1      87 fC              169 fC             284 fC             381 fC
Q_N, clk_high                                              output 0      90 fC              171 fC             286 fC             384 fC
Q_N, clk_high                                              output 1      110 fC             212 fC             354 fC             476 fC
qc, clk_high                                               output 0      90 fC              160 fC             257 fC             341 fC
qc, clk_high                                               output 1      75 fC              131 fC             208 fC             276 fC
s_nq, clk_high                                             output 0      77 fC              121 fC             181 fC             233 fC
s_nq, clk_high                                             output 1      99 fC              163 fC             248 fC             322 fC
========================================================== ====== ====== ================== ================== ================== ==================

No strike up to 1000 fC upsets net_46_105_0_48, net_47_325_0_48, net_48_545_0_48, m_di, m_dl1, m_dl2, m_dl3, m_dl4, m_g1, m_g2, m_gb1, m_gb2, m_n7, m_nq, m_p6, m_q, m_x1, m_x2, m_x3, m_x4, m_x5, m_x6, net_22_435_0_48, net_22_435_2_18, net_23_655_0_48, net_23_655_2_18, net_24_875_0_48, net_24_875_2_18, r1, r2, rd1, rd2, rd3, rd4, s_di, s_dl1, s_dl2, s_dl3, s_dl4, s_g1, s_g2, s_gb1, s_gb2, s_n7, s_p6, s_x1, s_x2, s_x3, s_x4, s_x5, s_x6, with either stored value and any τ pair.

