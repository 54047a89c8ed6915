v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1170 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -1140 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} 40 -1110 0 0 {name=p4 lab=ib_pre}
C {devices/iopin.sym} 40 -1080 0 0 {name=p5 lab=ib_post}
C {devices/iopin.sym} 40 -1050 0 0 {name=p6 lab=ib_tcomp}
C {devices/iopin.sym} 40 -1020 0 0 {name=p7 lab=ib_acomp}
C {devices/iopin.sym} 40 -990 0 0 {name=p8 lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 200 -900 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -930 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 220 -870 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 220 -900 0 0 {name=l4 lab=vdd}
T {pd inverter} 240 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -900 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -930 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 440 -900 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 480 -870 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 -900 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 -900 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -930 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 700 -900 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 740 -870 0 0 {name=l11 lab=pg}
C {devices/lab_pin.sym} 740 -900 0 0 {name=l12 lab=vdd}
T {parks pg at vdd in pd} 760 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -900 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -930 0 0 {name=l13 lab=nb}
C {devices/lab_pin.sym} 960 -900 0 0 {name=l14 lab=pd}
C {devices/lab_pin.sym} 1000 -870 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1000 -900 0 0 {name=l16 lab=vss}
T {parks nb at vss in pd} 1020 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -900 0 0 {name=MC6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -930 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1220 -900 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 1260 -870 0 0 {name=l19 lab=cy}
C {devices/lab_pin.sym} 1260 -900 0 0 {name=l20 lab=vdd}
T {parks cy at vdd in pd} 1280 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -900 0 0 {name=MC7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -930 0 0 {name=l21 lab=cx}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l22 lab=pd}
C {devices/lab_pin.sym} 1520 -870 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 -900 0 0 {name=l24 lab=vss}
T {parks cx at vss in pd} 1540 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -900 0 0 {name=MZP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -930 0 0 {name=l25 lab=np}
C {devices/lab_pin.sym} 1740 -900 0 0 {name=l26 lab=pd}
C {devices/lab_pin.sym} 1780 -870 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=l28 lab=vss}
T {parks np in pd} 1800 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -900 0 0 {name=MZQ L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -930 0 0 {name=l29 lab=nq}
C {devices/lab_pin.sym} 2000 -900 0 0 {name=l30 lab=pd}
C {devices/lab_pin.sym} 2040 -870 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2040 -900 0 0 {name=l32 lab=vss}
T {parks nq in pd} 2060 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=M1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -730 0 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l34 lab=nb}
C {devices/lab_pin.sym} 220 -670 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 220 -700 0 0 {name=l36 lab=vss}
T {unit, l = 2 for matching} 240 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -700 0 0 {name=M2 L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -730 0 0 {name=l37 lab=pg}
C {devices/lab_pin.sym} 440 -700 0 0 {name=l38 lab=nb}
C {devices/lab_pin.sym} 480 -670 0 0 {name=l39 lab=rs}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l40 lab=vss}
T {k = 4, four fingers of the unit} 500 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 -700 0 0 {name=R1 W=1.41 L=37.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -730 0 0 {name=l41 lab=rs}
C {devices/lab_pin.sym} 720 -670 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 700 -700 0 0 {name=l43 lab=vss}
T {8.7 kohm sets 10 ua} 760 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -700 0 0 {name=M3 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 -730 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 960 -700 0 0 {name=l45 lab=pg}
C {devices/lab_pin.sym} 1000 -670 0 0 {name=l46 lab=pg}
C {devices/lab_pin.sym} 1000 -700 0 0 {name=l47 lab=vdd}
T {lvt, pfet_01v8 leaves m2 in triode} 1020 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -700 0 0 {name=M4 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -730 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l49 lab=pg}
C {devices/lab_pin.sym} 1260 -670 0 0 {name=l50 lab=nb}
C {devices/lab_pin.sym} 1260 -700 0 0 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=MS1 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -730 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l53 lab=pd}
C {devices/lab_pin.sym} 1520 -670 0 0 {name=l54 lab=su}
C {devices/lab_pin.sym} 1520 -700 0 0 {name=l55 lab=vdd}
T {weak pull-up, off in pd} 1540 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -700 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -730 0 0 {name=l56 lab=su}
C {devices/lab_pin.sym} 1740 -700 0 0 {name=l57 lab=nb}
C {devices/lab_pin.sym} 1780 -670 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l59 lab=vss}
T {releases su once nb is up} 1800 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -700 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -730 0 0 {name=l60 lab=pg}
C {devices/lab_pin.sym} 2000 -700 0 0 {name=l61 lab=su}
C {devices/lab_pin.sym} 2040 -670 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2040 -700 0 0 {name=l63 lab=vss}
T {kicks pg low} 2060 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l64 lab=su}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l65 lab=pd}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l67 lab=vss}
T {parks su in pd} 240 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -500 0 0 {name=MC5 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -530 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 440 -500 0 0 {name=l69 lab=pg}
C {devices/lab_pin.sym} 480 -470 0 0 {name=l70 lab=cx}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l71 lab=vdd}
T {5 ua into mc1} 500 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -500 0 0 {name=MC1 L=0.5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -530 0 0 {name=l72 lab=cx}
C {devices/lab_pin.sym} 700 -500 0 0 {name=l73 lab=cb}
C {devices/lab_pin.sym} 740 -470 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 740 -500 0 0 {name=l75 lab=vss}
T {wide, near weak inversion} 760 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -500 0 0 {name=MC2 L=0.5 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 -530 0 0 {name=l76 lab=cy}
C {devices/lab_pin.sym} 960 -500 0 0 {name=l77 lab=cx}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=l78 lab=cb}
C {devices/lab_pin.sym} 1000 -500 0 0 {name=l79 lab=vss}
T {lvt follower keeps cy headroom at 1.71 v} 1020 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 -500 0 0 {name=RC W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -530 0 0 {name=l80 lab=cb}
C {devices/lab_pin.sym} 1240 -470 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l82 lab=vss}
T {60 kohm, about 9 ua} 1280 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -500 0 0 {name=MC3 L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -530 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l84 lab=cy}
C {devices/lab_pin.sym} 1520 -470 0 0 {name=l85 lab=cy}
C {devices/lab_pin.sym} 1520 -500 0 0 {name=l86 lab=vdd}
T {vgs / rc diode} 1540 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -500 0 0 {name=MBP L=2 W=8.9 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -530 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1740 -500 0 0 {name=l88 lab=cy}
C {devices/lab_pin.sym} 1780 -470 0 0 {name=l89 lab=np}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l90 lab=vdd}
T {5 ua of vgs / rc} 1800 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -500 0 0 {name=MHP L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -530 0 0 {name=l91 lab=np}
C {devices/lab_pin.sym} 2000 -500 0 0 {name=l92 lab=np}
C {devices/lab_pin.sym} 2040 -470 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2040 -500 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MO1 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l95 lab=ib_pre}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l96 lab=np}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l98 lab=vss}
T {two units, holds within 5 % at -40 c} 240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -300 0 0 {name=MAQ L=2 W=1.93 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -330 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l100 lab=pg}
C {devices/lab_pin.sym} 480 -270 0 0 {name=l101 lab=nq}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l102 lab=vdd}
T {ptat part} 500 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -300 0 0 {name=MBQ L=2 W=6.28 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -330 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l104 lab=cy}
C {devices/lab_pin.sym} 740 -270 0 0 {name=l105 lab=nq}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l106 lab=vdd}
T {vgs / rc part, i x r holds} 760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -300 0 0 {name=MHQ L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l107 lab=nq}
C {devices/lab_pin.sym} 960 -300 0 0 {name=l108 lab=nq}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1000 -300 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -300 0 0 {name=MO2 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -330 0 0 {name=l111 lab=ib_post}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l112 lab=nq}
C {devices/lab_pin.sym} 1260 -270 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1260 -300 0 0 {name=l114 lab=vss}
T {two units, postamp load drops hold} 1280 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MO3 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l115 lab=ib_tcomp}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l116 lab=nb}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l118 lab=vss}
T {constant gm} 1540 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -300 0 0 {name=MO4 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -330 0 0 {name=l119 lab=ib_acomp}
C {devices/lab_pin.sym} 1740 -300 0 0 {name=l120 lab=nb}
C {devices/lab_pin.sym} 1780 -270 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l122 lab=vss}
T {constant gm} 1800 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -300 0 0 {name=MPV L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -330 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2000 -300 0 0 {name=l124 lab=pd}
C {devices/lab_pin.sym} 2040 -270 0 0 {name=l125 lab=vt}
C {devices/lab_pin.sym} 2040 -300 0 0 {name=l126 lab=vdd}
T {cuts the divider in pd} 2060 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=RV1 W=0.69 L=48.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l127 lab=vt}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l128 lab=vcm}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l129 lab=vss}
T {23 kohm} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 -100 0 0 {name=RV2 W=0.69 L=79.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -130 0 0 {name=l130 lab=vcm}
C {devices/lab_pin.sym} 460 -70 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l132 lab=vss}
T {38 kohm, vcm = 0.61 vdd} 500 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -100 0 0 {name=CV model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l133 lab=vcm}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l134 lab=vss}
T {0.8 pf} 760 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 -100 0 0 {name=CW1 m=1 value=5f}
C {devices/lab_pin.sym} 980 -130 0 0 {name=l135 lab=pg}
C {devices/lab_pin.sym} 980 -70 0 0 {name=l136 lab=vss}
T {wire} 1020 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 -100 0 0 {name=CW2 m=1 value=5f}
C {devices/lab_pin.sym} 1240 -130 0 0 {name=l137 lab=nb}
C {devices/lab_pin.sym} 1240 -70 0 0 {name=l138 lab=vss}
T {wire} 1280 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -100 0 0 {name=CW3 m=1 value=5f}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=l139 lab=cy}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l140 lab=vss}
T {wire} 1540 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 -100 0 0 {name=CW4 m=1 value=5f}
C {devices/lab_pin.sym} 1760 -130 0 0 {name=l141 lab=vcm}
C {devices/lab_pin.sym} 1760 -70 0 0 {name=l142 lab=vss}
T {wire} 1800 -60 0 0 0.2 0.2 {}
