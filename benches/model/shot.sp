model shot: one timed shot of the whole channel on transistors, as in the channel bench
.include @HEADER@
.include @NETLIST@
.include spice/ariel_channel.spice
.include benches/channel_stimulus.inc

.control
set wr_singlescale
set wr_vecnames
save i(vsense) v(out) v(xdut.xdetector.cmp_p) v(xdut.xdetector.cmp_n)
alterparam amp1=@AMPLITUDE@
reset
tran 0.1n 580n 0 0.2n
let cmp = v(xdut.xdetector.cmp_p) - v(xdut.xdetector.cmp_n)
wrdata @RECORD@ i(vsense) v(out) cmp
.endc
.end
