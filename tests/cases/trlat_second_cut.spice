* sw_trlat_1 as drawn at c017209, the second cut, with full C-elements for HC1 and HC2
.subckt sw_trlat_1 D GATE Q VDD VSS
* two separate clock paths, each an inverter from GATE and one back
XMP1 GB1 GATE VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN1 GB1 GATE VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMP23 G1 GB1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN23 G1 GB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP2 GB2 GATE VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN2 GB2 GATE VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMP24 G2 GB2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN24 G2 GB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* data input stage, whose second inverter feeds TG1 and δ
XMP11 DL1 D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN11 DL1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP25 DI DL1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN25 DI DL1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* write paths, open while GATE is high
XMN3 X1 G1 DI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP3 X1 GB1 DI VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
XMN4 X5 G2 X6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP4 X5 GB2 X6 VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
* ring closing gate TG3, open while GATE is low
XMN5 X5 GB2 X2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP5 X5 G2 X2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* clocked half C-element HC4 onto X1
XMP6 P6 X4 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMP7 X1 G1 P6 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMN7 X1 GB1 N7 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMN6 N7 X3 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
* C-elements HC1 and HC2, which float their node while X1 and X5 differ
XMP8 P8 X1 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMP26 X3 X5 P8 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMN8 X3 X5 N8 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMN26 N8 X1 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMP10 P10 X5 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMP27 X4 X1 P10 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMN10 X4 X1 N10 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMN27 N10 X5 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
* half C-element HC3
XMP9 X2 X3 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMN9 X2 X4 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
* delta: the delay chain of sw_dly_1 from DI to X6, a small stage before its output
XMP12 DL2 DI VDD VDD sg13_lv_pmos w=0.25u l=1u ng=1 m=1
XMN12 DL2 DI VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMP13 DL3 DL2 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMN13 DL3 DL2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMP28 DL4 DL3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN28 DL4 DL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP14 X6 DL4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN14 X6 DL4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* output C-element CE1, three stacks in parallel
XMP15 P15 X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP16 NQ X5 P15 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN16 NQ X5 N15 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN15 N15 X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP19 P19 X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP20 NQ X5 P19 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN20 NQ X5 N19 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN19 N19 X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP21 P21 X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP22 NQ X5 P21 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN22 NQ X5 N21 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN21 N21 X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* output inverter inv1 and weak keeper
XMP17 Q NQ VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=3 m=1
XMN17 Q NQ VSS VSS sg13_lv_nmos w=2.22u l=0.13u ng=3 m=1
XMP18 NQ Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMN18 NQ Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
.ends sw_trlat_1
