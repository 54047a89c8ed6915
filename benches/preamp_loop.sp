preamp_loop: differential and common-mode loop gain of the preamp with the photodiode, pads and post amplifier load

vsupply vdd 0 {vdd}
vpd pd 0 0
veq eq 0 0
veqb eqb 0 {vdd}

xbias vdd 0 pd ib_pre ib_post ib_tcomp ib_acomp vcm bias

* photodiode, pads and esd
cdiode inp inn 2p
cpadp inp 0 1p
cpadn inn 0 1p

xpre vdd 0 inp inn outp outn oap oan ib_pre pd preamp

* loop break between the op-amp outputs and everything they drive, the common-mode sense included
vbrkp outp oap dc 0 ac 0
vbrkn outn oan dc 0 ac 0
ibrkp 0 outp dc 0 ac 0
ibrkn 0 outn dc 0 ac 0

xpost vdd 0 outp outn postp postn ib_post pd postamp
xlattice postp postn latp latn 0 rc_lattice
xcouple vdd 0 latp latn cmpp cmpn vcm eq eqb postp postn ac_couple

.control
* voltage and current injection combined as T = (Tv*Ti - 1)/(Tv + Ti + 2)

* differential loop
alter @vbrkp[acmag] = 0.5
alter @vbrkn[acmag] = 0.5
alter @vbrkn[acphase] = 180
ac dec 50 10k 3g
let tv = -(v(oap) - v(oan)) / (v(outp) - v(outn))
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @ibrkp[acmag] = 0.5
alter @ibrkn[acmag] = 0.5
alter @ibrkn[acphase] = 180
ac dec 50 10k 3g
let iy = i(vbrkp) - i(vbrkn)
let ti = iy / (1 - iy)
let tdm = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdm_db = db(tdm)
let tdm_deg = 180 / pi * cph(tdm)
meas ac dm_cross when tdm_db=0 fall=1 > /dev/null
meas ac dm_phase find tdm_deg when tdm_db=0 fall=1 > /dev/null
let dm_phase_margin_deg = 180 + dm_phase
echo differential loop crosses 0 dB at $&dm_cross Hz
echo "dm_phase_margin_deg = $&dm_phase_margin_deg"

* common-mode loop
alter @ibrkp[acmag] = 0
alter @ibrkn[acmag] = 0
alter @ibrkn[acphase] = 0
alter @vbrkp[acmag] = 0.5
alter @vbrkn[acmag] = 0.5
alter @vbrkn[acphase] = 0
ac dec 50 10k 3g
let tv = -(v(oap) + v(oan)) / (v(outp) + v(outn))
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @ibrkp[acmag] = 0.5
alter @ibrkn[acmag] = 0.5
ac dec 50 10k 3g
let iy = i(vbrkp) + i(vbrkn)
let ti = iy / (1 - iy)
let tcm = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tcm_db = db(tcm)
let tcm_deg = 180 / pi * cph(tcm)
meas ac cm_cross when tcm_db=0 fall=1 > /dev/null
meas ac cm_phase find tcm_deg when tcm_db=0 fall=1 > /dev/null
let cm_phase_margin_deg = 180 + cm_phase
echo common-mode loop crosses 0 dB at $&cm_cross Hz
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
.endc
.end
