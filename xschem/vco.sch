v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -800 -1060 1900 -1060 {}
L 4 -800 -1000 1900 -1000 {}
T {vco.sch   current-starved ring oscillator with band bank} -790 -1045 0 0 0.35 0.35 {}
C {devices/ipin.sym} -760 -900 0 0 {name=p1 lab=vcoarse}
C {devices/ipin.sym} -760 -860 0 0 {name=p2 lab=vfine}
C {devices/ipin.sym} -760 -820 0 0 {name=p3 lab=band3}
C {devices/ipin.sym} -760 -780 0 0 {name=p4 lab=band2}
C {devices/ipin.sym} -760 -740 0 0 {name=p5 lab=band1}
C {devices/ipin.sym} -760 -700 0 0 {name=p6 lab=band0}
C {devices/ipin.sym} -760 -660 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -760 -620 0 0 {name=p8 lab=ibias}
C {devices/opin.sym} -760 -580 0 0 {name=p9 lab=clk}
C {devices/iopin.sym} -760 -540 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -760 -500 0 0 {name=p11 lab=vss}
T {Tuning currents into pb} -560 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -800 0 0 {name=M1 L=1.0 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -830 0 0 {name=l1 lab=pb}
C {devices/lab_pin.sym} -480 -770 0 0 {name=l2 lab=vn}
C {devices/lab_pin.sym} -520 -800 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -480 -800 0 0 {name=l4 lab=vss}
T {fixed share: sets f at vcoarse 0.4 V} -450 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -640 0 0 {name=M2 L=0.5 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -670 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} -480 -610 0 0 {name=l6 lab=vn}
C {devices/lab_pin.sym} -520 -640 0 0 {name=l7 lab=vcoarse}
C {devices/lab_pin.sym} -480 -640 0 0 {name=l8 lab=vss}
T {coarse, upper half of range} -450 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -480 0 0 {name=M3 L=1.0 W=1.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -510 0 0 {name=l9 lab=pb}
C {devices/lab_pin.sym} -480 -450 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -520 -480 0 0 {name=l11 lab=vcoarse}
C {devices/lab_pin.sym} -480 -480 0 0 {name=l12 lab=vdd}
T {coarse below nMOS Vt: feeds pb, so M8 carries less} -450 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -320 0 0 {name=M4 L=1.0 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 -350 0 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} -480 -290 0 0 {name=l14 lab=vn}
C {devices/lab_pin.sym} -520 -320 0 0 {name=l15 lab=vfine}
C {devices/lab_pin.sym} -480 -320 0 0 {name=l16 lab=vss}
T {fine: kf near 0.2 /V} -450 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -160 0 0 {name=M5 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -190 0 0 {name=l17 lab=pb}
C {devices/lab_pin.sym} -480 -130 0 0 {name=l18 lab=vn}
C {devices/lab_pin.sym} -520 -160 0 0 {name=l19 lab=ibias}
C {devices/lab_pin.sym} -480 -160 0 0 {name=l20 lab=vss}
T {floor: 1:1 with M6, 10 uA} -450 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 0 0 0 {name=M6 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -30 0 0 {name=l21 lab=ibias}
C {devices/lab_pin.sym} -480 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -520 0 0 0 {name=l23 lab=ibias}
C {devices/lab_pin.sym} -480 0 0 0 {name=l24 lab=vss}
T {sinks ibias} -450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 160 0 0 {name=M7 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 130 0 0 {name=l25 lab=vn}
C {devices/lab_pin.sym} -480 190 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -520 160 0 0 {name=l27 lab=en}
C {devices/lab_pin.sym} -480 160 0 0 {name=l28 lab=vss}
T {enable, wide for a small drop} -450 140 0 0 0.2 0.2 {}
T {Mirrors} -560 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 360 0 0 {name=M8 L=0.7 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 330 0 0 {name=l29 lab=pb}
C {devices/lab_pin.sym} -480 390 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} -520 360 0 0 {name=l31 lab=pb}
C {devices/lab_pin.sym} -480 360 0 0 {name=l32 lab=vdd}
T {lvt: keeps pb near 1 V} -450 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 520 0 0 {name=M9 L=0.7 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 490 0 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} -480 550 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} -520 520 0 0 {name=l35 lab=pb}
C {devices/lab_pin.sym} -480 520 0 0 {name=l36 lab=vdd}
T {1:1 copy for nb} -450 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 680 0 0 {name=M10 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 650 0 0 {name=l37 lab=nb}
C {devices/lab_pin.sym} -480 710 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} -520 680 0 0 {name=l39 lab=nb}
C {devices/lab_pin.sym} -480 680 0 0 {name=l40 lab=vss}
T {1:3 with M16, M20, M24} -450 660 0 0 0.2 0.2 {}
T {Stop state} -560 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 880 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 850 0 0 {name=l41 lab=pb}
C {devices/lab_pin.sym} -480 910 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} -520 880 0 0 {name=l43 lab=en}
C {devices/lab_pin.sym} -480 880 0 0 {name=l44 lab=vdd}
T {min size: off state} -450 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 1040 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 1010 0 0 {name=l45 lab=nb}
C {devices/lab_pin.sym} -480 1070 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} -520 1040 0 0 {name=l47 lab=enb}
C {devices/lab_pin.sym} -480 1040 0 0 {name=l48 lab=vss}
T {min size: off state} -450 1020 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -460 1200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -500 1200 0 0 {name=l49 lab=en}
C {devices/lab_pin.sym} -420 1200 0 0 {name=l50 lab=enb}
T {Ring} 0 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -800 0 0 {name=M13 L=0.7 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -830 0 0 {name=l51 lab=ps1}
C {devices/lab_pin.sym} 80 -770 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 40 -800 0 0 {name=l53 lab=pb}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l54 lab=vdd}
T {2x min L: flicker, 1:3} 110 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -640 0 0 {name=M14 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -670 0 0 {name=l55 lab=x1}
C {devices/lab_pin.sym} 80 -610 0 0 {name=l56 lab=ps1}
C {devices/lab_pin.sym} 40 -640 0 0 {name=l57 lab=x3}
C {devices/lab_pin.sym} 80 -640 0 0 {name=l58 lab=vdd}
T {wide, so the starving devices set the edges} 110 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -480 0 0 {name=M15 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -510 0 0 {name=l59 lab=x1}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l60 lab=ns1}
C {devices/lab_pin.sym} 40 -480 0 0 {name=l61 lab=x3}
C {devices/lab_pin.sym} 80 -480 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 60 -320 0 0 {name=M16 L=0.3 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l63 lab=ns1}
C {devices/lab_pin.sym} 80 -290 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 40 -320 0 0 {name=l65 lab=nb}
C {devices/lab_pin.sym} 80 -320 0 0 {name=l66 lab=vss}
T {2x min L: flicker} 110 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -800 0 0 {name=M17 L=0.7 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -830 0 0 {name=l67 lab=ps2}
C {devices/lab_pin.sym} 500 -770 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 460 -800 0 0 {name=l69 lab=pb}
C {devices/lab_pin.sym} 500 -800 0 0 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 -640 0 0 {name=M18 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -670 0 0 {name=l71 lab=x2}
C {devices/lab_pin.sym} 500 -610 0 0 {name=l72 lab=ps2}
C {devices/lab_pin.sym} 460 -640 0 0 {name=l73 lab=x1}
C {devices/lab_pin.sym} 500 -640 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 -480 0 0 {name=M19 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -510 0 0 {name=l75 lab=x2}
C {devices/lab_pin.sym} 500 -450 0 0 {name=l76 lab=ns2}
C {devices/lab_pin.sym} 460 -480 0 0 {name=l77 lab=x1}
C {devices/lab_pin.sym} 500 -480 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 -320 0 0 {name=M20 L=0.3 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -350 0 0 {name=l79 lab=ns2}
C {devices/lab_pin.sym} 500 -290 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 460 -320 0 0 {name=l81 lab=nb}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -800 0 0 {name=M21 L=0.7 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -830 0 0 {name=l83 lab=ps3}
C {devices/lab_pin.sym} 920 -770 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l85 lab=pb}
C {devices/lab_pin.sym} 920 -800 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -640 0 0 {name=M22 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -670 0 0 {name=l87 lab=x3}
C {devices/lab_pin.sym} 920 -610 0 0 {name=l88 lab=ps3}
C {devices/lab_pin.sym} 880 -640 0 0 {name=l89 lab=x2}
C {devices/lab_pin.sym} 920 -640 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -480 0 0 {name=M23 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -510 0 0 {name=l91 lab=x3}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l92 lab=ns3}
C {devices/lab_pin.sym} 880 -480 0 0 {name=l93 lab=x2}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -320 0 0 {name=M24 L=0.3 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l95 lab=ns3}
C {devices/lab_pin.sym} 920 -290 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l97 lab=nb}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 60 -160 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -190 0 0 {name=l99 lab=x1}
C {devices/lab_pin.sym} 80 -130 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 40 -160 0 0 {name=l101 lab=en}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l102 lab=vdd}
T {en low: x1 high} 110 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -160 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -190 0 0 {name=l103 lab=x2}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l105 lab=enb}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l106 lab=vss}
T {en low: x2 low} 530 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -190 0 0 {name=l107 lab=x3}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l109 lab=en}
C {devices/lab_pin.sym} 920 -160 0 0 {name=l110 lab=vdd}
T {en low: x3 high} 950 -180 0 0 0.2 0.2 {}
T {Band bank, code 0 fastest} 0 -40 0 0 0.3 0.3 {}
T {A set bit adds its capacitor to every stage node, so frequency falls as the code rises.} 0 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 120 0 0 {name=C1 model=cap_mim_m3_1 W=2.83 L=2.83 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 90 0 0 {name=l111 lab=x1}
C {devices/lab_pin.sym} 80 150 0 0 {name=l112 lab=cb10}
T {16 fF} 110 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 240 0 0 {name=M28 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 210 0 0 {name=l113 lab=cb10}
C {devices/lab_pin.sym} 80 270 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 40 240 0 0 {name=l115 lab=band0}
C {devices/lab_pin.sym} 80 240 0 0 {name=l116 lab=vss}
T {scaled with its capacitor} 110 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 380 0 0 {name=C2 model=cap_mim_m3_1 W=4.00 L=4.00 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 350 0 0 {name=l117 lab=x1}
C {devices/lab_pin.sym} 80 410 0 0 {name=l118 lab=cb11}
T {32 fF} 110 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 500 0 0 {name=M29 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 470 0 0 {name=l119 lab=cb11}
C {devices/lab_pin.sym} 80 530 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 40 500 0 0 {name=l121 lab=band1}
C {devices/lab_pin.sym} 80 500 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 640 0 0 {name=C3 model=cap_mim_m3_1 W=5.66 L=5.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 610 0 0 {name=l123 lab=x1}
C {devices/lab_pin.sym} 80 670 0 0 {name=l124 lab=cb12}
T {64 fF} 110 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 760 0 0 {name=M30 L=0.15 W=4.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 730 0 0 {name=l125 lab=cb12}
C {devices/lab_pin.sym} 80 790 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 40 760 0 0 {name=l127 lab=band2}
C {devices/lab_pin.sym} 80 760 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 900 0 0 {name=C4 model=cap_mim_m3_1 W=8.00 L=8.00 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 870 0 0 {name=l129 lab=x1}
C {devices/lab_pin.sym} 80 930 0 0 {name=l130 lab=cb13}
T {128 fF} 110 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1020 0 0 {name=M31 L=0.15 W=9.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 990 0 0 {name=l131 lab=cb13}
C {devices/lab_pin.sym} 80 1050 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 40 1020 0 0 {name=l133 lab=band3}
C {devices/lab_pin.sym} 80 1020 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 120 0 0 {name=C5 model=cap_mim_m3_1 W=2.83 L=2.83 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 90 0 0 {name=l135 lab=x2}
C {devices/lab_pin.sym} 500 150 0 0 {name=l136 lab=cb20}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=M32 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 210 0 0 {name=l137 lab=cb20}
C {devices/lab_pin.sym} 500 270 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 460 240 0 0 {name=l139 lab=band0}
C {devices/lab_pin.sym} 500 240 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 380 0 0 {name=C6 model=cap_mim_m3_1 W=4.00 L=4.00 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 350 0 0 {name=l141 lab=x2}
C {devices/lab_pin.sym} 500 410 0 0 {name=l142 lab=cb21}
C {sky130_fd_pr/nfet_01v8.sym} 480 500 0 0 {name=M33 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 0 {name=l143 lab=cb21}
C {devices/lab_pin.sym} 500 530 0 0 {name=l144 lab=vss}
C {devices/lab_pin.sym} 460 500 0 0 {name=l145 lab=band1}
C {devices/lab_pin.sym} 500 500 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 640 0 0 {name=C7 model=cap_mim_m3_1 W=5.66 L=5.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 610 0 0 {name=l147 lab=x2}
C {devices/lab_pin.sym} 500 670 0 0 {name=l148 lab=cb22}
C {sky130_fd_pr/nfet_01v8.sym} 480 760 0 0 {name=M34 L=0.15 W=4.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 730 0 0 {name=l149 lab=cb22}
C {devices/lab_pin.sym} 500 790 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 460 760 0 0 {name=l151 lab=band2}
C {devices/lab_pin.sym} 500 760 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 900 0 0 {name=C8 model=cap_mim_m3_1 W=8.00 L=8.00 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 870 0 0 {name=l153 lab=x2}
C {devices/lab_pin.sym} 500 930 0 0 {name=l154 lab=cb23}
C {sky130_fd_pr/nfet_01v8.sym} 480 1020 0 0 {name=M35 L=0.15 W=9.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 990 0 0 {name=l155 lab=cb23}
C {devices/lab_pin.sym} 500 1050 0 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 460 1020 0 0 {name=l157 lab=band3}
C {devices/lab_pin.sym} 500 1020 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 120 0 0 {name=C9 model=cap_mim_m3_1 W=2.83 L=2.83 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 90 0 0 {name=l159 lab=x3}
C {devices/lab_pin.sym} 920 150 0 0 {name=l160 lab=cb30}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=M36 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 210 0 0 {name=l161 lab=cb30}
C {devices/lab_pin.sym} 920 270 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 880 240 0 0 {name=l163 lab=band0}
C {devices/lab_pin.sym} 920 240 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 380 0 0 {name=C10 model=cap_mim_m3_1 W=4.00 L=4.00 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 350 0 0 {name=l165 lab=x3}
C {devices/lab_pin.sym} 920 410 0 0 {name=l166 lab=cb31}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M37 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l167 lab=cb31}
C {devices/lab_pin.sym} 920 530 0 0 {name=l168 lab=vss}
C {devices/lab_pin.sym} 880 500 0 0 {name=l169 lab=band1}
C {devices/lab_pin.sym} 920 500 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 640 0 0 {name=C11 model=cap_mim_m3_1 W=5.66 L=5.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 610 0 0 {name=l171 lab=x3}
C {devices/lab_pin.sym} 920 670 0 0 {name=l172 lab=cb32}
C {sky130_fd_pr/nfet_01v8.sym} 900 760 0 0 {name=M38 L=0.15 W=4.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 0 {name=l173 lab=cb32}
C {devices/lab_pin.sym} 920 790 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 880 760 0 0 {name=l175 lab=band2}
C {devices/lab_pin.sym} 920 760 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 900 0 0 {name=C12 model=cap_mim_m3_1 W=8.00 L=8.00 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l177 lab=x3}
C {devices/lab_pin.sym} 920 930 0 0 {name=l178 lab=cb33}
C {sky130_fd_pr/nfet_01v8.sym} 900 1020 0 0 {name=M39 L=0.15 W=9.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 990 0 0 {name=l179 lab=cb33}
C {devices/lab_pin.sym} 920 1050 0 0 {name=l180 lab=vss}
C {devices/lab_pin.sym} 880 1020 0 0 {name=l181 lab=band3}
C {devices/lab_pin.sym} 920 1020 0 0 {name=l182 lab=vss}
T {Output buffer} 1400 -940 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} 1460 -800 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1420 -800 0 0 {name=l183 lab=x3}
C {devices/lab_pin.sym} 1500 -800 0 0 {name=l184 lab=ob}
C {sky130_stdcells/inv_4.sym} 1460 -640 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1420 -640 0 0 {name=l185 lab=ob}
C {devices/lab_pin.sym} 1500 -640 0 0 {name=l186 lab=clk}
T {about 30 fF load} 1420 -610 0 0 0.2 0.2 {}
T {Wire loads} 1400 -500 0 0 0.3 0.3 {}
C {devices/capa.sym} 1420 -380 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 1420 -410 0 0 {name=l187 lab=pb}
C {devices/lab_pin.sym} 1420 -350 0 0 {name=l188 lab=vss}
C {devices/capa.sym} 1500 -380 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} 1500 -410 0 0 {name=l189 lab=nb}
C {devices/lab_pin.sym} 1500 -350 0 0 {name=l190 lab=vss}
C {devices/capa.sym} 1580 -380 0 0 {name=Cw3 m=1 value=5f}
C {devices/lab_pin.sym} 1580 -410 0 0 {name=l191 lab=vn}
C {devices/lab_pin.sym} 1580 -350 0 0 {name=l192 lab=vss}
C {devices/capa.sym} 1660 -380 0 0 {name=Cw4 m=1 value=5f}
C {devices/lab_pin.sym} 1660 -410 0 0 {name=l193 lab=enb}
C {devices/lab_pin.sym} 1660 -350 0 0 {name=l194 lab=vss}
C {devices/capa.sym} 1740 -380 0 0 {name=Cw5 m=1 value=5f}
C {devices/lab_pin.sym} 1740 -410 0 0 {name=l195 lab=x1}
C {devices/lab_pin.sym} 1740 -350 0 0 {name=l196 lab=vss}
C {devices/capa.sym} 1820 -380 0 0 {name=Cw6 m=1 value=5f}
C {devices/lab_pin.sym} 1820 -410 0 0 {name=l197 lab=x2}
C {devices/lab_pin.sym} 1820 -350 0 0 {name=l198 lab=vss}
C {devices/capa.sym} 1900 -380 0 0 {name=Cw7 m=1 value=5f}
C {devices/lab_pin.sym} 1900 -410 0 0 {name=l199 lab=x3}
C {devices/lab_pin.sym} 1900 -350 0 0 {name=l200 lab=vss}
C {devices/capa.sym} 1420 -260 0 0 {name=Cw8 m=1 value=5f}
C {devices/lab_pin.sym} 1420 -290 0 0 {name=l201 lab=ps1}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l202 lab=vss}
C {devices/capa.sym} 1500 -260 0 0 {name=Cw9 m=1 value=5f}
C {devices/lab_pin.sym} 1500 -290 0 0 {name=l203 lab=ps2}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l204 lab=vss}
C {devices/capa.sym} 1580 -260 0 0 {name=Cw10 m=1 value=5f}
C {devices/lab_pin.sym} 1580 -290 0 0 {name=l205 lab=ps3}
C {devices/lab_pin.sym} 1580 -230 0 0 {name=l206 lab=vss}
C {devices/capa.sym} 1660 -260 0 0 {name=Cw11 m=1 value=5f}
C {devices/lab_pin.sym} 1660 -290 0 0 {name=l207 lab=ns1}
C {devices/lab_pin.sym} 1660 -230 0 0 {name=l208 lab=vss}
C {devices/capa.sym} 1740 -260 0 0 {name=Cw12 m=1 value=5f}
C {devices/lab_pin.sym} 1740 -290 0 0 {name=l209 lab=ns2}
C {devices/lab_pin.sym} 1740 -230 0 0 {name=l210 lab=vss}
C {devices/capa.sym} 1820 -260 0 0 {name=Cw13 m=1 value=5f}
C {devices/lab_pin.sym} 1820 -290 0 0 {name=l211 lab=ns3}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l212 lab=vss}
C {devices/capa.sym} 1900 -260 0 0 {name=Cw14 m=1 value=5f}
C {devices/lab_pin.sym} 1900 -290 0 0 {name=l213 lab=ob}
C {devices/lab_pin.sym} 1900 -230 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 1420 -140 0 0 {name=Cw15 m=1 value=5f}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l215 lab=cb10}
C {devices/lab_pin.sym} 1420 -110 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 1500 -140 0 0 {name=Cw16 m=1 value=5f}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l217 lab=cb11}
C {devices/lab_pin.sym} 1500 -110 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 1580 -140 0 0 {name=Cw17 m=1 value=5f}
C {devices/lab_pin.sym} 1580 -170 0 0 {name=l219 lab=cb12}
C {devices/lab_pin.sym} 1580 -110 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 1660 -140 0 0 {name=Cw18 m=1 value=5f}
C {devices/lab_pin.sym} 1660 -170 0 0 {name=l221 lab=cb13}
C {devices/lab_pin.sym} 1660 -110 0 0 {name=l222 lab=vss}
C {devices/capa.sym} 1740 -140 0 0 {name=Cw19 m=1 value=5f}
C {devices/lab_pin.sym} 1740 -170 0 0 {name=l223 lab=cb20}
C {devices/lab_pin.sym} 1740 -110 0 0 {name=l224 lab=vss}
C {devices/capa.sym} 1820 -140 0 0 {name=Cw20 m=1 value=5f}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l225 lab=cb21}
C {devices/lab_pin.sym} 1820 -110 0 0 {name=l226 lab=vss}
C {devices/capa.sym} 1900 -140 0 0 {name=Cw21 m=1 value=5f}
C {devices/lab_pin.sym} 1900 -170 0 0 {name=l227 lab=cb22}
C {devices/lab_pin.sym} 1900 -110 0 0 {name=l228 lab=vss}
C {devices/capa.sym} 1420 -20 0 0 {name=Cw22 m=1 value=5f}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l229 lab=cb23}
C {devices/lab_pin.sym} 1420 10 0 0 {name=l230 lab=vss}
C {devices/capa.sym} 1500 -20 0 0 {name=Cw23 m=1 value=5f}
C {devices/lab_pin.sym} 1500 -50 0 0 {name=l231 lab=cb30}
C {devices/lab_pin.sym} 1500 10 0 0 {name=l232 lab=vss}
C {devices/capa.sym} 1580 -20 0 0 {name=Cw24 m=1 value=5f}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l233 lab=cb31}
C {devices/lab_pin.sym} 1580 10 0 0 {name=l234 lab=vss}
C {devices/capa.sym} 1660 -20 0 0 {name=Cw25 m=1 value=5f}
C {devices/lab_pin.sym} 1660 -50 0 0 {name=l235 lab=cb32}
C {devices/lab_pin.sym} 1660 10 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 1740 -20 0 0 {name=Cw26 m=1 value=5f}
C {devices/lab_pin.sym} 1740 -50 0 0 {name=l237 lab=cb33}
C {devices/lab_pin.sym} 1740 10 0 0 {name=l238 lab=vss}
