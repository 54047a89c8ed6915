postamp_dc: post amplifier gain at 5 MHz with the lattice attached, DC linearity and headroom over the output swing

vsupply vdd 0 {vdd}
vpd pd 0 0
veq eq 0 0
veqb eqb 0 {vdd}

xbias vdd 0 pd ib_pre ib_post ib_tcomp ib_acomp vcm bias
xmpre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtcomp ib_tcomp ib_tcomp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmacomp ib_acomp ib_acomp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamp stand-in: 1.1 V common mode behind 300 ohm per side
vdiff diff 0 dc 0 ac 1
vcommon common 0 1.1
ep drivep common diff 0 0.5
en driven common diff 0 -0.5
rp drivep inp 300
rn driven inn 300

xpost vdd 0 inp inn outp outn ib_post pd postamp
xlattice outp outn latp latn 0 rc_lattice
xcouple vdd 0 latp latn cmpp cmpn vcm eq eqb outp outn ac_couple
ccmpp cmpp 0 30f
ccmpn cmpn 0 30f

.control
set saturated = ( xm1a.msky130_fd_pr__nfet_01v8_lvt xm1b.msky130_fd_pr__nfet_01v8_lvt xmt1a.msky130_fd_pr__nfet_01v8 xmt1b.msky130_fd_pr__nfet_01v8 xm2a.msky130_fd_pr__nfet_01v8 xm2b.msky130_fd_pr__nfet_01v8 xmt2a.msky130_fd_pr__nfet_01v8 xmt2b.msky130_fd_pr__nfet_01v8 xmnb.msky130_fd_pr__nfet_01v8 xmpm.msky130_fd_pr__pfet_01v8 xmib.msky130_fd_pr__pfet_01v8 )

* small-signal gain, DC and 5 MHz
ac lin 1 1k 1k
let gain_dc = real(v(outp) - v(outn))
set gain_dc = "$&gain_dc"
ac lin 1 5meg 5meg
let gain = mag(v(outp) - v(outn))
set gain = "$&gain"

* DC sweep over the output swing; the points sit 5 mV either side of zero
op
let rest = v(outp) - v(outn)
set rest = "$&rest"
dc vdiff -0.905 0.905 0.01
let out = v(outp) - v(outn) - $rest
let inside = abs(out) le 0.8
let deviation = 100 * abs(out / v(diff) / $gain_dc - 1) * inside
let linearity = vecmax(deviation)
set linearity = "$&linearity"
let end_high = 10
let end_low = 10
meas dc end_high find v(diff) when out=0.8 > /dev/null
meas dc end_low find v(diff) when out=-0.8 > /dev/null
set end_high = "$&end_high"
set end_low = "$&end_low"

* least vds - vdsat of the saturated devices, at rest and at both ends of the swing
set headroom = 10
set limiter = none
foreach point 0 $end_high $end_low
  alter vdiff dc = $point
  op
  foreach dev $saturated
    let margin = abs(@m.xpost.{$dev}[vds]) - abs(@m.xpost.{$dev}[vdsat])
    if margin < $headroom
      set headroom = "$&margin"
      set limiter = "$dev at $point V in"
    end
  end
end
echo least headroom in $limiter

* a swing end that was never reached leaves its sentinel and fails the row
if $end_high > 5
  echo the output never reaches +0.8 V
  set headroom = -1
end
if $end_low > 5
  echo the output never reaches -0.8 V
  set headroom = -1
end
let headroom_mv = 1000 * $headroom

echo "gain = $gain"
echo "linearity_error_pct = $linearity"
echo "headroom_mv = $&headroom_mv"
.endc
.end
