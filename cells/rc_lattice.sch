v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -800 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 40 -770 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 40 -740 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} 40 -710 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 40 -680 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -400 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l2 lab=inp}
T {1.0 pf, tau 79.6 ns with r1 for the 2 mhz corner} 240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 -400 0 0 {name=R1 W=0.69 L=168 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -430 0 0 {name=l3 lab=inn}
C {devices/lab_pin.sym} 460 -370 0 0 {name=l4 lab=outp}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l5 lab=vss}
T {79.6 kohm, light load on the postamp at 10 mhz} 500 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -400 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l6 lab=outn}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l7 lab=inn}
T {matches c1} 760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 -400 0 0 {name=R2 W=0.69 L=168 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -430 0 0 {name=l8 lab=inp}
C {devices/lab_pin.sym} 980 -370 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l10 lab=vss}
T {matches r1} 1020 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 -400 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 1240 -430 0 0 {name=l11 lab=outp}
C {devices/lab_pin.sym} 1240 -370 0 0 {name=l12 lab=vss}
T {wire to ac_couple} 1280 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -400 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} 1500 -430 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=l14 lab=vss}
T {wire to ac_couple} 1540 -360 0 0 0.2 0.2 {}
