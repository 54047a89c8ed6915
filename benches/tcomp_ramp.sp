tcomp_ramp: timing comparator delay against input slew, offset and output reversal

.param slew=3
.param t_zero=100n
.param t_ramp={0.15/(slew*1e6)}

* bias and the arming comparator sharing the inputs
xbias vdd 0 0 ib_pre ib_post ib_tcomp ib_acomp vcm_bias bias
vsupply vdd 0 {vdd}
vvcm vcm 0 1.1
vthr thr 0 1.12

* inputs: common mode c, differential d, per-input levels a and b
vc c 0 1.1
vd d 0 pwl(0 0.15 {t_zero-t_ramp} 0.15 {t_zero+t_ramp} -0.15)
va a 0 0
vb b 0 0
ep src_p 0 vol='v(a)+v(c)+v(d)/2'
en src_n 0 vol='v(b)+v(c)-v(d)/2'
rp src_p inp 3k
rn src_n inn 3k

xtcomp vdd 0 inp inn out ib_tcomp 0 tcomp
xacomp vdd 0 inp inn thr vcm arm ib_acomp 0 acomp
xflop out 0 0 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
carm arm 0 5f

.control
save inp inn out

* offset from a slow sweep at vcm
dc vd -2m 6m 0.02m
let u_cross = -1
meas dc u_cross when v(out)=0.9 fall=1
let u_off = u_cross*1e3
set offset_mv = "$&u_off"

* reversals: common mode sweep at +-20 mV, then each input over vcm +-0.35 V
dc vd -20m 20m 40m vc 0.75 1.45 0.05
let diff = v(inp)-v(inn)
let wrong = ((diff gt 0.019) & (v(out) gt 0.9)) | ((diff lt -0.019) & (v(out) lt 0.9))
let reversal_count = mean(wrong)*length(wrong)
set reversal_first = "$&reversal_count"
alter vd dc=0
alter vc dc=0
dc va 0.75 1.45 0.1 vb 0.75 1.45 0.1
let diff = v(inp)-v(inn)
let wrong = ((diff gt 0.019) & (v(out) gt 0.9)) | ((diff lt -0.019) & (v(out) lt 0.9))
let reversal_count = $reversal_first + mean(wrong)*length(wrong)
set reversal_total = "$&reversal_count"
alter va dc=0
alter vb dc=0
alter vc dc=1.1

* one falling ramp per slew rate, zero crossing at t_zero
set failures = 0
foreach rate 3 5 10 20 40
  alterparam slew=$rate
  reset
  tran 10p 120n
  let vin = v(inp)-v(inn)
  let t_cross = -1
  let t_out = -1
  meas tran t_cross when vin=0 fall=1
  meas tran t_out when v(out)=0.9 rise=1 from=50n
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

if $failures = 0 & $offset_mv > 0
  echo "b_ns = $&b_fit"
  echo "tdmin_ns = $&tdmin_fit"
  echo "u_off_mv = $offset_mv"
end
echo "reversals = $reversal_total"
.endc
.end
