model chain: whole channel with eq released, small-signal responses and noise at the comparator inputs
.include @HEADER@
.include @NETLIST@
.include spice/ariel_channel.spice
* klu gives wrong .noise results, so the sparse solver is forced
.options sparse

vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.5
ven en_s 0 {vdd}
ren en_s en 1k
vclear clear_s 0 0
rclear clear_s clear 1k
ethr thr_ref 0 vcm 0 1
vthr_offset thr_o thr_ref 16m
rthr thr_o thr 1k
cout out 0 100f

* photodiode, pads and esd as in the channel bench
cpd inp inn 2p
cpad_p inp 0 1p
cpad_n inn 0 1p
iphoto inn inp dc 0 ac 1

xdut vdd 0 inp inn en clear thr vcm out armed ariel_channel

.control
set wr_singlescale
set wr_vecnames

op
let released = v(xdut.eq) lt v(vdd)/2
echo "released = $&released"

ac dec 50 1k 1g
let pre = v(xdut.pre_p) - v(xdut.pre_n)
let post = v(xdut.post_p) - v(xdut.post_n)
let cmp = v(xdut.xdetector.cmp_p) - v(xdut.xdetector.cmp_n)
let pre_re = real(pre)
let pre_im = imag(pre)
let post_re = real(post)
let post_im = imag(post)
let cmp_re = real(cmp)
let cmp_im = imag(cmp)
wrdata chain_ac pre_re pre_im post_re post_im cmp_re cmp_im

noise v(xdut.xdetector.cmp_p, xdut.xdetector.cmp_n) iphoto dec 50 1k 1g 1
echo "cmp_noise_v = $&onoise_total"
.endc
.end
