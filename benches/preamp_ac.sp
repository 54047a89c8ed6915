preamp_ac: differential transimpedance, bandwidth and headroom with the photodiode and the post amplifier as load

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
xcouple vdd 0 latp latn cmpp cmpn vcm eq eqb ac_couple

.control
op

* least vds - vdsat over the saturated devices of the preamp
let headroom = 10
set limiter = none
foreach dev xm1p.msky130_fd_pr__nfet_01v8_lvt xm1n.msky130_fd_pr__nfet_01v8_lvt xmtail.msky130_fd_pr__nfet_01v8 xm3p.msky130_fd_pr__pfet_01v8 xm3n.msky130_fd_pr__pfet_01v8 xm4p.msky130_fd_pr__pfet_01v8_lvt xm4n.msky130_fd_pr__pfet_01v8_lvt xm5p.msky130_fd_pr__pfet_01v8_lvt xm5n.msky130_fd_pr__pfet_01v8_lvt xm6p.msky130_fd_pr__nfet_01v8_lvt xm6n.msky130_fd_pr__nfet_01v8_lvt xm7p.msky130_fd_pr__nfet_01v8 xm7n.msky130_fd_pr__nfet_01v8 xm8p.msky130_fd_pr__nfet_01v8 xm8n.msky130_fd_pr__nfet_01v8 xm9p.msky130_fd_pr__pfet_01v8 xm9n.msky130_fd_pr__pfet_01v8 xmc1.msky130_fd_pr__nfet_01v8_lvt xmc2.msky130_fd_pr__nfet_01v8_lvt xmc3.msky130_fd_pr__pfet_01v8_lvt xmc4.msky130_fd_pr__pfet_01v8_lvt xmct.msky130_fd_pr__nfet_01v8 xmib.msky130_fd_pr__pfet_01v8 xmb1.msky130_fd_pr__pfet_01v8 xmb2.msky130_fd_pr__nfet_01v8 xmb3.msky130_fd_pr__pfet_01v8 xmb4.msky130_fd_pr__nfet_01v8_lvt xmb5.msky130_fd_pr__nfet_01v8 xmb6.msky130_fd_pr__pfet_01v8_lvt xmb7.msky130_fd_pr__pfet_01v8 xmb8.msky130_fd_pr__nfet_01v8
  let margin = abs(@m.xpre.{$dev}[vds]) - abs(@m.xpre.{$dev}[vdsat])
  if margin < headroom
    let headroom = margin
    set limiter = $dev
  end
end
let headroom_mv = 1000 * headroom
echo least headroom in $limiter
echo "headroom_mv = $&headroom_mv"

ac dec 50 1k 1g
let zt = mag(v(outp) - v(outn))
meas ac zmid find zt at=100k > /dev/null
let zcorner = zmid / sqrt(2)
meas ac fcorner when zt=zcorner fall=1 > /dev/null
let transimpedance_kohm = zmid / 1000
let bandwidth_mhz = fcorner / 1e6
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "transimpedance_kohm = $&transimpedance_kohm"
.endc
.end
