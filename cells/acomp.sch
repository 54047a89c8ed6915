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
C {devices/iopin.sym} 40 -680 0 0 {name=p5 lab=thr}
C {devices/iopin.sym} 40 -650 0 0 {name=p6 lab=vcm}
C {devices/iopin.sym} 40 -620 0 0 {name=p7 lab=out}
C {devices/iopin.sym} 40 -590 0 0 {name=p8 lab=ib}
C {devices/iopin.sym} 40 -560 0 0 {name=p9 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M1 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l4 lab=vdd}
T {ib diode, 10 ua} 240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -400 0 0 {name=M2 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -370 0 0 {name=l5 lab=nb}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 480 -430 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l8 lab=vdd}
T {copies 10 ua into m3} 500 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=M3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -430 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 740 -370 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l12 lab=vss}
T {w 4 l 1 per 10 ua, low tail vdsat at a 0.69 v input} 760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -400 0 0 {name=M4a L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l13 lab=ta}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1000 -400 0 0 {name=l16 lab=vss}
T {40 ua for the signal pair, half of it, common centroid with m5} 1020 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -400 0 0 {name=M5a L=1 W=7.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -430 0 0 {name=l17 lab=tb}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l18 lab=nb}
C {devices/lab_pin.sym} 1260 -370 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l20 lab=vss}
T {5 % below m4, the l 2 reference pair has that much more gm; half of it} 1280 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=M6 L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l21 lab=t2}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l22 lab=nb}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l24 lab=vss}
T {80 ua} 1540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=M7a L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l26 lab=inp}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l27 lab=ta}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l28 lab=vss}
T {signal pair, 16 um2 for 1.4 mv sigma against its load on the lattice; half, abba with m8} 240 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -180 0 0 {name=M8a L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -210 0 0 {name=l29 lab=y}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l30 lab=inn}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l31 lab=ta}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l32 lab=vss}
T {matches m7a} 500 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -180 0 0 {name=M9a L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -210 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l34 lab=vcm}
C {devices/lab_pin.sym} 740 -150 0 0 {name=l35 lab=tb}
C {devices/lab_pin.sym} 740 -180 0 0 {name=l36 lab=vss}
T {reference pair takes thr - vcm, same w/l as m7, off the signal nodes; half, quad with m10} 760 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -180 0 0 {name=M10a L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -210 0 0 {name=l37 lab=y}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l38 lab=thr}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l39 lab=tb}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l40 lab=vss}
T {matches m9a} 1020 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 -180 0 0 {name=R1a W=1.41 L=25.385 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -210 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1240 -150 0 0 {name=l42 lab=r1}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l43 lab=vss}
T {12.5 kohm, 0.5 v drop at 40 ua; first of two segments, abba with r2, shortened for the second head} 1280 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -180 0 0 {name=R2a W=1.41 L=25.385 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -210 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1500 -150 0 0 {name=l45 lab=r2}
C {devices/lab_pin.sym} 1480 -180 0 0 {name=l46 lab=vss}
T {matches r1a} 1540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=M32 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 10 0 0 {name=l47 lab=y}
C {devices/lab_pin.sym} 180 40 0 0 {name=l48 lab=inp}
C {devices/lab_pin.sym} 220 70 0 0 {name=l49 lab=y}
C {devices/lab_pin.sym} 220 40 0 0 {name=l50 lab=vss}
T {half of m7, source on drain, cancels its gate-drain charge on the input} 240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 40 0 0 {name=M33 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 10 0 0 {name=l51 lab=x}
C {devices/lab_pin.sym} 440 40 0 0 {name=l52 lab=inn}
C {devices/lab_pin.sym} 480 70 0 0 {name=l53 lab=x}
C {devices/lab_pin.sym} 480 40 0 0 {name=l54 lab=vss}
T {matches m32} 500 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 40 0 0 {name=M11 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 10 0 0 {name=l55 lab=za}
C {devices/lab_pin.sym} 700 40 0 0 {name=l56 lab=x}
C {devices/lab_pin.sym} 740 70 0 0 {name=l57 lab=t2}
C {devices/lab_pin.sym} 740 40 0 0 {name=l58 lab=vss}
T {second pair} 760 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 40 0 0 {name=M12 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 10 0 0 {name=l59 lab=zb}
C {devices/lab_pin.sym} 960 40 0 0 {name=l60 lab=y}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l61 lab=t2}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l62 lab=vss}
T {matches m11} 1020 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 40 0 0 {name=R3a W=1.41 L=16.885 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 10 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1240 70 0 0 {name=l64 lab=r3}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l65 lab=vss}
T {8.4 kohm; first of two segments, abba with r4, shortened for the second head} 1280 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 40 0 0 {name=R4a W=1.41 L=16.885 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 10 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l67 lab=r4}
C {devices/lab_pin.sym} 1480 40 0 0 {name=l68 lab=vss}
T {matches r3a} 1540 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M13 L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l69 lab=t3}
C {devices/lab_pin.sym} 180 260 0 0 {name=l70 lab=nb}
C {devices/lab_pin.sym} 220 290 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 220 260 0 0 {name=l72 lab=vss}
T {40 ua} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 260 0 0 {name=M14 L=0.3 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 230 0 0 {name=l73 lab=mir}
C {devices/lab_pin.sym} 440 260 0 0 {name=l74 lab=zb}
C {devices/lab_pin.sym} 480 290 0 0 {name=l75 lab=t3}
C {devices/lab_pin.sym} 480 260 0 0 {name=l76 lab=vss}
T {third pair} 500 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=M15 L=0.3 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 0 {name=l77 lab=o3}
C {devices/lab_pin.sym} 700 260 0 0 {name=l78 lab=za}
C {devices/lab_pin.sym} 740 290 0 0 {name=l79 lab=t3}
C {devices/lab_pin.sym} 740 260 0 0 {name=l80 lab=vss}
T {matches m14} 760 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 260 0 0 {name=M16 L=0.3 W=12 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l81 lab=mir}
C {devices/lab_pin.sym} 960 260 0 0 {name=l82 lab=mir}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l84 lab=vdd}
T {mirror to single ended} 1020 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 260 0 0 {name=M17 L=0.3 W=12 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 290 0 0 {name=l85 lab=o3}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l86 lab=mir}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l88 lab=vdd}
T {matches m16} 1280 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=M18 L=0.3 W=6 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l89 lab=o4}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l90 lab=o3}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l92 lab=vdd}
T {half of m16 against half its current, trips at the o3 balance} 1540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=M19 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 0 {name=l93 lab=o4}
C {devices/lab_pin.sym} 180 480 0 0 {name=l94 lab=nb}
C {devices/lab_pin.sym} 220 510 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 220 480 0 0 {name=l96 lab=vss}
T {10 ua sink} 240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 480 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 450 0 0 {name=l97 lab=o5}
C {devices/lab_pin.sym} 440 480 0 0 {name=l98 lab=o4}
C {devices/lab_pin.sym} 480 510 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 480 480 0 0 {name=l100 lab=vss}
T {inverter} 500 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 480 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 510 0 0 {name=l101 lab=o5}
C {devices/lab_pin.sym} 700 480 0 0 {name=l102 lab=o4}
C {devices/lab_pin.sym} 740 450 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 740 480 0 0 {name=l104 lab=vdd}
T {inverter} 760 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 480 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 450 0 0 {name=l105 lab=out}
C {devices/lab_pin.sym} 960 480 0 0 {name=l106 lab=o5}
C {devices/lab_pin.sym} 1000 510 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1000 480 0 0 {name=l108 lab=vss}
T {output nor with pd} 1020 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 480 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 510 0 0 {name=l109 lab=nor}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l110 lab=pd}
C {devices/lab_pin.sym} 1260 450 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l112 lab=vdd}
T {series pair, twice m22} 1280 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 480 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 510 0 0 {name=l113 lab=out}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l114 lab=o5}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l115 lab=nor}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l116 lab=vdd}
T {matches m23} 1540 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l117 lab=out}
C {devices/lab_pin.sym} 180 700 0 0 {name=l118 lab=pd}
C {devices/lab_pin.sym} 220 730 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 220 700 0 0 {name=l120 lab=vss}
T {holds out low in power-down} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 700 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 670 0 0 {name=l121 lab=pdb}
C {devices/lab_pin.sym} 440 700 0 0 {name=l122 lab=pd}
C {devices/lab_pin.sym} 480 730 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 480 700 0 0 {name=l124 lab=vss}
T {pd inverter} 500 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 700 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 730 0 0 {name=l125 lab=pdb}
C {devices/lab_pin.sym} 700 700 0 0 {name=l126 lab=pd}
C {devices/lab_pin.sym} 740 670 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 740 700 0 0 {name=l128 lab=vdd}
T {pd inverter} 760 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 700 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l129 lab=ib}
C {devices/lab_pin.sym} 960 700 0 0 {name=l130 lab=pdb}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1000 700 0 0 {name=l132 lab=vdd}
T {parks ib at vdd in power-down} 1020 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 700 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 670 0 0 {name=l133 lab=nb}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l134 lab=pd}
C {devices/lab_pin.sym} 1260 730 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l136 lab=vss}
T {parks the tails off} 1280 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l137 lab=o3}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l138 lab=pdb}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l140 lab=vdd}
T {parks o3 high, m18 off} 1540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 890 0 0 {name=l141 lab=o4}
C {devices/lab_pin.sym} 180 920 0 0 {name=l142 lab=pd}
C {devices/lab_pin.sym} 220 950 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 220 920 0 0 {name=l144 lab=vss}
T {parks o4 low} 240 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -400 0 0 {name=M4b L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -430 0 0 {name=l301 lab=ta}
C {devices/lab_pin.sym} 1740 -400 0 0 {name=l302 lab=nb}
C {devices/lab_pin.sym} 1780 -370 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l304 lab=vss}
T {second half of m4} 1800 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -400 0 0 {name=M5b L=1 W=7.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -430 0 0 {name=l305 lab=tb}
C {devices/lab_pin.sym} 2000 -400 0 0 {name=l306 lab=nb}
C {devices/lab_pin.sym} 2040 -370 0 0 {name=l307 lab=vss}
C {devices/lab_pin.sym} 2040 -400 0 0 {name=l308 lab=vss}
T {second half of m5} 2060 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -180 0 0 {name=M7b L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -210 0 0 {name=l309 lab=x}
C {devices/lab_pin.sym} 1740 -180 0 0 {name=l310 lab=inp}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l311 lab=ta}
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l312 lab=vss}
T {second half of m7} 1800 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -180 0 0 {name=M8b L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -210 0 0 {name=l313 lab=y}
C {devices/lab_pin.sym} 2000 -180 0 0 {name=l314 lab=inn}
C {devices/lab_pin.sym} 2040 -150 0 0 {name=l315 lab=ta}
C {devices/lab_pin.sym} 2040 -180 0 0 {name=l316 lab=vss}
T {second half of m8} 2060 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -180 0 0 {name=M9b L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -210 0 0 {name=l317 lab=x}
C {devices/lab_pin.sym} 2260 -180 0 0 {name=l318 lab=vcm}
C {devices/lab_pin.sym} 2300 -150 0 0 {name=l319 lab=tb}
C {devices/lab_pin.sym} 2300 -180 0 0 {name=l320 lab=vss}
T {second half of m9} 2320 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -180 0 0 {name=M10b L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 -210 0 0 {name=l321 lab=y}
C {devices/lab_pin.sym} 2520 -180 0 0 {name=l322 lab=thr}
C {devices/lab_pin.sym} 2560 -150 0 0 {name=l323 lab=tb}
C {devices/lab_pin.sym} 2560 -180 0 0 {name=l324 lab=vss}
T {second half of m10} 2580 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 40 0 0 {name=R1b W=1.41 L=25.385 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 10 0 0 {name=l325 lab=r1}
C {devices/lab_pin.sym} 1760 70 0 0 {name=l326 lab=x}
C {devices/lab_pin.sym} 1740 40 0 0 {name=l327 lab=vss}
T {second segment of r1} 1800 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2020 40 0 0 {name=R2b W=1.41 L=25.385 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 10 0 0 {name=l328 lab=r2}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l329 lab=y}
C {devices/lab_pin.sym} 2000 40 0 0 {name=l330 lab=vss}
T {second segment of r2} 2060 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2280 40 0 0 {name=R3b W=1.41 L=16.885 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 10 0 0 {name=l331 lab=r3}
C {devices/lab_pin.sym} 2280 70 0 0 {name=l332 lab=za}
C {devices/lab_pin.sym} 2260 40 0 0 {name=l333 lab=vss}
T {second segment of r3} 2320 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2540 40 0 0 {name=R4b W=1.41 L=16.885 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2540 10 0 0 {name=l334 lab=r4}
C {devices/lab_pin.sym} 2540 70 0 0 {name=l335 lab=zb}
C {devices/lab_pin.sym} 2520 40 0 0 {name=l336 lab=vss}
T {second segment of r4} 2580 80 0 0 0.2 0.2 {}
