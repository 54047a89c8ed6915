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
ac dec 50 1k 1g
let zt = mag(v(postp) - v(postn))
meas ac zmid find zt at=100k > /dev/null
let zcorner = zmid / sqrt(2)
meas ac fcorner when zt=zcorner fall=1 > /dev/null
let scale = zmid * sqrt(1.57 * fcorner)
echo post amplifier output transimpedance $&zmid ohm and bandwidth $&fcorner Hz

noise v(postp, postn) iphoto dec 50 1k 1g 1
* every integrated total for ariel.noise_split, which prints the figure and the preamplifier's share;
* totals by instance prefix hold on the extracted preamplifier, whose devices are renumbered
let noise_scale = ac1.scale
print all > noise_totals.txt

* input-referred spot density for the datasheet's plot
setplot noise1
wrdata noise_density.txt inoise_spectrum
.endc
.end
