ambient: 6 and 60 ua shots on 0, 2.5 and 5 ua of dc photodiode current, 6 ua shots across the listen window, and a shot soon after enable on 5 ua
.include spice/ariel_channel.spice
.include benches/channel_stimulus.inc

.control
set wr_singlescale
set wr_vecnames
save i(vsense) i(vambient) v(out) v(en) v(clear)

* clear falls through vdd/2 at 111 ns, so 331 ns is the trigger's 220 ns after it and 811 ns lies later in the window
let amps = vector(10)
let dcs = vector(10)
let onsets = vector(10)
compose amps values 6e-6 60e-6 6e-6 60e-6 6e-6 60e-6 6e-6 6e-6 6e-6 6e-6
compose dcs values 0 0 2.5e-6 2.5e-6 5e-6 5e-6 0 5e-6 0 5e-6
compose onsets values 320e-9 320e-9 320e-9 320e-9 320e-9 320e-9 331e-9 331e-9 811e-9 811e-9
foreach index 0 1 2 3 4 5 6 7 8 9
  let amp = amps[$index]
  let dc = dcs[$index]
  let onset = onsets[$index]
  let record_end = onset + 260e-9
  alterparam amp1=$&amp
  alterparam ambient=$&dc
  alterparam t_pulse1=$&onset
  reset
  tran 0.1n $&record_end 0 0.5n
  wrdata ambient_$index i(vsense) v(out) i(vambient) v(clear)
  destroy all
end

* 20 ua on 5 ua, settled and 1.2 us after en rises from power-down with the light already on
alterparam amp1=20u
alterparam ambient=5u
alterparam t_pulse1=320n
reset
tran 0.1n 580n 0 0.5n
wrdata settled.txt i(vsense) v(out)
destroy all

alterparam en0=0
alterparam t_en=99n
alterparam clear1=0
alterparam t_pulse1=1.3u
reset
tran 0.1n 1.6u 0 0.5n
wrdata awake.txt i(vsense) v(out) v(en)
.endc
.end
