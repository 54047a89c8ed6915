power: supply current with en low, then power with en high and no pulse
.include spice/ariel_channel.spice
.include benches/channel_stimulus.inc

.control
save i(vsupply) v(vdd_s)
alterparam en0=0
alterparam t_en=2u
alterparam clear1=0
alterparam amp1=0
reset
* both figures are averages of settled currents, so the run takes the truncation error's own step
set nostepsizelimit
tran 5n 5u
let supply_power = -v(vdd_s) * i(vsupply)
meas tran idle_a avg i(vsupply) from=1.5u to=2u > /dev/null
meas tran active_w avg supply_power from=4.5u to=5u > /dev/null
let power_down_ua = -idle_a * 1e6
let active_mw = active_w * 1e3
print power_down_ua active_mw
.endc
.end
