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
C {devices/iopin.sym} 40 -1020 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} 40 -990 0 0 {name=p8 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -900 0 0 {name=MIB L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -930 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 220 -870 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 220 -900 0 0 {name=l4 lab=vdd}
T {consumer diode, 10 ua} 240 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -900 0 0 {name=MPM L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -930 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 440 -900 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 480 -870 0 0 {name=l7 lab=nbias}
C {devices/lab_pin.sym} 480 -900 0 0 {name=l8 lab=vdd}
T {20 ua to mnb} 500 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -900 0 0 {name=MNB L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -930 0 0 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 700 -900 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 740 -870 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 -900 0 0 {name=l12 lab=vss}
T {tail reference} 760 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -900 0 0 {name=MNZ L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -930 0 0 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 960 -900 0 0 {name=l14 lab=pd}
C {devices/lab_pin.sym} 1000 -870 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1000 -900 0 0 {name=l16 lab=vss}
T {parks the tails in pd} 1020 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -900 0 0 {name=M1A L=0.25 W=180 nf=18 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -930 0 0 {name=l17 lab=o1n}
C {devices/lab_pin.sym} 1220 -900 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 1260 -870 0 0 {name=l19 lab=s1a}
C {devices/lab_pin.sym} 1260 -900 0 0 {name=l20 lab=s1a}
T {lvt, body on source in deep nwell} 1280 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -900 0 0 {name=M1B L=0.25 W=180 nf=18 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -930 0 0 {name=l21 lab=o1p}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 1520 -870 0 0 {name=l23 lab=s1b}
C {devices/lab_pin.sym} 1520 -900 0 0 {name=l24 lab=s1b}
T {180 um: low vgs keeps the low tail saturated at the 1.07 v drive} 1540 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -900 0 0 {name=RS1 W=1.41 L=19.73 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 -930 0 0 {name=l25 lab=s1a}
C {devices/lab_pin.sym} 1760 -870 0 0 {name=l26 lab=s1b}
C {devices/lab_pin.sym} 1740 -900 0 0 {name=l27 lab=vss}
T {4.83 kohm, first gain about 0.55} 1800 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -900 0 0 {name=MT1A L=1 W=110 nf=22 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -930 0 0 {name=l28 lab=s1a}
C {devices/lab_pin.sym} 2000 -900 0 0 {name=l29 lab=nbias}
C {devices/lab_pin.sym} 2040 -870 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2040 -900 0 0 {name=l31 lab=vss}
T {22 fingers of mnb} 2060 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=MT1B L=1 W=110 nf=22 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -730 0 0 {name=l32 lab=s1b}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l33 lab=nbias}
C {devices/lab_pin.sym} 220 -670 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 220 -700 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 -700 0 0 {name=RL1A W=1.41 L=4.91 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -730 0 0 {name=l36 lab=load1}
C {devices/lab_pin.sym} 460 -670 0 0 {name=l37 lab=o1n}
C {devices/lab_pin.sym} 440 -700 0 0 {name=l38 lab=vss}
T {1.41 kohm} 500 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 -700 0 0 {name=RL1B W=1.41 L=4.91 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -730 0 0 {name=l39 lab=load1}
C {devices/lab_pin.sym} 720 -670 0 0 {name=l40 lab=o1p}
C {devices/lab_pin.sym} 700 -700 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 -700 0 0 {name=M2A L=0.35 W=320 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -730 0 0 {name=l42 lab=outn}
C {devices/lab_pin.sym} 960 -700 0 0 {name=l43 lab=o1p}
C {devices/lab_pin.sym} 1000 -670 0 0 {name=l44 lab=s2a}
C {devices/lab_pin.sym} 1000 -700 0 0 {name=l45 lab=vss}
T {regular vt keeps the high side} 1020 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -700 0 0 {name=M2B L=0.35 W=320 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -730 0 0 {name=l46 lab=outp}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l47 lab=o1n}
C {devices/lab_pin.sym} 1260 -670 0 0 {name=l48 lab=s2b}
C {devices/lab_pin.sym} 1260 -700 0 0 {name=l49 lab=vss}
T {saturated at the swing end} 1280 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -700 0 0 {name=RS2 W=1.41 L=4.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -730 0 0 {name=l50 lab=s2a}
C {devices/lab_pin.sym} 1500 -670 0 0 {name=l51 lab=s2b}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l52 lab=vss}
T {1.21 kohm, wide pair keeps 1/gm small} 1540 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -700 0 0 {name=MT2A L=1 W=85 nf=17 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -730 0 0 {name=l53 lab=s2a}
C {devices/lab_pin.sym} 1740 -700 0 0 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 1780 -670 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l56 lab=vss}
T {17 fingers of mnb} 1800 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -700 0 0 {name=MT2B L=1 W=85 nf=17 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -730 0 0 {name=l57 lab=s2b}
C {devices/lab_pin.sym} 2000 -700 0 0 {name=l58 lab=nbias}
C {devices/lab_pin.sym} 2040 -670 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2040 -700 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -500 0 0 {name=RL2A W=1.41 L=7.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l62 lab=outn}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l63 lab=vss}
T {2.02 kohm, output near 1.2 v} 240 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 -500 0 0 {name=RL2B W=1.41 L=7.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -530 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 460 -470 0 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} 440 -500 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -500 0 0 {name=CLA1 model=cap_mim_m3_1 W=22.58 L=22.58 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l67 lab=outp}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l68 lab=vss}
T {2 x 1.03 pf, about 30 mhz with the lattice} 760 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -500 0 0 {name=CLB1 model=cap_mim_m3_1 W=22.58 L=22.58 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -530 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} 980 -470 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 1240 -500 0 0 {name=CW1 m=1 value=5f}
C {devices/lab_pin.sym} 1240 -530 0 0 {name=l71 lab=o1n}
C {devices/lab_pin.sym} 1240 -470 0 0 {name=l72 lab=vss}
T {wire} 1280 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -500 0 0 {name=CW2 m=1 value=5f}
C {devices/lab_pin.sym} 1500 -530 0 0 {name=l73 lab=o1p}
C {devices/lab_pin.sym} 1500 -470 0 0 {name=l74 lab=vss}
T {wire} 1540 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 -500 0 0 {name=CW3 m=1 value=5f}
C {devices/lab_pin.sym} 1760 -530 0 0 {name=l75 lab=s1a}
C {devices/lab_pin.sym} 1760 -470 0 0 {name=l76 lab=vss}
T {wire} 1800 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2020 -500 0 0 {name=CW4 m=1 value=5f}
C {devices/lab_pin.sym} 2020 -530 0 0 {name=l77 lab=s1b}
C {devices/lab_pin.sym} 2020 -470 0 0 {name=l78 lab=vss}
T {wire} 2060 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -300 0 0 {name=CLA2 model=cap_mim_m3_1 W=22.58 L=22.58 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l79 lab=outp}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -300 0 0 {name=CLB2 model=cap_mim_m3_1 W=22.58 L=22.58 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -330 0 0 {name=l81 lab=outn}
C {devices/lab_pin.sym} 980 -270 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 -300 0 0 {name=RCMA W=5.73 L=0.83 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -330 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1240 -270 0 0 {name=l84 lab=load1}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l85 lab=vss}
T {2 x 120 ohm, common-mode drop only} 1280 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -300 0 0 {name=RCMB W=5.73 L=0.83 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=l87 lab=load1}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l88 lab=vss}
