bias_start: bias start-up from en rising and from a supply ramp, with its real consumers

* bias with every block it feeds
.subckt loaded_bias vdd pd ib_pre ib_post ib_tcomp ib_acomp vcm
xbias vdd 0 pd bias_pre bias_post bias_tcomp bias_acomp vcm bias
vpre ib_pre bias_pre 0
vpost ib_post bias_post 0
vtcomp ib_tcomp bias_tcomp 0
vacomp ib_acomp bias_acomp 0

cdiode inp inn 2p
cpadp inp 0 1p
cpadn inn 0 1p
xpre vdd 0 inp inn prep pren prep pren ib_pre pd preamp
xpost vdd 0 prep pren postp postn ib_post pd postamp
xlattice postp postn latp latn 0 rc_lattice
xcouple vdd 0 latp latn cmpp cmpn vcm vdd 0 postp postn ac_couple
xtcomp vdd 0 cmpp cmpn tim ib_tcomp pd tcomp
xacomp vdd 0 cmpp cmpn vcm vcm arm ib_acomp pd acomp
ctim tim 0 5f
carm arm 0 5f
.ends

* en step at 1 us on a settled supply
vsupply_en vdd_en 0 {vdd}
ven en_s 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_s en 1k
xinv_en en 0 0 vdd_en vdd_en pd_en sky130_fd_sc_hd__inv_1
xstep vdd_en pd_en pre_en post_en tcomp_en acomp_en vcm_en loaded_bias

* supply ramp from 0.5 us to 2.5 us with en held high
vsupply_ramp vdd_ramp_s 0 pwl(0 0 0.5u 0 2.5u {vdd})
rsupply_ramp vdd_ramp_s vdd_ramp 0.5
xinv_ramp vdd_ramp 0 0 vdd_ramp vdd_ramp pd_ramp sky130_fd_sc_hd__inv_1
xramp vdd_ramp pd_ramp pre_ramp post_ramp tcomp_ramp acomp_ramp vcm_ramp loaded_bias

.options method=gear

.control
save v.xstep.vpre#branch v.xstep.vpost#branch v.xstep.vtcomp#branch v.xstep.vacomp#branch vcm_en
save v.xramp.vpre#branch v.xramp.vpost#branch v.xramp.vtcomp#branch v.xramp.vacomp#branch vcm_ramp vdd_en

* a start-up within the 1 us limit settles by 3.4 us, 1 us after the ramp reaches 95 %, so the 5 ns step
* limit holds to 3.5 us, and the rest, which only keeps every output in its band, takes the truncation
* error's own step; delete all drops the saves too, but the running plot keeps its own
stop when time > 3.5u
tran 5n 6u
set nostepsizelimit
delete all
resume

* every output must settle within 5 % of its value at 6 us, and that value must lie in its window:
* 5 to 20 uA for the currents, 0.58 to 0.64 vdd for vcm
let supply = v(vdd_en)[length(v(vdd_en)) - 1]
let settle = 0
let outside = 0
foreach start 1u 2.4u
  if $start = 1u
    set waves = ( v.xstep.vpre#branch v.xstep.vpost#branch v.xstep.vtcomp#branch v.xstep.vacomp#branch vcm_en )
  else
    set waves = ( v.xramp.vpre#branch v.xramp.vpost#branch v.xramp.vtcomp#branch v.xramp.vacomp#branch vcm_ramp )
  end
  let index = 0
  foreach wave $waves
    let final = {$wave}[length({$wave}) - 1]
    let error = abs({$wave} / final - 1)
    let t_settle = 1
    meas tran t_settle when error=0.05 cross=last > /dev/null
    let late = t_settle - $start
    let low = 5e-6
    let high = 20e-6
    if index = 4
      let low = 0.58 * supply
      let high = 0.64 * supply
    end
    if final < low | final > high
      echo $wave ends at $&final, outside $&low to $&high
      let outside = outside + 1
    else
      echo $wave ends at $&final and settles $&late s after its start
    end
    if late > settle
      let settle = late
    end
    let index = index + 1
  end
end

* a bias that never starts reads near zero before and after, so its settling time alone means nothing
if outside = 0
  let startup_us = 1e6 * settle
  echo "startup_us = $&startup_us"
else
  echo startup_us is not given, because outputs end outside their windows
end
.endc
.end
