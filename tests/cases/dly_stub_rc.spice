* stand-in for sw_dly_1: charges 1 pF through rise_ohm and discharges it through fall_ohm
.subckt sw_dly_1 A Y VDD VSS
bcharge Y 0 I = (V(Y) - V(A)) / (V(A) > V(Y) ? {rise_ohm} : {fall_ohm})
cstore Y 0 1p
.ends
