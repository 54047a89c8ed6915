wake: 20 ua shots at growing delays after en rises from power-down, and a settled reference
.include spice/ariel_channel.spice
.include benches/channel_stimulus.inc

* the 1 ns step limit holds from 10 ns before the pulse until out rises, as in the hazards bench

.control
set wr_singlescale
set wr_vecnames

* settled reference: en high from the operating point, clear pulsed first
alterparam amp1=20u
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
wrdata settled.txt i(vsense) v(out)
destroy all

* en rises at 100 ns from power-down; no clear, because eq is held by the wake timer. The grid is
* 0.2 us apart up to 1.4 us and then jumps to 2.0 us.
foreach after 0.2 0.4 0.6 0.8 1.0 1.2 1.4 2.0
  let start = 100e-9 + $after * 1e-6
  let record_end = start + 260e-9
  let window_from = start - 10e-9
  let window_to = start + 250e-9
  set fine_from = $&window_from
  set fine_to = $&window_to
  alterparam en0=0
  alterparam t_en=99n
  alterparam clear1=0
  alterparam amp1=20u
  alterparam t_pulse1=$&start
  reset
  save i(vsense) v(out) v(en)
  set nostepsizelimit
  stop when time > $fine_from
  tran 1n $&record_end
  unset nostepsizelimit
  delete all
  stop when v(out) > 1.2
  stop when time > $fine_to
  resume
  set nostepsizelimit
  delete all
  resume
  wrdata wake_$after i(vsense) v(out) v(en)
  destroy all
end
.endc
.end
