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

xpre vdd 0 inp inn outp outn ib_pre pd preamp
xpost vdd 0 outp outn postp postn ib_post pd postamp
xlattice postp postn latp latn 0 rc_lattice
xcouple vdd 0 latp latn cmpp cmpn vcm eq eqb postp postn ac_couple

.control
op

* The loop is opened at the op-amp outputs by the probe sources vbrkp, vbrkn, ibrkp and ibrkn
* inside the preamp. Voltage and current injection are combined as T = (Tv*Ti - 1)/(Tv + Ti + 2).

* differential loop
alter @v.xpre.vbrkp[acmag] = 0.5
alter @v.xpre.vbrkn[acmag] = 0.5
alter @v.xpre.vbrkn[acphase] = 180
ac dec 50 10k 3g
let tv = -(v(xpre.oap) - v(xpre.oan)) / (v(outp) - v(outn))
alter @v.xpre.vbrkp[acmag] = 0
alter @v.xpre.vbrkn[acmag] = 0
alter @i.xpre.ibrkp[acmag] = 0.5
alter @i.xpre.ibrkn[acmag] = 0.5
alter @i.xpre.ibrkn[acphase] = 180
ac dec 50 10k 3g
let iy = i(v.xpre.vbrkp) - i(v.xpre.vbrkn)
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
alter @i.xpre.ibrkp[acmag] = 0
alter @i.xpre.ibrkn[acmag] = 0
alter @i.xpre.ibrkn[acphase] = 0
alter @v.xpre.vbrkp[acmag] = 0.5
alter @v.xpre.vbrkn[acmag] = 0.5
alter @v.xpre.vbrkn[acphase] = 0
ac dec 50 10k 3g
let tv = -(v(xpre.oap) + v(xpre.oan)) / (v(outp) + v(outn))
alter @v.xpre.vbrkp[acmag] = 0
alter @v.xpre.vbrkn[acmag] = 0
alter @i.xpre.ibrkp[acmag] = 0.5
alter @i.xpre.ibrkn[acmag] = 0.5
ac dec 50 10k 3g
let iy = i(v.xpre.vbrkp) + i(v.xpre.vbrkn)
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
