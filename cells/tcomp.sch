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
C {devices/iopin.sym} 40 -680 0 0 {name=p5 lab=out}
C {devices/iopin.sym} 40 -650 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} 40 -620 0 0 {name=p7 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M1 L=1 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l4 lab=vdd}
T {ib diode, 10 ua from the bias} 240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -400 0 0 {name=M2 L=1 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -370 0 0 {name=l5 lab=cx}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 480 -430 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l8 lab=vdd}
T {biases m3 of the vgs reference} 500 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=M3 L=0.5 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -430 0 0 {name=l9 lab=cx}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l10 lab=cb}
C {devices/lab_pin.sym} 740 -370 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l12 lab=vss}
T {vgs reference, wide for weak inversion, 8 fingers of 5 um} 760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -400 0 0 {name=M4 L=0.5 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l13 lab=cy}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l14 lab=cx}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l15 lab=cb}
C {devices/lab_pin.sym} 1000 -400 0 0 {name=l16 lab=vss}
T {lvt follower keeps cy headroom at 1.71 v} 1020 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 -400 0 0 {name=R1a W=0.69 L=28.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -430 0 0 {name=l17 lab=cb}
C {devices/lab_pin.sym} 1240 -370 0 0 {name=l18 lab=r1x}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l19 lab=vss}
T {r1a to r1d in series, 55 kohm: vgs / r1 is 10 ua within 6 % at tt, slow and fast; four segments in one row, shortened to the value of one 116 um strip} 1280 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -400 0 0 {name=M5 L=2 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l20 lab=cy}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l21 lab=cy}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l23 lab=vdd}
T {carries vgs / r1} 1540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -180 0 0 {name=M6 L=2 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l24 lab=nb}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l25 lab=cy}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l27 lab=vdd}
T {copies it into m7} 240 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -180 0 0 {name=M7 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -210 0 0 {name=l28 lab=nb}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l31 lab=vss}
T {tail reference, w 2 l 1 per 10 ua} 500 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -180 0 0 {name=M8 L=1 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -210 0 0 {name=l32 lab=t1}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} 740 -150 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 740 -180 0 0 {name=l35 lab=vss}
T {80 ua, 40 ua per input device} 760 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -180 0 0 {name=M9 L=1 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -210 0 0 {name=l36 lab=t2}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l37 lab=nb}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l39 lab=vss}
T {80 ua, so that b tracks u_off over corners} 1020 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -180 0 0 {name=M10 L=1 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -210 0 0 {name=l40 lab=t3}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l41 lab=nb}
C {devices/lab_pin.sym} 1260 -150 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1260 -180 0 0 {name=l43 lab=vss}
T {80 ua, o3 slews on it at the timing edge} 1280 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -180 0 0 {name=M11a L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -210 0 0 {name=l44 lab=o1n}
C {devices/lab_pin.sym} 1480 -180 0 0 {name=l45 lab=inp}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l46 lab=t1}
C {devices/lab_pin.sym} 1520 -180 0 0 {name=l47 lab=vss}
T {with m11b 16 um2: 1.1 mv offset sigma, each um2 adds 6 ff on the inputs; halves abba with m12} 1540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=M12a L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 10 0 0 {name=l48 lab=o1p}
C {devices/lab_pin.sym} 180 40 0 0 {name=l49 lab=inn}
C {devices/lab_pin.sym} 220 70 0 0 {name=l50 lab=t1}
C {devices/lab_pin.sym} 220 40 0 0 {name=l51 lab=vss}
T {m12a and m12b match m11} 240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 40 0 0 {name=R2a W=1.41 L=25.385 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 10 0 0 {name=l52 lab=r2m}
C {devices/lab_pin.sym} 460 70 0 0 {name=l53 lab=o1n}
C {devices/lab_pin.sym} 440 40 0 0 {name=l54 lab=vss}
T {with r2b 12.0 kohm, its pole at o1 sets most of b; segments abba with r3, shortened for the extra head} 500 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 40 0 0 {name=R3a W=1.41 L=25.905 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 10 0 0 {name=l55 lab=r3m}
C {devices/lab_pin.sym} 720 70 0 0 {name=l56 lab=o1p}
C {devices/lab_pin.sym} 700 40 0 0 {name=l57 lab=vss}
T {with r3b 2.0 % above r2: u_off = 0.02 i / gm of m11, 1.3 b with the drawn wiring; each segment takes half of the difference} 760 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 40 0 0 {name=M33a L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 10 0 0 {name=l58 lab=o1p}
C {devices/lab_pin.sym} 960 40 0 0 {name=l59 lab=inp}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l60 lab=o1p}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l61 lab=vss}
T {with m33b half of m11, source on drain, cancels its gate-drain charge on the input; halves abba inside the pair} 1020 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 40 0 0 {name=M34a L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 10 0 0 {name=l62 lab=o1n}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l63 lab=inn}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l64 lab=o1n}
C {devices/lab_pin.sym} 1260 40 0 0 {name=l65 lab=vss}
T {m34a and m34b match m33} 1280 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 40 0 0 {name=M13 L=0.3 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 10 0 0 {name=l66 lab=o2n}
C {devices/lab_pin.sym} 1480 40 0 0 {name=l67 lab=o1p}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l68 lab=t2}
C {devices/lab_pin.sym} 1520 40 0 0 {name=l69 lab=vss}
T {second pair small and short for little charge on o1, 0.6 mv offset sigma} 1540 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M14 L=0.3 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l70 lab=o2p}
C {devices/lab_pin.sym} 180 260 0 0 {name=l71 lab=o1n}
C {devices/lab_pin.sym} 220 290 0 0 {name=l72 lab=t2}
C {devices/lab_pin.sym} 220 260 0 0 {name=l73 lab=vss}
T {matches m13} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 260 0 0 {name=R4a W=1.41 L=25.385 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 230 0 0 {name=l74 lab=r4m}
C {devices/lab_pin.sym} 460 290 0 0 {name=l75 lab=o2n}
C {devices/lab_pin.sym} 440 260 0 0 {name=l76 lab=vss}
T {with r4b 12.0 kohm, 0.5 v drop keeps the next pair saturated at slow; segments as r2} 500 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 260 0 0 {name=R5a W=1.41 L=25.385 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 230 0 0 {name=l77 lab=r5m}
C {devices/lab_pin.sym} 720 290 0 0 {name=l78 lab=o2p}
C {devices/lab_pin.sym} 700 260 0 0 {name=l79 lab=vss}
T {r5a and r5b match r4, interleaved with it} 760 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 260 0 0 {name=M15 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l80 lab=mir}
C {devices/lab_pin.sym} 960 260 0 0 {name=l81 lab=o2p}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l82 lab=t3}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l83 lab=vss}
T {small and short: the charge on o2 sets most of b} 1020 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 260 0 0 {name=M16 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l84 lab=o3}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l85 lab=o2n}
C {devices/lab_pin.sym} 1260 290 0 0 {name=l86 lab=t3}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l87 lab=vss}
T {matches m15, pulls o3 down at the timing edge} 1280 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=M17 L=0.3 W=24 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l88 lab=mir}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l89 lab=mir}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l91 lab=vdd}
T {mirror to single ended, wide so the pair stays saturated at slow} 1540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=M18 L=0.3 W=24 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 510 0 0 {name=l92 lab=o3}
C {devices/lab_pin.sym} 180 480 0 0 {name=l93 lab=mir}
C {devices/lab_pin.sym} 220 450 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 220 480 0 0 {name=l95 lab=vdd}
T {matches m17} 240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 480 0 0 {name=M19 L=0.3 W=12 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 510 0 0 {name=l96 lab=o4}
C {devices/lab_pin.sym} 440 480 0 0 {name=l97 lab=o3}
C {devices/lab_pin.sym} 480 450 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 480 480 0 0 {name=l99 lab=vdd}
T {half of m17 against half its current, so it trips at the o3 balance} 500 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=M20 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 450 0 0 {name=l100 lab=o4}
C {devices/lab_pin.sym} 700 480 0 0 {name=l101 lab=nb}
C {devices/lab_pin.sym} 740 510 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 740 480 0 0 {name=l103 lab=vss}
T {20 ua sink, 2 units of m7, one finger so that drain and source leave on one side} 760 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 480 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 450 0 0 {name=l104 lab=o5}
C {devices/lab_pin.sym} 960 480 0 0 {name=l105 lab=o4}
C {devices/lab_pin.sym} 1000 510 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1000 480 0 0 {name=l107 lab=vss}
T {small inverter} 1020 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 480 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 510 0 0 {name=l108 lab=o5}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l109 lab=o4}
C {devices/lab_pin.sym} 1260 450 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l111 lab=vdd}
T {small inverter} 1280 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l112 lab=out}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l113 lab=o5}
C {devices/lab_pin.sym} 1520 510 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l115 lab=vss}
T {half of m24} 1540 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 0 {name=l116 lab=out}
C {devices/lab_pin.sym} 180 700 0 0 {name=l117 lab=o5}
C {devices/lab_pin.sym} 220 670 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 220 700 0 0 {name=l119 lab=vdd}
T {drives the flop clock, 70 ps edges} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 700 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 670 0 0 {name=l120 lab=pdb}
C {devices/lab_pin.sym} 440 700 0 0 {name=l121 lab=pd}
C {devices/lab_pin.sym} 480 730 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 480 700 0 0 {name=l123 lab=vss}
T {pd inverter} 500 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 700 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 730 0 0 {name=l124 lab=pdb}
C {devices/lab_pin.sym} 700 700 0 0 {name=l125 lab=pd}
C {devices/lab_pin.sym} 740 670 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 740 700 0 0 {name=l127 lab=vdd}
T {pd inverter} 760 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 700 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l128 lab=ib}
C {devices/lab_pin.sym} 960 700 0 0 {name=l129 lab=pdb}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 1000 700 0 0 {name=l131 lab=vdd}
T {parks ib at vdd in power-down} 1020 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 700 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 670 0 0 {name=l132 lab=cx}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l133 lab=pd}
C {devices/lab_pin.sym} 1260 730 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l135 lab=vss}
T {parks the reference off} 1280 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l136 lab=cy}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l137 lab=pdb}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l139 lab=vdd}
T {parks cy high, m6 off} 1540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 890 0 0 {name=l140 lab=nb}
C {devices/lab_pin.sym} 180 920 0 0 {name=l141 lab=pd}
C {devices/lab_pin.sym} 220 950 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 220 920 0 0 {name=l143 lab=vss}
T {parks the tails off} 240 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 920 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 950 0 0 {name=l144 lab=o3}
C {devices/lab_pin.sym} 440 920 0 0 {name=l145 lab=pdb}
C {devices/lab_pin.sym} 480 890 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 480 920 0 0 {name=l147 lab=vdd}
T {parks o3 high, no path through m16} 500 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 920 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 890 0 0 {name=l148 lab=o4}
C {devices/lab_pin.sym} 700 920 0 0 {name=l149 lab=pd}
C {devices/lab_pin.sym} 740 950 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 740 920 0 0 {name=l151 lab=vss}
T {out low in power-down: parking it high gave a rising edge that clocked out when en fell in a shot} 760 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 920 0 0 {name=M11b L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 890 0 0 {name=l200 lab=o1n}
C {devices/lab_pin.sym} 960 920 0 0 {name=l201 lab=inp}
C {devices/lab_pin.sym} 1000 950 0 0 {name=l202 lab=t1}
C {devices/lab_pin.sym} 1000 920 0 0 {name=l203 lab=vss}
T {second half of m11} 1020 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 920 0 0 {name=M12b L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 890 0 0 {name=l204 lab=o1p}
C {devices/lab_pin.sym} 1220 920 0 0 {name=l205 lab=inn}
C {devices/lab_pin.sym} 1260 950 0 0 {name=l206 lab=t1}
C {devices/lab_pin.sym} 1260 920 0 0 {name=l207 lab=vss}
T {second half of m12} 1280 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 920 0 0 {name=M33b L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 890 0 0 {name=l208 lab=o1p}
C {devices/lab_pin.sym} 1480 920 0 0 {name=l209 lab=inp}
C {devices/lab_pin.sym} 1520 950 0 0 {name=l210 lab=o1p}
C {devices/lab_pin.sym} 1520 920 0 0 {name=l211 lab=vss}
T {second half of m33} 1540 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1140 0 0 {name=M34b L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l212 lab=o1n}
C {devices/lab_pin.sym} 180 1140 0 0 {name=l213 lab=inn}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l214 lab=o1n}
C {devices/lab_pin.sym} 220 1140 0 0 {name=l215 lab=vss}
T {second half of m34} 240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 1140 0 0 {name=R2b W=1.41 L=25.385 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 1110 0 0 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 460 1170 0 0 {name=l217 lab=r2m}
C {devices/lab_pin.sym} 440 1140 0 0 {name=l218 lab=vss}
T {second segment of r2} 500 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 1140 0 0 {name=R3b W=1.41 L=25.905 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1110 0 0 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l221 lab=r3m}
C {devices/lab_pin.sym} 700 1140 0 0 {name=l222 lab=vss}
T {second segment of r3} 760 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 1140 0 0 {name=R4b W=1.41 L=25.385 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 1110 0 0 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l225 lab=r4m}
C {devices/lab_pin.sym} 960 1140 0 0 {name=l226 lab=vss}
T {second segment of r4} 1020 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 1140 0 0 {name=R5b W=1.41 L=25.385 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 1110 0 0 {name=l228 lab=vdd}
C {devices/lab_pin.sym} 1240 1170 0 0 {name=l229 lab=r5m}
C {devices/lab_pin.sym} 1220 1140 0 0 {name=l230 lab=vss}
T {second segment of r5} 1280 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1140 0 0 {name=R1b W=0.69 L=28.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1110 0 0 {name=l232 lab=r1x}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l233 lab=r1y}
C {devices/lab_pin.sym} 1480 1140 0 0 {name=l234 lab=vss}
T {second segment of r1} 1540 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1360 0 0 {name=R1c W=0.69 L=28.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l236 lab=r1y}
C {devices/lab_pin.sym} 200 1390 0 0 {name=l237 lab=r1z}
C {devices/lab_pin.sym} 180 1360 0 0 {name=l238 lab=vss}
T {third segment of r1} 240 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 1360 0 0 {name=R1d W=0.69 L=28.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 1330 0 0 {name=l240 lab=r1z}
C {devices/lab_pin.sym} 460 1390 0 0 {name=l241 lab=vss}
C {devices/lab_pin.sym} 440 1360 0 0 {name=l242 lab=vss}
T {fourth segment of r1} 500 1400 0 0 0.2 0.2 {}
