* energy per D edge of sw_trlat_1 by stage at typ, GATE high, written by python -m swarm_tally.energy sw_trlat_1 --corner typ --write
* regenerate rather than edit, because the energy tests compare it with the schematic
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param slew=0.0966n
.param load=0.0234p

* sw_trlat_1: time-redundant hardened latch, transparent while GATE is high
.subckt sw_trlat_1 D GATE Q VDD VSS VDD_clock VDD_input VDD_write VDD_HC4 VDD_HC1 VDD_HC2 VDD_HC3 VDD_delta VDD_delta_out VDD_CE1 VDD_inv1 VDD_keeper
* two separate clock paths, each an inverter from GATE and one back
XMP1 GB1 GATE VDD_clock VDD_clock sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN1 GB1 GATE VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMP23 G1 GB1 VDD_clock VDD_clock sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN23 G1 GB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP2 GB2 GATE VDD_clock VDD_clock sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMN2 GB2 GATE VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMP24 G2 GB2 VDD_clock VDD_clock sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN24 G2 GB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* data input stage, whose second inverter feeds TG1 and δ
XMP11 DL1 D VDD_input VDD_input sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN11 DL1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP25 DI DL1 VDD_input VDD_input sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN25 DI DL1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* write paths, open while GATE is high
XMN3 X1 G1 DI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP3 X1 GB1 DI VDD_write sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
XMN4 X5 G2 X6 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP4 X5 GB2 X6 VDD_write sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
* ring closing gate TG3, open while GATE is low
XMN5 X5 GB2 X2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP5 X5 G2 X2 VDD_write sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* clocked half C-element HC4 onto X1
XMP6 P6 X4 VDD_HC4 VDD_HC4 sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMP7 X1 G1 P6 VDD_HC4 sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMN7 X1 GB1 N7 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMN6 N7 X3 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
* half C-elements HC1 and HC2 with long channels, one of which conducts while X1 and X5 differ
XMP8 X3 X1 VDD_HC1 VDD_HC1 sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMN8 X3 X5 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMP10 X4 X5 VDD_HC2 VDD_HC2 sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMN10 X4 X1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
* half C-element HC3
XMP9 X2 X3 VDD_HC3 VDD_HC3 sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1
XMN9 X2 X4 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
* delta: the delay chain of sw_dly_1 from DI to X6, a small stage before its output
XMP12 DL2 DI VDD_delta VDD_delta sg13_lv_pmos w=0.25u l=1u ng=1 m=1
XMN12 DL2 DI VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMP13 DL3 DL2 VDD_delta VDD_delta sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMN13 DL3 DL2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMP28 DL4 DL3 VDD_delta VDD_delta sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN28 DL4 DL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP14 X6 DL4 VDD_delta_out VDD_delta_out sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN14 X6 DL4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* output C-element CE1, three stacks in parallel
XMP15 P15 X1 VDD_CE1 VDD_CE1 sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP16 NQ X5 P15 VDD_CE1 sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN16 NQ X5 N15 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN15 N15 X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP19 P19 X1 VDD_CE1 VDD_CE1 sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP20 NQ X5 P19 VDD_CE1 sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN20 NQ X5 N19 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN19 N19 X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP21 P21 X1 VDD_CE1 VDD_CE1 sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP22 NQ X5 P21 VDD_CE1 sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN22 NQ X5 N21 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN21 N21 X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* output inverter inv1 and weak keeper
XMP17 Q NQ VDD_inv1 VDD_inv1 sg13_lv_pmos w=3.36u l=0.13u ng=3 m=1
XMN17 Q NQ VSS VSS sg13_lv_nmos w=2.22u l=0.13u ng=3 m=1
XMP18 NQ Q VDD_keeper VDD_keeper sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMN18 NQ Q VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
.ends sw_trlat_1

