* delay of sw_dly_1 from A to Y, rising and falling, at the kit's least slew and load
.param slew = 18.6p
.param load = 1f

vdd vdd 0 {vdd}
vss vss 0 0
va a 0 pwl(0 0 1n 0 '1n+slew/0.6' {vdd} 6n {vdd} '6n+slew/0.6' 0)
x1 a y vdd vss sw_dly_1
cload y 0 {load}

.tran 2p 11n
.control
set num_threads=1
run
let half = vecmax(v(vdd)) / 2
meas tran rise_s trig v(a) val=$&half rise=1 targ v(y) val=$&half rise=1
meas tran fall_s trig v(a) val=$&half fall=1 targ v(y) val=$&half fall=1
let rise_ps = rise_s * 1e12
let fall_ps = fall_s * 1e12
let delay_min_ps = rise_ps
if fall_ps < rise_ps
  let delay_min_ps = fall_ps
end
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_min_ps = $&delay_min_ps"
.endc
.end
