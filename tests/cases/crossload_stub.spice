* sw_cnttff_1's ports around one inverter, for the other-load bench's pin check only
.subckt sw_cnttff_1 CLK RESET_B Q Q_N VDD VSS
XMP1 Q_N Q VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN1 Q_N Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends sw_cnttff_1
