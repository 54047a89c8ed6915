channel: six timed shots and one below the arming threshold, whole channel on transistors, and the arming comparator's trip point
.include spice/ariel_channel.spice
.include benches/channel_stimulus.inc

* dc currents into the comparator inputs set a differential through the coupling's resistors for the
* arming comparator's trip point; they stay at zero during the shots
itrip_p 0 xdut.xdetector.cmp_p dc 0
itrip_n xdut.xdetector.cmp_n 0 dc 0

.control
set wr_singlescale
set wr_vecnames
save i(vsense) v(out) v(armed) v(xdut.xdetector.lat_p) v(xdut.xdetector.lat_n) v(xdut.xdetector.cmp_p)
+ v(xdut.xdetector.cmp_n)

foreach amp 6u 9.5u 15u 24u 38u 60u
  alterparam amp1=$amp
  reset
  tran 0.1n 580n 0 0.2n
  let lattice = v(xdut.xdetector.lat_p) - v(xdut.xdetector.lat_n)
  let cmp = v(xdut.xdetector.cmp_p) - v(xdut.xdetector.cmp_n)
  wrdata timed_$amp i(vsense) v(out) v(armed) lattice cmp
  destroy all
end

alterparam amp1=1.5u
reset
tran 0.1n 580n 0 0.2n
let lattice = v(xdut.xdetector.lat_p) - v(xdut.xdetector.lat_n)
let cmp = v(xdut.xdetector.cmp_p) - v(xdut.xdetector.cmp_n)
wrdata quiet_1.5u.txt i(vsense) v(out) v(armed) lattice cmp
destroy all

* trip by bisection of operating points on the injected current, arm high above it, taken midway between
* the differentials of the last bracket; 10 to 100 nA gives at least 5 to 40 mV over the resistor corners,
* and an end of the bracket that never moved means arm never switched inside it
* newton and gmin stepping fail on this netlist, so each point goes straight to source stepping, which
* takes a third of the time
option noopiter gminsteps=0
save v(vdd) v(xdut.xdetector.arm) v(xdut.xdetector.cmp_p) v(xdut.xdetector.cmp_n)
set low = 10n
set high = 100n
set below = 0
set above = 0
repeat 9
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alter itrip_p dc=$mid
  alter itrip_n dc=$mid
  op
  let differential = (v(xdut.xdetector.cmp_p) - v(xdut.xdetector.cmp_n))*1e3
  if v(xdut.xdetector.arm) gt v(vdd)/2
    set high = $mid
    set above = "$&differential"
  else
    set low = $mid
    set below = "$&differential"
  end
  destroy all
end
let arming_inside = ($below gt 0) * ($above gt 0)
let arming_trip_mv = ($below + $above)/2
print arming_inside arming_trip_mv > arming_trip.txt
.endc
.end
