comp_offset: input offset of the timing comparator and trip point of the arming comparator

* bias, with vcm loaded as in the channel
xbias vdd 0 0 ib_pre ib_post ib_tcomp ib_acomp vcm bias
vsupply vdd 0 {vdd}
cw_vcm vcm 0 30f

* differential input about the bias's own vcm
vd d 0 0
ep src_p 0 vol='v(vcm)+v(d)/2'
en src_n 0 vol='v(vcm)-v(d)/2'
rp src_p inp 3k
rn src_n inn 3k

* threshold pin 20 mV above vcm; the trip minus thr is the comparator offset, which does not depend on the setting
ethr thr_ref 0 vcm 0 1
vthr thr_o thr_ref 20m
rthr thr_o thr 1k

* comparators with the arming logic as load, held reset
xtcomp vdd 0 inp inn tim ib_tcomp 0 tcomp
xacomp vdd 0 inp inn thr vcm arm ib_acomp 0 acomp
xgate vdd 0 arm tim vdd out armed arm_gate
cw_tim tim 0 5f
cw_arm arm 0 5f

.control
save vdd tim arm

* each output must be at its far level at the ends of its search range
alter vd dc=-15m
op
let half = v(vdd)/2
set half = "$&half"
let tcomp_start = v(tim) gt $half
set tcomp_start = "$&tcomp_start"
alter vd dc=20m
op
let tcomp_end = v(tim) lt $half
set tcomp_end = "$&tcomp_end"
alter vd dc=0
op
let acomp_start = v(arm) lt $half
set acomp_start = "$&acomp_start"
alter vd dc=40m
op
let acomp_end = v(arm) gt $half
set acomp_end = "$&acomp_end"

* bisection on the timing comparator, out high below its switching point
set low = -15m
set high = 20m
repeat 10
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alter vd dc=$mid
  op
  if v(tim) gt $half
    set low = $mid
  else
    set high = $mid
  end
  destroy all
end
let tcomp_offset = ($low + $high)/2*1e3
set tcomp_offset = "$&tcomp_offset"

* bisection on the arming comparator, out high above its trip point
set low = 0
set high = 40m
repeat 10
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alter vd dc=$mid
  op
  if v(arm) gt $half
    set high = $mid
  else
    set low = $mid
  end
  destroy all
end
let acomp_trip = ($low + $high)/2*1e3
set acomp_trip = "$&acomp_trip"

if $tcomp_start & $tcomp_end
  echo "tcomp_offset_mv = $tcomp_offset"
end
if $acomp_start & $acomp_end
  echo "acomp_trip_mv = $acomp_trip"
end
.endc
.end
