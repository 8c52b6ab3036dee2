* stand-in for sw_trlat_1 whose Q follows GATE instead of D, so Q moves with no pulse on D
.subckt sw_trlat_1 D GATE Q VDD VSS
bfollow Q VSS V = V(GATE)
rdelay D X6 1k
cdelay X6 VSS 0.5p
.ends
