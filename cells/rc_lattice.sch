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
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -400 0 0 {name=C1A model=cap_mim_m3_1 W=15.64 L=15.64 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l2 lab=inp}
T {c1: two 15.64 um units hold the 1.0 pf of one 22.2 um unit, cross-quad with c2} 240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -400 0 0 {name=C1B model=cap_mim_m3_1 W=15.64 L=15.64 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -430 0 0 {name=l3 lab=outp}
C {devices/lab_pin.sym} 460 -370 0 0 {name=l4 lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -400 0 0 {name=C2A model=cap_mim_m3_1 W=15.64 L=15.64 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l6 lab=inn}
T {matches c1, on the other diagonal} 760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -400 0 0 {name=C2B model=cap_mim_m3_1 W=15.64 L=15.64 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -430 0 0 {name=l7 lab=outn}
C {devices/lab_pin.sym} 980 -370 0 0 {name=l8 lab=inn}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R1A W=0.69 L=27.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l9 lab=r1_1}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l10 lab=outp}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l11 lab=vss}
T {r1: six 27.05 um segments in series, 77.9 kohm and tau 78 ns with c1, interleaved with r2} 240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 -200 0 0 {name=R1B W=0.69 L=27.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -230 0 0 {name=l12 lab=r1_2}
C {devices/lab_pin.sym} 460 -170 0 0 {name=l13 lab=r1_1}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 -200 0 0 {name=R1C W=0.69 L=27.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l15 lab=r1_3}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l16 lab=r1_2}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 -200 0 0 {name=R1D W=0.69 L=27.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -230 0 0 {name=l18 lab=r1_4}
C {devices/lab_pin.sym} 980 -170 0 0 {name=l19 lab=r1_3}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 -200 0 0 {name=R1E W=0.69 L=27.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -230 0 0 {name=l21 lab=r1_5}
C {devices/lab_pin.sym} 1240 -170 0 0 {name=l22 lab=r1_4}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -200 0 0 {name=R1F W=0.69 L=27.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l24 lab=inn}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l25 lab=r1_5}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2A W=0.69 L=27.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l27 lab=r2_1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l28 lab=outn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l29 lab=vss}
T {matches r1, its segments alternate with r1's about the middle of the row} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 0 0 0 {name=R2B W=0.69 L=27.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l30 lab=r2_2}
C {devices/lab_pin.sym} 460 30 0 0 {name=l31 lab=r2_1}
C {devices/lab_pin.sym} 440 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R2C W=0.69 L=27.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l33 lab=r2_3}
C {devices/lab_pin.sym} 720 30 0 0 {name=l34 lab=r2_2}
C {devices/lab_pin.sym} 700 0 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 0 0 0 {name=R2D W=0.69 L=27.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l36 lab=r2_4}
C {devices/lab_pin.sym} 980 30 0 0 {name=l37 lab=r2_3}
C {devices/lab_pin.sym} 960 0 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 0 0 0 {name=R2E W=0.69 L=27.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l39 lab=r2_5}
C {devices/lab_pin.sym} 1240 30 0 0 {name=l40 lab=r2_4}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R2F W=0.69 L=27.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l42 lab=inp}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l43 lab=r2_5}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l44 lab=vss}
