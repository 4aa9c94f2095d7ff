v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -400 -320 0 0 0.4 0.4 {}
C {devices/ipin.sym} -360 -260 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -360 -220 0 0 {name=p2 lab=div}
C {devices/ipin.sym} -360 -180 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -360 -140 0 0 {name=p4 lab=window_en}
C {devices/opin.sym} -360 -100 0 0 {name=p5 lab=up}
C {devices/opin.sym} -360 -60 0 0 {name=p6 lab=dn}
C {devices/opin.sym} -360 -20 0 0 {name=p7 lab=window}
C {devices/opin.sym} -360 20 0 0 {name=p8 lab=late}
C {devices/opin.sym} -360 60 0 0 {name=p9 lab=early}
C {devices/iopin.sym} -360 100 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -360 140 0 0 {name=p11 lab=vss}
T {Edge latches} 0 -320 0 0 0.4 0.4 {}
C {sky130_stdcells/nand2_1.sym} 100 -200 0 0 {name=xuarm VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 -220 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} 40 -180 0 0 {name=l2 lab=udisarm}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l3 lab=uarm}
C {sky130_stdcells/nand2_1.sym} 100 -100 0 0 {name=xudisarm VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 -120 0 0 {name=l4 lab=rst_b}
C {devices/lab_pin.sym} 40 -80 0 0 {name=l5 lab=uarm}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l6 lab=udisarm}
C {sky130_stdcells/nand3_1.sym} 300 -200 0 0 {name=xuset VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -240 0 0 {name=l7 lab=ref}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l8 lab=uarm}
C {devices/lab_pin.sym} 240 -160 0 0 {name=l9 lab=rst_b}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l10 lab=uset_b}
C {sky130_stdcells/nand2_1.sym} 500 -200 0 0 {name=xuhold VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 440 -220 0 0 {name=l11 lab=uset_b}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l12 lab=ustate_b}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l13 lab=ustate}
C {sky130_stdcells/nand2_1.sym} 500 -100 0 0 {name=xustate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 440 -120 0 0 {name=l14 lab=rst_b}
C {devices/lab_pin.sym} 440 -80 0 0 {name=l15 lab=ustate}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l16 lab=ustate_b}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=Muoutpa L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l18 lab=rst}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l19 lab=uout_mid}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l20 lab=vdd}
T {wide: pump switch gate plus wire} 760 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=Muoutpb L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l21 lab=uout_mid}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l22 lab=ustate_b}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l23 lab=up}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Muoutna L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l25 lab=up}
C {devices/lab_pin.sym} 680 0 0 0 {name=l26 lab=rst}
C {devices/lab_pin.sym} 720 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 720 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=Muoutnb L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l29 lab=up}
C {devices/lab_pin.sym} 800 0 0 0 {name=l30 lab=ustate_b}
C {devices/lab_pin.sym} 840 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 840 0 0 0 {name=l32 lab=vss}
C {sky130_stdcells/nand2_1.sym} 100 400 0 0 {name=xdarm VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 380 0 0 {name=l33 lab=div}
C {devices/lab_pin.sym} 40 420 0 0 {name=l34 lab=ddisarm}
C {devices/lab_pin.sym} 160 400 0 0 {name=l35 lab=darm}
C {sky130_stdcells/nand2_1.sym} 100 500 0 0 {name=xddisarm VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 480 0 0 {name=l36 lab=rst_b}
C {devices/lab_pin.sym} 40 520 0 0 {name=l37 lab=darm}
C {devices/lab_pin.sym} 160 500 0 0 {name=l38 lab=ddisarm}
C {sky130_stdcells/nand3_1.sym} 300 400 0 0 {name=xdset VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 360 0 0 {name=l39 lab=div}
C {devices/lab_pin.sym} 240 400 0 0 {name=l40 lab=darm}
C {devices/lab_pin.sym} 240 440 0 0 {name=l41 lab=rst_b}
C {devices/lab_pin.sym} 360 400 0 0 {name=l42 lab=dset_b}
C {sky130_stdcells/nand2_1.sym} 500 400 0 0 {name=xdhold VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 440 380 0 0 {name=l43 lab=dset_b}
C {devices/lab_pin.sym} 440 420 0 0 {name=l44 lab=dstate_b}
C {devices/lab_pin.sym} 560 400 0 0 {name=l45 lab=dstate}
C {sky130_stdcells/nand2_1.sym} 500 500 0 0 {name=xdstate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 440 480 0 0 {name=l46 lab=rst_b}
C {devices/lab_pin.sym} 440 520 0 0 {name=l47 lab=dstate}
C {devices/lab_pin.sym} 560 500 0 0 {name=l48 lab=dstate_b}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=Mdoutpa L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 680 400 0 0 {name=l50 lab=rst}
C {devices/lab_pin.sym} 720 430 0 0 {name=l51 lab=dout_mid}
C {devices/lab_pin.sym} 720 400 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=Mdoutpb L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l53 lab=dout_mid}
C {devices/lab_pin.sym} 680 500 0 0 {name=l54 lab=dstate_b}
C {devices/lab_pin.sym} 720 530 0 0 {name=l55 lab=dn}
C {devices/lab_pin.sym} 720 500 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=Mdoutna L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l57 lab=dn}
C {devices/lab_pin.sym} 680 600 0 0 {name=l58 lab=rst}
C {devices/lab_pin.sym} 720 630 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 720 600 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 600 0 0 {name=Mdoutnb L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 570 0 0 {name=l61 lab=dn}
C {devices/lab_pin.sym} 800 600 0 0 {name=l62 lab=dstate_b}
C {devices/lab_pin.sym} 840 630 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 840 600 0 0 {name=l64 lab=vss}
T {rst_b clears the arm latch directly, so the reset need only outlast two gates} 100 300 0 0 0.2 0.2 {}
T {Kit cells are x1 drive unless noted, as their loads inside the cell are light} 100 340 0 0 0.2 0.2 {}
T {Reset path} 1000 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=Mbothpa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l66 lab=ustate_b}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l67 lab=both_mid}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l68 lab=vdd}
T {smaller than the output gates, so rst never beats up and dn} 1160 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=Mbothpb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l69 lab=both_mid}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l70 lab=dstate_b}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l71 lab=both}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=Mbothna L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l73 lab=both}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l74 lab=ustate_b}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -100 0 0 {name=Mbothnb L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -130 0 0 {name=l77 lab=both}
C {devices/lab_pin.sym} 1200 -100 0 0 {name=l78 lab=dstate_b}
C {devices/lab_pin.sym} 1240 -70 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l80 lab=vss}
C {sky130_stdcells/dlygate4sd1_1.sym} 1500 -200 0 0 {name=xdelay1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 -200 0 0 {name=l81 lab=both}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l82 lab=rst}
T {sets the up/dn overlap (reset pulse), about 300 ps at tt} 1260 -140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 0 0 0 {name=xenb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 0 0 0 {name=l83 lab=en}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l84 lab=en_b}
C {sky130_stdcells/nor2_2.sym} 1300 0 0 0 {name=xrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1240 -20 0 0 {name=l85 lab=rst}
C {devices/lab_pin.sym} 1240 20 0 0 {name=l86 lab=en_b}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l87 lab=rst_b}
T {x2 drive for six gate loads} 1240 50 0 0 0.2 0.2 {}
T {Offset window} 0 1000 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrtp_1.sym} 150 1100 0 0 {name=xwin VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 1080 0 0 {name=l88 lab=ref}
C {devices/lab_pin.sym} 60 1100 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 60 1120 0 0 {name=l90 lab=win_rst_b}
C {devices/lab_pin.sym} 240 1080 0 0 {name=l91 lab=win_q}
C {sky130_stdcells/inv_1.sym} 350 1080 0 0 {name=xwinb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 1080 0 0 {name=l92 lab=win_q}
C {devices/lab_pin.sym} 390 1080 0 0 {name=l93 lab=win_q_b}
C {sky130_stdcells/inv_2.sym} 550 1080 0 0 {name=xwinout VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 1080 0 0 {name=l94 lab=win_q_b}
C {devices/lab_pin.sym} 590 1080 0 0 {name=l95 lab=window}
C {sky130_stdcells/inv_1.sym} 550 1220 0 0 {name=xwindrv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 1220 0 0 {name=l96 lab=win_q_b}
C {devices/lab_pin.sym} 590 1220 0 0 {name=l97 lab=win_drive}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 1250 0 0 {name=Rwin L=35.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 1220 0 0 {name=l98 lab=win_drive}
C {devices/lab_pin.sym} 750 1280 0 0 {name=l99 lab=win_rc}
C {devices/lab_pin.sym} 730 1250 0 0 {name=l100 lab=vss}
T {T_os = 0.69 R C, about 7 ns} 780 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1320 0 0 {name=Cwin model=cap_mim_m3_1 W=11.0 L=11.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1290 0 0 {name=l101 lab=win_rc}
C {devices/lab_pin.sym} 900 1350 0 0 {name=l102 lab=vss}
T {about 250 fF} 930 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1320 0 0 {name=Mwin L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 1290 0 0 {name=l103 lab=win_rc}
C {devices/lab_pin.sym} 1030 1320 0 0 {name=l104 lab=win_q_b}
C {devices/lab_pin.sym} 1070 1350 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1070 1320 0 0 {name=l106 lab=vss}
T {empties Cwin within 1 ns of the window end} 1110 1310 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1250 1220 0 0 {name=xwinexp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 1220 0 0 {name=l107 lab=win_rc}
C {devices/lab_pin.sym} 1290 1220 0 0 {name=l108 lab=win_exp_b}
C {sky130_stdcells/and3_1.sym} 1450 1220 0 0 {name=xwinrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1390 1180 0 0 {name=l109 lab=en}
C {devices/lab_pin.sym} 1390 1220 0 0 {name=l110 lab=window_en}
C {devices/lab_pin.sym} 1390 1260 0 0 {name=l111 lab=win_exp_b}
C {devices/lab_pin.sym} 1510 1220 0 0 {name=l112 lab=win_rst_b}
T {Lock window} 0 1700 0 0 0.4 0.4 {}
C {sky130_stdcells/nor4b_1.sym} 150 1900 0 0 {name=xlatego VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 90 1840 0 0 {name=l113 lab=ustate_b}
C {devices/lab_pin.sym} 90 1880 0 0 {name=l114 lab=window}
C {devices/lab_pin.sym} 90 1920 0 0 {name=l115 lab=dstate}
C {devices/lab_pin.sym} 90 1960 0 0 {name=l116 lab=edge_b}
C {devices/lab_pin.sym} 210 1900 0 0 {name=l117 lab=late_go}
T {edge_b masks up setting before window rises} 90 1950 0 0 0.2 0.2 {}
C {sky130_stdcells/o21a_1.sym} 150 2150 0 0 {name=xearlygo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 70 2110 0 0 {name=l118 lab=window}
C {devices/lab_pin.sym} 70 2150 0 0 {name=l119 lab=dstate}
C {devices/lab_pin.sym} 70 2190 0 0 {name=l120 lab=ustate_b}
C {devices/lab_pin.sym} 230 2150 0 0 {name=l121 lab=early_go}
C {sky130_stdcells/inv_1.sym} 400 2250 0 0 {name=xearlyend VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 2250 0 0 {name=l122 lab=early_go}
C {devices/lab_pin.sym} 440 2250 0 0 {name=l123 lab=early_end}
T {late_go and early_go are never high together, so they share one delay line} -200 2320 0 0 0.2 0.2 {}
T {dstate bridges the gap in early_go while both latches reset} -200 2350 0 0 0.2 0.2 {}
C {sky130_stdcells/or3_1.sym} 400 2000 0 0 {name=xlockgo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 1960 0 0 {name=l124 lab=late_go}
C {devices/lab_pin.sym} 340 2000 0 0 {name=l125 lab=early_go}
C {devices/lab_pin.sym} 340 2040 0 0 {name=l126 lab=dstate}
C {devices/lab_pin.sym} 460 2000 0 0 {name=l127 lab=lock_go}
C {sky130_stdcells/dlygate4sd3_1.sym} 600 2450 0 0 {name=xlock1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 2450 0 0 {name=l128 lab=lock_go}
C {devices/lab_pin.sym} 640 2450 0 0 {name=l129 lab=lock_d1}
C {sky130_stdcells/dlygate4sd3_1.sym} 750 2450 0 0 {name=xlock2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 710 2450 0 0 {name=l130 lab=lock_d1}
C {devices/lab_pin.sym} 790 2450 0 0 {name=l131 lab=lock_d2}
C {sky130_stdcells/dlygate4sd3_1.sym} 900 2450 0 0 {name=xlock3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 2450 0 0 {name=l132 lab=lock_d2}
C {devices/lab_pin.sym} 940 2450 0 0 {name=l133 lab=lock_d3}
C {sky130_stdcells/dlygate4sd3_1.sym} 1050 2450 0 0 {name=xlock4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1010 2450 0 0 {name=l134 lab=lock_d3}
C {devices/lab_pin.sym} 1090 2450 0 0 {name=l135 lab=lock_d4}
C {sky130_stdcells/dlygate4sd3_1.sym} 1200 2450 0 0 {name=xlock5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 2450 0 0 {name=l136 lab=lock_d4}
C {devices/lab_pin.sym} 1240 2450 0 0 {name=l137 lab=lock_d5}
C {sky130_stdcells/dlygate4sd3_1.sym} 1350 2450 0 0 {name=xlock6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1310 2450 0 0 {name=l138 lab=lock_d5}
C {devices/lab_pin.sym} 1390 2450 0 0 {name=l139 lab=lock_d6}
C {sky130_stdcells/dlygate4sd3_1.sym} 1500 2450 0 0 {name=xlock7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 2450 0 0 {name=l140 lab=lock_d6}
C {devices/lab_pin.sym} 1540 2450 0 0 {name=l141 lab=lock_d7}
C {sky130_stdcells/dlygate4sd3_1.sym} 1650 2450 0 0 {name=xlock8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1610 2450 0 0 {name=l142 lab=lock_d7}
C {devices/lab_pin.sym} 1690 2450 0 0 {name=l143 lab=lock_d8}
C {sky130_stdcells/dlygate4sd3_1.sym} 1800 2450 0 0 {name=xlock9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1760 2450 0 0 {name=l144 lab=lock_d8}
C {devices/lab_pin.sym} 1840 2450 0 0 {name=l145 lab=lock_d9}
C {sky130_stdcells/dlygate4sd3_1.sym} 1950 2450 0 0 {name=xlock10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1910 2450 0 0 {name=l146 lab=lock_d9}
C {devices/lab_pin.sym} 1990 2450 0 0 {name=l147 lab=lock_d10}
C {sky130_stdcells/dlygate4sd3_1.sym} 2100 2450 0 0 {name=xlock11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 2450 0 0 {name=l148 lab=lock_d10}
C {devices/lab_pin.sym} 2140 2450 0 0 {name=l149 lab=lock_d11}
C {sky130_stdcells/dlygate4sd3_1.sym} 600 2570 0 0 {name=xlock12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 2570 0 0 {name=l150 lab=lock_d11}
C {devices/lab_pin.sym} 640 2570 0 0 {name=l151 lab=lock_d12}
C {sky130_stdcells/dlygate4sd3_1.sym} 750 2570 0 0 {name=xlock13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 710 2570 0 0 {name=l152 lab=lock_d12}
C {devices/lab_pin.sym} 790 2570 0 0 {name=l153 lab=lock_d13}
C {sky130_stdcells/dlygate4sd3_1.sym} 900 2570 0 0 {name=xlock14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 2570 0 0 {name=l154 lab=lock_d13}
C {devices/lab_pin.sym} 940 2570 0 0 {name=l155 lab=lock_d14}
C {sky130_stdcells/dlygate4sd3_1.sym} 1050 2570 0 0 {name=xlock15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1010 2570 0 0 {name=l156 lab=lock_d14}
C {devices/lab_pin.sym} 1090 2570 0 0 {name=l157 lab=lock_d15}
C {sky130_stdcells/dlygate4sd3_1.sym} 1200 2570 0 0 {name=xlock16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 2570 0 0 {name=l158 lab=lock_d15}
C {devices/lab_pin.sym} 1240 2570 0 0 {name=l159 lab=lock_d16}
C {sky130_stdcells/dlygate4sd3_1.sym} 1350 2570 0 0 {name=xlock17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1310 2570 0 0 {name=l160 lab=lock_d16}
C {devices/lab_pin.sym} 1390 2570 0 0 {name=l161 lab=lock_d17}
C {sky130_stdcells/dlygate4sd3_1.sym} 1500 2570 0 0 {name=xlock18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 2570 0 0 {name=l162 lab=lock_d17}
C {devices/lab_pin.sym} 1540 2570 0 0 {name=l163 lab=lock_d18}
C {sky130_stdcells/dlygate4sd3_1.sym} 1650 2570 0 0 {name=xlock19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1610 2570 0 0 {name=l164 lab=lock_d18}
C {devices/lab_pin.sym} 1690 2570 0 0 {name=l165 lab=lock_d19}
T {The dlygate4sd3_1 chain moves little over corners, unlike an RC} 600 2380 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 2100 1900 0 0 {name=xlatesel VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 1880 0 0 {name=l166 lab=lock_go}
C {devices/lab_pin.sym} 2060 1920 0 0 {name=l167 lab=lock_d15}
C {devices/lab_pin.sym} 2060 1960 0 0 {name=l168 lab=window_en}
C {devices/lab_pin.sym} 2140 1900 0 0 {name=l169 lab=late_old}
T {late taps short of early: late_go starts later} 2040 1950 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 2100 2200 0 0 {name=xearlysel VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 2180 0 0 {name=l170 lab=lock_d3}
C {devices/lab_pin.sym} 2060 2220 0 0 {name=l171 lab=lock_d19}
C {devices/lab_pin.sym} 2060 2260 0 0 {name=l172 lab=window_en}
C {devices/lab_pin.sym} 2140 2200 0 0 {name=l173 lab=early_old}
T {short taps: about 1.5 ns without the window} 2040 2250 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 2350 1900 0 0 {name=xlatehit VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2290 1880 0 0 {name=l174 lab=late_go}
C {devices/lab_pin.sym} 2290 1920 0 0 {name=l175 lab=late_old}
C {devices/lab_pin.sym} 2410 1900 0 0 {name=l176 lab=late_hit}
C {sky130_stdcells/dfrtp_1.sym} 2600 1900 0 0 {name=xlatelevel VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2510 1880 0 0 {name=l177 lab=div}
C {devices/lab_pin.sym} 2510 1900 0 0 {name=l178 lab=late_hit}
C {devices/lab_pin.sym} 2510 1920 0 0 {name=l179 lab=en}
C {devices/lab_pin.sym} 2690 1880 0 0 {name=l180 lab=late_level}
T {verdict of each div edge} 2540 1950 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 2600 2200 0 0 {name=xearlylevel VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2510 2180 0 0 {name=l181 lab=early_end}
C {devices/lab_pin.sym} 2510 2200 0 0 {name=l182 lab=early_old}
C {devices/lab_pin.sym} 2510 2220 0 0 {name=l183 lab=en}
C {devices/lab_pin.sym} 2690 2180 0 0 {name=l184 lab=early_level}
T {verdict at the end of early_go} 2540 2250 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 2850 1900 0 0 {name=xlatereg VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2760 1880 0 0 {name=l185 lab=ref}
C {devices/lab_pin.sym} 2760 1900 0 0 {name=l186 lab=late_level}
C {devices/lab_pin.sym} 2760 1920 0 0 {name=l187 lab=en}
C {devices/lab_pin.sym} 2940 1880 0 0 {name=l188 lab=late}
C {sky130_stdcells/dfrtp_1.sym} 2850 2200 0 0 {name=xearlyreg VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2760 2180 0 0 {name=l189 lab=ref}
C {devices/lab_pin.sym} 2760 2200 0 0 {name=l190 lab=early_level}
C {devices/lab_pin.sym} 2760 2220 0 0 {name=l191 lab=en}
C {devices/lab_pin.sym} 2940 2180 0 0 {name=l192 lab=early}
T {late and early give the verdict of the latest div edge, registered on the ref rising edge and held for one reference cycle} 2350 2450 0 0 0.2 0.2 {}
T {Ref edge mask} 0 2900 0 0 0.4 0.4 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 150 3000 0 0 {name=xedge1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 110 3000 0 0 {name=l193 lab=ref}
C {devices/lab_pin.sym} 190 3000 0 0 {name=l194 lab=ref_d1}
C {sky130_stdcells/dlygate4sd1_1.sym} 350 3000 0 0 {name=xedge2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 3000 0 0 {name=l195 lab=ref_d1}
C {devices/lab_pin.sym} 390 3000 0 0 {name=l196 lab=ref_d2}
C {sky130_stdcells/inv_1.sym} 550 3000 0 0 {name=xedge3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 3000 0 0 {name=l197 lab=ref_d2}
C {devices/lab_pin.sym} 590 3000 0 0 {name=l198 lab=ref_late_b}
C {sky130_stdcells/nand2_1.sym} 800 3000 0 0 {name=xedge VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 2980 0 0 {name=l199 lab=ref}
C {devices/lab_pin.sym} 740 3020 0 0 {name=l200 lab=ref_late_b}
C {devices/lab_pin.sym} 860 3000 0 0 {name=l201 lab=edge_b}
C {devices/capa.sym} 3400 -300 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 3400 -330 0 0 {name=l202 lab=both}
C {devices/lab_pin.sym} 3400 -270 0 0 {name=l203 lab=vss}
C {devices/capa.sym} 3480 -300 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} 3480 -330 0 0 {name=l204 lab=both_mid}
C {devices/lab_pin.sym} 3480 -270 0 0 {name=l205 lab=vss}
C {devices/capa.sym} 3560 -300 0 0 {name=Cw3 m=1 value=5f}
C {devices/lab_pin.sym} 3560 -330 0 0 {name=l206 lab=darm}
C {devices/lab_pin.sym} 3560 -270 0 0 {name=l207 lab=vss}
C {devices/capa.sym} 3640 -300 0 0 {name=Cw4 m=1 value=5f}
C {devices/lab_pin.sym} 3640 -330 0 0 {name=l208 lab=ddisarm}
C {devices/lab_pin.sym} 3640 -270 0 0 {name=l209 lab=vss}
C {devices/capa.sym} 3720 -300 0 0 {name=Cw5 m=1 value=5f}
C {devices/lab_pin.sym} 3720 -330 0 0 {name=l210 lab=dn}
C {devices/lab_pin.sym} 3720 -270 0 0 {name=l211 lab=vss}
C {devices/capa.sym} 3800 -300 0 0 {name=Cw6 m=1 value=5f}
C {devices/lab_pin.sym} 3800 -330 0 0 {name=l212 lab=dout_mid}
C {devices/lab_pin.sym} 3800 -270 0 0 {name=l213 lab=vss}
C {devices/capa.sym} 3880 -300 0 0 {name=Cw7 m=1 value=5f}
C {devices/lab_pin.sym} 3880 -330 0 0 {name=l214 lab=dset_b}
C {devices/lab_pin.sym} 3880 -270 0 0 {name=l215 lab=vss}
C {devices/capa.sym} 3960 -300 0 0 {name=Cw8 m=1 value=5f}
C {devices/lab_pin.sym} 3960 -330 0 0 {name=l216 lab=dstate}
C {devices/lab_pin.sym} 3960 -270 0 0 {name=l217 lab=vss}
C {devices/capa.sym} 4040 -300 0 0 {name=Cw9 m=1 value=5f}
C {devices/lab_pin.sym} 4040 -330 0 0 {name=l218 lab=dstate_b}
C {devices/lab_pin.sym} 4040 -270 0 0 {name=l219 lab=vss}
C {devices/capa.sym} 3400 -180 0 0 {name=Cw10 m=1 value=5f}
C {devices/lab_pin.sym} 3400 -210 0 0 {name=l220 lab=early}
C {devices/lab_pin.sym} 3400 -150 0 0 {name=l221 lab=vss}
C {devices/capa.sym} 3480 -180 0 0 {name=Cw11 m=1 value=5f}
C {devices/lab_pin.sym} 3480 -210 0 0 {name=l222 lab=early_end}
C {devices/lab_pin.sym} 3480 -150 0 0 {name=l223 lab=vss}
C {devices/capa.sym} 3560 -180 0 0 {name=Cw12 m=1 value=5f}
C {devices/lab_pin.sym} 3560 -210 0 0 {name=l224 lab=early_go}
C {devices/lab_pin.sym} 3560 -150 0 0 {name=l225 lab=vss}
C {devices/capa.sym} 3640 -180 0 0 {name=Cw13 m=1 value=5f}
C {devices/lab_pin.sym} 3640 -210 0 0 {name=l226 lab=early_level}
C {devices/lab_pin.sym} 3640 -150 0 0 {name=l227 lab=vss}
C {devices/capa.sym} 3720 -180 0 0 {name=Cw14 m=1 value=5f}
C {devices/lab_pin.sym} 3720 -210 0 0 {name=l228 lab=early_old}
C {devices/lab_pin.sym} 3720 -150 0 0 {name=l229 lab=vss}
C {devices/capa.sym} 3800 -180 0 0 {name=Cw15 m=1 value=5f}
C {devices/lab_pin.sym} 3800 -210 0 0 {name=l230 lab=edge_b}
C {devices/lab_pin.sym} 3800 -150 0 0 {name=l231 lab=vss}
C {devices/capa.sym} 3880 -180 0 0 {name=Cw16 m=1 value=5f}
C {devices/lab_pin.sym} 3880 -210 0 0 {name=l232 lab=en_b}
C {devices/lab_pin.sym} 3880 -150 0 0 {name=l233 lab=vss}
C {devices/capa.sym} 3960 -180 0 0 {name=Cw17 m=1 value=5f}
C {devices/lab_pin.sym} 3960 -210 0 0 {name=l234 lab=late}
C {devices/lab_pin.sym} 3960 -150 0 0 {name=l235 lab=vss}
C {devices/capa.sym} 4040 -180 0 0 {name=Cw18 m=1 value=5f}
C {devices/lab_pin.sym} 4040 -210 0 0 {name=l236 lab=late_go}
C {devices/lab_pin.sym} 4040 -150 0 0 {name=l237 lab=vss}
C {devices/capa.sym} 3400 -60 0 0 {name=Cw19 m=1 value=5f}
C {devices/lab_pin.sym} 3400 -90 0 0 {name=l238 lab=late_hit}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=l239 lab=vss}
C {devices/capa.sym} 3480 -60 0 0 {name=Cw20 m=1 value=5f}
C {devices/lab_pin.sym} 3480 -90 0 0 {name=l240 lab=late_level}
C {devices/lab_pin.sym} 3480 -30 0 0 {name=l241 lab=vss}
C {devices/capa.sym} 3560 -60 0 0 {name=Cw21 m=1 value=5f}
C {devices/lab_pin.sym} 3560 -90 0 0 {name=l242 lab=late_old}
C {devices/lab_pin.sym} 3560 -30 0 0 {name=l243 lab=vss}
C {devices/capa.sym} 3640 -60 0 0 {name=Cw22 m=1 value=5f}
C {devices/lab_pin.sym} 3640 -90 0 0 {name=l244 lab=lock_d1}
C {devices/lab_pin.sym} 3640 -30 0 0 {name=l245 lab=vss}
C {devices/capa.sym} 3720 -60 0 0 {name=Cw23 m=1 value=5f}
C {devices/lab_pin.sym} 3720 -90 0 0 {name=l246 lab=lock_d10}
C {devices/lab_pin.sym} 3720 -30 0 0 {name=l247 lab=vss}
C {devices/capa.sym} 3800 -60 0 0 {name=Cw24 m=1 value=5f}
C {devices/lab_pin.sym} 3800 -90 0 0 {name=l248 lab=lock_d11}
C {devices/lab_pin.sym} 3800 -30 0 0 {name=l249 lab=vss}
C {devices/capa.sym} 3880 -60 0 0 {name=Cw25 m=1 value=5f}
C {devices/lab_pin.sym} 3880 -90 0 0 {name=l250 lab=lock_d12}
C {devices/lab_pin.sym} 3880 -30 0 0 {name=l251 lab=vss}
C {devices/capa.sym} 3960 -60 0 0 {name=Cw26 m=1 value=5f}
C {devices/lab_pin.sym} 3960 -90 0 0 {name=l252 lab=lock_d13}
C {devices/lab_pin.sym} 3960 -30 0 0 {name=l253 lab=vss}
C {devices/capa.sym} 4040 -60 0 0 {name=Cw27 m=1 value=5f}
C {devices/lab_pin.sym} 4040 -90 0 0 {name=l254 lab=lock_d14}
C {devices/lab_pin.sym} 4040 -30 0 0 {name=l255 lab=vss}
C {devices/capa.sym} 3400 60 0 0 {name=Cw28 m=1 value=5f}
C {devices/lab_pin.sym} 3400 30 0 0 {name=l256 lab=lock_d15}
C {devices/lab_pin.sym} 3400 90 0 0 {name=l257 lab=vss}
C {devices/capa.sym} 3480 60 0 0 {name=Cw29 m=1 value=5f}
C {devices/lab_pin.sym} 3480 30 0 0 {name=l258 lab=lock_d16}
C {devices/lab_pin.sym} 3480 90 0 0 {name=l259 lab=vss}
C {devices/capa.sym} 3560 60 0 0 {name=Cw30 m=1 value=5f}
C {devices/lab_pin.sym} 3560 30 0 0 {name=l260 lab=lock_d17}
C {devices/lab_pin.sym} 3560 90 0 0 {name=l261 lab=vss}
C {devices/capa.sym} 3640 60 0 0 {name=Cw31 m=1 value=5f}
C {devices/lab_pin.sym} 3640 30 0 0 {name=l262 lab=lock_d18}
C {devices/lab_pin.sym} 3640 90 0 0 {name=l263 lab=vss}
C {devices/capa.sym} 3720 60 0 0 {name=Cw32 m=1 value=5f}
C {devices/lab_pin.sym} 3720 30 0 0 {name=l264 lab=lock_d19}
C {devices/lab_pin.sym} 3720 90 0 0 {name=l265 lab=vss}
C {devices/capa.sym} 3800 60 0 0 {name=Cw33 m=1 value=5f}
C {devices/lab_pin.sym} 3800 30 0 0 {name=l266 lab=lock_d2}
C {devices/lab_pin.sym} 3800 90 0 0 {name=l267 lab=vss}
C {devices/capa.sym} 3880 60 0 0 {name=Cw34 m=1 value=5f}
C {devices/lab_pin.sym} 3880 30 0 0 {name=l268 lab=lock_d3}
C {devices/lab_pin.sym} 3880 90 0 0 {name=l269 lab=vss}
C {devices/capa.sym} 3960 60 0 0 {name=Cw35 m=1 value=5f}
C {devices/lab_pin.sym} 3960 30 0 0 {name=l270 lab=lock_d4}
C {devices/lab_pin.sym} 3960 90 0 0 {name=l271 lab=vss}
C {devices/capa.sym} 4040 60 0 0 {name=Cw36 m=1 value=5f}
C {devices/lab_pin.sym} 4040 30 0 0 {name=l272 lab=lock_d5}
C {devices/lab_pin.sym} 4040 90 0 0 {name=l273 lab=vss}
C {devices/capa.sym} 3400 180 0 0 {name=Cw37 m=1 value=5f}
C {devices/lab_pin.sym} 3400 150 0 0 {name=l274 lab=lock_d6}
C {devices/lab_pin.sym} 3400 210 0 0 {name=l275 lab=vss}
C {devices/capa.sym} 3480 180 0 0 {name=Cw38 m=1 value=5f}
C {devices/lab_pin.sym} 3480 150 0 0 {name=l276 lab=lock_d7}
C {devices/lab_pin.sym} 3480 210 0 0 {name=l277 lab=vss}
C {devices/capa.sym} 3560 180 0 0 {name=Cw39 m=1 value=5f}
C {devices/lab_pin.sym} 3560 150 0 0 {name=l278 lab=lock_d8}
C {devices/lab_pin.sym} 3560 210 0 0 {name=l279 lab=vss}
C {devices/capa.sym} 3640 180 0 0 {name=Cw40 m=1 value=5f}
C {devices/lab_pin.sym} 3640 150 0 0 {name=l280 lab=lock_d9}
C {devices/lab_pin.sym} 3640 210 0 0 {name=l281 lab=vss}
C {devices/capa.sym} 3720 180 0 0 {name=Cw41 m=1 value=5f}
C {devices/lab_pin.sym} 3720 150 0 0 {name=l282 lab=lock_go}
C {devices/lab_pin.sym} 3720 210 0 0 {name=l283 lab=vss}
C {devices/capa.sym} 3800 180 0 0 {name=Cw42 m=1 value=5f}
C {devices/lab_pin.sym} 3800 150 0 0 {name=l284 lab=ref_d1}
C {devices/lab_pin.sym} 3800 210 0 0 {name=l285 lab=vss}
C {devices/capa.sym} 3880 180 0 0 {name=Cw43 m=1 value=5f}
C {devices/lab_pin.sym} 3880 150 0 0 {name=l286 lab=ref_d2}
C {devices/lab_pin.sym} 3880 210 0 0 {name=l287 lab=vss}
C {devices/capa.sym} 3960 180 0 0 {name=Cw44 m=1 value=5f}
C {devices/lab_pin.sym} 3960 150 0 0 {name=l288 lab=ref_late_b}
C {devices/lab_pin.sym} 3960 210 0 0 {name=l289 lab=vss}
C {devices/capa.sym} 4040 180 0 0 {name=Cw45 m=1 value=5f}
C {devices/lab_pin.sym} 4040 150 0 0 {name=l290 lab=rst}
C {devices/lab_pin.sym} 4040 210 0 0 {name=l291 lab=vss}
C {devices/capa.sym} 3400 300 0 0 {name=Cw46 m=1 value=5f}
C {devices/lab_pin.sym} 3400 270 0 0 {name=l292 lab=rst_b}
C {devices/lab_pin.sym} 3400 330 0 0 {name=l293 lab=vss}
C {devices/capa.sym} 3480 300 0 0 {name=Cw47 m=1 value=5f}
C {devices/lab_pin.sym} 3480 270 0 0 {name=l294 lab=uarm}
C {devices/lab_pin.sym} 3480 330 0 0 {name=l295 lab=vss}
C {devices/capa.sym} 3560 300 0 0 {name=Cw48 m=1 value=5f}
C {devices/lab_pin.sym} 3560 270 0 0 {name=l296 lab=udisarm}
C {devices/lab_pin.sym} 3560 330 0 0 {name=l297 lab=vss}
C {devices/capa.sym} 3640 300 0 0 {name=Cw49 m=1 value=5f}
C {devices/lab_pin.sym} 3640 270 0 0 {name=l298 lab=uout_mid}
C {devices/lab_pin.sym} 3640 330 0 0 {name=l299 lab=vss}
C {devices/capa.sym} 3720 300 0 0 {name=Cw50 m=1 value=5f}
C {devices/lab_pin.sym} 3720 270 0 0 {name=l300 lab=up}
C {devices/lab_pin.sym} 3720 330 0 0 {name=l301 lab=vss}
C {devices/capa.sym} 3800 300 0 0 {name=Cw51 m=1 value=5f}
C {devices/lab_pin.sym} 3800 270 0 0 {name=l302 lab=uset_b}
C {devices/lab_pin.sym} 3800 330 0 0 {name=l303 lab=vss}
C {devices/capa.sym} 3880 300 0 0 {name=Cw52 m=1 value=5f}
C {devices/lab_pin.sym} 3880 270 0 0 {name=l304 lab=ustate}
C {devices/lab_pin.sym} 3880 330 0 0 {name=l305 lab=vss}
C {devices/capa.sym} 3960 300 0 0 {name=Cw53 m=1 value=5f}
C {devices/lab_pin.sym} 3960 270 0 0 {name=l306 lab=ustate_b}
C {devices/lab_pin.sym} 3960 330 0 0 {name=l307 lab=vss}
C {devices/capa.sym} 4040 300 0 0 {name=Cw54 m=1 value=5f}
C {devices/lab_pin.sym} 4040 270 0 0 {name=l308 lab=win_drive}
C {devices/lab_pin.sym} 4040 330 0 0 {name=l309 lab=vss}
C {devices/capa.sym} 3400 420 0 0 {name=Cw55 m=1 value=5f}
C {devices/lab_pin.sym} 3400 390 0 0 {name=l310 lab=win_exp_b}
C {devices/lab_pin.sym} 3400 450 0 0 {name=l311 lab=vss}
C {devices/capa.sym} 3480 420 0 0 {name=Cw56 m=1 value=5f}
C {devices/lab_pin.sym} 3480 390 0 0 {name=l312 lab=win_q}
C {devices/lab_pin.sym} 3480 450 0 0 {name=l313 lab=vss}
C {devices/capa.sym} 3560 420 0 0 {name=Cw57 m=1 value=5f}
C {devices/lab_pin.sym} 3560 390 0 0 {name=l314 lab=win_q_b}
C {devices/lab_pin.sym} 3560 450 0 0 {name=l315 lab=vss}
C {devices/capa.sym} 3640 420 0 0 {name=Cw58 m=1 value=5f}
C {devices/lab_pin.sym} 3640 390 0 0 {name=l316 lab=win_rc}
C {devices/lab_pin.sym} 3640 450 0 0 {name=l317 lab=vss}
C {devices/capa.sym} 3720 420 0 0 {name=Cw59 m=1 value=5f}
C {devices/lab_pin.sym} 3720 390 0 0 {name=l318 lab=win_rst_b}
C {devices/lab_pin.sym} 3720 450 0 0 {name=l319 lab=vss}
C {devices/capa.sym} 3800 420 0 0 {name=Cw60 m=1 value=5f}
C {devices/lab_pin.sym} 3800 390 0 0 {name=l320 lab=window}
C {devices/lab_pin.sym} 3800 450 0 0 {name=l321 lab=vss}
T {Wire load, 5 fF a net} 3400 -380 0 0 0.4 0.4 {}
T {pfd.sch   tri-state PFD with offset window and lock flags} -400 -520 0 0 0.5 0.5 {}
