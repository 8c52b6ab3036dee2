* energy_latch: transparent latch stand-in for the supply-split bench
.subckt energy_inverter A Y VDD VSS
XP A Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN A Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends energy_inverter
.subckt energy_latch D GATE Q VDD VSS
* clock
XP0 GB GATE VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XN0 GB GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* write gate
XP1 X GB D vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XN1 X GATE D VSS sg13_lv_nmos
+ w=0.3u l=0.13u ng=1 m=1
* storage and output
XP2 NQ X VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XN2 NQ X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XI3 NQ Q VDD VSS energy_inverter
.ends energy_latch
