* plain latch, transparent while GATE is high, for the strike bench's node classes
* nq is the NAND of x1 and x3, which carry the same level in hold, and ns lies between its series NMOS
.subckt strike_plain_latch D GATE Q VDD VSS
* clock inverter
XMP1 gb GATE VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XMN1 gb GATE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* write transmission gate
XMN2 D GATE x1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMP2 D gb x1 VDD sg13_lv_pmos w=0.3u l=0.13u
* cross-coupled pair
XMP3 x2 x1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN3 x2 x1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP4 x3 x2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN4 x3 x2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* feedback transmission gate
XMN5 x3 gb x1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMP5 x3 GATE x1 VDD sg13_lv_pmos w=0.3u l=0.13u
* output stage
XMP6 nq x1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMP7 nq x3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN6 nq x1 ns VSS sg13_lv_nmos w=0.6u l=0.13u
XMN7 ns x3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP8 Q nq VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN8 Q nq VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Cq Q VSS 1f
.ends
