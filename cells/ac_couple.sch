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
C {sky130_fd_pr/res_high_po.sym} 460 -400 0 0 {name=R1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -430 0 0 {name=l3 lab=vcm}
C {devices/lab_pin.sym} 460 -370 0 0 {name=l4 lab=outp}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l5 lab=vss}
T {246 kohm, tau_ac 0.49 us with c1} 500 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -400 0 0 {name=C2A model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l42 lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -500 0 0 {name=C2B model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l6 lab=outn}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l7 lab=inn}
T {matches c1a and c1b} 760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 -400 0 0 {name=R2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -430 0 0 {name=l8 lab=vcm}
C {devices/lab_pin.sym} 980 -370 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l10 lab=vss}
T {matches r1} 1020 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 -400 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 1240 -430 0 0 {name=l11 lab=outp}
C {devices/lab_pin.sym} 1240 -370 0 0 {name=l12 lab=vss}
T {wire to both comparators} 1280 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -400 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} 1500 -430 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=l14 lab=vss}
T {wire to both comparators} 1540 -360 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -180 0 0 {name=M5 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -210 0 0 {name=l31 lab=inp}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l32 lab=eq}
C {devices/lab_pin.sym} 1260 -150 0 0 {name=l33 lab=srcn}
C {devices/lab_pin.sym} 1260 -180 0 0 {name=l34 lab=vss}
T {bypasses the lattice resistor to srcn, so the coupling charges to the lattice dc} 1280 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -180 0 0 {name=M6 L=0.35 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -210 0 0 {name=l35 lab=srcn}
C {devices/lab_pin.sym} 1480 -180 0 0 {name=l36 lab=eqb}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l37 lab=inp}
C {devices/lab_pin.sym} 1520 -180 0 0 {name=l38 lab=vdd}
T {16 um, so the lattice side settles within a 100 ns clear at slow rather than with the 240 ns of its resistor} 1540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -180 0 0 {name=M7 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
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
