* stand-in for sw_trlat_1 whose Q follows D through 100 ns of RC, so no pulse up to 2 ns moves it past VDD/2
.subckt sw_trlat_1 D GATE Q VDD VSS
rhold D Q 100k
chold Q VSS 1p
rdelay D X6 1k
cdelay X6 VSS 0.5p
.ends
