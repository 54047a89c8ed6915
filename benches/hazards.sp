hazards: clear released late, a pulse before eq releases, a faint pulse on the tail, en falling in a shot, overload, memory after clear
.include spice/ariel_channel.spice
.include benches/channel_stimulus.inc

* The step limit, the tran's tstep, holds only from 10 ns before a pulse until out rises or the record's
* 250 ns tail after the pulse ends. Elsewhere nostepsizelimit leaves the step to the truncation error, up
* to a fiftieth of the run, and each stop pauses the run to change over. delete all drops the saves as
* well, so every run gives its own. ngspice reports a pause with the last error text that it holds, which
* can be the operating point's "Too many iterations without convergence".

.control
set wr_singlescale
set wr_vecnames

* clear released 150 ns after a 60 ua pulse
alterparam amp1=60u
alterparam t_pulse1=400n
alterparam clear1_on=200n
alterparam clear1_off=550n
reset
save i(vsense) v(out)
set nostepsizelimit
stop when time > 390n
tran 1n 3u
unset nostepsizelimit
delete all
stop when v(out) > 1.2
stop when time > 650n
resume
set nostepsizelimit
delete all
resume
wrdata clear_late.txt i(vsense) v(out)
destroy all

* a 60 ua pulse 150 ns before eq releases after en: find the release first, which ends that run
alterparam clear1_on=10n
alterparam clear1_off=110n
alterparam en0=0
alterparam t_en=99n
alterparam clear1=0
alterparam amp1=0
reset
save v(xdut.eq)
stop when v(xdut.eq) < 0.9
tran 1n 2.5u 0 2n
delete all
meas tran eq_release when v(xdut.eq)=0.9 fall=1 > /dev/null
let early = eq_release - 150n
let window_from = early - 10n
let window_to = early + 250n
set early_time = $&early
set fine_from = $&window_from
set fine_to = $&window_to
destroy all
alterparam amp1=60u
alterparam t_pulse1=$early_time
reset
save i(vsense) v(out)
set nostepsizelimit
stop when time > $fine_from
tran 1n 3.5u
unset nostepsizelimit
delete all
stop when v(out) > 1.2
stop when time > $fine_to
resume
set nostepsizelimit
delete all
resume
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
save i(vsense) v(out)
set nostepsizelimit
stop when time > 390n
tran 1n 2.2u
unset nostepsizelimit
delete all
stop when v(out) > 1.2
stop when time > 650n
resume
set nostepsizelimit
delete all
stop when time > 1.59u
resume
unset nostepsizelimit
delete all
stop when v(out) > 1.2
stop when time > 1.85u
resume
set nostepsizelimit
delete all
resume
wrdata tail_arm.txt i(vsense) v(out)
destroy all

* 6 ua after a 60 ua pulse cleared from 0.9 to 1.0 us after it, and the same 6 ua fresh. The 6 ua shot's
* delay carries the 60 ua shot's memory, which larger steps would move by picoseconds, so the limit holds
* from the 60 ua pulse on.
alterparam amp2=6u
reset
save i(vsense) v(out)
set nostepsizelimit
stop when time > 390n
tran 0.2n 2.0u
unset nostepsizelimit
delete all
stop when time > 1.59u
resume
delete all
stop when v(out) > 1.2
stop when time > 1.85u
resume
set nostepsizelimit
delete all
resume
wrdata after_clear.txt i(vsense) v(out)
destroy all

alterparam clear2=0
alterparam amp2=0
alterparam amp1=6u
alterparam t_pulse1=320n
reset
save i(vsense) v(out)
set nostepsizelimit
stop when time > 310n
tran 0.2n 580n
unset nostepsizelimit
delete all
stop when v(out) > 1.2
stop when time > 570n
resume
set nostepsizelimit
delete all
resume
wrdata fresh.txt i(vsense) v(out)
destroy all

* en falling 20 ns into a 60 ua shot must give no edge
alterparam amp1=60u
alterparam t_en_off=340n
reset
save i(vsense) v(out)
set nostepsizelimit
stop when time > 310n
tran 0.2n 580n
unset nostepsizelimit
delete all
stop when v(out) > 1.2
stop when time > 570n
resume
set nostepsizelimit
delete all
resume
wrdata en_fall.txt i(vsense) v(out)
destroy all

* overload, against the 60 ua shot
alterparam t_en_off=1
reset
save i(vsense) v(out)
set nostepsizelimit
stop when time > 310n
tran 0.2n 580n
unset nostepsizelimit
delete all
stop when v(out) > 1.2
stop when time > 570n
resume
set nostepsizelimit
delete all
resume
wrdata strong.txt i(vsense) v(out)
destroy all

alterparam amp1=75u
reset
save i(vsense) v(out)
set nostepsizelimit
stop when time > 310n
tran 0.2n 580n
unset nostepsizelimit
delete all
stop when v(out) > 1.2
stop when time > 570n
resume
set nostepsizelimit
delete all
resume
wrdata overload.txt i(vsense) v(out)
.endc
.end
