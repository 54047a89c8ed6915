v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -840 0 0 {name=p3 lab=arm}
C {devices/iopin.sym} 40 -810 0 0 {name=p4 lab=tim}
C {devices/iopin.sym} 40 -780 0 0 {name=p5 lab=eq}
C {devices/iopin.sym} 40 -750 0 0 {name=p6 lab=out}
C {devices/iopin.sym} 40 -720 0 0 {name=p7 lab=armed}
C {sky130_stdcells/conb_1.sym} 200 -600 0 0 {name=x_tie VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 -620 0 1 {name=l1 lab=tie_hi}
C {devices/lab_pin.sym} 260 -580 0 1 {name=l2 lab=tie_lo}
T {tie cell for d high} 140 -550 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 450 -600 0 0 {name=x_arm VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 -620 0 0 {name=l3 lab=arm}
C {devices/lab_pin.sym} 360 -600 0 0 {name=l4 lab=tie_hi}
C {devices/lab_pin.sym} 360 -580 0 0 {name=l5 lab=arm_reset_b}
C {devices/lab_pin.sym} 540 -620 0 1 {name=l6 lab=armed_q}
T {arming flop, set by arm rising} 390 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -500 0 0 {name=R1 L=235 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -530 0 0 {name=l7 lab=armed_q}
C {devices/lab_pin.sym} 700 -470 0 0 {name=l8 lab=window}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l9 lab=vss}
T {236 kohm, window rc 0.24 us} 640 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -500 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -530 0 0 {name=l10 lab=window}
C {devices/lab_pin.sym} 800 -470 0 0 {name=l11 lab=vss}
T {1 pf, window about 150 ns} 740 -450 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 950 -500 0 0 {name=x_win1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 910 -500 0 0 {name=l12 lab=window}
C {devices/lab_pin.sym} 990 -500 0 1 {name=l13 lab=window_b}
T {threshold near vdd/2} 890 -450 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 -500 0 0 {name=x_win2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 -500 0 0 {name=l14 lab=window_b}
C {devices/lab_pin.sym} 1140 -500 0 1 {name=l15 lab=expired}
C {sky130_stdcells/nor2_1.sym} 450 -400 0 0 {name=x_arm_reset VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 390 -420 0 0 {name=l16 lab=eq}
C {devices/lab_pin.sym} 390 -380 0 0 {name=l17 lab=expired}
C {devices/lab_pin.sym} 510 -400 0 1 {name=l18 lab=arm_reset_b}
T {window over or eq} 390 -350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 450 -300 0 0 {name=x_eq_b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 -300 0 0 {name=l19 lab=eq}
C {devices/lab_pin.sym} 490 -300 0 1 {name=l20 lab=eq_b}
C {sky130_stdcells/or2_1.sym} 450 -200 0 0 {name=x_hold VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 390 -220 0 0 {name=l21 lab=armed_q}
C {devices/lab_pin.sym} 390 -180 0 0 {name=l22 lab=out_q}
C {devices/lab_pin.sym} 510 -200 0 1 {name=l23 lab=hold}
T {out holds once set} 390 -150 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 700 -200 0 0 {name=x_out VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 610 -220 0 0 {name=l24 lab=tim}
C {devices/lab_pin.sym} 610 -200 0 0 {name=l25 lab=hold}
C {devices/lab_pin.sym} 610 -180 0 0 {name=l26 lab=eq_b}
C {devices/lab_pin.sym} 790 -220 0 1 {name=l27 lab=out_q}
T {timing flop, clocked by tcomp} 640 -150 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 950 -200 0 0 {name=x_out_buf VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 910 -200 0 0 {name=l28 lab=out_q}
C {devices/lab_pin.sym} 990 -200 0 1 {name=l29 lab=out}
T {drives 100 ff} 890 -150 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 950 -600 0 0 {name=x_armed_buf VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 910 -600 0 0 {name=l30 lab=armed_q}
C {devices/lab_pin.sym} 990 -600 0 1 {name=l31 lab=armed}
C {devices/capa.sym} 1200 -700 0 0 {name=Cw1 m=1 value=3f}
C {devices/lab_pin.sym} 1200 -730 0 0 {name=l32 lab=armed_q}
C {devices/lab_pin.sym} 1200 -670 0 0 {name=l33 lab=vss}
T {wire load} 1140 -650 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 -700 0 0 {name=Cw2 m=1 value=2f}
C {devices/lab_pin.sym} 1260 -730 0 0 {name=l34 lab=window_b}
C {devices/lab_pin.sym} 1260 -670 0 0 {name=l35 lab=vss}
C {devices/capa.sym} 1320 -700 0 0 {name=Cw3 m=1 value=3f}
C {devices/lab_pin.sym} 1320 -730 0 0 {name=l36 lab=out_q}
C {devices/lab_pin.sym} 1320 -670 0 0 {name=l37 lab=vss}
C {devices/capa.sym} 1380 -700 0 0 {name=Cw4 m=1 value=2f}
C {devices/lab_pin.sym} 1380 -730 0 0 {name=l38 lab=hold}
C {devices/lab_pin.sym} 1380 -670 0 0 {name=l39 lab=vss}
C {devices/capa.sym} 1440 -700 0 0 {name=Cw5 m=1 value=2f}
C {devices/lab_pin.sym} 1440 -730 0 0 {name=l40 lab=arm_reset_b}
C {devices/lab_pin.sym} 1440 -670 0 0 {name=l41 lab=vss}
