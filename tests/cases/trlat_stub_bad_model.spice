* stand-in for sw_trlat_1 built on a device model that the kit does not have, so ngspice fails
.subckt sw_trlat_1 D GATE Q VDD VSS
XMN1 Q D VSS VSS sg13_lv_nofet w=0.3u l=0.13u ng=1 m=1
rdelay D X6 1k
cdelay X6 VSS 0.5p
.ends
