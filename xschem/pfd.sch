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
T {sets the up/dn overlap (reset pulse), about 340 ps at tt} 1260 -140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 0 0 0 {name=xenb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1060 0 0 0 {name=l83 lab=en}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l84 lab=en_b}
C {sky130_stdcells/nor2_1.sym} 1300 0 0 0 {name=xrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1240 -20 0 0 {name=l85 lab=rst}
C {devices/lab_pin.sym} 1240 20 0 0 {name=l86 lab=en_b}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l87 lab=rst_b}
T {x1 drive: six gate loads, and the slower edge only lengthens the reset} 1240 50 0 0 0.2 0.2 {}
T {Offset window} 0 1000 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrtp_2.sym} 150 1100 0 0 {name=xwin VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 1080 0 0 {name=l88 lab=ref}
C {devices/lab_pin.sym} 60 1100 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 60 1120 0 0 {name=l90 lab=win_rst_b}
C {devices/lab_pin.sym} 240 1080 0 0 {name=l91 lab=window}
T {D tied high, so every ref rising edge opens the window} 60 1160 0 0 0.2 0.2 {}
T {x2 output drives the offset switch gates directly, with edges near those of up and dn} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 1100 0 0 {name=Mwinpre L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1070 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 430 1100 0 0 {name=l93 lab=window}
C {devices/lab_pin.sym} 470 1130 0 0 {name=l94 lab=win_rc}
C {devices/lab_pin.sym} 470 1100 0 0 {name=l95 lab=vdd}
T {narrow: recharges win_rc within 3 ns, and holds the window reset low for about 1.4 ns} 500 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1300 0 0 {name=Mwindis L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1270 0 0 {name=l96 lab=win_tail}
C {devices/lab_pin.sym} 430 1300 0 0 {name=l97 lab=window}
C {devices/lab_pin.sym} 470 1330 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 470 1300 0 0 {name=l99 lab=vss}
T {wide, so Rwin alone sets the slope} 500 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 1200 0 0 {name=Rwin L=28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 650 1170 0 0 {name=l100 lab=win_rc}
C {devices/lab_pin.sym} 650 1230 0 0 {name=l101 lab=win_tail}
C {devices/lab_pin.sym} 630 1200 0 0 {name=l102 lab=vss}
T {sets T_os with Mwincap, 7 ns at tt} 680 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 1200 0 0 {name=Mwincap L=6 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 1170 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 830 1200 0 0 {name=l104 lab=win_rc}
C {devices/lab_pin.sym} 870 1230 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 870 1200 0 0 {name=l106 lab=vss}
T {gate capacitance, about 250 fF, inverted over the whole swing: T_os spreads 1.4 times over corners, against 1.8 with a MIM capacitor} 900 1130 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 1100 1200 0 0 {name=xwinrst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1040 1160 0 0 {name=l107 lab=win_rc}
C {devices/lab_pin.sym} 1040 1200 0 0 {name=l108 lab=en}
C {devices/lab_pin.sym} 1040 1240 0 0 {name=l109 lab=window_en}
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l110 lab=win_rst_b}
T {win_rc falling through the input threshold ends the window, en or window_en low holds it off} 980 1280 0 0 0.2 0.2 {}
T {Lock flags} 0 1650 0 0 0.4 0.4 {}
T {late: up has been high longer than the late threshold at the div rising edge} 0 1700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1850 0 0 {name=Mlatepre L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1820 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 80 1850 0 0 {name=l112 lab=ustate}
C {devices/lab_pin.sym} 120 1880 0 0 {name=l113 lab=up_timer}
C {devices/lab_pin.sym} 120 1850 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1850 0 0 {name=Mlatebyp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l115 lab=late_mid}
C {devices/lab_pin.sym} 580 1850 0 0 {name=l116 lab=window_en_b}
C {devices/lab_pin.sym} 620 1880 0 0 {name=l117 lab=late_bot}
C {devices/lab_pin.sym} 620 1850 0 0 {name=l118 lab=vss}
C {sky130_stdcells/inv_1.sym} 450 1750 0 0 {name=xwenb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 410 1750 0 0 {name=l119 lab=window_en}
C {devices/lab_pin.sym} 490 1750 0 0 {name=l120 lab=window_en_b}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1850 0 0 {name=Rlateint L=13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1820 0 0 {name=l121 lab=up_timer}
C {devices/lab_pin.sym} 300 1880 0 0 {name=l122 lab=late_mid}
C {devices/lab_pin.sym} 280 1850 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1850 0 0 {name=Mlatedis L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1820 0 0 {name=l124 lab=late_bot}
C {devices/lab_pin.sym} 780 1850 0 0 {name=l125 lab=ustate}
C {devices/lab_pin.sym} 820 1880 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 820 1850 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 1850 0 0 {name=Mlatecap L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 1820 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 930 1850 0 0 {name=l129 lab=up_timer}
C {devices/lab_pin.sym} 970 1880 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 970 1850 0 0 {name=l131 lab=vss}
C {sky130_stdcells/inv_1.sym} 1150 1850 0 0 {name=xlatesense VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1110 1850 0 0 {name=l132 lab=up_timer}
C {devices/lab_pin.sym} 1190 1850 0 0 {name=l133 lab=up_aged}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 1850 0 0 {name=Rlatelong L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 1820 0 0 {name=l134 lab=late_mid}
C {devices/lab_pin.sym} 450 1880 0 0 {name=l135 lab=late_bot}
C {devices/lab_pin.sym} 430 1850 0 0 {name=l136 lab=vss}
T {about 15 ns from the ref edge with the window on} 380 1900 0 0 0.2 0.2 {}
T {restores up_timer as soon as up clears} 0 1920 0 0 0.2 0.2 {}
T {shorts Rlatelong with the window off} 560 1920 0 0 0.2 0.2 {}
T {1.5 ns with the window off} 240 1780 0 0 0.2 0.2 {}
T {wide, so the resistors alone set the slope} 760 1950 0 0 0.2 0.2 {}
T {gate capacitance, about 70 fF, inverted over the whole swing: it tracks the transistors, and the delay spreads far less over corners than with a MIM capacitor} 700 2090 0 0 0.2 0.2 {}
T {trips near vdd/2, so the threshold follows the supply} 1100 1780 0 0 0.2 0.2 {}
T {TSPC flip-flop: the clock stage outruns the output stage, so the output node droops by far less than the inverter threshold at the clock edge} 1380 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1800 0 0 {name=Mlated1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1770 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l138 lab=up_aged}
C {devices/lab_pin.sym} 1420 1830 0 0 {name=l139 lab=late_s1}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1900 0 0 {name=Mlatec1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1870 0 0 {name=l141 lab=late_s1}
C {devices/lab_pin.sym} 1380 1900 0 0 {name=l142 lab=div}
C {devices/lab_pin.sym} 1420 1930 0 0 {name=l143 lab=late_x}
C {devices/lab_pin.sym} 1420 1900 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2000 0 0 {name=Mlated2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1970 0 0 {name=l145 lab=late_x}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l146 lab=up_aged}
C {devices/lab_pin.sym} 1420 2030 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1650 1800 0 0 {name=Mlatec2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 1770 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1630 1800 0 0 {name=l150 lab=div}
C {devices/lab_pin.sym} 1670 1830 0 0 {name=l151 lab=late_y}
C {devices/lab_pin.sym} 1670 1800 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1650 1900 0 0 {name=Mlatex L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 1870 0 0 {name=l153 lab=late_y}
C {devices/lab_pin.sym} 1630 1900 0 0 {name=l154 lab=late_x}
C {devices/lab_pin.sym} 1670 1930 0 0 {name=l155 lab=late_s2}
C {devices/lab_pin.sym} 1670 1900 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 2000 0 0 {name=Mlatec3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 1970 0 0 {name=l157 lab=late_s2}
C {devices/lab_pin.sym} 1630 2000 0 0 {name=l158 lab=div}
C {devices/lab_pin.sym} 1670 2030 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1670 2000 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1800 0 0 {name=Mlatey1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1770 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1880 1800 0 0 {name=l162 lab=late_y}
C {devices/lab_pin.sym} 1920 1830 0 0 {name=l163 lab=late_z}
C {devices/lab_pin.sym} 1920 1800 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1900 0 0 {name=Mlatec4 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1870 0 0 {name=l165 lab=late_z}
C {devices/lab_pin.sym} 1880 1900 0 0 {name=l166 lab=div}
C {devices/lab_pin.sym} 1920 1930 0 0 {name=l167 lab=late_s3}
C {devices/lab_pin.sym} 1920 1900 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2000 0 0 {name=Mlatey2 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1970 0 0 {name=l169 lab=late_s3}
C {devices/lab_pin.sym} 1880 2000 0 0 {name=l170 lab=late_y}
C {devices/lab_pin.sym} 1920 2030 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1920 2000 0 0 {name=l172 lab=vss}
C {sky130_stdcells/inv_1.sym} 2150 1900 0 0 {name=xlateout VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2110 1900 0 0 {name=l173 lab=late_z}
C {devices/lab_pin.sym} 2190 1900 0 0 {name=l174 lab=late}
T {early: dn has been high longer than 1.5 ns at the ref rising edge} 0 2300 0 0 0.25 0.25 {}
T {the same timer as late without its long branch, and a little more resistance in place of Mlatebyp} 0 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2450 0 0 {name=Mearlypre L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2420 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 80 2450 0 0 {name=l176 lab=dstate}
C {devices/lab_pin.sym} 120 2480 0 0 {name=l177 lab=dn_timer}
C {devices/lab_pin.sym} 120 2450 0 0 {name=l178 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 2450 0 0 {name=Rearly L=14.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 2420 0 0 {name=l179 lab=dn_timer}
C {devices/lab_pin.sym} 300 2480 0 0 {name=l180 lab=early_bot}
C {devices/lab_pin.sym} 280 2450 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2450 0 0 {name=Mearlydis L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2420 0 0 {name=l182 lab=early_bot}
C {devices/lab_pin.sym} 780 2450 0 0 {name=l183 lab=dstate}
C {devices/lab_pin.sym} 820 2480 0 0 {name=l184 lab=vss}
C {devices/lab_pin.sym} 820 2450 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 2450 0 0 {name=Mearlycap L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 2420 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 930 2450 0 0 {name=l187 lab=dn_timer}
C {devices/lab_pin.sym} 970 2480 0 0 {name=l188 lab=vss}
C {devices/lab_pin.sym} 970 2450 0 0 {name=l189 lab=vss}
C {sky130_stdcells/inv_1.sym} 1150 2450 0 0 {name=xearlysense VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1110 2450 0 0 {name=l190 lab=dn_timer}
C {devices/lab_pin.sym} 1190 2450 0 0 {name=l191 lab=dn_aged}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2400 0 0 {name=Mearlyd1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2370 0 0 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l193 lab=dn_aged}
C {devices/lab_pin.sym} 1420 2430 0 0 {name=l194 lab=early_s1}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l195 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2500 0 0 {name=Mearlyc1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2470 0 0 {name=l196 lab=early_s1}
C {devices/lab_pin.sym} 1380 2500 0 0 {name=l197 lab=ref}
C {devices/lab_pin.sym} 1420 2530 0 0 {name=l198 lab=early_x}
C {devices/lab_pin.sym} 1420 2500 0 0 {name=l199 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2600 0 0 {name=Mearlyd2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2570 0 0 {name=l200 lab=early_x}
C {devices/lab_pin.sym} 1380 2600 0 0 {name=l201 lab=dn_aged}
C {devices/lab_pin.sym} 1420 2630 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 1420 2600 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1650 2400 0 0 {name=Mearlyc2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 2370 0 0 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 1630 2400 0 0 {name=l205 lab=ref}
C {devices/lab_pin.sym} 1670 2430 0 0 {name=l206 lab=early_y}
C {devices/lab_pin.sym} 1670 2400 0 0 {name=l207 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1650 2500 0 0 {name=Mearlyx L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 2470 0 0 {name=l208 lab=early_y}
C {devices/lab_pin.sym} 1630 2500 0 0 {name=l209 lab=early_x}
C {devices/lab_pin.sym} 1670 2530 0 0 {name=l210 lab=early_s2}
C {devices/lab_pin.sym} 1670 2500 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 2600 0 0 {name=Mearlyc3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 2570 0 0 {name=l212 lab=early_s2}
C {devices/lab_pin.sym} 1630 2600 0 0 {name=l213 lab=ref}
C {devices/lab_pin.sym} 1670 2630 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 1670 2600 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2400 0 0 {name=Mearlyy1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2370 0 0 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 1880 2400 0 0 {name=l217 lab=early_y}
C {devices/lab_pin.sym} 1920 2430 0 0 {name=l218 lab=early_z}
C {devices/lab_pin.sym} 1920 2400 0 0 {name=l219 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2500 0 0 {name=Mearlyc4 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2470 0 0 {name=l220 lab=early_z}
C {devices/lab_pin.sym} 1880 2500 0 0 {name=l221 lab=ref}
C {devices/lab_pin.sym} 1920 2530 0 0 {name=l222 lab=early_s3}
C {devices/lab_pin.sym} 1920 2500 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2600 0 0 {name=Mearlyy2 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2570 0 0 {name=l224 lab=early_s3}
C {devices/lab_pin.sym} 1880 2600 0 0 {name=l225 lab=early_y}
C {devices/lab_pin.sym} 1920 2630 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 1920 2600 0 0 {name=l227 lab=vss}
C {sky130_stdcells/inv_1.sym} 2150 2500 0 0 {name=xearlyout VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2110 2500 0 0 {name=l228 lab=early_z}
C {devices/lab_pin.sym} 2190 2500 0 0 {name=l229 lab=early}
T {stage sizes: y discharges through a stack twice as strong as the output stack, and Mlatey1 is narrow to keep y light} 1380 1750 0 0 0.2 0.2 {}
T {L=0.3 output stack: limits the droop of late_z while y falls} 1860 2060 0 0 0.2 0.2 {}
T {kit inverter: static drive of the logic input and wire} 2100 1960 0 0 0.2 0.2 {}
T {late changes at the div edge, early at the ref edge} 2100 1990 0 0 0.2 0.2 {}
T {TSPC flip-flop, sized as the late one} 1380 2350 0 0 0.2 0.2 {}
T {Wire load, 5 fF a net} 3400 -380 0 0 0.4 0.4 {}
C {devices/capa.sym} 3400 -300 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 3400 -330 0 0 {name=l230 lab=both}
C {devices/lab_pin.sym} 3400 -270 0 0 {name=l231 lab=vss}
C {devices/capa.sym} 3480 -300 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} 3480 -330 0 0 {name=l232 lab=both_mid}
C {devices/lab_pin.sym} 3480 -270 0 0 {name=l233 lab=vss}
C {devices/capa.sym} 3560 -300 0 0 {name=Cw3 m=1 value=5f}
C {devices/lab_pin.sym} 3560 -330 0 0 {name=l234 lab=rst}
C {devices/lab_pin.sym} 3560 -270 0 0 {name=l235 lab=vss}
C {devices/capa.sym} 3640 -300 0 0 {name=Cw4 m=1 value=5f}
C {devices/lab_pin.sym} 3640 -330 0 0 {name=l236 lab=rst_b}
C {devices/lab_pin.sym} 3640 -270 0 0 {name=l237 lab=vss}
C {devices/capa.sym} 3720 -300 0 0 {name=Cw5 m=1 value=5f}
C {devices/lab_pin.sym} 3720 -330 0 0 {name=l238 lab=en_b}
C {devices/lab_pin.sym} 3720 -270 0 0 {name=l239 lab=vss}
C {devices/capa.sym} 3800 -300 0 0 {name=Cw6 m=1 value=5f}
C {devices/lab_pin.sym} 3800 -330 0 0 {name=l240 lab=uarm}
C {devices/lab_pin.sym} 3800 -270 0 0 {name=l241 lab=vss}
C {devices/capa.sym} 3880 -300 0 0 {name=Cw7 m=1 value=5f}
C {devices/lab_pin.sym} 3880 -330 0 0 {name=l242 lab=udisarm}
C {devices/lab_pin.sym} 3880 -270 0 0 {name=l243 lab=vss}
C {devices/capa.sym} 3960 -300 0 0 {name=Cw8 m=1 value=5f}
C {devices/lab_pin.sym} 3960 -330 0 0 {name=l244 lab=uset_b}
C {devices/lab_pin.sym} 3960 -270 0 0 {name=l245 lab=vss}
C {devices/capa.sym} 4040 -300 0 0 {name=Cw9 m=1 value=5f}
C {devices/lab_pin.sym} 4040 -330 0 0 {name=l246 lab=ustate}
C {devices/lab_pin.sym} 4040 -270 0 0 {name=l247 lab=vss}
C {devices/capa.sym} 3400 -180 0 0 {name=Cw10 m=1 value=5f}
C {devices/lab_pin.sym} 3400 -210 0 0 {name=l248 lab=ustate_b}
C {devices/lab_pin.sym} 3400 -150 0 0 {name=l249 lab=vss}
C {devices/capa.sym} 3480 -180 0 0 {name=Cw11 m=1 value=5f}
C {devices/lab_pin.sym} 3480 -210 0 0 {name=l250 lab=uout_mid}
C {devices/lab_pin.sym} 3480 -150 0 0 {name=l251 lab=vss}
C {devices/capa.sym} 3560 -180 0 0 {name=Cw12 m=1 value=5f}
C {devices/lab_pin.sym} 3560 -210 0 0 {name=l252 lab=up}
C {devices/lab_pin.sym} 3560 -150 0 0 {name=l253 lab=vss}
C {devices/capa.sym} 3640 -180 0 0 {name=Cw13 m=1 value=5f}
C {devices/lab_pin.sym} 3640 -210 0 0 {name=l254 lab=darm}
C {devices/lab_pin.sym} 3640 -150 0 0 {name=l255 lab=vss}
C {devices/capa.sym} 3720 -180 0 0 {name=Cw14 m=1 value=5f}
C {devices/lab_pin.sym} 3720 -210 0 0 {name=l256 lab=ddisarm}
C {devices/lab_pin.sym} 3720 -150 0 0 {name=l257 lab=vss}
C {devices/capa.sym} 3800 -180 0 0 {name=Cw15 m=1 value=5f}
C {devices/lab_pin.sym} 3800 -210 0 0 {name=l258 lab=dset_b}
C {devices/lab_pin.sym} 3800 -150 0 0 {name=l259 lab=vss}
C {devices/capa.sym} 3880 -180 0 0 {name=Cw16 m=1 value=5f}
C {devices/lab_pin.sym} 3880 -210 0 0 {name=l260 lab=dstate}
C {devices/lab_pin.sym} 3880 -150 0 0 {name=l261 lab=vss}
C {devices/capa.sym} 3960 -180 0 0 {name=Cw17 m=1 value=5f}
C {devices/lab_pin.sym} 3960 -210 0 0 {name=l262 lab=dstate_b}
C {devices/lab_pin.sym} 3960 -150 0 0 {name=l263 lab=vss}
C {devices/capa.sym} 4040 -180 0 0 {name=Cw18 m=1 value=5f}
C {devices/lab_pin.sym} 4040 -210 0 0 {name=l264 lab=dout_mid}
C {devices/lab_pin.sym} 4040 -150 0 0 {name=l265 lab=vss}
C {devices/capa.sym} 3400 -60 0 0 {name=Cw19 m=1 value=5f}
C {devices/lab_pin.sym} 3400 -90 0 0 {name=l266 lab=dn}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=l267 lab=vss}
C {devices/capa.sym} 3480 -60 0 0 {name=Cw20 m=1 value=5f}
C {devices/lab_pin.sym} 3480 -90 0 0 {name=l268 lab=window}
C {devices/lab_pin.sym} 3480 -30 0 0 {name=l269 lab=vss}
C {devices/capa.sym} 3560 -60 0 0 {name=Cw21 m=1 value=5f}
C {devices/lab_pin.sym} 3560 -90 0 0 {name=l270 lab=win_rc}
C {devices/lab_pin.sym} 3560 -30 0 0 {name=l271 lab=vss}
C {devices/capa.sym} 3640 -60 0 0 {name=Cw22 m=1 value=5f}
C {devices/lab_pin.sym} 3640 -90 0 0 {name=l272 lab=win_tail}
C {devices/lab_pin.sym} 3640 -30 0 0 {name=l273 lab=vss}
C {devices/capa.sym} 3720 -60 0 0 {name=Cw23 m=1 value=5f}
C {devices/lab_pin.sym} 3720 -90 0 0 {name=l274 lab=win_rst_b}
C {devices/lab_pin.sym} 3720 -30 0 0 {name=l275 lab=vss}
C {devices/capa.sym} 3800 -60 0 0 {name=Cw24 m=1 value=5f}
C {devices/lab_pin.sym} 3800 -90 0 0 {name=l276 lab=up_timer}
C {devices/lab_pin.sym} 3800 -30 0 0 {name=l277 lab=vss}
C {devices/capa.sym} 3960 -60 0 0 {name=Cw26 m=1 value=5f}
C {devices/lab_pin.sym} 3960 -90 0 0 {name=l278 lab=late_mid}
C {devices/lab_pin.sym} 3960 -30 0 0 {name=l279 lab=vss}
C {devices/capa.sym} 4040 -60 0 0 {name=Cw27 m=1 value=5f}
C {devices/lab_pin.sym} 4040 -90 0 0 {name=l280 lab=up_aged}
C {devices/lab_pin.sym} 4040 -30 0 0 {name=l281 lab=vss}
C {devices/capa.sym} 3400 60 0 0 {name=Cw28 m=1 value=5f}
C {devices/lab_pin.sym} 3400 30 0 0 {name=l282 lab=late_s1}
C {devices/lab_pin.sym} 3400 90 0 0 {name=l283 lab=vss}
C {devices/capa.sym} 3480 60 0 0 {name=Cw29 m=1 value=5f}
C {devices/lab_pin.sym} 3480 30 0 0 {name=l284 lab=late_x}
C {devices/lab_pin.sym} 3480 90 0 0 {name=l285 lab=vss}
C {devices/capa.sym} 3560 60 0 0 {name=Cw30 m=1 value=5f}
C {devices/lab_pin.sym} 3560 30 0 0 {name=l286 lab=late_y}
C {devices/lab_pin.sym} 3560 90 0 0 {name=l287 lab=vss}
C {devices/capa.sym} 3640 60 0 0 {name=Cw31 m=1 value=5f}
C {devices/lab_pin.sym} 3640 30 0 0 {name=l288 lab=late_s2}
C {devices/lab_pin.sym} 3640 90 0 0 {name=l289 lab=vss}
C {devices/capa.sym} 3720 60 0 0 {name=Cw32 m=1 value=5f}
C {devices/lab_pin.sym} 3720 30 0 0 {name=l290 lab=late_z}
C {devices/lab_pin.sym} 3720 90 0 0 {name=l291 lab=vss}
C {devices/capa.sym} 3800 60 0 0 {name=Cw33 m=1 value=5f}
C {devices/lab_pin.sym} 3800 30 0 0 {name=l292 lab=late_s3}
C {devices/lab_pin.sym} 3800 90 0 0 {name=l293 lab=vss}
C {devices/capa.sym} 3880 60 0 0 {name=Cw34 m=1 value=5f}
C {devices/lab_pin.sym} 3880 30 0 0 {name=l294 lab=late}
C {devices/lab_pin.sym} 3880 90 0 0 {name=l295 lab=vss}
C {devices/capa.sym} 3960 60 0 0 {name=Cw35 m=1 value=5f}
C {devices/lab_pin.sym} 3960 30 0 0 {name=l296 lab=dn_timer}
C {devices/lab_pin.sym} 3960 90 0 0 {name=l297 lab=vss}
C {devices/capa.sym} 3400 180 0 0 {name=Cw37 m=1 value=5f}
C {devices/lab_pin.sym} 3400 150 0 0 {name=l298 lab=dn_aged}
C {devices/lab_pin.sym} 3400 210 0 0 {name=l299 lab=vss}
C {devices/capa.sym} 3480 180 0 0 {name=Cw38 m=1 value=5f}
C {devices/lab_pin.sym} 3480 150 0 0 {name=l300 lab=early_s1}
C {devices/lab_pin.sym} 3480 210 0 0 {name=l301 lab=vss}
C {devices/capa.sym} 3560 180 0 0 {name=Cw39 m=1 value=5f}
C {devices/lab_pin.sym} 3560 150 0 0 {name=l302 lab=early_x}
C {devices/lab_pin.sym} 3560 210 0 0 {name=l303 lab=vss}
C {devices/capa.sym} 3640 180 0 0 {name=Cw40 m=1 value=5f}
C {devices/lab_pin.sym} 3640 150 0 0 {name=l304 lab=early_y}
C {devices/lab_pin.sym} 3640 210 0 0 {name=l305 lab=vss}
C {devices/capa.sym} 3720 180 0 0 {name=Cw41 m=1 value=5f}
C {devices/lab_pin.sym} 3720 150 0 0 {name=l306 lab=early_s2}
C {devices/lab_pin.sym} 3720 210 0 0 {name=l307 lab=vss}
C {devices/capa.sym} 3800 180 0 0 {name=Cw42 m=1 value=5f}
C {devices/lab_pin.sym} 3800 150 0 0 {name=l308 lab=early_z}
C {devices/lab_pin.sym} 3800 210 0 0 {name=l309 lab=vss}
C {devices/capa.sym} 3880 180 0 0 {name=Cw43 m=1 value=5f}
C {devices/lab_pin.sym} 3880 150 0 0 {name=l310 lab=early_s3}
C {devices/lab_pin.sym} 3880 210 0 0 {name=l311 lab=vss}
C {devices/capa.sym} 3960 180 0 0 {name=Cw44 m=1 value=5f}
C {devices/lab_pin.sym} 3960 150 0 0 {name=l312 lab=early}
C {devices/lab_pin.sym} 3960 210 0 0 {name=l313 lab=vss}
C {devices/capa.sym} 3400 500 0 0 {name=Cw45 m=1 value=5f}
C {devices/lab_pin.sym} 3400 470 0 0 {name=l314 lab=late_bot}
C {devices/lab_pin.sym} 3400 530 0 0 {name=l315 lab=vss}
C {devices/capa.sym} 3480 500 0 0 {name=Cw46 m=1 value=5f}
C {devices/lab_pin.sym} 3480 470 0 0 {name=l316 lab=early_bot}
C {devices/lab_pin.sym} 3480 530 0 0 {name=l317 lab=vss}
C {devices/capa.sym} 3560 500 0 0 {name=Cw47 m=1 value=5f}
C {devices/lab_pin.sym} 3560 470 0 0 {name=l318 lab=window_en_b}
C {devices/lab_pin.sym} 3560 530 0 0 {name=l319 lab=vss}
T {pfd.sch   tri-state PFD with offset window and lock flags} -400 -520 0 0 0.5 0.5 {}
