ambient: 6 and 60 ua shots on 0, 2.5 and 5 ua of dc photodiode current, 6 ua shots across the listen window, and a shot soon after enable on 5 ua
.include spice/ariel_channel.spice
.include benches/channel_stimulus.inc

* The 0.5 ns step limit, the tran's tstep, holds from 10 ns before the pulse until 100 ns after it, past its
* edge, and the rest takes the truncation error's own step, as in the hazards bench. The coupling's
* relaxation after clear on dc current is then integrated at the truncation error's step, which moves single
* shots by up to a picosecond and the figures by up to 0.3 ps. Out can sit high in the operating point until
* clear resets it, so the tail is found by time and not by out.

.control
set wr_singlescale
set wr_vecnames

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
  let fine = onset - 10e-9
  let tail = onset + 100e-9
  set fine_from = $&fine
  set tail_from = $&tail
  alterparam amp1=$&amp
  alterparam ambient=$&dc
  alterparam t_pulse1=$&onset
  reset
  save i(vsense) v(out) i(vambient) v(clear)
  set nostepsizelimit
  stop when time > $fine_from
  tran 0.5n $&record_end
  unset nostepsizelimit
  delete all
  stop when time > $tail_from
  resume
  set nostepsizelimit
  delete all
  resume
  unset nostepsizelimit
  wrdata ambient_$index i(vsense) v(out) i(vambient) v(clear)
  destroy all
end

* 20 ua on 5 ua, settled and 1.2 us after en rises from power-down with the light already on
alterparam amp1=20u
alterparam ambient=5u
alterparam t_pulse1=320n
reset
save i(vsense) v(out)
set nostepsizelimit
stop when time > 310n
tran 0.5n 580n
unset nostepsizelimit
delete all
stop when time > 420n
resume
set nostepsizelimit
delete all
resume
unset nostepsizelimit
wrdata settled.txt i(vsense) v(out)
destroy all

alterparam en0=0
alterparam t_en=99n
alterparam clear1=0
alterparam t_pulse1=1.3u
reset
save i(vsense) v(out) v(en)
set nostepsizelimit
stop when time > 1.29u
tran 0.5n 1.6u
unset nostepsizelimit
delete all
stop when time > 1.4u
resume
set nostepsizelimit
delete all
resume
wrdata awake.txt i(vsense) v(out) v(en)
.endc
.end
