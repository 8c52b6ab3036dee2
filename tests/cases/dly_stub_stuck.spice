* stand-in for sw_dly_1 whose output never leaves VSS
.subckt sw_dly_1 A Y VDD VSS
rlow Y VSS 1k
.ends
