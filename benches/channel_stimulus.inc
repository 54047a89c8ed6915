* whole-channel testbench: supply, pins, photodiode and the channel, set by the parameters below

.include benches/channel_nodesets.inc

.param en0=1 t_en=10n t_en_off=1
.param clear1=1 clear1_on=10n clear1_off=110n
.param clear2=0 clear2_on=5u clear2_off=5.2u
.param amp1=6u t_pulse1=320n
.param amp2=0 t_pulse2=5u
.param ambient=0

vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.5
ven en_s 0 pwl(0 {vdd*en0} {t_en} {vdd*en0} {t_en+2n} {vdd} {t_en_off} {vdd} {t_en_off+2n} 0)
ren en_s en 1k
vclear clear_s 0 pwl(0 0 {clear1_on} 0 {clear1_on+2n} {vdd*clear1} {clear1_off} {vdd*clear1} {clear1_off+2n} 0
+ {clear2_on} 0 {clear2_on+2n} {vdd*clear2} {clear2_off} {vdd*clear2} {clear2_off+2n} 0)
rclear clear_s clear 1k

* arming threshold 16 mv above the vcm pin, the datasheet setting
ethr thr_ref 0 vcm 0 1
vthr_offset thr_o thr_ref 16m
rthr thr_o thr 1k
cout out 0 100f

* photodiode: 2 pf across, 1 pf pad and esd on each input, 40 ns pulses with 2 ns edges
ipd inn pd_p pwl(0 0 {t_pulse1-1n} 0 {t_pulse1+1n} {amp1} {t_pulse1+39n} {amp1} {t_pulse1+41n} 0
+ {t_pulse2-1n} 0 {t_pulse2+1n} {amp2} {t_pulse2+39n} {amp2} {t_pulse2+41n} 0)
vsense pd_p inp 0

* ambient light: a dc photodiode current on top of the pulses
iambient inn amb_p dc {ambient}
vambient amb_p inp 0
cpd inp inn 2p
cpad_p inp 0 1p
cpad_n inn 0 1p

xdut vdd 0 inp inn en clear thr vcm out armed ariel_channel
