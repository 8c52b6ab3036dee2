* two sw_trlat_1 latches in a row, a rising-edge flip-flop for the strike bench's delayed hold
.subckt strike_ms_pair D CLK Q VDD VSS
* clock inverter of the master
XIMP clkb CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XIMN clkb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* master, sw_trlat_1 with GATE on clkb and Q on mq
XMMP1 m_gb1 clkb VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMMN1 m_gb1 clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMP2 m_gb2 clkb VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMMN2 m_gb2 clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMN3 m_x1 clkb D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMP3 m_x1 m_gb1 D VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMN4 m_x5 clkb m_x6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMP4 m_x5 m_gb2 m_x6 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMN5 m_x5 m_gb2 m_x2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMP5 m_x5 clkb m_x2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMP6 m_p6 m_x4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMP7 m_x1 clkb m_p6 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMN7 m_x1 m_gb1 m_n7 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMN6 m_n7 m_x3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMP8 m_x3 m_x1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMN8 m_x3 m_x5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMP9 m_x2 m_x3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMN9 m_x2 m_x4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMP10 m_x4 m_x5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMN10 m_x4 m_x1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMP11 m_dl1 D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMN11 m_dl1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMP12 m_dl2 m_dl1 VDD VDD sg13_lv_pmos w=0.2u l=1u ng=1 m=1
XMMN12 m_dl2 m_dl1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMMP13 m_dl3 m_dl2 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMMN13 m_dl3 m_dl2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMMP14 m_x6 m_dl3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMMN14 m_x6 m_dl3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMMP15 m_p15 m_x1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMMP16 m_nq m_x5 m_p15 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMMN16 m_nq m_x5 m_n15 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMMN15 m_n15 m_x1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMMP19 m_p19 m_x1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMMP20 m_nq m_x5 m_p19 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMMN20 m_nq m_x5 m_n19 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMMN19 m_n19 m_x1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMMP21 m_p21 m_x1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMMP22 m_nq m_x5 m_p21 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMMN22 m_nq m_x5 m_n21 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMMN21 m_n21 m_x1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMMP17 mq m_nq VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=3 m=1
XMMN17 mq m_nq VSS VSS sg13_lv_nmos w=2.22u l=0.13u ng=3 m=1
XMMP18 m_nq mq VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMMN18 m_nq mq VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
* slave, sw_trlat_1 with D on mq and GATE on CLK
XSMP1 s_gb1 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XSMN1 s_gb1 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSMP2 s_gb2 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XSMN2 s_gb2 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSMN3 s_x1 CLK mq VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSMP3 s_x1 s_gb1 mq VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XSMN4 s_x5 CLK s_x6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSMP4 s_x5 s_gb2 s_x6 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XSMN5 s_x5 s_gb2 s_x2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSMP5 s_x5 CLK s_x2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XSMP6 s_p6 s_x4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XSMP7 s_x1 CLK s_p6 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XSMN7 s_x1 s_gb1 s_n7 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSMN6 s_n7 s_x3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSMP8 s_x3 s_x1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XSMN8 s_x3 s_x5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSMP9 s_x2 s_x3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XSMN9 s_x2 s_x4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSMP10 s_x4 s_x5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XSMN10 s_x4 s_x1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSMP11 s_dl1 mq VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XSMN11 s_dl1 mq VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSMP12 s_dl2 s_dl1 VDD VDD sg13_lv_pmos w=0.2u l=1u ng=1 m=1
XSMN12 s_dl2 s_dl1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XSMP13 s_dl3 s_dl2 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XSMN13 s_dl3 s_dl2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XSMP14 s_x6 s_dl3 VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XSMN14 s_x6 s_dl3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSMP15 s_p15 s_x1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XSMP16 s_nq s_x5 s_p15 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XSMN16 s_nq s_x5 s_n15 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XSMN15 s_n15 s_x1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XSMP19 s_p19 s_x1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XSMP20 s_nq s_x5 s_p19 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XSMN20 s_nq s_x5 s_n19 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XSMN19 s_n19 s_x1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XSMP21 s_p21 s_x1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XSMP22 s_nq s_x5 s_p21 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XSMN22 s_nq s_x5 s_n21 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XSMN21 s_n21 s_x1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XSMP17 Q s_nq VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=3 m=1
XSMN17 Q s_nq VSS VSS sg13_lv_nmos w=2.22u l=0.13u ng=3 m=1
XSMP18 s_nq Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XSMN18 s_nq Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
.ends strike_ms_pair
