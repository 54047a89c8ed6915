v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -840 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 40 -810 0 0 {name=p4 lab=clear}
C {devices/iopin.sym} 40 -780 0 0 {name=p5 lab=pd}
C {devices/iopin.sym} 40 -750 0 0 {name=p6 lab=eq}
C {devices/iopin.sym} 40 -720 0 0 {name=p7 lab=eqb}
C {sky130_stdcells/inv_2.sym} 300 -600 0 0 {name=x_pd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 -600 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 340 -600 0 1 {name=l2 lab=pd}
T {pd = !en} 240 -550 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 300 -450 0 0 {name=x_en_buf VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 -450 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 340 -450 0 1 {name=l4 lab=en_drive}
T {drives the rc} 240 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -450 0 0 {name=R1 L=313 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -480 0 0 {name=l5 lab=en_drive}
C {devices/lab_pin.sym} 500 -420 0 0 {name=l6 lab=ramp_mid}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l7 lab=vss}
T {two 315 kohm in series} 440 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -350 0 0 {name=R2 L=313 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -380 0 0 {name=l8 lab=ramp_mid}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l9 lab=ramp}
C {devices/lab_pin.sym} 480 -350 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -350 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 650 -380 0 0 {name=l11 lab=ramp}
C {devices/lab_pin.sym} 650 -320 0 0 {name=l12 lab=vss}
T {2 pf, rc 1.26 us, t_eq 0.8 us} 590 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -350 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l13 lab=ramp}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l14 lab=pd}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l16 lab=vss}
T {empties the rc on en low} 740 -300 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 950 -350 0 0 {name=x_ready VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 910 -350 0 0 {name=l17 lab=ramp}
C {devices/lab_pin.sym} 990 -350 0 1 {name=l18 lab=waking}
T {threshold near vdd/2} 890 -300 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 1150 -350 0 0 {name=x_eqb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1090 -390 0 0 {name=l19 lab=clear}
C {devices/lab_pin.sym} 1090 -350 0 0 {name=l20 lab=waking}
C {devices/lab_pin.sym} 1090 -310 0 0 {name=l28 lab=pd}
T {pd raises eq within three gates of en falling, so the flops are reset before tcomp parks tim high} 1090 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1210 -350 0 1 {name=l21 lab=eqb}
C {sky130_stdcells/inv_2.sym} 1350 -350 0 0 {name=x_eq VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1310 -350 0 0 {name=l22 lab=eqb}
C {devices/lab_pin.sym} 1390 -350 0 1 {name=l23 lab=eq}
T {drives the switch gates} 1290 -300 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -700 0 0 {name=Cw1 m=1 value=3f}
C {devices/lab_pin.sym} 1200 -730 0 0 {name=l24 lab=waking}
C {devices/lab_pin.sym} 1200 -670 0 0 {name=l25 lab=vss}
T {wire load} 1140 -650 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 -700 0 0 {name=Cw2 m=1 value=3f}
C {devices/lab_pin.sym} 1260 -730 0 0 {name=l26 lab=en_drive}
C {devices/lab_pin.sym} 1260 -670 0 0 {name=l27 lab=vss}
