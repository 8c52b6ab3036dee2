* sw_celem2_1: inverting two-input Muller C-element with a weak keeper
.subckt sw_celem2_1 A B Y VDD VSS
* series pull-up and pull-down
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2 Y B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* keeper
XMP3 YB Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN3 YB Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP4 Y YB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMN4 Y YB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
.ends sw_celem2_1
