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
xcouple vdd 0 latp latn cmpp cmpn vcm eq eqb postp postn ac_couple

.control
ac dec 50 1k 1g

* device table for the headroom figure, which ariel.headroom reads; the names hold on the extracted core too.
* The devices keep the operating point of the ac analysis, so it needs no op of its own.
show m : l id vds vdsat > headroom.txt

let zt = mag(v(outp) - v(outn))
meas ac zmid find zt at=100k > /dev/null
let zcorner = zmid / sqrt(2)
meas ac fcorner when zt=zcorner fall=1 > /dev/null
let transimpedance_kohm = zmid / 1000
let bandwidth_mhz = fcorner / 1e6
wrdata transimpedance.txt zt
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "transimpedance_kohm = $&transimpedance_kohm"
.endc
.end
