model shot: one timed shot of the whole channel on transistors, as in the channel bench
.include @HEADER@
.include @NETLIST@
.include spice/ariel_channel.spice
.include benches/channel_stimulus.inc

* the 0.2 ns step limit holds from 10 ns before the pulse until out rises, as in the hazards bench
.control
set wr_singlescale
set wr_vecnames
save i(vsense) v(out) v(xdut.xdetector.cmp_p) v(xdut.xdetector.cmp_n)
alterparam amp1=@AMPLITUDE@
reset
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
let cmp = v(xdut.xdetector.cmp_p) - v(xdut.xdetector.cmp_n)
wrdata @RECORD@ i(vsense) v(out) cmp
.endc
.end
