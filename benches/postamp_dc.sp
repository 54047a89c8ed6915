postamp_dc: post amplifier gain at 5 MHz with the lattice attached, linearity and headroom over the output swing, driven by the preamplifier

vsupply vdd 0 {vdd}
vpd pd 0 0
veq eq 0 0
veqb eqb 0 {vdd}

xbias vdd 0 pd ib_pre ib_post ib_tcomp ib_acomp vcm bias
xmtcomp ib_tcomp ib_tcomp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmacomp ib_acomp ib_acomp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* photodiode, pads and esd; a slow triangle takes the post amplifier past 0.9 V of either sign at every corner
cdiode inp inn 2p
cpadp inp 0 1p
cpadn inn 0 1p
iphoto inn inp pwl(0 0 100n 0 2.6u 100u 7.6u -100u 10.1u 0) ac 1

xpre vdd 0 inp inn prep pren prep pren ib_pre pd preamp
xpost vdd 0 prep pren postp postn ib_post pd postamp
xlattice postp postn latp latn 0 rc_lattice
xcouple vdd 0 latp latn cmpp cmpn vcm eq eqb postp postn ac_couple
ccmpp cmpp 0 30f
ccmpn cmpn 0 30f

.control
* small-signal gain at 5 MHz and at the triangle's fundamental, post amplifier output over its input
ac lin 1 5meg 5meg
let gain = mag((v(postp) - v(postn)) / (v(prep) - v(pren)))
echo "gain = $&gain"
ac lin 1 100k 100k
let gain_mid = mag((v(postp) - v(postn)) / (v(prep) - v(pren)))
print gain_mid > small_signal.txt

* the triangle, with vds and vdsat of every saturated device of the post amplifier, for ariel.linearity
set wr_singlescale
set wr_vecnames
save v(prep) v(pren) v(postp) v(postn)
save @m.xpost.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xpost.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xpost.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xpost.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xpost.xmt1a.msky130_fd_pr__nfet_01v8[vds] @m.xpost.xmt1a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xpost.xmt1b.msky130_fd_pr__nfet_01v8[vds] @m.xpost.xmt1b.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xpost.xm2a.msky130_fd_pr__nfet_01v8[vds] @m.xpost.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xpost.xm2b.msky130_fd_pr__nfet_01v8[vds] @m.xpost.xm2b.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xpost.xmt2a.msky130_fd_pr__nfet_01v8[vds] @m.xpost.xmt2a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xpost.xmt2b.msky130_fd_pr__nfet_01v8[vds] @m.xpost.xmt2b.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xpost.xmnb.msky130_fd_pr__nfet_01v8[vds] @m.xpost.xmnb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xpost.xmpm.msky130_fd_pr__pfet_01v8[vds] @m.xpost.xmpm.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xpost.xmib.msky130_fd_pr__pfet_01v8[vds] @m.xpost.xmib.msky130_fd_pr__pfet_01v8[vdsat]
tran 5n 10.2u 0 10n
let vin = v(prep) - v(pren)
let vout = v(postp) - v(postn)
wrdata linearity vin vout @m.xpost.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xpost.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpost.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xpost.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpost.xmt1a.msky130_fd_pr__nfet_01v8[vds] @m.xpost.xmt1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xpost.xmt1b.msky130_fd_pr__nfet_01v8[vds] @m.xpost.xmt1b.msky130_fd_pr__nfet_01v8[vdsat] @m.xpost.xm2a.msky130_fd_pr__nfet_01v8[vds] @m.xpost.xm2a.msky130_fd_pr__nfet_01v8[vdsat] @m.xpost.xm2b.msky130_fd_pr__nfet_01v8[vds] @m.xpost.xm2b.msky130_fd_pr__nfet_01v8[vdsat] @m.xpost.xmt2a.msky130_fd_pr__nfet_01v8[vds] @m.xpost.xmt2a.msky130_fd_pr__nfet_01v8[vdsat] @m.xpost.xmt2b.msky130_fd_pr__nfet_01v8[vds] @m.xpost.xmt2b.msky130_fd_pr__nfet_01v8[vdsat] @m.xpost.xmnb.msky130_fd_pr__nfet_01v8[vds] @m.xpost.xmnb.msky130_fd_pr__nfet_01v8[vdsat] @m.xpost.xmpm.msky130_fd_pr__pfet_01v8[vds] @m.xpost.xmpm.msky130_fd_pr__pfet_01v8[vdsat] @m.xpost.xmib.msky130_fd_pr__pfet_01v8[vds] @m.xpost.xmib.msky130_fd_pr__pfet_01v8[vdsat]
.endc
.end
