* latch whose storage nets come back late after a strike, for the strike bench's window and its doublings
* the ring x1 and x2 is weak, and nq is a C-element of x1 and x5 with a keeper, where x5 follows x1 through r5 in
* about 20 ns, so a strike that flips the ring moves Q only long after the window and its doublings
* s1, s3, s4 and sn hang off a buffer of the stored value through r1 to rn, and come back from a 100 fC strike within
* the first, the third and a fourth doubling of a 750 ps window at typ, and never
.subckt strike_slow_storage D GATE Q VDD VSS
* write pass gate, off in hold
XMN1 D GATE x1 VSS sg13_lv_nmos w=0.15u l=0.13u
* weak ring
XMP2 x2 x1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMN2 x2 x1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP3 x1 x2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMN3 x1 x2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
R5 x1 x5 100k
C5 x5 VSS 200f
* C-element with keeper, and the output inverter
XMP4 p4 x1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMP5 nq x5 p4 VDD sg13_lv_pmos w=0.3u l=0.13u
XMN5 nq x5 n4 VSS sg13_lv_nmos w=0.3u l=0.13u
XMN4 n4 x1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP6 nq Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XMN6 nq Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMP7 Q nq VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN7 Q nq VSS VSS sg13_lv_nmos w=0.4u l=0.13u
* buffer of the stored value
XMP8 xb x2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN8 xb x2 VSS VSS sg13_lv_nmos w=1u l=0.13u
* slow nets, each with a gate on it so that it is a net of the cell
R1 xb s1 3.2k
C1 s1 VSS 200f
XMN11 VSS s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
R3 xb s3 15.4k
C3 s3 VSS 200f
XMN13 VSS s3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
R4 xb s4 31.5k
C4 s4 VSS 200f
XMN14 VSS s4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Rn xb sn 100meg
Cn sn VSS 200f
XMN15 VSS sn VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
