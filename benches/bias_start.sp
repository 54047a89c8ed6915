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
xcouple vdd 0 latp latn cmpp cmpn vcm vdd 0 ac_couple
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
save v.xramp.vpre#branch v.xramp.vpost#branch v.xramp.vtcomp#branch v.xramp.vacomp#branch vcm_ramp
tran 5n 6u

* every output must stay within 5 % of its value at 6 us
let settle = 0
foreach wave v.xstep.vpre#branch v.xstep.vpost#branch v.xstep.vtcomp#branch v.xstep.vacomp#branch vcm_en
  let final = {$wave}[length({$wave}) - 1]
  let error = abs({$wave} / final - 1)
  let t_settle = 1
  meas tran t_settle when error=0.05 cross=last > /dev/null
  let late = t_settle - 1u
  echo $wave settles $&late s after en
  if late > settle
    let settle = late
  end
end
foreach wave v.xramp.vpre#branch v.xramp.vpost#branch v.xramp.vtcomp#branch v.xramp.vacomp#branch vcm_ramp
  let final = {$wave}[length({$wave}) - 1]
  let error = abs({$wave} / final - 1)
  let t_settle = 1
  meas tran t_settle when error=0.05 cross=last > /dev/null
  let late = t_settle - 2.4u
  echo $wave settles $&late s after the supply reaches 95 %
  if late > settle
    let settle = late
  end
end

let startup_us = 1e6 * settle
echo "startup_us = $&startup_us"
.endc
.end
