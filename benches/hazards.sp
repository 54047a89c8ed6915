hazards: clear released late, a pulse before eq releases, a faint pulse on the tail, en falling in a shot, overload, memory after clear
.include spice/ariel_channel.spice
.include benches/channel_stimulus.inc

.control
set wr_singlescale
set wr_vecnames
save i(vsense) v(out) v(xdut.eq)

* clear released 150 ns after a 60 ua pulse
alterparam amp1=60u
alterparam t_pulse1=400n
alterparam clear1_on=200n
alterparam clear1_off=550n
reset
tran 0.1n 3u 0 1n
wrdata clear_late.txt i(vsense) v(out)
destroy all

* a 60 ua pulse 150 ns before eq releases after en: find the release first
alterparam clear1_on=10n
alterparam clear1_off=110n
alterparam en0=0
alterparam t_en=99n
alterparam clear1=0
alterparam amp1=0
reset
tran 1n 2.5u 0 2n
meas tran eq_release when v(xdut.eq)=0.9 fall=1 > /dev/null
let early = eq_release - 150n
set early_time = $&early
destroy all
alterparam amp1=60u
alterparam t_pulse1=$early_time
reset
tran 0.1n 3.5u 0 1n
wrdata early_pulse.txt i(vsense) v(out)
destroy all

* 1.5 ua 1.2 us after a 60 ua pulse, with clear between
alterparam en0=1
alterparam t_en=10n
alterparam clear1=1
alterparam t_pulse1=400n
alterparam clear2=1
alterparam clear2_on=1.3u
alterparam clear2_off=1.4u
alterparam amp2=1.5u
alterparam t_pulse2=1.6u
reset
tran 0.1n 2.2u 0 1n
wrdata tail_arm.txt i(vsense) v(out)
destroy all

* 6 ua after a 60 ua pulse cleared from 0.9 to 1.0 us after it, and the same 6 ua fresh
alterparam amp2=6u
reset
tran 0.1n 2.0u 0 0.2n
wrdata after_clear.txt i(vsense) v(out)
destroy all

alterparam clear2=0
alterparam amp2=0
alterparam amp1=6u
alterparam t_pulse1=320n
reset
tran 0.1n 580n 0 0.2n
wrdata fresh.txt i(vsense) v(out)
destroy all

* en falling 20 ns into a 60 ua shot must give no edge
alterparam amp1=60u
alterparam t_en_off=340n
reset
tran 0.1n 580n 0 0.2n
wrdata en_fall.txt i(vsense) v(out)
destroy all

* overload, against the 60 ua shot
alterparam t_en_off=1
reset
tran 0.1n 580n 0 0.2n
wrdata strong.txt i(vsense) v(out)
destroy all

alterparam amp1=75u
reset
tran 0.1n 580n 0 0.2n
wrdata overload.txt i(vsense) v(out)
.endc
.end
