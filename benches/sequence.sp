sequence: the shot controller in Icarus drives the whole channel, one 20 ua shot and one empty window
.include spice/ariel_channel.spice

.param amp=20u t_pulse=1.75u

* supply, threshold and output load as in the other whole-channel benches
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.5
ethr thr_ref 0 vcm 0 1
vthr_offset thr_o thr_ref 20m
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
acontroller [out_d] [en_d clear_d busy_d done_d hit_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequence.vvp"]
asense [out] [out_d] sense
.model sense adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
adrive [en_d clear_d done_d hit_d] [en_a clear_a done hit] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* en and clear reach the channel through kit buffers on the channel's supply
xbuf_en en_a 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_clear clear_a 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2

.control
set wr_singlescale
set wr_vecnames
save i(vsense) v(out) v(en) v(clear) v(done) v(hit)
tran 1n 4.3u 0 1n
wrdata sequence.txt i(vsense) v(out) v(en) v(clear) v(done) v(hit)
.endc
.end
