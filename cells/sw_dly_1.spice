* sw_dly_1: non-inverting delay element, six inverting stages
.subckt sw_dly_1 A Y VDD VSS
* input stage
XMP1 n1 A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP2 n2 n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 n2 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* long-channel stages
XMP3 n3 n2 VDD VDD sg13_lv_pmos w=0.25u l=1u ng=1 m=1
XMN3 n3 n2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMP4 n4 n3 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMN4 n4 n3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
* small stage, then the output
XMP5 n5 n4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN5 n5 n4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP6 Y n5 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN6 Y n5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends sw_dly_1
