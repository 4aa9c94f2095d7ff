v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=window}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=preset}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vcoarse}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=vc_low}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=vc_high}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
T {cp_coarse.sch   steered cascode coarse pump with range flags} -400 -450 0 0 0.4 0.4 {}
T {Bias} -60 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=nmir}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {about 9.5 kohm: the cascode
gates sit one IR drop above
the mirror gates} 50 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l4 lab=nmir}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 20 230 0 0 {name=l6 lab=nx0}
C {devices/lab_pin.sym} 20 200 0 0 {name=l7 lab=vss}
T {cascode of the input branch} 50 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l8 lab=nx0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l9 lab=nmir}
C {devices/lab_pin.sym} 20 430 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l11 lab=vss}
T {nMOS mirror unit, 10 uA from
the bias cell, L 1 for
matching} 50 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=pmir}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=px0}
C {devices/lab_pin.sym} 620 0 0 0 {name=l15 lab=vdd}
T {pMOS mirror unit, wide for
headroom at 32 uA and 125 C} 650 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M4 L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l16 lab=px0}
C {devices/lab_pin.sym} 580 200 0 0 {name=l17 lab=pcas}
C {devices/lab_pin.sym} 620 230 0 0 {name=l18 lab=pmir}
C {devices/lab_pin.sym} 620 200 0 0 {name=l19 lab=vdd}
T {pMOS cascode} 650 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 400 0 0 {name=R2 L=9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l20 lab=pmir}
C {devices/lab_pin.sym} 600 430 0 0 {name=l21 lab=pcas}
C {devices/lab_pin.sym} 580 400 0 0 {name=l22 lab=vss}
T {same drop as R1} 650 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M5 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l23 lab=pcas}
C {devices/lab_pin.sym} 580 600 0 0 {name=l24 lab=ibias}
C {devices/lab_pin.sym} 620 630 0 0 {name=l25 lab=nxf}
C {devices/lab_pin.sym} 620 600 0 0 {name=l26 lab=vss}
T {copy of the input branch feeds
the pMOS side} 650 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M6 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l27 lab=nxf}
C {devices/lab_pin.sym} 580 800 0 0 {name=l28 lab=nmir}
C {devices/lab_pin.sym} 620 830 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 620 800 0 0 {name=l30 lab=vss}
T {Switch drivers} 1140 -330 0 0 0.4 0.4 {}
T {Every switch pair is driven by a NAND with
en and the inverter after it, so one member
of each pair conducts at every instant.} 1140 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l32 lab=up}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l33 lab=upn}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l34 lab=vdd}
T {weak on purpose: the slow rise
lengthens the UP pulse by the
DN and offset inverter delay} 1250 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M8 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l36 lab=en}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l37 lab=upn}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M9 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l39 lab=upn}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l40 lab=up}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l41 lab=upn_m}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l42 lab=vss}
T {strong pull-down: the switch
turns on early in the slow
input edge} 1250 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M10 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l43 lab=upn_m}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l44 lab=en}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l48 lab=upn}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l49 lab=upa}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l50 lab=vdd}
T {dummy drive, after the main
switch} 1250 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l51 lab=upa}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l52 lab=upn}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M13 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l56 lab=dn}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l57 lab=dnn}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l58 lab=vdd}
T {DN: NAND drives the dummy, the
inverter the switch} 1750 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M14 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l60 lab=en}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l61 lab=dnn}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=M15 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l63 lab=dnn}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l64 lab=dn}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l65 lab=dnn_m}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=M16 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l67 lab=dnn_m}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l68 lab=en}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=M17 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 770 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l72 lab=dnn}
C {devices/lab_pin.sym} 1720 830 0 0 {name=l73 lab=dng}
C {devices/lab_pin.sym} 1720 800 0 0 {name=l74 lab=vdd}
T {sharp edge into a small switch
gate} 1750 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1000 0 0 {name=M18 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 970 0 0 {name=l75 lab=dng}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l76 lab=dnn}
C {devices/lab_pin.sym} 1720 1030 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1720 1000 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M19 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l80 lab=window}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l81 lab=osn}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l82 lab=vdd}
T {offset: as DN} 2250 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=M20 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l84 lab=en}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l85 lab=osn}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=M21 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l87 lab=osn}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l88 lab=window}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l89 lab=osn_m}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=M22 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l91 lab=osn_m}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l92 lab=en}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=M23 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 770 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l96 lab=osn}
C {devices/lab_pin.sym} 2220 830 0 0 {name=l97 lab=osg}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=M24 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 970 0 0 {name=l99 lab=osg}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l100 lab=osn}
C {devices/lab_pin.sym} 2220 1030 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l102 lab=vss}
T {Steered sources, 20 uA each} 2740 -330 0 0 0.4 0.4 {}
T {The current of a switched-off branch goes to
vdum, which the follower holds at vcoarse,
so the sources never stop and their drains
never move.} 2740 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M25 L=1 W=24 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l104 lab=pmir}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l105 lab=px1}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l106 lab=vdd}
T {UP source, x2 of the unit} 2850 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=M26 L=0.5 W=32 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l107 lab=px1}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l108 lab=pcas}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l109 lab=upd}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l110 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l111 lab=upd}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l112 lab=upn}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l113 lab=vcoarse}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l114 lab=vdd}
T {UP switch, W 2 for 80 mV drop
at 32 uA} 2850 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l115 lab=upd}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l116 lab=upa}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l117 lab=vdum}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l118 lab=vdd}
T {UP dummy, same as the switch} 2850 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 0 0 0 {name=M29 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l119 lab=vcoarse}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l120 lab=dng}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l121 lab=dnd}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l122 lab=vss}
T {DN switch, lvt and small so
that it turns on early in the
gate edge} 3350 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 200 0 0 {name=M30 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 170 0 0 {name=l123 lab=vdum}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l124 lab=dnn}
C {devices/lab_pin.sym} 3320 230 0 0 {name=l125 lab=dnd}
C {devices/lab_pin.sym} 3320 200 0 0 {name=l126 lab=vss}
T {DN dummy} 3350 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 400 0 0 {name=M31 L=0.5 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 370 0 0 {name=l127 lab=dnd}
C {devices/lab_pin.sym} 3280 400 0 0 {name=l128 lab=ibias}
C {devices/lab_pin.sym} 3320 430 0 0 {name=l129 lab=nx1}
C {devices/lab_pin.sym} 3320 400 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 600 0 0 {name=M32 L=1 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 570 0 0 {name=l131 lab=nx1}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l132 lab=nmir}
C {devices/lab_pin.sym} 3320 630 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 3320 600 0 0 {name=l134 lab=vss}
T {DN sink, x2 of the unit} 3350 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 0 0 0 {name=M33 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3820 -30 0 0 {name=l135 lab=vcoarse}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l136 lab=osg}
C {devices/lab_pin.sym} 3820 30 0 0 {name=l137 lab=osd}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l138 lab=vss}
T {offset switch, as DN} 3850 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 200 0 0 {name=M34 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3820 170 0 0 {name=l139 lab=vdum}
C {devices/lab_pin.sym} 3780 200 0 0 {name=l140 lab=osn}
C {devices/lab_pin.sym} 3820 230 0 0 {name=l141 lab=osd}
C {devices/lab_pin.sym} 3820 200 0 0 {name=l142 lab=vss}
T {offset dummy} 3850 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 400 0 0 {name=M35 L=0.5 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 370 0 0 {name=l143 lab=osd}
C {devices/lab_pin.sym} 3780 400 0 0 {name=l144 lab=ibias}
C {devices/lab_pin.sym} 3820 430 0 0 {name=l145 lab=nx2}
C {devices/lab_pin.sym} 3820 400 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 600 0 0 {name=M36 L=1 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 570 0 0 {name=l147 lab=nx2}
C {devices/lab_pin.sym} 3780 600 0 0 {name=l148 lab=nmir}
C {devices/lab_pin.sym} 3820 630 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 3820 600 0 0 {name=l150 lab=vss}
T {offset sink, x2 of the unit} 3850 560 0 0 0.2 0.2 {}
T {Dummy-node follower} 4340 -330 0 0 0.4 0.4 {}
T {Native input pair, so the input range
reaches 0.4 V, and a pMOS output stage that
supplies the 20 to 40 uA that the dummies
draw.} 4340 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 0 0 0 {name=M37 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4420 -30 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l152 lab=fd1}
C {devices/lab_pin.sym} 4420 30 0 0 {name=l153 lab=fd1}
C {devices/lab_pin.sym} 4420 0 0 0 {name=l154 lab=vdd}
T {lvt load: keeps the pair out
of triode at vcoarse 1.3 V,
1.71 V supply} 4450 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4400 200 0 0 {name=M38 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 4420 170 0 0 {name=l155 lab=fd1}
C {devices/lab_pin.sym} 4380 200 0 0 {name=l156 lab=vdum}
C {devices/lab_pin.sym} 4420 230 0 0 {name=l157 lab=ft}
C {devices/lab_pin.sym} 4420 200 0 0 {name=l158 lab=vss}
T {native, longest L of the model} 4450 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 400 0 0 {name=M39 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 370 0 0 {name=l159 lab=ft}
C {devices/lab_pin.sym} 4380 400 0 0 {name=l160 lab=nmir}
C {devices/lab_pin.sym} 4420 430 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 4420 400 0 0 {name=l162 lab=vss}
T {tail, 10 uA} 4450 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 0 0 0 {name=M40 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l164 lab=fd1}
C {devices/lab_pin.sym} 4820 30 0 0 {name=l165 lab=fo1}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4800 200 0 0 {name=M41 L=0.9 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 170 0 0 {name=l167 lab=fo1}
C {devices/lab_pin.sym} 4780 200 0 0 {name=l168 lab=vcoarse}
C {devices/lab_pin.sym} 4820 230 0 0 {name=l169 lab=ft}
C {devices/lab_pin.sym} 4820 200 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5200 0 0 0 {name=M42 L=1 W=50 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5220 -30 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l172 lab=fo1}
C {devices/lab_pin.sym} 5220 30 0 0 {name=l173 lab=vdum}
C {devices/lab_pin.sym} 5220 0 0 0 {name=l174 lab=vdd}
T {output, x5 of the load for 25
uA at balance} 5250 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 200 0 0 {name=M43 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 170 0 0 {name=l175 lab=vdum}
C {devices/lab_pin.sym} 5180 200 0 0 {name=l176 lab=nmir}
C {devices/lab_pin.sym} 5220 230 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 5220 200 0 0 {name=l178 lab=vss}
T {5 uA floor, so the output
stage never cuts off} 5250 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 400 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5200 370 0 0 {name=l179 lab=fo1}
C {devices/lab_pin.sym} 5200 430 0 0 {name=l180 lab=vdum}
T {Miller compensation, 0.45 pF} 5250 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 600 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5200 570 0 0 {name=l181 lab=vdum}
C {devices/lab_pin.sym} 5200 630 0 0 {name=l182 lab=vss}
T {1 pF reservoir: a lone 20 uA
pulse of 1 ns moves vdum by 20
mV} 5250 560 0 0 0.2 0.2 {}
T {Preset to VDD/2} 5740 -330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 0 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 -30 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 5780 0 0 0 {name=l184 lab=preset}
C {devices/lab_pin.sym} 5820 30 0 0 {name=l185 lab=presetb}
C {devices/lab_pin.sym} 5820 0 0 0 {name=l186 lab=vdd}
T {minimum logic} 5850 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 200 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 170 0 0 {name=l187 lab=presetb}
C {devices/lab_pin.sym} 5780 200 0 0 {name=l188 lab=preset}
C {devices/lab_pin.sym} 5820 230 0 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 5820 200 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6200 0 0 0 {name=M46 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6220 -30 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 6180 0 0 0 {name=l192 lab=presetb}
C {devices/lab_pin.sym} 6220 30 0 0 {name=l193 lab=prt}
C {devices/lab_pin.sym} 6220 0 0 0 {name=l194 lab=vdd}
T {W 4 matches the nMOS switch
below, L 0.5 for low leakage
in hold} 6250 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6200 200 0 0 {name=R3 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6200 170 0 0 {name=l195 lab=prt}
C {devices/lab_pin.sym} 6200 230 0 0 {name=l196 lab=vcoarse}
C {devices/lab_pin.sym} 6180 200 0 0 {name=l197 lab=vss}
T {about 32 kohm a side: 1 us
into 60 pF} 6250 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6200 400 0 0 {name=R4 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6200 370 0 0 {name=l198 lab=vcoarse}
C {devices/lab_pin.sym} 6200 430 0 0 {name=l199 lab=prb}
C {devices/lab_pin.sym} 6180 400 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6200 600 0 0 {name=M47 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6220 570 0 0 {name=l201 lab=prb}
C {devices/lab_pin.sym} 6180 600 0 0 {name=l202 lab=preset}
C {devices/lab_pin.sym} 6220 630 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 6220 600 0 0 {name=l204 lab=vss}
T {Range flags} 6740 -330 0 0 0.4 0.4 {}
T {The ladder sets the thresholds as fractions
of VDD, 0.2365 VDD for vc_low and 0.736 VDD
for vc_high.} 6740 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6800 0 0 0 {name=R5 L=182.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6800 -30 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 6800 30 0 0 {name=l206 lab=vth_hi}
C {devices/lab_pin.sym} 6780 0 0 0 {name=l207 lab=vss}
T {0.264 of the ladder} 6850 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6800 200 0 0 {name=R6 L=343.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6800 170 0 0 {name=l208 lab=vth_hi}
C {devices/lab_pin.sym} 6800 230 0 0 {name=l209 lab=vth_lo}
C {devices/lab_pin.sym} 6780 200 0 0 {name=l210 lab=vss}
T {about 720 kohm in all, 2.5 uA} 6850 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6800 400 0 0 {name=R7 L=162.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6800 370 0 0 {name=l211 lab=vth_lo}
C {devices/lab_pin.sym} 6800 430 0 0 {name=l212 lab=vss}
C {devices/lab_pin.sym} 6780 400 0 0 {name=l213 lab=vss}
T {0.2365 of the ladder} 6850 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 0 0 0 {name=M48 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7220 -30 0 0 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 7180 0 0 0 {name=l215 lab=ha}
C {devices/lab_pin.sym} 7220 30 0 0 {name=l216 lab=ha}
C {devices/lab_pin.sym} 7220 0 0 0 {name=l217 lab=vdd}
T {vc_high: lvt loads leave the
pair room at ss and -40 C} 7250 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 200 0 0 {name=M49 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 170 0 0 {name=l218 lab=ha}
C {devices/lab_pin.sym} 7180 200 0 0 {name=l219 lab=vth_hi}
C {devices/lab_pin.sym} 7220 230 0 0 {name=l220 lab=ht}
C {devices/lab_pin.sym} 7220 200 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7200 400 0 0 {name=M50 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 370 0 0 {name=l222 lab=ht}
C {devices/lab_pin.sym} 7180 400 0 0 {name=l223 lab=nmir}
C {devices/lab_pin.sym} 7220 430 0 0 {name=l224 lab=vss}
C {devices/lab_pin.sym} 7220 400 0 0 {name=l225 lab=vss}
T {tail, a quarter of the unit} 7250 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7600 0 0 0 {name=M51 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7620 -30 0 0 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 7580 0 0 0 {name=l227 lab=ha}
C {devices/lab_pin.sym} 7620 30 0 0 {name=l228 lab=hb}
C {devices/lab_pin.sym} 7620 0 0 0 {name=l229 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7600 200 0 0 {name=M52 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7620 170 0 0 {name=l230 lab=hb}
C {devices/lab_pin.sym} 7580 200 0 0 {name=l231 lab=vcoarse}
C {devices/lab_pin.sym} 7620 230 0 0 {name=l232 lab=ht}
C {devices/lab_pin.sym} 7620 200 0 0 {name=l233 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8000 0 0 0 {name=M53 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8020 -30 0 0 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 7980 0 0 0 {name=l235 lab=hb}
C {devices/lab_pin.sym} 8020 30 0 0 {name=l236 lab=vc_high}
C {devices/lab_pin.sym} 8020 0 0 0 {name=l237 lab=vdd}
T {second stage, x2 of a load
against the sink} 8050 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 200 0 0 {name=M54 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 170 0 0 {name=l238 lab=vc_high}
C {devices/lab_pin.sym} 7980 200 0 0 {name=l239 lab=nmir}
C {devices/lab_pin.sym} 8020 230 0 0 {name=l240 lab=vss}
C {devices/lab_pin.sym} 8020 200 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7200 800 0 0 {name=M55 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 770 0 0 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 7180 800 0 0 {name=l243 lab=pmir}
C {devices/lab_pin.sym} 7220 830 0 0 {name=l244 lab=lt}
C {devices/lab_pin.sym} 7220 800 0 0 {name=l245 lab=vdd}
T {vc_low: pMOS pair for an input
near 0.4 V, tail a sixth of
the unit} 7250 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 1000 0 0 {name=M56 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 970 0 0 {name=l246 lab=lt}
C {devices/lab_pin.sym} 7180 1000 0 0 {name=l247 lab=vcoarse}
C {devices/lab_pin.sym} 7220 1030 0 0 {name=l248 lab=la}
C {devices/lab_pin.sym} 7220 1000 0 0 {name=l249 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7200 1200 0 0 {name=M57 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 1170 0 0 {name=l250 lab=la}
C {devices/lab_pin.sym} 7180 1200 0 0 {name=l251 lab=la}
C {devices/lab_pin.sym} 7220 1230 0 0 {name=l252 lab=vss}
C {devices/lab_pin.sym} 7220 1200 0 0 {name=l253 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7600 1000 0 0 {name=M58 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7620 970 0 0 {name=l254 lab=lt}
C {devices/lab_pin.sym} 7580 1000 0 0 {name=l255 lab=vth_lo}
C {devices/lab_pin.sym} 7620 1030 0 0 {name=l256 lab=lb}
C {devices/lab_pin.sym} 7620 1000 0 0 {name=l257 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7600 1200 0 0 {name=M59 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7620 1170 0 0 {name=l258 lab=lb}
C {devices/lab_pin.sym} 7580 1200 0 0 {name=l259 lab=la}
C {devices/lab_pin.sym} 7620 1230 0 0 {name=l260 lab=vss}
C {devices/lab_pin.sym} 7620 1200 0 0 {name=l261 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8000 800 0 0 {name=M60 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 770 0 0 {name=l262 lab=vdd}
C {devices/lab_pin.sym} 7980 800 0 0 {name=l263 lab=pmir}
C {devices/lab_pin.sym} 8020 830 0 0 {name=l264 lab=vc_low}
C {devices/lab_pin.sym} 8020 800 0 0 {name=l265 lab=vdd}
T {second-stage load, pulls
vc_low high below the
threshold} 8050 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 1000 0 0 {name=M61 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 970 0 0 {name=l266 lab=vc_low}
C {devices/lab_pin.sym} 7980 1000 0 0 {name=l267 lab=lb}
C {devices/lab_pin.sym} 8020 1030 0 0 {name=l268 lab=vss}
C {devices/lab_pin.sym} 8020 1000 0 0 {name=l269 lab=vss}
T {Wire load, 5 fF a net} 8540 -330 0 0 0.4 0.4 {}
C {devices/capa.sym} 8600 0 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 8600 -30 0 0 {name=l270 lab=nmir}
C {devices/lab_pin.sym} 8600 30 0 0 {name=l271 lab=vss}
C {devices/capa.sym} 8600 200 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} 8600 170 0 0 {name=l272 lab=nx0}
C {devices/lab_pin.sym} 8600 230 0 0 {name=l273 lab=vss}
C {devices/capa.sym} 8600 400 0 0 {name=Cw3 m=1 value=5f}
C {devices/lab_pin.sym} 8600 370 0 0 {name=l274 lab=nxf}
C {devices/lab_pin.sym} 8600 430 0 0 {name=l275 lab=vss}
C {devices/capa.sym} 8600 600 0 0 {name=Cw4 m=1 value=5f}
C {devices/lab_pin.sym} 8600 570 0 0 {name=l276 lab=pmir}
C {devices/lab_pin.sym} 8600 630 0 0 {name=l277 lab=vss}
C {devices/capa.sym} 8600 800 0 0 {name=Cw5 m=1 value=5f}
C {devices/lab_pin.sym} 8600 770 0 0 {name=l278 lab=pcas}
C {devices/lab_pin.sym} 8600 830 0 0 {name=l279 lab=vss}
C {devices/capa.sym} 8600 1000 0 0 {name=Cw6 m=1 value=5f}
C {devices/lab_pin.sym} 8600 970 0 0 {name=l280 lab=px0}
C {devices/lab_pin.sym} 8600 1030 0 0 {name=l281 lab=vss}
C {devices/capa.sym} 8600 1200 0 0 {name=Cw7 m=1 value=5f}
C {devices/lab_pin.sym} 8600 1170 0 0 {name=l282 lab=px1}
C {devices/lab_pin.sym} 8600 1230 0 0 {name=l283 lab=vss}
C {devices/capa.sym} 8600 1400 0 0 {name=Cw8 m=1 value=5f}
C {devices/lab_pin.sym} 8600 1370 0 0 {name=l284 lab=upd}
C {devices/lab_pin.sym} 8600 1430 0 0 {name=l285 lab=vss}
C {devices/capa.sym} 8600 1600 0 0 {name=Cw9 m=1 value=5f}
C {devices/lab_pin.sym} 8600 1570 0 0 {name=l286 lab=nx1}
C {devices/lab_pin.sym} 8600 1630 0 0 {name=l287 lab=vss}
C {devices/capa.sym} 8900 0 0 0 {name=Cw10 m=1 value=5f}
C {devices/lab_pin.sym} 8900 -30 0 0 {name=l288 lab=dnd}
C {devices/lab_pin.sym} 8900 30 0 0 {name=l289 lab=vss}
C {devices/capa.sym} 8900 200 0 0 {name=Cw11 m=1 value=5f}
C {devices/lab_pin.sym} 8900 170 0 0 {name=l290 lab=nx2}
C {devices/lab_pin.sym} 8900 230 0 0 {name=l291 lab=vss}
C {devices/capa.sym} 8900 400 0 0 {name=Cw12 m=1 value=5f}
C {devices/lab_pin.sym} 8900 370 0 0 {name=l292 lab=osd}
C {devices/lab_pin.sym} 8900 430 0 0 {name=l293 lab=vss}
C {devices/capa.sym} 8900 600 0 0 {name=Cw13 m=1 value=5f}
C {devices/lab_pin.sym} 8900 570 0 0 {name=l294 lab=upn}
C {devices/lab_pin.sym} 8900 630 0 0 {name=l295 lab=vss}
C {devices/capa.sym} 8900 800 0 0 {name=Cw14 m=1 value=5f}
C {devices/lab_pin.sym} 8900 770 0 0 {name=l296 lab=upa}
C {devices/lab_pin.sym} 8900 830 0 0 {name=l297 lab=vss}
C {devices/capa.sym} 8900 1000 0 0 {name=Cw15 m=1 value=5f}
C {devices/lab_pin.sym} 8900 970 0 0 {name=l298 lab=upn_m}
C {devices/lab_pin.sym} 8900 1030 0 0 {name=l299 lab=vss}
C {devices/capa.sym} 8900 1200 0 0 {name=Cw16 m=1 value=5f}
C {devices/lab_pin.sym} 8900 1170 0 0 {name=l300 lab=dnn}
C {devices/lab_pin.sym} 8900 1230 0 0 {name=l301 lab=vss}
C {devices/capa.sym} 8900 1400 0 0 {name=Cw17 m=1 value=5f}
C {devices/lab_pin.sym} 8900 1370 0 0 {name=l302 lab=dng}
C {devices/lab_pin.sym} 8900 1430 0 0 {name=l303 lab=vss}
C {devices/capa.sym} 8900 1600 0 0 {name=Cw18 m=1 value=5f}
C {devices/lab_pin.sym} 8900 1570 0 0 {name=l304 lab=dnn_m}
C {devices/lab_pin.sym} 8900 1630 0 0 {name=l305 lab=vss}
C {devices/capa.sym} 9200 0 0 0 {name=Cw19 m=1 value=5f}
C {devices/lab_pin.sym} 9200 -30 0 0 {name=l306 lab=osn}
C {devices/lab_pin.sym} 9200 30 0 0 {name=l307 lab=vss}
C {devices/capa.sym} 9200 200 0 0 {name=Cw20 m=1 value=5f}
C {devices/lab_pin.sym} 9200 170 0 0 {name=l308 lab=osg}
C {devices/lab_pin.sym} 9200 230 0 0 {name=l309 lab=vss}
C {devices/capa.sym} 9200 400 0 0 {name=Cw21 m=1 value=5f}
C {devices/lab_pin.sym} 9200 370 0 0 {name=l310 lab=osn_m}
C {devices/lab_pin.sym} 9200 430 0 0 {name=l311 lab=vss}
C {devices/capa.sym} 9200 600 0 0 {name=Cw22 m=1 value=5f}
C {devices/lab_pin.sym} 9200 570 0 0 {name=l312 lab=fd1}
C {devices/lab_pin.sym} 9200 630 0 0 {name=l313 lab=vss}
C {devices/capa.sym} 9200 800 0 0 {name=Cw23 m=1 value=5f}
C {devices/lab_pin.sym} 9200 770 0 0 {name=l314 lab=fo1}
C {devices/lab_pin.sym} 9200 830 0 0 {name=l315 lab=vss}
C {devices/capa.sym} 9200 1000 0 0 {name=Cw24 m=1 value=5f}
C {devices/lab_pin.sym} 9200 970 0 0 {name=l316 lab=ft}
C {devices/lab_pin.sym} 9200 1030 0 0 {name=l317 lab=vss}
C {devices/capa.sym} 9200 1200 0 0 {name=Cw25 m=1 value=5f}
C {devices/lab_pin.sym} 9200 1170 0 0 {name=l318 lab=vdum}
C {devices/lab_pin.sym} 9200 1230 0 0 {name=l319 lab=vss}
C {devices/capa.sym} 9200 1400 0 0 {name=Cw26 m=1 value=5f}
C {devices/lab_pin.sym} 9200 1370 0 0 {name=l320 lab=presetb}
C {devices/lab_pin.sym} 9200 1430 0 0 {name=l321 lab=vss}
C {devices/capa.sym} 9200 1600 0 0 {name=Cw27 m=1 value=5f}
C {devices/lab_pin.sym} 9200 1570 0 0 {name=l322 lab=prt}
C {devices/lab_pin.sym} 9200 1630 0 0 {name=l323 lab=vss}
C {devices/capa.sym} 9500 0 0 0 {name=Cw28 m=1 value=5f}
C {devices/lab_pin.sym} 9500 -30 0 0 {name=l324 lab=prb}
C {devices/lab_pin.sym} 9500 30 0 0 {name=l325 lab=vss}
C {devices/capa.sym} 9500 200 0 0 {name=Cw29 m=1 value=5f}
C {devices/lab_pin.sym} 9500 170 0 0 {name=l326 lab=vth_hi}
C {devices/lab_pin.sym} 9500 230 0 0 {name=l327 lab=vss}
C {devices/capa.sym} 9500 400 0 0 {name=Cw30 m=1 value=5f}
C {devices/lab_pin.sym} 9500 370 0 0 {name=l328 lab=vth_lo}
C {devices/lab_pin.sym} 9500 430 0 0 {name=l329 lab=vss}
C {devices/capa.sym} 9500 600 0 0 {name=Cw31 m=1 value=5f}
C {devices/lab_pin.sym} 9500 570 0 0 {name=l330 lab=ha}
C {devices/lab_pin.sym} 9500 630 0 0 {name=l331 lab=vss}
C {devices/capa.sym} 9500 800 0 0 {name=Cw32 m=1 value=5f}
C {devices/lab_pin.sym} 9500 770 0 0 {name=l332 lab=hb}
C {devices/lab_pin.sym} 9500 830 0 0 {name=l333 lab=vss}
C {devices/capa.sym} 9500 1000 0 0 {name=Cw33 m=1 value=5f}
C {devices/lab_pin.sym} 9500 970 0 0 {name=l334 lab=ht}
C {devices/lab_pin.sym} 9500 1030 0 0 {name=l335 lab=vss}
C {devices/capa.sym} 9500 1200 0 0 {name=Cw34 m=1 value=5f}
C {devices/lab_pin.sym} 9500 1170 0 0 {name=l336 lab=lt}
C {devices/lab_pin.sym} 9500 1230 0 0 {name=l337 lab=vss}
C {devices/capa.sym} 9500 1400 0 0 {name=Cw35 m=1 value=5f}
C {devices/lab_pin.sym} 9500 1370 0 0 {name=l338 lab=la}
C {devices/lab_pin.sym} 9500 1430 0 0 {name=l339 lab=vss}
C {devices/capa.sym} 9500 1600 0 0 {name=Cw36 m=1 value=5f}
C {devices/lab_pin.sym} 9500 1570 0 0 {name=l340 lab=lb}
C {devices/lab_pin.sym} 9500 1630 0 0 {name=l341 lab=vss}
