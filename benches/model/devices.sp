model devices: voltage noise of the preamplifier input devices, and the post amplifier input noise with the lattice as load
.include @HEADER@
.include @NETLIST@
* klu gives wrong .noise results, so the sparse solver is forced
.options sparse

* post amplifier driven at the preamplifier's output common mode through noiseless 300 ohm
vsupply vdd 0 {vdd}
vpd pd 0 0
veq eq 0 0
veqb eqb 0 {vdd}
xbias vdd 0 pd ib_pre ib_post ib_tcomp ib_acomp vcm bias
xmpre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtcomp ib_tcomp ib_tcomp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmacomp ib_acomp ib_acomp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdiff diff 0 dc 0 ac 1
vcommon common 0 @COMMON_MODE@
ep drivep common diff 0 0.5
en driven common diff 0 -0.5
rp drivep inp 300 noisy=0
rn driven inn 300 noisy=0
xpost vdd 0 inp inn outp outn ib_post pd postamp
xlattice outp outn latp latn 0 rc_lattice
xcouple vdd 0 latp latn cmpp cmpn vcm eq eqb outp outn ac_couple
ccmpp cmpp 0 30f
ccmpn cmpn 0 30f

* input devices of each side, copied with their terminals held at the operating point; the drain current
* is read by a noiseless transresistance, so the input noise is the gate-referred voltage noise
@DEVICES@

.control
set wr_singlescale
set wr_vecnames
noise v(outp, outn) vdiff dec 50 1k 1g
setplot noise1
wrdata postamp_noise inoise_spectrum
@DEVICE_NOISE@
.endc
.end
