channel: six timed shots and one below the arming threshold, whole channel on transistors, and the arming comparator's trip point
.include spice/ariel_channel.spice
.include benches/channel_stimulus.inc

* a slow triangle of current into the comparator inputs sets a differential through the coupling's
* resistors for the arming comparator's trip point; it stays at zero during the shots
.param trip=0
itrip_p 0 xdut.xdetector.cmp_p pwl(0 0 0.5u 0 4.5u {trip*100n} 8.5u 0)
itrip_n xdut.xdetector.cmp_n 0 pwl(0 0 0.5u 0 4.5u {trip*100n} 8.5u 0)

* the 0.2 ns step limit holds from 10 ns before the pulse until out rises, after the lattice's crossing,
* or until the record's 250 ns tail ends, as in the hazards bench; delete all drops the saves as well as
* the stops, so every shot names its own
.control
set wr_singlescale
set wr_vecnames

foreach amp 6u 9.5u 15u 24u 38u 60u 1.5u
  alterparam amp1=$amp
  reset
  save i(vsense) v(out) v(xdut.xdetector.lat_p) v(xdut.xdetector.lat_n) v(xdut.xdetector.cmp_p)
+ v(xdut.xdetector.cmp_n)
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
  let lattice = v(xdut.xdetector.lat_p) - v(xdut.xdetector.lat_n)
  let cmp = v(xdut.xdetector.cmp_p) - v(xdut.xdetector.cmp_n)
  if $amp = 1.5u
    wrdata quiet_1.5u.txt i(vsense) v(out) lattice cmp
  else
    wrdata timed_$amp i(vsense) v(out) lattice cmp
  end
  destroy all
end

* trip from the triangle: the differential where arm rises on the way up and falls on the way down,
* whose mean cancels the comparator's delay on the 10 mV/us slope; 100 nA gives at least 40 mV over the
* resistor corners, and the comparator has no hysteresis
alterparam amp1=0
alterparam trip=1
reset
save v(vdd) v(xdut.xdetector.arm) v(xdut.xdetector.cmp_p) v(xdut.xdetector.cmp_n)
unset nostepsizelimit
tran 10n 8.5u 0 20n
let cmp = v(xdut.xdetector.cmp_p) - v(xdut.xdetector.cmp_n)
wrdata arming_ramp v(vdd) v(xdut.xdetector.arm) cmp
.endc
.end
