equalize_step: differential step at the comparator inputs when eq falls after a clear, whole channel without a pulse
.include spice/ariel_channel.spice
.include benches/channel_stimulus.inc

.control
save v(xdut.eq) v(xdut.xdetector.cmp_p) v(xdut.xdetector.cmp_n)
alterparam amp1=0
reset
tran 0.1n 200n 0 0.2n

* the step is read 5 ns before eq falls through 0.9 V and 20 ns after, once the gates' own edges are over
meas tran eq_fall when v(xdut.eq)=0.9 fall=1 > /dev/null
let before_time = eq_fall - 5n
let after_time = eq_fall + 20n
let differential = v(xdut.xdetector.cmp_p) - v(xdut.xdetector.cmp_n)
let common = (v(xdut.xdetector.cmp_p) + v(xdut.xdetector.cmp_n)) / 2
meas tran differential_before find differential at=$&before_time > /dev/null
meas tran differential_after find differential at=$&after_time > /dev/null
meas tran common_before find common at=$&before_time > /dev/null
meas tran common_after find common at=$&after_time > /dev/null
let equalize_step_uv = abs(differential_after - differential_before) * 1e6
let common_step_mv = (common_after - common_before) * 1e3
echo "equalize_step_uv = $&equalize_step_uv"
echo "common_step_mv = $&common_step_mv"
.endc
.end
