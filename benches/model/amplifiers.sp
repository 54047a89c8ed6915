model amplifiers: dc transfer of the preamplifier and the post amplifier with the lattice as load
.include @HEADER@
.include @NETLIST@

vsupply vdd 0 {vdd}
vpd pd 0 0
veq eq 0 0
veqb eqb 0 {vdd}

xbias vdd 0 pd ib_pre ib_post ib_tcomp ib_acomp vcm bias

* photodiode, pads and esd
cdiode inp inn 2p
cpadp inp 0 1p
cpadn inn 0 1p
iphoto inn inp dc 0

xpre vdd 0 inp inn outp outn outp outn ib_pre pd preamp
xpost vdd 0 outp outn postp postn ib_post pd postamp
xlattice postp postn latp latn 0 rc_lattice
xcouple vdd 0 latp latn cmpp cmpn vcm eq eqb postp postn ac_couple

.control
set wr_singlescale
set wr_vecnames
* each point of this sweep needs gmin stepping, so it is coarse and taken from zero up
dc iphoto 0 @STOP@ @STEP@
let pre_dc = v(outp) - v(outn)
let post_dc = v(postp) - v(postn)
wrdata amplifiers_dc pre_dc post_dc
.endc
.end
