noise: input-referred noise of the preamp and post amplifier at the post amplifier outputs, lattice as load

* klu gives wrong .noise results, so the sparse solver is forced
.options sparse

vsupply vdd 0 {vdd}
vpd pd 0 0
veq eq 0 0
veqb eqb 0 {vdd}

xbias vdd 0 pd ib_pre ib_post ib_tcomp ib_acomp vcm bias

* photodiode, pads and esd
cdiode inp inn 2p
cpadp inp 0 1p
cpadn inn 0 1p
iphoto inn inp dc 0 ac 1

xpre vdd 0 inp inn outp outn outp outn ib_pre pd preamp
xpost vdd 0 outp outn postp postn ib_post pd postamp
xlattice postp postn latp latn 0 rc_lattice
xcouple vdd 0 latp latn cmpp cmpn vcm eq eqb postp postn ac_couple

.control
op

ac dec 50 1k 1g
let zt = mag(v(postp) - v(postn))
meas ac zmid find zt at=100k > /dev/null
let zcorner = zmid / sqrt(2)
meas ac fcorner when zt=zcorner fall=1 > /dev/null
let scale = zmid * sqrt(1.57 * fcorner)
echo post amplifier output transimpedance $&zmid ohm and bandwidth $&fcorner Hz

noise v(postp, postn) iphoto dec 50 1k 1g 1
let input_noise_pa = 1e12 * onoise_total / ac1.scale

* contributions referred to the input like the figure
let rf = sqrt(onoise_total_r.xpre.xrfp.rbody^2 + onoise_total_r.xpre.xrfp.rhead^2 + onoise_total_r.xpre.xrfn.rbody^2 + onoise_total_r.xpre.xrfn.rhead^2)
let pair = sqrt(onoise_total.m.xpre.xm1p.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xpre.xm1n.msky130_fd_pr__nfet_01v8_lvt^2)
let load = sqrt(onoise_total.m.xpre.xm7p.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xpre.xm7n.msky130_fd_pr__nfet_01v8^2)
let fold = sqrt(onoise_total.m.xpre.xm3p.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xpre.xm3n.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xpre.xm4p.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xpre.xm4n.msky130_fd_pr__pfet_01v8_lvt^2)
let second = sqrt(onoise_total.m.xpre.xm8p.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xpre.xm8n.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xpre.xm9p.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xpre.xm9n.msky130_fd_pr__pfet_01v8^2)
let rest = sqrt(max(onoise_total^2 - rf^2 - pair^2 - load^2 - fold^2 - second^2, 0))
let rf_pa = 1e12 * rf / ac1.scale
let pair_pa = 1e12 * pair / ac1.scale
let load_pa = 1e12 * load / ac1.scale
let fold_pa = 1e12 * fold / ac1.scale
let second_pa = 1e12 * second / ac1.scale
let rest_pa = 1e12 * rest / ac1.scale
echo contribution of the feedback resistors rfp and rfn (thermal): $&rf_pa pA/rtHz
echo contribution of the input pair m1p and m1n: $&pair_pa pA/rtHz
echo contribution of the folded-cascode loads m7p and m7n: $&load_pa pA/rtHz
echo contribution of the fold sources m3 and m4: $&fold_pa pA/rtHz
echo contribution of the second stage m8 and m9: $&second_pa pA/rtHz
echo contribution of everything else (post amplifier included): $&rest_pa pA/rtHz

* silent poly resistors would make the figure read low, so it is withheld
if rf_pa < 0.5
  echo feedback resistors show no thermal noise
else
  echo "input_noise_pa = $&input_noise_pa"
end
.endc
.end
