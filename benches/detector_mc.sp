detector_mc: timing detector replaying the typical post amplifier's six pulses, one mismatch sample a run
.include spice/detector.spice
.include tests/cases/detector_pulses.spice

.param shot=1

vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.5
ven en_s 0 {vdd}
ren en_s en 1k
vclear clear_s 0 pwl(0 0 10n 0 12n {vdd} 110n {vdd} 112n 0)
rclear clear_s clear 1k
ethr thr_ref 0 vcm 0 1
vthr_offset thr_o thr_ref 16m
rthr thr_o thr 1k
cout out 0 100f

* the recorded pulse of the chosen shot, through the interconnect to the detector; the selection
* compares with a margin, because an exact == missed shots 3 and 6
bpost_p post_p_s 0 v = (abs(shot - 1) < 0.5) * v(pulse1_p) + (abs(shot - 2) < 0.5) * v(pulse2_p) + (abs(shot - 3) < 0.5) * v(pulse3_p)
+ + (abs(shot - 4) < 0.5) * v(pulse4_p) + (abs(shot - 5) < 0.5) * v(pulse5_p) + (abs(shot - 6) < 0.5) * v(pulse6_p)
bpost_n post_n_s 0 v = (abs(shot - 1) < 0.5) * v(pulse1_n) + (abs(shot - 2) < 0.5) * v(pulse2_n) + (abs(shot - 3) < 0.5) * v(pulse3_n)
+ + (abs(shot - 4) < 0.5) * v(pulse4_n) + (abs(shot - 5) < 0.5) * v(pulse5_n) + (abs(shot - 6) < 0.5) * v(pulse6_n)
rpost_p post_p_s post_p 100
rpost_n post_n_s post_n 100

* the input current's shape, for the delay reference: the photodiode pulse of every recording
ipd 0 pd_p pwl(0 0 319n 0 321n 1u 359n 1u 361n 0)
vsense pd_p 0 0

xbias vdd 0 pd ib_pre ib_post ib_tcomp ib_acomp vcm bias
xwake vdd 0 en clear pd eq eqb wake_timer
xdetector vdd 0 post_p post_n eq eqb thr vcm pd out armed ib_tcomp ib_acomp detector

* the 1 ns step limit holds from 10 ns before the pulse until out rises, as in the hazards bench
.control
set wr_singlescale
set wr_vecnames
foreach index 1 2 3 4 5 6
  alterparam shot=$index
  reset
  save i(vsense) v(out)
  set nostepsizelimit
  stop when time > 310n
  tran 1n 580n
  unset nostepsizelimit
  delete all
  stop when v(out) > 1.2
  stop when time > 570n
  resume
  set nostepsizelimit
  delete all
  resume
  wrdata timed_$index i(vsense) v(out)
  destroy all
end
.endc
.end
