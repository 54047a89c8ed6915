* ariel-timer receive channel
.include detector.spice
.subckt ariel_channel vdd vss inp inn en clear thr vcm out armed
xbias vdd vss pd ib_pre ib_post ib_tcomp ib_acomp vcm bias
xpreamp vdd vss inp inn pre_p pre_n pre_p pre_n ib_pre pd preamp
xpostamp vdd vss pre_p pre_n post_p post_n ib_post pd postamp
xdetector vdd vss post_p post_n eq eqb thr vcm pd out armed ib_tcomp ib_acomp detector
xwake vdd vss en clear pd eq eqb wake_timer

* wire loads between the blocks, at 0.1 fF/um of 0.3 um metal2, over a row floorplan of the drawn blocks
* (preamp 252 x 210 um, then the post amplifier at about 150 x 120 um and the detector, with the bias
* and the wake timer below them)
cw_pre_p pre_p vss 8f
cw_pre_n pre_n vss 8f
cw_post_p post_p vss 12f
cw_post_n post_n vss 12f
cw_ib_pre ib_pre vss 30f
cw_ib_post ib_post vss 6f
cw_ib_tcomp ib_tcomp vss 20f
cw_ib_acomp ib_acomp vss 20f
cw_vcm vcm vss 25f
cw_eq eq vss 15f
cw_eqb eqb vss 15f
cw_pd pd vss 55f
.ends
