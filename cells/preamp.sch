v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1170 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -1140 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} 40 -1110 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} 40 -1080 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} 40 -1050 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} 40 -930 0 0 {name=p9 lab=oap}
C {devices/iopin.sym} 40 -900 0 0 {name=p10 lab=oan}
C {devices/iopin.sym} 40 -1020 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} 40 -990 0 0 {name=p8 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=Minvp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -770 0 0 {name=l1 lab=pdb}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 220 -830 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 -800 0 0 {name=l4 lab=vdd}
T {pd inverter, minimum size} 240 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -800 0 0 {name=Minvn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -830 0 0 {name=l5 lab=pdb}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 860 -770 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 860 -800 0 0 {name=l8 lab=vss}
T {pd inverter, minimum size} 880 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -800 0 0 {name=Mpu1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -770 0 0 {name=l9 lab=ib}
C {devices/lab_pin.sym} 1460 -800 0 0 {name=l10 lab=pdb}
C {devices/lab_pin.sym} 1500 -830 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1500 -800 0 0 {name=l12 lab=vdd}
T {parks pmos mirror gates at vdd} 1520 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -800 0 0 {name=Mpu2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -770 0 0 {name=l13 lab=vcmfb}
C {devices/lab_pin.sym} 2100 -800 0 0 {name=l14 lab=pdb}
C {devices/lab_pin.sym} 2140 -830 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 2140 -800 0 0 {name=l16 lab=vdd}
T {parks cmfb mirror gates at vdd} 2160 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -800 0 0 {name=Mpu3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -770 0 0 {name=l17 lab=vbpc}
C {devices/lab_pin.sym} 2740 -800 0 0 {name=l18 lab=pdb}
C {devices/lab_pin.sym} 2780 -830 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 2780 -800 0 0 {name=l20 lab=vdd}
T {parks pmos cascode gates at vdd} 2800 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -800 0 0 {name=Mpd1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -830 0 0 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 3380 -800 0 0 {name=l22 lab=pd}
C {devices/lab_pin.sym} 3420 -770 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 3420 -800 0 0 {name=l24 lab=vss}
T {parks nmos mirror gates at vss} 3440 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=Mpd7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l25 lab=vbnl}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l26 lab=pd}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l28 lab=vss}
T {parks load gates at vss} 240 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -600 0 0 {name=Mpd2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -630 0 0 {name=l29 lab=vbnc}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l30 lab=pd}
C {devices/lab_pin.sym} 860 -570 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 860 -600 0 0 {name=l32 lab=vss}
T {parks nmos cascode gates at vss} 880 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -600 0 0 {name=Mpd3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -630 0 0 {name=l33 lab=o1p}
C {devices/lab_pin.sym} 1460 -600 0 0 {name=l34 lab=pd}
C {devices/lab_pin.sym} 1500 -570 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1500 -600 0 0 {name=l36 lab=vss}
T {parks m8p gate at vss} 1520 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -600 0 0 {name=Mpd4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -630 0 0 {name=l37 lab=o1n}
C {devices/lab_pin.sym} 2100 -600 0 0 {name=l38 lab=pd}
C {devices/lab_pin.sym} 2140 -570 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2140 -600 0 0 {name=l40 lab=vss}
T {parks m8n gate at vss} 2160 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -600 0 0 {name=Mpd5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -630 0 0 {name=l41 lab=oap}
C {devices/lab_pin.sym} 2740 -600 0 0 {name=l42 lab=pd}
C {devices/lab_pin.sym} 2780 -570 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l44 lab=vss}
T {parks oap at vss} 2800 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -600 0 0 {name=Mpd6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -630 0 0 {name=l45 lab=oan}
C {devices/lab_pin.sym} 3380 -600 0 0 {name=l46 lab=pd}
C {devices/lab_pin.sym} 3420 -570 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 3420 -600 0 0 {name=l48 lab=vss}
T {parks oan at vss} 3440 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=Mib L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l49 lab=ib}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l50 lab=ib}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l52 lab=vdd}
T {10 ua diode, vov 0.35 v for quiet mirrors} 240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -400 0 0 {name=Mb1 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -370 0 0 {name=l53 lab=vbn}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l54 lab=ib}
C {devices/lab_pin.sym} 860 -430 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l56 lab=vdd}
T {17 ua into the nmos reference} 880 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -400 0 0 {name=Mb2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -430 0 0 {name=l57 lab=vbn}
C {devices/lab_pin.sym} 1460 -400 0 0 {name=l58 lab=vbn}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1500 -400 0 0 {name=l60 lab=vss}
T {nmos reference, 17 ua} 1520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -400 0 0 {name=Mb3 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -370 0 0 {name=l61 lab=vbnc}
C {devices/lab_pin.sym} 2100 -400 0 0 {name=l62 lab=ib}
C {devices/lab_pin.sym} 2140 -430 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2140 -400 0 0 {name=l64 lab=vdd}
T {10 ua into the cascode diode} 2160 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 -400 0 0 {name=Mb4 L=2.6 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 -430 0 0 {name=l65 lab=vbnc}
C {devices/lab_pin.sym} 2740 -400 0 0 {name=l66 lab=vbnc}
C {devices/lab_pin.sym} 2780 -370 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l68 lab=vss}
T {lvt like m6, w/l 1/5 puts vbnc near 1.14 v} 2800 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -400 0 0 {name=Mb7 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -370 0 0 {name=l69 lab=vbnl}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l70 lab=ib}
C {devices/lab_pin.sym} 3420 -430 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 3420 -400 0 0 {name=l72 lab=vdd}
T {10 ua into the load reference} 3440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=Mb8 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l73 lab=vbnl}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l74 lab=vbnl}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l76 lab=vss}
T {vov 0.25 v keeps m7 quiet} 240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -200 0 0 {name=Mb5 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -230 0 0 {name=l77 lab=vbpc}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l78 lab=vbn}
C {devices/lab_pin.sym} 860 -170 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l80 lab=vss}
T {8 ua out of the cascode diode} 880 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -200 0 0 {name=Mb6 L=1.9 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l81 lab=vbpc}
C {devices/lab_pin.sym} 1460 -200 0 0 {name=l82 lab=vbpc}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1500 -200 0 0 {name=l84 lab=vdd}
T {lvt, w/l 1/1.9 holds the fold nodes near 1.25 v} 1520 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 -200 0 0 {name=M1p L=0.3 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 -230 0 0 {name=l85 lab=fp}
C {devices/lab_pin.sym} 2100 -200 0 0 {name=l86 lab=inp}
C {devices/lab_pin.sym} 2140 -170 0 0 {name=l87 lab=tail}
C {devices/lab_pin.sym} 2140 -200 0 0 {name=l88 lab=vss}
T {lvt, 625 ua, 30 um keeps the tail out of triode at ss 1.71 v res low} 2160 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 -200 0 0 {name=M1n L=0.3 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 -230 0 0 {name=l89 lab=fn}
C {devices/lab_pin.sym} 2740 -200 0 0 {name=l90 lab=inn}
C {devices/lab_pin.sym} 2780 -170 0 0 {name=l91 lab=tail}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l92 lab=vss}
T {lvt, 625 ua, 30 um keeps the tail out of triode at ss 1.71 v res low} 2800 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -200 0 0 {name=Mtail L=0.5 W=300 nf=30 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -230 0 0 {name=l93 lab=tail}
C {devices/lab_pin.sym} 3380 -200 0 0 {name=l94 lab=vbn}
C {devices/lab_pin.sym} 3420 -170 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 3420 -200 0 0 {name=l96 lab=vss}
T {1.25 ma, 75 x the nmos reference} 3440 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3p L=0.5 W=18 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l97 lab=fp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l98 lab=ib}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l100 lab=vdd}
T {fixed 130 ua, kept below m7 so a start with low inputs cannot latch} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M3n L=0.5 W=18 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 30 0 0 {name=l101 lab=fn}
C {devices/lab_pin.sym} 820 0 0 0 {name=l102 lab=ib}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 860 0 0 0 {name=l104 lab=vdd}
T {fixed 130 ua, kept below m7 so a start with low inputs cannot latch} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 0 0 0 {name=M4p L=0.5 W=57 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l105 lab=fp}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l106 lab=vcmfb}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l108 lab=vdd}
T {lvt, about 680 ua under cmfb control} 1520 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 0 0 0 {name=M4n L=0.5 W=57 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 30 0 0 {name=l109 lab=fn}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l110 lab=vcmfb}
C {devices/lab_pin.sym} 2140 -30 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l112 lab=vdd}
T {lvt, about 680 ua under cmfb control} 2160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 0 0 0 {name=M5p L=0.35 W=60 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 30 0 0 {name=l113 lab=o1p}
C {devices/lab_pin.sym} 2740 0 0 0 {name=l114 lab=vbpc}
C {devices/lab_pin.sym} 2780 -30 0 0 {name=l115 lab=fp}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l116 lab=vdd}
T {lvt pmos cascode, 185 ua, wide for low vdsat} 2800 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 0 0 0 {name=M5n L=0.35 W=60 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l117 lab=o1n}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l118 lab=vbpc}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l119 lab=fn}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l120 lab=vdd}
T {lvt pmos cascode, 185 ua, wide for low vdsat} 3440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M6p L=0.5 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l121 lab=o1p}
C {devices/lab_pin.sym} 180 200 0 0 {name=l122 lab=vbnc}
C {devices/lab_pin.sym} 220 230 0 0 {name=l123 lab=xp}
C {devices/lab_pin.sym} 220 200 0 0 {name=l124 lab=vss}
T {lvt nmos cascode, 185 ua, tracks mb4} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 200 0 0 {name=M6n L=0.5 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 0 {name=l125 lab=o1n}
C {devices/lab_pin.sym} 820 200 0 0 {name=l126 lab=vbnc}
C {devices/lab_pin.sym} 860 230 0 0 {name=l127 lab=xn}
C {devices/lab_pin.sym} 860 200 0 0 {name=l128 lab=vss}
T {lvt nmos cascode, 185 ua, tracks mb4} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 200 0 0 {name=M7p L=1 W=18 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l129 lab=xp}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l130 lab=vbnl}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l132 lab=vss}
T {185 ua, vov 0.25 v for low noise} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 200 0 0 {name=M7n L=1 W=18 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 170 0 0 {name=l133 lab=xn}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l134 lab=vbnl}
C {devices/lab_pin.sym} 2140 230 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l136 lab=vss}
T {185 ua, vov 0.25 v for low noise} 2160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 200 0 0 {name=M8p L=0.26 W=36 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 170 0 0 {name=l137 lab=oap}
C {devices/lab_pin.sym} 2740 200 0 0 {name=l138 lab=o1p}
C {devices/lab_pin.sym} 2780 230 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l140 lab=vss}
T {400 ua, 36 um holds o1 low for the cascode headroom} 2800 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=M8n L=0.26 W=36 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 170 0 0 {name=l141 lab=oan}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l142 lab=o1n}
C {devices/lab_pin.sym} 3420 230 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 3420 200 0 0 {name=l144 lab=vss}
T {400 ua, 36 um holds o1 low for the cascode headroom} 3440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M9p L=0.5 W=54 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l145 lab=oap}
C {devices/lab_pin.sym} 180 400 0 0 {name=l146 lab=ib}
C {devices/lab_pin.sym} 220 370 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 220 400 0 0 {name=l148 lab=vdd}
T {400 ua, twice the fold cascode current so a rising output keeps its miller current} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=M9n L=0.5 W=54 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 430 0 0 {name=l149 lab=oan}
C {devices/lab_pin.sym} 820 400 0 0 {name=l150 lab=ib}
C {devices/lab_pin.sym} 860 370 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 860 400 0 0 {name=l152 lab=vdd}
T {400 ua, twice the fold cascode current so a rising output keeps its miller current} 880 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 400 0 0 {name=Rzp W=2.85 L=4.78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 370 0 0 {name=l153 lab=o1p}
C {devices/lab_pin.sym} 1480 430 0 0 {name=l154 lab=zp}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l155 lab=vss}
T {690 ohm, moves the miller zero into the lhp} 1520 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 400 0 0 {name=Rzn W=2.85 L=4.78 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l156 lab=o1n}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l157 lab=zn}
C {devices/lab_pin.sym} 2100 400 0 0 {name=l158 lab=vss}
T {690 ohm, moves the miller zero into the lhp} 2160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2760 600 0 0 {name=Rfp W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 570 0 0 {name=l171 lab=outn}
C {devices/lab_pin.sym} 2760 630 0 0 {name=l172 lab=inp}
C {devices/lab_pin.sym} 2740 600 0 0 {name=l173 lab=vss}
T {5 kohm, half of the 10 kohm transimpedance} 2800 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3400 600 0 0 {name=Rfn W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3400 570 0 0 {name=l174 lab=outp}
C {devices/lab_pin.sym} 3400 630 0 0 {name=l175 lab=inn}
C {devices/lab_pin.sym} 3380 600 0 0 {name=l176 lab=vss}
T {5 kohm, half of the 10 kohm transimpedance} 3440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 800 0 0 {name=Rsp W=0.69 L=103.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 770 0 0 {name=l181 lab=outp}
C {devices/lab_pin.sym} 1480 830 0 0 {name=l182 lab=cms}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l183 lab=vss}
T {49 kohm common-mode sense, light load} 1520 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 800 0 0 {name=Rsn W=0.69 L=103.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l184 lab=outn}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l185 lab=cms}
C {devices/lab_pin.sym} 2100 800 0 0 {name=l186 lab=vss}
T {49 kohm common-mode sense, light load} 2160 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 800 0 0 {name=Csp model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 770 0 0 {name=l187 lab=outp}
C {devices/lab_pin.sym} 2760 830 0 0 {name=l188 lab=cms}
T {0.2 pf, bypasses rsp at high frequency} 2800 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 800 0 0 {name=Csn model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 770 0 0 {name=l189 lab=outn}
C {devices/lab_pin.sym} 3400 830 0 0 {name=l190 lab=cms}
T {0.2 pf, bypasses rsn at high frequency} 3440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=Mc1 L=1 W=9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l191 lab=vcmfb}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l192 lab=cms}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l193 lab=ctail}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l194 lab=vss}
T {lvt, 9 um for the cmfb tail headroom, low gm for the cm loop} 240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1000 0 0 {name=Mc2 L=1 W=9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 970 0 0 {name=l195 lab=cref}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l196 lab=vref}
C {devices/lab_pin.sym} 860 1030 0 0 {name=l197 lab=ctail}
C {devices/lab_pin.sym} 860 1000 0 0 {name=l198 lab=vss}
T {lvt, matches mc1} 880 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1000 0 0 {name=Mct L=0.5 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l199 lab=ctail}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l200 lab=vbn}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l201 lab=vss}
C {devices/lab_pin.sym} 1500 1000 0 0 {name=l202 lab=vss}
T {170 ua cmfb tail} 1520 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 1000 0 0 {name=Mc3 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 1030 0 0 {name=l203 lab=vcmfb}
C {devices/lab_pin.sym} 2100 1000 0 0 {name=l204 lab=vcmfb}
C {devices/lab_pin.sym} 2140 970 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 2140 1000 0 0 {name=l206 lab=vdd}
T {cmfb diode, about 8 x into m4} 2160 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 1000 0 0 {name=Mc4 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 1030 0 0 {name=l207 lab=cref}
C {devices/lab_pin.sym} 2740 1000 0 0 {name=l208 lab=cref}
C {devices/lab_pin.sym} 2780 970 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l210 lab=vdd}
T {load for mc2, matches mc3} 2800 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1000 0 0 {name=Msw L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1030 0 0 {name=l211 lab=rt}
C {devices/lab_pin.sym} 3380 1000 0 0 {name=l212 lab=pd}
C {devices/lab_pin.sym} 3420 970 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 3420 1000 0 0 {name=l214 lab=vdd}
T {cuts the divider in pd} 3440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=Rr1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l215 lab=rt}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l216 lab=vref}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l217 lab=vss}
T {vref divider top, 61 kohm} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1200 0 0 {name=Rr2 W=0.35 L=106 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1170 0 0 {name=l218 lab=vref}
C {devices/lab_pin.sym} 840 1230 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l220 lab=vss}
T {vref divider bottom, 106 kohm, vref 1.12 v} 880 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1200 0 0 {name=Cr model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1170 0 0 {name=l221 lab=vref}
C {devices/lab_pin.sym} 1480 1230 0 0 {name=l222 lab=vss}
T {0.8 pf, filters vref} 1520 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1600 0 0 {name=Ccp1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1570 0 0 {name=lccp1t lab=oap}
C {devices/lab_pin.sym} 200 1630 0 0 {name=lccp1b lab=zp}
T {cc unit, 4 x 1.06 pf, gbw 190 mhz (200 mhz at slow)} 240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1600 0 0 {name=Ccp2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1570 0 0 {name=lccp2t lab=oap}
C {devices/lab_pin.sym} 840 1630 0 0 {name=lccp2b lab=zp}
T {cc unit, 4 x 1.06 pf, gbw 190 mhz (200 mhz at slow)} 880 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1600 0 0 {name=Ccp3 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1570 0 0 {name=lccp3t lab=oap}
C {devices/lab_pin.sym} 1480 1630 0 0 {name=lccp3b lab=zp}
T {cc unit, 4 x 1.06 pf, gbw 190 mhz (200 mhz at slow)} 1520 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1600 0 0 {name=Ccp4 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 0 {name=lccp4t lab=oap}
C {devices/lab_pin.sym} 2120 1630 0 0 {name=lccp4b lab=zp}
T {cc unit, 4 x 1.06 pf, gbw 190 mhz (200 mhz at slow)} 2160 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 1600 0 0 {name=Ccn1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1570 0 0 {name=lccn1t lab=oan}
C {devices/lab_pin.sym} 2760 1630 0 0 {name=lccn1b lab=zn}
T {cc unit, 4 x 1.06 pf, gbw 190 mhz (200 mhz at slow)} 2800 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 1600 0 0 {name=Ccn2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 1570 0 0 {name=lccn2t lab=oan}
C {devices/lab_pin.sym} 3400 1630 0 0 {name=lccn2b lab=zn}
T {cc unit, 4 x 1.06 pf, gbw 190 mhz (200 mhz at slow)} 3440 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1800 0 0 {name=Ccn3 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1770 0 0 {name=lccn3t lab=oan}
C {devices/lab_pin.sym} 200 1830 0 0 {name=lccn3b lab=zn}
T {cc unit, 4 x 1.06 pf, gbw 190 mhz (200 mhz at slow)} 240 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1800 0 0 {name=Ccn4 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1770 0 0 {name=lccn4t lab=oan}
C {devices/lab_pin.sym} 840 1830 0 0 {name=lccn4b lab=zn}
T {cc unit, 4 x 1.06 pf, gbw 190 mhz (200 mhz at slow)} 880 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1800 0 0 {name=Cfp1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1770 0 0 {name=lcfp1t lab=inp}
C {devices/lab_pin.sym} 1480 1830 0 0 {name=lcfp1b lab=outn}
T {cf unit, 2 x 1.06 pf, 18 mhz and 80 deg with the photodiode} 1520 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1800 0 0 {name=Cfp2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1770 0 0 {name=lcfp2t lab=inp}
C {devices/lab_pin.sym} 2120 1830 0 0 {name=lcfp2b lab=outn}
T {cf unit, 2 x 1.06 pf, 18 mhz and 80 deg with the photodiode} 2160 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 1800 0 0 {name=Cfn1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 1770 0 0 {name=lcfn1t lab=inn}
C {devices/lab_pin.sym} 2760 1830 0 0 {name=lcfn1b lab=outp}
T {cf unit, 2 x 1.06 pf, 18 mhz and 80 deg with the photodiode} 2800 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 1800 0 0 {name=Cfn2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 1770 0 0 {name=lcfn2t lab=inn}
C {devices/lab_pin.sym} 3400 1830 0 0 {name=lcfn2b lab=outp}
T {cf unit, 2 x 1.06 pf, 18 mhz and 80 deg with the photodiode} 3440 1840 0 0 0.2 0.2 {}
