wake: 20 ua shots at growing delays after en rises from power-down, and a settled reference
.include spice/ariel_channel.spice
.include benches/channel_stimulus.inc

.control
set wr_singlescale
set wr_vecnames
save i(vsense) v(out) v(en)

* settled reference: en high from the operating point, clear pulsed first
alterparam amp1=20u
reset
tran 0.1n 580n 0 1n
wrdata settled.txt i(vsense) v(out) v(en)
destroy all

* en rises at 100 ns from power-down; no clear, because eq is held by the wake timer. The grid is
* 0.2 us apart up to 1.4 us and then jumps to 2.0 us, because the long shots cost the most CPU time.
foreach after 0.2 0.4 0.6 0.8 1.0 1.2 1.4 2.0
  let start = 100e-9 + $after * 1e-6
  let stop = start + 300e-9
  alterparam en0=0
  alterparam t_en=99n
  alterparam clear1=0
  alterparam amp1=20u
  alterparam t_pulse1=$&start
  reset
  tran 0.1n $&stop 0 1n
  wrdata wake_$after i(vsense) v(out) v(en)
  destroy all
end
.endc
.end
