tcomp_ramp: timing comparator delay against input slew, offset and output reversal

* each ramp starts slew * t_lead above zero, as the first lobe of a pulse does, and crosses zero at
* t_zero; slew stays 0 for the dc runs, because a dc value on vd would replace its ramp's start
.param slew=0
.param t_lead=10n
.param t_zero=12n
.param v_lead={slew*1e6*t_lead}

* bias with its own vcm, loaded as in the channel
xbias vdd 0 0 ib_pre ib_post ib_tcomp ib_acomp vcm bias
vsupply vdd 0 {vdd}
cw_vcm vcm 0 30f
ethr thr_ref 0 vcm 0 1
vthr thr_o thr_ref 20m
rthr thr_o thr 1k

* inputs about vcm: common-mode shift c, ramp d, dc differential s, per-input shifts a and b
vc c 0 0
vd d 0 pwl(0 {v_lead} {t_zero-t_lead} {v_lead} {t_zero+t_lead} {-v_lead})
vs s 0 0
va a 0 0
vb b 0 0
ve e 0 dc 0 ac 1
ep src_p 0 vol='v(vcm)+v(c)+v(a)+(v(d)+v(s)+v(e))/2'
en src_n 0 vol='v(vcm)+v(c)+v(b)-(v(d)+v(s)+v(e))/2'
rp src_p inp 3k
rn src_n inn 3k

* both comparators on the inputs, each with its load in the arming logic
xtcomp vdd 0 inp inn tim ib_tcomp 0 tcomp
xacomp vdd 0 inp inn thr vcm arm ib_acomp 0 acomp
xgate vdd 0 arm tim vdd out armed arm_gate
cw_tim tim 0 5f
cw_arm arm 0 5f

.control
save vdd src_p inp inn tim arm

* u_off by bisection at vcm
alter vs dc=-20m
op
let half = v(vdd)/2
set half = "$&half"
let start_ok = v(tim) gt $half
set start_ok = "$&start_ok"
alter vs dc=20m
op
let end_ok = v(tim) lt $half
set end_ok = "$&end_ok"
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
set offset_mv = "$&u_off"

* reversals: either comparator at the wrong level for 60 mV of either sign, with the common mode
* swept over vcm +-0.35 V, then with each input swept over vcm +-0.35 V on its own
dc vs -60m 60m 120m vc -0.35 0.35 0.1
let diff = v(inp)-v(inn)
let wrong = ((diff gt 0.05) & ((v(tim) gt $half) | (v(arm) lt $half)))
+ | ((diff lt -0.05) & ((v(tim) lt $half) | (v(arm) gt $half)))
let reversal_count = mean(wrong)*length(wrong)
set reversal_first = "$&reversal_count"
alter vs dc=0
alter vc dc=0
dc va -0.35 0.35 0.175 vb -0.35 0.35 0.175
let diff = v(inp)-v(inn)
let wrong = ((diff gt 0.05) & ((v(tim) gt $half) | (v(arm) lt $half)))
+ | ((diff lt -0.05) & ((v(tim) lt $half) | (v(arm) gt $half)))
let reversal_count = $reversal_first + mean(wrong)*length(wrong)
set reversal_total = "$&reversal_count"
alter va dc=0
alter vb dc=0

* input capacitance of both comparators, differential drive about vcm
ac lin 1 10meg 10meg
let admittance = (v(src_p)-v(inp))/3000/v(inp)
let input_capacitance = imag(admittance)/(2*pi*10e6)*1e15
set input_capacitance = "$&input_capacitance"

* one falling ramp per slew rate; the 50 ps step limit, the tran's tstep, holds from the ramp's start until
* tim has risen, and the flat lead and the tail take the truncation error's own step, as in the hazards bench
set failures = 0
foreach rate 3 5 10 20 40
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
  if t_cross < 0 | t_out < t_cross
    let failures = $failures + 1
    set failures = "$&failures"
  end
  let delay = (t_out-t_cross)*1e9
  set delay_$rate = "$&delay"
  echo "slew $rate mV/ns, delay $&delay ns"
end

* least squares on td + u_off/sr = tdmin + b/sqrt(sr)
let sr = vector(5)
let td = vector(5)
let sr[0] = 3
let sr[1] = 5
let sr[2] = 10
let sr[3] = 20
let sr[4] = 40
let td[0] = $delay_3
let td[1] = $delay_5
let td[2] = $delay_10
let td[3] = $delay_20
let td[4] = $delay_40
let x = 1/sqrt(sr)
let y = td + $offset_mv/sr
let x_mean = mean(x)
let y_mean = mean(y)
let b_fit = mean((x-x_mean)*(y-y_mean))/mean((x-x_mean)*(x-x_mean))
let tdmin_fit = y_mean - b_fit*x_mean
let ratio = $offset_mv/b_fit

if $failures = 0 & $start_ok & $end_ok
  echo "b_ns = $&b_fit"
  echo "tdmin_ns = $&tdmin_fit"
  echo "u_off_mv = $offset_mv"
  echo "u_off_per_b = $&ratio"
end
echo "reversals = $reversal_total"
if $input_capacitance > 0
  echo "input_capacitance_ff = $input_capacitance"
end
.endc
.end
