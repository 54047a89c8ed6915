lattice_match: 6 and 60 ua shots through two whole channels, one with the lattice under test and one with the lattice's schematic
.include @HEADER@
.include @NETLIST@
.include spice/ariel_channel.spice
.include @REFERENCE@

* each channel has its own pins, set as in benches/channel_stimulus.inc: en high, clear from 10 to 110 ns, the
* threshold 16 mv above vcm, 100 ff on out, and the photodiode with its pads
.param amp=6u t_pulse=320n

vsupply_test vdd_test_s 0 {vdd}
rsupply_test vdd_test_s vdd_test 0.5
ven_test en_test_s 0 {vdd}
ren_test en_test_s en_test 1k
vclear_test clear_test_s 0 pwl(0 0 10n 0 12n {vdd} 110n {vdd} 112n 0)
rclear_test clear_test_s clear_test 1k
ethr_test thr_base_test 0 vcm_test 0 1
vthr_test thr_set_test thr_base_test 16m
rthr_test thr_set_test thr_test 1k
cout_test out_test 0 100f
ipd_test inn_test pd_test pwl(0 0 {t_pulse-1n} 0 {t_pulse+1n} {amp} {t_pulse+39n} {amp} {t_pulse+41n} 0)
vsense_test pd_test inp_test 0
cpd_test inp_test inn_test 2p
cpad_p_test inp_test 0 1p
cpad_n_test inn_test 0 1p
xtest vdd_test 0 inp_test inn_test en_test clear_test thr_test vcm_test out_test armed_test ariel_channel

vsupply_ref vdd_ref_s 0 {vdd}
rsupply_ref vdd_ref_s vdd_ref 0.5
ven_ref en_ref_s 0 {vdd}
ren_ref en_ref_s en_ref 1k
vclear_ref clear_ref_s 0 pwl(0 0 10n 0 12n {vdd} 110n {vdd} 112n 0)
rclear_ref clear_ref_s clear_ref 1k
ethr_ref thr_base_ref 0 vcm_ref 0 1
vthr_ref thr_set_ref thr_base_ref 16m
rthr_ref thr_set_ref thr_ref 1k
cout_ref out_ref 0 100f
ipd_ref inn_ref pd_ref pwl(0 0 {t_pulse-1n} 0 {t_pulse+1n} {amp} {t_pulse+39n} {amp} {t_pulse+41n} 0)
vsense_ref pd_ref inp_ref 0
cpd_ref inp_ref inn_ref 2p
cpad_p_ref inp_ref 0 1p
cpad_n_ref inn_ref 0 1p
xref vdd_ref 0 inp_ref inn_ref en_ref clear_ref thr_ref vcm_ref out_ref armed_ref ariel_channel_reference

* the 0.2 ns step limit holds from 10 ns before the pulse to the record's end, after both crossings; delete
* all drops the saves as well as the stop, so every shot names its own
.control
set wr_singlescale
set wr_vecnames
foreach amplitude @AMPLITUDES@
  alterparam amp=$amplitude
  reset
  save i(vsense_test) v(xtest.xdetector.cmp_p) v(xtest.xdetector.cmp_n) v(xref.xdetector.cmp_p) v(xref.xdetector.cmp_n)
  set nostepsizelimit
  stop when time > 310n
  tran 0.2n 420n
  unset nostepsizelimit
  delete all
  resume
  let test = v(xtest.xdetector.cmp_p) - v(xtest.xdetector.cmp_n)
  let reference = v(xref.xdetector.cmp_p) - v(xref.xdetector.cmp_n)
  wrdata shot_$amplitude i(vsense_test) test reference
  destroy all
end
.endc
.end
