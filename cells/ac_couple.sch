v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -770 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -740 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} 40 -710 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} 40 -680 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} 40 -650 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} 40 -620 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} 40 -590 0 0 {name=p8 lab=eq}
C {devices/iopin.sym} 40 -560 0 0 {name=p9 lab=eqb}
C {devices/iopin.sym} 40 -530 0 0 {name=p10 lab=srcp}
C {devices/iopin.sym} 40 -500 0 0 {name=p11 lab=srcn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -400 0 0 {name=C1A model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l40 lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -500 0 0 {name=C1B model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l2 lab=inp}
T {2.0 pf in two 1 pf units, 50 times the comparator gates} 240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -400 0 0 {name=C2A model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l42 lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -500 0 0 {name=C2B model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l6 lab=outn}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l7 lab=inn}
T {matches c1a and c1b} 760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -180 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l15 lab=outp}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l16 lab=eq}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l17 lab=vcm}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l18 lab=vss}
T {equalize outp to vcm, lvt to stay on at 1.71 v and -40 c} 240 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -180 0 0 {name=M2 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -210 0 0 {name=l19 lab=vcm}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l20 lab=eqb}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l22 lab=vdd}
T {the pfet carries the switch at 1.1 v, l 0.35 is the lvt minimum} 500 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -180 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -210 0 0 {name=l23 lab=outn}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l24 lab=eq}
C {devices/lab_pin.sym} 740 -150 0 0 {name=l25 lab=vcm}
C {devices/lab_pin.sym} 740 -180 0 0 {name=l26 lab=vss}
T {matches m1 so injection stays common mode} 760 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -180 0 0 {name=M4 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 -210 0 0 {name=l27 lab=vcm}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l28 lab=eqb}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l30 lab=vdd}
T {matches m2} 1020 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -180 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -210 0 0 {name=l31 lab=inp}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l32 lab=eq}
C {devices/lab_pin.sym} 1260 -150 0 0 {name=l33 lab=srcn}
C {devices/lab_pin.sym} 1260 -180 0 0 {name=l34 lab=vss}
T {bypasses the lattice resistor to srcn, so the coupling charges to the lattice dc; one 4 um finger, because the generator contacts two 0.15 um fingers from alternate sides} 1280 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -180 0 0 {name=M6 L=0.35 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -210 0 0 {name=l35 lab=srcn}
C {devices/lab_pin.sym} 1480 -180 0 0 {name=l36 lab=eqb}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l37 lab=inp}
C {devices/lab_pin.sym} 1520 -180 0 0 {name=l38 lab=vdd}
T {16 um, so the lattice side settles within a 100 ns clear at slow rather than with the 240 ns of its resistor} 1540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -180 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -210 0 0 {name=l43 lab=inn}
C {devices/lab_pin.sym} 1740 -180 0 0 {name=l44 lab=eq}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l45 lab=srcp}
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l46 lab=vss}
T {matches m5 on the other side} 1800 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -180 0 0 {name=M8 L=0.35 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2040 -210 0 0 {name=l47 lab=srcp}
C {devices/lab_pin.sym} 2000 -180 0 0 {name=l48 lab=eqb}
C {devices/lab_pin.sym} 2040 -150 0 0 {name=l49 lab=inn}
C {devices/lab_pin.sym} 2040 -180 0 0 {name=l50 lab=vdd}
T {matches m6} 2060 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -1000 0 0 {name=R1A W=0.35 L=40.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -1030 0 0 {name=l101 lab=r1_1}
C {devices/lab_pin.sym} 200 -970 0 0 {name=l102 lab=outp}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 -1000 0 0 {name=R1B W=0.35 L=40.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -1030 0 0 {name=l104 lab=r1_2}
C {devices/lab_pin.sym} 460 -970 0 0 {name=l105 lab=r1_1}
C {devices/lab_pin.sym} 440 -1000 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 -1000 0 0 {name=R1C W=0.35 L=40.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -1030 0 0 {name=l107 lab=r1_3}
C {devices/lab_pin.sym} 720 -970 0 0 {name=l108 lab=r1_2}
C {devices/lab_pin.sym} 700 -1000 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 -1000 0 0 {name=R1D W=0.35 L=40.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -1030 0 0 {name=l110 lab=r1_4}
C {devices/lab_pin.sym} 980 -970 0 0 {name=l111 lab=r1_3}
C {devices/lab_pin.sym} 960 -1000 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 -1000 0 0 {name=R1E W=0.35 L=40.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -1030 0 0 {name=l113 lab=r1_5}
C {devices/lab_pin.sym} 1240 -970 0 0 {name=l114 lab=r1_4}
C {devices/lab_pin.sym} 1220 -1000 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -1000 0 0 {name=R1F W=0.35 L=40.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -1030 0 0 {name=l116 lab=vcm}
C {devices/lab_pin.sym} 1500 -970 0 0 {name=l117 lab=r1_5}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=l118 lab=vss}
T {r1: six 40.85 um segments in series, 244 kohm and tau_ac 0.49 us with c1, interleaved with r2} 240 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -800 0 0 {name=R2A W=0.35 L=40.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -830 0 0 {name=l119 lab=r2_1}
C {devices/lab_pin.sym} 200 -770 0 0 {name=l120 lab=outn}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 -800 0 0 {name=R2B W=0.35 L=40.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -830 0 0 {name=l122 lab=r2_2}
C {devices/lab_pin.sym} 460 -770 0 0 {name=l123 lab=r2_1}
C {devices/lab_pin.sym} 440 -800 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 -800 0 0 {name=R2C W=0.35 L=40.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -830 0 0 {name=l125 lab=r2_3}
C {devices/lab_pin.sym} 720 -770 0 0 {name=l126 lab=r2_2}
C {devices/lab_pin.sym} 700 -800 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 -800 0 0 {name=R2D W=0.35 L=40.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -830 0 0 {name=l128 lab=r2_4}
C {devices/lab_pin.sym} 980 -770 0 0 {name=l129 lab=r2_3}
C {devices/lab_pin.sym} 960 -800 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 -800 0 0 {name=R2E W=0.35 L=40.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -830 0 0 {name=l131 lab=r2_5}
C {devices/lab_pin.sym} 1240 -770 0 0 {name=l132 lab=r2_4}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -800 0 0 {name=R2F W=0.35 L=40.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -830 0 0 {name=l134 lab=vcm}
C {devices/lab_pin.sym} 1500 -770 0 0 {name=l135 lab=r2_5}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l136 lab=vss}
T {matches r1, its segments alternate with r1's about the middle of the row} 240 -760 0 0 0.2 0.2 {}
