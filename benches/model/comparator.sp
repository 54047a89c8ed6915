model comparator: input-referred noise of the timing comparator at its switching point, on the lattice and coupling of the channel
.include @HEADER@
.include @NETLIST@
* klu gives wrong .noise results, so the sparse solver is forced
.options sparse

vsupply vdd 0 {vdd}
vpd pd 0 0
veq eq 0 0
veqb eqb 0 {vdd}
xbias vdd 0 pd ib_pre ib_post ib_tcomp ib_acomp vcm bias

* photodiode, amplifiers, lattice and coupling with eq released, and the wire loads of the channel
cdiode inp inn 2p
cpadp inp 0 1p
cpadn inn 0 1p
xpre vdd 0 inp inn outp outn outp outn ib_pre pd preamp
xpost vdd 0 outp outn postp postn ib_post pd postamp
xlattice postp postn latp latn 0 rc_lattice
xcouple vdd 0 latp latn cmpp cmpn vcm eq eqb postp postn ac_couple
cw_pre_p outp 0 15f
cw_pre_n outn 0 15f
cw_post_p postp 0 15f
cw_post_n postn 0 15f
cw_vcm vcm 0 30f
cw_lat_p latp 0 10f
cw_lat_n latn 0 10f
cw_cmp_p cmpp 0 8f
cw_cmp_n cmpn 0 8f

ethr thr_ref 0 vcm 0 1
vthr thr_o thr_ref 16m
rthr thr_o thr 1k

* the timing comparator's inputs sit d above the coupling's outputs, split between the two sides; d holds
* it at the switching point that the ramp deck finds, and its ac input is the input of the noise run
vd d 0 dc @U_OFF@m ac 1
ep tinp cmpp d 0 0.5
en tinn cmpn d 0 -0.5
xtcomp vdd 0 tinp tinn tim ib_tcomp pd tcomp
xacomp vdd 0 cmpp cmpn thr vcm arm ib_acomp pd acomp
xgate vdd 0 arm tim eq out armed arm_gate
cw_tim tim 0 5f
cw_arm arm 0 5f

.control
set wr_singlescale
set wr_vecnames

* the noise is read at the second stage's output, which is still linear at the switching point, and the
* model refers it to the inputs with the midband gain; referring each frequency on its own would count the
* input pair's white noise far above the comparator's bandwidth
noise v(xtcomp.o2n, xtcomp.o2p) vd dec 50 1k 1g 1
print all > comparator_noise_totals
setplot noise1
wrdata comparator_noise inoise_spectrum onoise_spectrum
.endc
.end
