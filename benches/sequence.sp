sequence: the shot controller in Icarus drives the whole channel, one 20 ua shot and one empty window
.include spice/ariel_channel.spice

* the pulse is the first trigger's echo, 80 ns after the clock edge that raises fire. That edge comes
* 77 periods after the request is taken at 130 ns (60 of wake, 6 of clear and 11 to the trigger).
.param amp=20u t_fire=1.67u t_echo=80n t_pulse={t_fire+t_echo}

* supply, threshold and output load as in the other whole-channel benches
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.5
ethr thr_ref 0 vcm 0 1
vthr_offset thr_o thr_ref 16m
rthr thr_o thr 1k
cout out 0 100f

* photodiode: 2 pf across, 1 pf pad and esd on each input, one 40 ns pulse with 2 ns edges
ipd inn pd_p pwl(0 0 {t_pulse-1n} 0 {t_pulse+1n} {amp} {t_pulse+39n} {amp} {t_pulse+41n} 0)
vsense pd_p inp 0
cpd inp inn 2p
cpad_p inp 0 1p
cpad_n inn 0 1p

xdut vdd 0 inp inn en clear thr vcm out armed ariel_channel

* controller; its clock, reset and requests come from the icarus image. The bridges keep their
* default 1 ns delay, which moves en, clear and the sampled out by far less than a clock period.
acontroller [out_d] [en_d clear_d fire_d busy_d done_d hit_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequence.vvp"]
asense [out] [out_d] sense
.model sense adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
adrive [en_d clear_d fire_d done_d hit_d] [en_a clear_a fire_a done hit] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* en and clear reach the channel, and fire the laser driver, through kit buffers on the channel's supply
xbuf_en en_a 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_clear clear_a 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
xbuf_fire fire_a 0 0 vdd vdd fire sky130_fd_sc_hd__buf_2

.control
set wr_singlescale
set wr_vecnames
save i(vsense) v(out) v(en) v(clear) v(fire) v(done) v(hit)
* the second shot's done rises at 4.21 us, and its hit is read 10 ns later
tran 1n 4.24u 0 1n
wrdata sequence.txt i(vsense) v(out) v(en) v(clear) v(fire) v(done) v(hit)
.endc
.end