vvdd vdd 0 {vdd}
vvss vss 0 0
v_clock vdd_clock 0 {vdd}
v_input vdd_input 0 {vdd}
v_write vdd_write 0 {vdd}
v_hc4 vdd_hc4 0 {vdd}
v_hc1 vdd_hc1 0 {vdd}
v_hc2 vdd_hc2 0 {vdd}
v_hc3 vdd_hc3 0 {vdd}
v_delta vdd_delta 0 {vdd}
v_delta_out vdd_delta_out 0 {vdd}
v_ce1 vdd_ce1 0 {vdd}
v_inv1 vdd_inv1 0 {vdd}
v_keeper vdd_keeper 0 {vdd}
vgate gate 0 {vdd}
vd d 0 pwl(0 0 2n 0 '2n+slew/0.6' {vdd} 8n {vdd} '8n+slew/0.6' 0)
x1 d gate q vdd vss vdd_clock vdd_input vdd_write vdd_hc4 vdd_hc1 vdd_hc2 vdd_hc3 vdd_delta vdd_delta_out vdd_ce1 vdd_inv1 vdd_keeper sw_trlat_1
cload q 0 {load}
.option method=gear trtol=0.15
.control
set num_threads=1
stop after 13200
tran 1p 14n 0 5p
let tran_end = vecmax(time)
let tran_points = length(time)
echo "tran_end = $&tran_end"
echo "tran_points = $&tran_points"
meas tran q_clock_lead integ i(v_clock) from=0.5n to=1.8n
meas tran q_clock_rise integ i(v_clock) from=2n to=8n
meas tran q_clock_high integ i(v_clock) from=6.5n to=7.8n
meas tran q_clock_fall integ i(v_clock) from=8n to=14n
meas tran q_input_lead integ i(v_input) from=0.5n to=1.8n
meas tran q_input_rise integ i(v_input) from=2n to=8n
meas tran q_input_high integ i(v_input) from=6.5n to=7.8n
meas tran q_input_fall integ i(v_input) from=8n to=14n
meas tran q_write_lead integ i(v_write) from=0.5n to=1.8n
meas tran q_write_rise integ i(v_write) from=2n to=8n
meas tran q_write_high integ i(v_write) from=6.5n to=7.8n
meas tran q_write_fall integ i(v_write) from=8n to=14n
meas tran q_hc4_lead integ i(v_hc4) from=0.5n to=1.8n
meas tran q_hc4_rise integ i(v_hc4) from=2n to=8n
meas tran q_hc4_high integ i(v_hc4) from=6.5n to=7.8n
meas tran q_hc4_fall integ i(v_hc4) from=8n to=14n
meas tran q_hc1_lead integ i(v_hc1) from=0.5n to=1.8n
meas tran q_hc1_rise integ i(v_hc1) from=2n to=8n
meas tran q_hc1_high integ i(v_hc1) from=6.5n to=7.8n
meas tran q_hc1_fall integ i(v_hc1) from=8n to=14n
meas tran q_hc2_lead integ i(v_hc2) from=0.5n to=1.8n
meas tran q_hc2_rise integ i(v_hc2) from=2n to=8n
meas tran q_hc2_high integ i(v_hc2) from=6.5n to=7.8n
meas tran q_hc2_fall integ i(v_hc2) from=8n to=14n
meas tran q_hc3_lead integ i(v_hc3) from=0.5n to=1.8n
meas tran q_hc3_rise integ i(v_hc3) from=2n to=8n
meas tran q_hc3_high integ i(v_hc3) from=6.5n to=7.8n
meas tran q_hc3_fall integ i(v_hc3) from=8n to=14n
meas tran q_delta_lead integ i(v_delta) from=0.5n to=1.8n
meas tran q_delta_rise integ i(v_delta) from=2n to=8n
meas tran q_delta_high integ i(v_delta) from=6.5n to=7.8n
meas tran q_delta_fall integ i(v_delta) from=8n to=14n
meas tran q_delta_out_lead integ i(v_delta_out) from=0.5n to=1.8n
meas tran q_delta_out_rise integ i(v_delta_out) from=2n to=8n
meas tran q_delta_out_high integ i(v_delta_out) from=6.5n to=7.8n
meas tran q_delta_out_fall integ i(v_delta_out) from=8n to=14n
meas tran q_ce1_lead integ i(v_ce1) from=0.5n to=1.8n
meas tran q_ce1_rise integ i(v_ce1) from=2n to=8n
meas tran q_ce1_high integ i(v_ce1) from=6.5n to=7.8n
meas tran q_ce1_fall integ i(v_ce1) from=8n to=14n
meas tran q_inv1_lead integ i(v_inv1) from=0.5n to=1.8n
meas tran q_inv1_rise integ i(v_inv1) from=2n to=8n
meas tran q_inv1_high integ i(v_inv1) from=6.5n to=7.8n
meas tran q_inv1_fall integ i(v_inv1) from=8n to=14n
meas tran q_keeper_lead integ i(v_keeper) from=0.5n to=1.8n
meas tran q_keeper_rise integ i(v_keeper) from=2n to=8n
meas tran q_keeper_high integ i(v_keeper) from=6.5n to=7.8n
meas tran q_keeper_fall integ i(v_keeper) from=8n to=14n
quit
.endc
.end
