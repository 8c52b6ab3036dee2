* sw_cnttff_1: toggle bit with duplicated reset, toggles on the rising edge of CLK
.subckt sw_cnttff_1 CLK RESET_B Q Q_N VDD VSS
* master, sw_trlat_1's stages transparent while CLK is low, D from Q_N
* clock paths, each an inverter from CLK and one back
XMP1M M_G1 CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN1M M_G1 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP23M M_GB1 M_G1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN23M M_GB1 M_G1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMP2M M_G2 CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN2M M_G2 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP24M M_GB2 M_G2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN24M M_GB2 M_G2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* data input stage, whose second inverter feeds TG1 and δ
XMP11M M_DL1 Q_N VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN11M M_DL1 Q_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP25M M_DI M_DL1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMN25M M_DI M_DL1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
* write paths TG1 and TG2
XMN3M M_X1 M_G1 M_DI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP3M M_X1 M_GB1 M_DI VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
XMN4M M_X5 M_G2 M_X6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP4M M_X5 M_GB2 M_X6 VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
* ring closing gate TG3
XMN5M M_X5 M_GB2 M_X2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP5M M_X5 M_G2 M_X2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* clocked half C-element HC4 onto X1
XMP6M M_P6 M_X4 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMP7M M_X1 M_G1 M_P6 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMN7M M_X1 M_GB1 M_N7 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMN6M M_N7 M_X3 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
* half C-elements HC1 and HC2 with long channels
XMP8M M_X3 M_X1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMN8M M_X3 M_X5 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMP10M M_X4 M_X5 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMN10M M_X4 M_X1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
* half C-element HC3
XMP9M M_X2 M_X3 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMN9M M_X2 M_X4 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
* delta from DI to X6
XMP12M M_DL2 M_DI VDD VDD sg13_lv_pmos w=0.25u l=1u ng=1 m=1
XMN12M M_DL2 M_DI VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMP13M M_DL3 M_DL2 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMN13M M_DL3 M_DL2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMP28M M_DL4 M_DL3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN28M M_DL4 M_DL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP14M M_X6 M_DL4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN14M M_X6 M_DL4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* output C-element CE1, three stacks in parallel
XMP15M M_P15 M_X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP16M M_NQ M_X5 M_P15 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN16M M_NQ M_X5 M_N15 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN15M M_N15 M_X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP19M M_P19 M_X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP20M M_NQ M_X5 M_P19 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN20M M_NQ M_X5 M_N19 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN19M M_N19 M_X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP21M M_P21 M_X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP22M M_NQ M_X5 M_P21 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN22M M_NQ M_X5 M_N21 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN21M M_N21 M_X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* output inverter inv1 and weak keeper
XMP17M M_Q M_NQ VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=3 m=1
XMN17M M_Q M_NQ VSS VSS sg13_lv_nmos w=2.22u l=0.13u ng=3 m=1
XMP18M M_NQ M_Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMN18M M_NQ M_Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
* slave, sw_trlat_1's stages transparent while CLK is high, D from the master's M_Q
* clock paths, each an inverter from CLK and one back
XMP1S S_GB1 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN1S S_GB1 CLK VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMP23S S_G1 S_GB1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN23S S_G1 S_GB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP2S S_GB2 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN2S S_GB2 CLK VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMP24S S_G2 S_GB2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN24S S_G2 S_GB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* data input stage, whose second inverter feeds TG1 and δ
XMP11S S_DL1 M_Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN11S S_DL1 M_Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP25S S_DI S_DL1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMN25S S_DI S_DL1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
* write paths TG1 and TG2
XMN3S S_X1 S_G1 S_DI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP3S S_X1 S_GB1 S_DI VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
XMN4S S_X5 S_G2 S_X6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP4S S_X5 S_GB2 S_X6 VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
* ring closing gate TG3
XMN5S S_X5 S_GB2 S_X2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP5S S_X5 S_G2 S_X2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* clocked half C-element HC4 onto X1
XMP6S S_P6 S_X4 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMP7S S_X1 S_G1 S_P6 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMN7S S_X1 S_GB1 S_N7 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMN6S S_N7 S_X3 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
* half C-elements HC1 and HC2 with long channels
XMP8S S_X3 S_X1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMN8S S_X3 S_X5 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMP10S S_X4 S_X5 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMN10S S_X4 S_X1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
* half C-element HC3
XMP9S S_X2 S_X3 VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMN9S S_X2 S_X4 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
* delta from DI to X6
XMP12S S_DL2 S_DI VDD VDD sg13_lv_pmos w=0.25u l=1u ng=1 m=1
XMN12S S_DL2 S_DI VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMP13S S_DL3 S_DL2 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMN13S S_DL3 S_DL2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMP28S S_DL4 S_DL3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN28S S_DL4 S_DL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP14S S_X6 S_DL4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN14S S_X6 S_DL4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* output C-element CE1, three stacks in parallel
XMP15S S_P15 S_X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP16S S_NQ S_X5 S_P15 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN16S S_NQ S_X5 S_N15 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN15S S_N15 S_X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP19S S_P19 S_X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP20S S_NQ S_X5 S_P19 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN20S S_NQ S_X5 S_N19 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN19S S_N19 S_X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP21S S_P21 S_X1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP22S S_NQ S_X5 S_P21 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN22S S_NQ S_X5 S_N21 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN21S S_N21 S_X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* output inverter inv1 and weak keeper
XMP17S Q S_NQ VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=3 m=1
XMN17S Q S_NQ VSS VSS sg13_lv_nmos w=2.22u l=0.13u ng=3 m=1
XMP18S S_NQ Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMN18S S_NQ Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
* Q_N as strong as inv1, from S_NQ through a copy of Q of its own, QC
XMP40 QC S_NQ VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMN40 QC S_NQ VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XMP29 Q_N QC VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=3 m=1
XMN29 Q_N QC VSS VSS sg13_lv_nmos w=2.22u l=0.13u ng=3 m=1
* reset branch RB1: R1 from RESET_B at once, pulling X1 of both stages low
XMP30 R1 RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN30 R1 RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN31 M_X1 R1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN32 S_X1 R1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* reset branch RB2: R2 from RESET_B through the delay chain of sw_dly_1 less its second stage, pulling X5 of both stages low
XMP33 RD1 RESET_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN33 RD1 RESET_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP34 RD2 RD1 VDD VDD sg13_lv_pmos w=0.25u l=1.5u ng=1 m=1
XMN34 RD2 RD1 VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1
XMP35 RD3 RD2 VDD VDD sg13_lv_pmos w=0.15u l=1.5u ng=1 m=1
XMN35 RD3 RD2 VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1
XMP36 RD4 RD3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN36 RD4 RD3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP37 R2 RD4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN37 R2 RD4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN38 M_X5 R2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN39 S_X5 R2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends sw_cnttff_1
