ambient: 6 and 60 ua shots on 0, 2.5 and 5 ua of dc photodiode current, and a shot soon after enable on 5 ua
.include spice/ariel_channel.spice
.include benches/channel_stimulus.inc

.control
set wr_singlescale
set wr_vecnames
save i(vsense) i(vambient) v(out) v(en)

let amps = vector(6)
let dcs = vector(6)
compose amps values 6e-6 60e-6 6e-6 60e-6 6e-6 60e-6
compose dcs values 0 0 2.5e-6 2.5e-6 5e-6 5e-6
foreach index 0 1 2 3 4 5
  let amp = amps[$index]
  let dc = dcs[$index]
  alterparam amp1=$&amp
  alterparam ambient=$&dc
  reset
  tran 0.1n 580n 0 0.5n
  wrdata ambient_$index i(vsense) v(out) i(vambient)
  destroy all
end

* 20 ua on 5 ua, settled and 1.2 us after en rises from power-down with the light already on
alterparam amp1=20u
alterparam ambient=5u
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
