channel: six timed shots and one below the arming threshold, whole channel on transistors
.include spice/ariel_channel.spice
.include benches/channel_stimulus.inc

.control
set wr_singlescale
set wr_vecnames
save i(vsense) v(out) v(armed) v(xdut.xdetector.lat_p) v(xdut.xdetector.lat_n)

foreach amp 6u 9.5u 15u 24u 38u 60u
  alterparam amp1=$amp
  reset
  tran 0.1n 580n 0 0.2n
  let lattice = v(xdut.xdetector.lat_p) - v(xdut.xdetector.lat_n)
  wrdata timed_$amp i(vsense) v(out) v(armed) lattice
  destroy all
end

alterparam amp1=1.5u
reset
tran 0.1n 580n 0 0.2n
let lattice = v(xdut.xdetector.lat_p) - v(xdut.xdetector.lat_n)
wrdata quiet_1.5u.txt i(vsense) v(out) v(armed) lattice
.endc
.end
