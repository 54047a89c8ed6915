model ramp: timing comparator delay against input slew and its offset, on the bias's own vcm

* each ramp starts slew * t_lead above zero and crosses zero at t_zero, as in tcomp_ramp
.include @HEADER@
.include @NETLIST@
.param slew=0
.param t_lead=10n
.param t_zero=12n
.param v_lead={slew*1e6*t_lead}

xbias vdd 0 0 ib_pre ib_post ib_tcomp ib_acomp vcm bias
vsupply vdd 0 {vdd}
cw_vcm vcm 0 30f
ethr thr_ref 0 vcm 0 1
vthr thr_o thr_ref 20m
rthr thr_o thr 1k

vd d 0 pwl(0 {v_lead} {t_zero-t_lead} {v_lead} {t_zero+t_lead} {-v_lead})
vs s 0 0
ep src_p 0 vol='v(vcm)+(v(d)+v(s))/2'
en src_n 0 vol='v(vcm)-(v(d)+v(s))/2'
rp src_p inp 3k
rn src_n inn 3k

xtcomp vdd 0 inp inn tim ib_tcomp 0 tcomp
xacomp vdd 0 inp inn thr vcm arm ib_acomp 0 acomp
xgate vdd 0 arm tim vdd out armed arm_gate
cw_tim tim 0 5f
cw_arm arm 0 5f

.control
save vdd inp inn tim

* u_off by bisection of single operating points
alter vs dc=-20m
op
let half = v(vdd)/2
set half = "$&half"
let start_ok = v(tim) gt $half
echo "start_ok = $&start_ok"
alter vs dc=20m
op
let end_ok = v(tim) lt $half
echo "end_ok = $&end_ok"
set low = -20m
set high = 20m
repeat 13
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alter vs dc=$mid
  op
  if v(tim) gt $half
    set low = $mid
  else
    set high = $mid
  end
  destroy all
end
let u_off = ($low + $high)/2*1e3
echo "u_off_mv = $&u_off"
alter vs dc=0

* one falling ramp per slew rate; a missed crossing prints -1 and stops the model. The 50 ps step limit
* holds from the ramp's start until tim has risen, as in tcomp_ramp.
foreach rate @RATES@
  alterparam slew=$rate
  reset
  save inp inn tim
  set nostepsizelimit
  stop when time > 1.9n
  tran 50p 18n
  unset nostepsizelimit
  delete all
  stop when v(tim) > 1.2
  stop when time > 17.9n
  resume
  set nostepsizelimit
  delete all
  resume
  let vin = v(inp)-v(inn)
  let t_cross = -1
  let t_out = -1
  meas tran t_cross when vin=0 fall=1
  meas tran t_out when v(tim)=$half rise=1 from=2n
  let delay = -1
  if t_cross > 0 & t_out > t_cross
    let delay = (t_out-t_cross)*1e9
  end
  echo "delay_ns $rate = $&delay"
  destroy all
end
.endc
.end
