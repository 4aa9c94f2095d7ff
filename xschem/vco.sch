v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -1500 -1160 2700 -1160 {}
L 4 -1500 -1100 2700 -1100 {}
T {vco.sch   current-starved ring oscillator with band bank} -1490 -1145 0 0 0.35 0.35 {}
C {devices/ipin.sym} -1460 -1000 0 0 {name=p1 lab=vcoarse}
C {devices/ipin.sym} -1460 -960 0 0 {name=p2 lab=vfine}
C {devices/ipin.sym} -1460 -920 0 0 {name=p3 lab=band3}
C {devices/ipin.sym} -1460 -880 0 0 {name=p4 lab=band2}
C {devices/ipin.sym} -1460 -840 0 0 {name=p5 lab=band1}
C {devices/ipin.sym} -1460 -800 0 0 {name=p6 lab=band0}
C {devices/ipin.sym} -1460 -760 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -1460 -720 0 0 {name=p8 lab=ibias}
C {devices/opin.sym} -1460 -680 0 0 {name=p9 lab=clk}
C {devices/iopin.sym} -1460 -640 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -1460 -600 0 0 {name=p11 lab=vss}
T {Tuning currents into pb} -1220 -1040 0 0 0.3 0.3 {}
N -1160 -720 -1160 -690 {lab=ibias}
N -1200 -660 -1200 -720 {lab=ibias}
N -1200 -720 -1160 -720 {lab=ibias}
N -1160 -720 -1080 -720 {lab=ibias}
N -1080 -720 -1080 -660 {lab=ibias}
N -1080 -660 -1060 -660 {lab=ibias}
N -1160 -630 -1160 -600 {lab=vss}
N -1020 -760 -1020 -690 {lab=pb}
N -880 -760 -880 -690 {lab=pb}
N -740 -760 -740 -690 {lab=pb}
N -600 -760 -600 -690 {lab=pb}
N -1020 -630 -1020 -560 {lab=vn}
N -880 -630 -880 -560 {lab=vn}
N -740 -630 -740 -560 {lab=vn}
N -600 -630 -600 -560 {lab=vn}
N -1020 -560 -600 -560 {lab=vn}
N -820 -560 -820 -510 {lab=vn}
N -1020 -760 -440 -760 {lab=pb}
N -740 -830 -740 -760 {lab=pb}
N -580 -830 -580 -760 {lab=pb}
N -620 -860 -620 -800 {lab=pb}
N -620 -800 -580 -800 {lab=pb}
N -440 -830 -440 -760 {lab=pb}
C {devices/lab_pin.sym} -1160 -720 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} -1180 -660 0 0 {name=M6 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1160 -660 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1160 -600 0 0 {name=l3 sig_type=std_logic lab=vss}
T {sinks ibias} -1250 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1040 -660 0 0 {name=M5 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1020 -660 2 0 {name=l4 sig_type=std_logic lab=vss}
T {floor: 1:1,
never stops} -1060 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -660 0 0 {name=M1 L=1.0 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -920 -660 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -880 -660 2 0 {name=l6 sig_type=std_logic lab=vss}
T {fixed share:
f at vcoarse 0.4 V} -930 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -760 -660 0 0 {name=M2 L=0.5 W=0.88 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 -660 0 0 {name=l7 sig_type=std_logic lab=vcoarse}
C {devices/lab_pin.sym} -740 -660 2 0 {name=l8 sig_type=std_logic lab=vss}
T {coarse,
upper range} -735 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 -660 0 0 {name=M4 L=1.0 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -640 -660 0 0 {name=l9 sig_type=std_logic lab=vfine}
C {devices/lab_pin.sym} -600 -660 2 0 {name=l10 sig_type=std_logic lab=vss}
T {fine:
kf near 0.2 /V} -590 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -840 -480 0 0 {name=M7 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -860 -480 0 0 {name=l11 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -820 -480 2 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -820 -450 0 0 {name=l13 sig_type=std_logic lab=vss}
T {enable, wide for
a small drop} -780 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 -860 0 0 {name=M3 L=1.0 W=2.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 -860 0 0 {name=l14 sig_type=std_logic lab=vcoarse}
C {devices/lab_pin.sym} -740 -890 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -740 -860 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {coarse, lower range:
feeds pb, so M8 carries less} -900 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -860 0 0 {name=M8 L=0.7 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -890 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -580 -860 2 0 {name=l18 sig_type=std_logic lab=vdd}
T {lvt: keeps pb near 1 V} -640 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -460 -860 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -860 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -440 -890 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -440 -860 2 0 {name=l21 sig_type=std_logic lab=vdd}
T {stop: pb high} -470 -930 0 0 0.2 0.2 {}
T {Notes} -1220 -380 0 0 0.3 0.3 {}
T {The ring runs on a multiple of the current summed into pb, so its frequency follows vcoarse
and vfine as a fraction of itself.} -1220 -340 0 0 0.2 0.2 {}
T {A set band bit takes its share off the copy of pb into nb, and so off both starving currents,
by 4 % of code 0 for each code step. With the capacitor steps this holds the ratio between
neighbouring bands near 1.1 over all codes, where capacitors alone give 1.2 at code 0 and
1.05 at code 15. Each switch is twice as wide as its share, for a small drop.} -1220 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -440 -760 2 0 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -600 -560 2 0 {name=l300 sig_type=std_logic lab=vn}
T {Band current into nb} -320 -1070 0 0 0.3 0.3 {}
T {binary shares, off when the bit is set} -120 -1035 0 0 0.2 0.2 {}
N -220 -830 -220 -780 {lab=nb}
N -80 -930 -80 -890 {lab=s0}
N 60 -930 60 -890 {lab=s1}
N 200 -930 200 -890 {lab=s2}
N 340 -930 340 -890 {lab=s3}
N -80 -830 -80 -780 {lab=nb}
N 60 -830 60 -780 {lab=nb}
N 200 -830 200 -780 {lab=nb}
N 340 -830 340 -780 {lab=nb}
N -220 -780 560 -780 {lab=nb}
N 80 -780 80 -710 {lab=nb}
N 40 -680 40 -740 {lab=nb}
N 40 -740 80 -740 {lab=nb}
N 220 -780 220 -710 {lab=nb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 -860 0 0 {name=M9 L=0.7 W=6.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -260 -860 0 0 {name=l23 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -220 -890 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -860 2 0 {name=l25 sig_type=std_logic lab=vdd}
T {fixed copy:
code 15 keeps 40 %} -300 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -960 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -960 0 0 {name=l26 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} -80 -990 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -960 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -910 2 0 {name=l29 sig_type=std_logic lab=s0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -860 0 0 {name=M40 L=0.7 W=0.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {4 %} -75 -825 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -120 -860 0 0 {name=l30 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -80 -860 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 40 -960 0 0 {name=M45 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -960 0 0 {name=l32 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 60 -990 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 -960 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 -910 2 0 {name=l35 sig_type=std_logic lab=s1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -860 0 0 {name=M41 L=0.7 W=1.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {8 %} 65 -825 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -860 0 0 {name=l36 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 60 -860 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 180 -960 0 0 {name=M46 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 -960 0 0 {name=l38 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 200 -990 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -960 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -910 2 0 {name=l41 sig_type=std_logic lab=s2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -860 0 0 {name=M42 L=0.7 W=2.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {16 %} 205 -825 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 160 -860 0 0 {name=l42 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 200 -860 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 -960 0 0 {name=M47 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -960 0 0 {name=l44 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 340 -990 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -960 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -910 2 0 {name=l47 sig_type=std_logic lab=s3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -860 0 0 {name=M43 L=0.7 W=5.44 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {32 %} 345 -825 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -860 0 0 {name=l48 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 340 -860 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 60 -680 0 0 {name=M10 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -680 2 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -650 0 0 {name=l51 sig_type=std_logic lab=vss}
T {1:3 with M16, M20, M24} -20 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -680 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -680 0 0 {name=l52 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 220 -680 2 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -650 0 0 {name=l54 sig_type=std_logic lab=vss}
T {stop: nb low} 160 -620 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 -540 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 -540 0 0 {name=l55 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 240 -540 2 0 {name=l56 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 560 -780 2 0 {name=l57 sig_type=std_logic lab=nb}
T {Ring bias} 500 -1040 0 0 0.3 0.3 {}
N 560 -780 560 -680 {lab=nb}
N 560 -680 600 -680 {lab=nb}
N 640 -830 640 -710 {lab=pr}
N 600 -860 600 -810 {lab=pr}
N 600 -810 640 -810 {lab=pr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -860 0 0 {name=M48 L=0.7 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 -890 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -860 2 0 {name=l59 sig_type=std_logic lab=vdd}
T {as M8: 1:3 with M13, M17, M21} 510 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -680 0 0 {name=M49 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -680 2 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -650 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -760 2 0 {name=l62 sig_type=std_logic lab=pr}
T {1:1 with M10, so both
edges take the band share} 520 -620 0 0 0.2 0.2 {}
T {Ring} 820 -1040 0 0 0.3 0.3 {}
N 880 -870 880 -830 {lab=ps1}
N 880 -770 880 -740 {lab=x1}
N 880 -740 880 -710 {lab=x1}
N 880 -650 880 -610 {lab=ns1}
N 840 -800 800 -800 {lab=x3}
N 800 -800 800 -740 {lab=x3}
N 800 -740 800 -680 {lab=x3}
N 800 -680 840 -680 {lab=x3}
N 780 -740 800 -740 {lab=x3}
N 880 -740 1020 -740 {lab=x1}
N 1020 -770 1020 -740 {lab=x1}
N 1020 -740 1140 -740 {lab=x1}
C {devices/lab_pin.sym} 780 -740 0 0 {name=l63 sig_type=std_logic lab=x3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -900 0 0 {name=M13 L=0.7 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -900 0 0 {name=l64 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 880 -930 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -900 2 0 {name=l66 sig_type=std_logic lab=vdd}
T {2x min L: flicker} 900 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -800 0 0 {name=M14 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -800 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -850 2 0 {name=l68 sig_type=std_logic lab=ps1}
C {sky130_fd_pr/nfet_01v8.sym} 860 -680 0 0 {name=M15 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -680 2 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -630 2 0 {name=l70 sig_type=std_logic lab=ns1}
C {sky130_fd_pr/nfet_01v8.sym} 860 -580 0 0 {name=M16 L=0.3 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -580 0 0 {name=l71 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 880 -580 2 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -550 0 0 {name=l73 sig_type=std_logic lab=vss}
T {2x min L: flicker} 900 -560 0 0 0.2 0.2 {}
T {switches wide, so the
starving devices set the edges} 760 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l74 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 -830 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -800 2 0 {name=l76 sig_type=std_logic lab=vdd}
T {stop: x1 high} 960 -880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 -740 0 0 {name=l77 sig_type=std_logic lab=x1}
N 1220 -870 1220 -830 {lab=ps2}
N 1220 -770 1220 -740 {lab=x2}
N 1220 -740 1220 -710 {lab=x2}
N 1220 -650 1220 -610 {lab=ns2}
N 1180 -800 1140 -800 {lab=x1}
N 1140 -800 1140 -740 {lab=x1}
N 1140 -740 1140 -680 {lab=x1}
N 1140 -680 1180 -680 {lab=x1}
N 1220 -740 1360 -740 {lab=x2}
N 1360 -740 1360 -710 {lab=x2}
N 1360 -740 1480 -740 {lab=x2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -900 0 0 {name=M17 L=0.7 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l78 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 1220 -930 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -900 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=M18 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -800 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -850 2 0 {name=l82 sig_type=std_logic lab=ps2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -680 0 0 {name=M19 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -680 2 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -630 2 0 {name=l84 sig_type=std_logic lab=ns2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -580 0 0 {name=M20 L=0.3 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -580 0 0 {name=l85 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 -580 2 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -550 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -680 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -680 0 0 {name=l88 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1360 -680 2 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -650 0 0 {name=l90 sig_type=std_logic lab=vss}
T {stop: x2 low} 1300 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -740 0 0 {name=l91 sig_type=std_logic lab=x2}
N 1560 -870 1560 -830 {lab=ps3}
N 1560 -770 1560 -740 {lab=x3}
N 1560 -740 1560 -710 {lab=x3}
N 1560 -650 1560 -610 {lab=ns3}
N 1520 -800 1480 -800 {lab=x2}
N 1480 -800 1480 -740 {lab=x2}
N 1480 -740 1480 -680 {lab=x2}
N 1480 -680 1520 -680 {lab=x2}
N 1560 -740 1700 -740 {lab=x3}
N 1700 -770 1700 -740 {lab=x3}
N 1700 -740 1920 -740 {lab=x3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -900 0 0 {name=M21 L=0.7 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -900 0 0 {name=l92 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 1560 -930 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 -900 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -800 0 0 {name=M22 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -800 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 -850 2 0 {name=l96 sig_type=std_logic lab=ps3}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -680 0 0 {name=M23 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -680 2 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 -630 2 0 {name=l98 sig_type=std_logic lab=ns3}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -580 0 0 {name=M24 L=0.3 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -580 0 0 {name=l99 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1560 -580 2 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 -550 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -800 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -800 0 0 {name=l102 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1700 -830 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 -800 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {stop: x3 high} 1640 -880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1640 -740 0 0 {name=l105 sig_type=std_logic lab=x3}
T {Output buffer} 1880 -1040 0 0 0.3 0.3 {}
N 2000 -740 2040 -740 {lab=ob}
C {sky130_stdcells/inv_2.sym} 1960 -740 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_4.sym} 2080 -740 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2020 -740 0 0 {name=l106 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 2120 -740 2 0 {name=l107 sig_type=std_logic lab=clk}
T {about 30 fF load:
divider gate and outbuf} 1900 -680 0 0 0.2 0.2 {}
T {Band bank, code 0 fastest} 820 -500 0 0 0.3 0.3 {}
T {A set bit adds its capacitor to every stage node. Bits 0 and 1 are drawn above binary,
because the off switch leaves about 6 fF in series, which the small capacitors feel most.} 820 -470 0 0 0.2 0.2 {}
T {bit 0: 9 fF} 870 -420 0 0 0.2 0.2 {}
T {bit 1: 16 fF} 1070 -420 0 0 0.2 0.2 {}
T {bit 2: 31 fF} 1270 -420 0 0 0.2 0.2 {}
T {bit 3: 64 fF} 1470 -420 0 0 0.2 0.2 {}
T {switches scaled
with their capacitors} 1640 -340 0 0 0.2 0.2 {}
N 900 -330 900 -310 {lab=cb10}
N 1100 -330 1100 -310 {lab=cb11}
N 1300 -330 1300 -310 {lab=cb12}
N 1500 -330 1500 -310 {lab=cb13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -360 0 0 {name=C1 model=cap_mim_m3_1 W=1.97 L=1.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -390 0 0 {name=l108 sig_type=std_logic lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 880 -280 0 0 {name=M28 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -280 0 0 {name=l109 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 900 -280 2 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -250 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -320 2 0 {name=l112 sig_type=std_logic lab=cb10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -360 0 0 {name=C2 model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -390 0 0 {name=l113 sig_type=std_logic lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -280 0 0 {name=M29 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -280 0 0 {name=l114 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1100 -280 2 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -250 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -320 2 0 {name=l117 sig_type=std_logic lab=cb11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -360 0 0 {name=C3 model=cap_mim_m3_1 W=3.8 L=3.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -390 0 0 {name=l118 sig_type=std_logic lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -280 0 0 {name=M30 L=0.15 W=4.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -280 0 0 {name=l119 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1300 -280 2 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -250 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -320 2 0 {name=l122 sig_type=std_logic lab=cb12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -360 0 0 {name=C4 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -390 0 0 {name=l123 sig_type=std_logic lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -280 0 0 {name=M31 L=0.15 W=9.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -280 0 0 {name=l124 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 1500 -280 2 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -250 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -320 2 0 {name=l127 sig_type=std_logic lab=cb13}
N 900 -130 900 -110 {lab=cb20}
N 1100 -130 1100 -110 {lab=cb21}
N 1300 -130 1300 -110 {lab=cb22}
N 1500 -130 1500 -110 {lab=cb23}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -160 0 0 {name=C5 model=cap_mim_m3_1 W=1.97 L=1.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -190 0 0 {name=l128 sig_type=std_logic lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 880 -80 0 0 {name=M32 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -80 0 0 {name=l129 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 900 -80 2 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -50 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -120 2 0 {name=l132 sig_type=std_logic lab=cb20}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -160 0 0 {name=C6 model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -190 0 0 {name=l133 sig_type=std_logic lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -80 0 0 {name=M33 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -80 0 0 {name=l134 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1100 -80 2 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -50 0 0 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -120 2 0 {name=l137 sig_type=std_logic lab=cb21}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -160 0 0 {name=C7 model=cap_mim_m3_1 W=3.8 L=3.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -190 0 0 {name=l138 sig_type=std_logic lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -80 0 0 {name=M34 L=0.15 W=4.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -80 0 0 {name=l139 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1300 -80 2 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -50 0 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -120 2 0 {name=l142 sig_type=std_logic lab=cb22}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -160 0 0 {name=C8 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -190 0 0 {name=l143 sig_type=std_logic lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -80 0 0 {name=M35 L=0.15 W=9.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -80 0 0 {name=l144 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 1500 -80 2 0 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -50 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -120 2 0 {name=l147 sig_type=std_logic lab=cb23}
N 900 70 900 90 {lab=cb30}
N 1100 70 1100 90 {lab=cb31}
N 1300 70 1300 90 {lab=cb32}
N 1500 70 1500 90 {lab=cb33}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 40 0 0 {name=C9 model=cap_mim_m3_1 W=1.97 L=1.97 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 10 0 0 {name=l148 sig_type=std_logic lab=x3}
C {sky130_fd_pr/nfet_01v8.sym} 880 120 0 0 {name=M36 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 120 0 0 {name=l149 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 900 120 2 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 150 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 80 2 0 {name=l152 sig_type=std_logic lab=cb30}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 40 0 0 {name=C10 model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 10 0 0 {name=l153 sig_type=std_logic lab=x3}
C {sky130_fd_pr/nfet_01v8.sym} 1080 120 0 0 {name=M37 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l154 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1100 120 2 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 150 0 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 80 2 0 {name=l157 sig_type=std_logic lab=cb31}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 40 0 0 {name=C11 model=cap_mim_m3_1 W=3.8 L=3.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 10 0 0 {name=l158 sig_type=std_logic lab=x3}
C {sky130_fd_pr/nfet_01v8.sym} 1280 120 0 0 {name=M38 L=0.15 W=4.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 120 0 0 {name=l159 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1300 120 2 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 150 0 0 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 80 2 0 {name=l162 sig_type=std_logic lab=cb32}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 40 0 0 {name=C12 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 10 0 0 {name=l163 sig_type=std_logic lab=x3}
C {sky130_fd_pr/nfet_01v8.sym} 1480 120 0 0 {name=M39 L=0.15 W=9.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 120 0 0 {name=l164 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 1500 120 2 0 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 150 0 0 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 80 2 0 {name=l167 sig_type=std_logic lab=cb33}
T {Wire loads, 5 fF a net} 1880 -500 0 0 0.3 0.3 {}
C {devices/capa.sym} 1900 -400 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 1900 -430 0 0 {name=l200 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1900 -370 0 0 {name=l201 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1980 -400 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} 1980 -430 0 0 {name=l202 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1980 -370 0 0 {name=l203 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2060 -400 0 0 {name=Cw3 m=1 value=5f}
C {devices/lab_pin.sym} 2060 -430 0 0 {name=l204 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2060 -370 0 0 {name=l205 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2140 -400 0 0 {name=Cw4 m=1 value=5f}
C {devices/lab_pin.sym} 2140 -430 0 0 {name=l206 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2140 -370 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2220 -400 0 0 {name=Cw5 m=1 value=5f}
C {devices/lab_pin.sym} 2220 -430 0 0 {name=l208 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 2220 -370 0 0 {name=l209 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2300 -400 0 0 {name=Cw6 m=1 value=5f}
C {devices/lab_pin.sym} 2300 -430 0 0 {name=l210 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2300 -370 0 0 {name=l211 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2380 -400 0 0 {name=Cw7 m=1 value=5f}
C {devices/lab_pin.sym} 2380 -430 0 0 {name=l212 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 2380 -370 0 0 {name=l213 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2460 -400 0 0 {name=Cw8 m=1 value=5f}
C {devices/lab_pin.sym} 2460 -430 0 0 {name=l214 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 2460 -370 0 0 {name=l215 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1900 -280 0 0 {name=Cw9 m=1 value=5f}
C {devices/lab_pin.sym} 1900 -310 0 0 {name=l216 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 1900 -250 0 0 {name=l217 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1980 -280 0 0 {name=Cw10 m=1 value=5f}
C {devices/lab_pin.sym} 1980 -310 0 0 {name=l218 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 1980 -250 0 0 {name=l219 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2060 -280 0 0 {name=Cw11 m=1 value=5f}
C {devices/lab_pin.sym} 2060 -310 0 0 {name=l220 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 2060 -250 0 0 {name=l221 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2140 -280 0 0 {name=Cw12 m=1 value=5f}
C {devices/lab_pin.sym} 2140 -310 0 0 {name=l222 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 2140 -250 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2220 -280 0 0 {name=Cw13 m=1 value=5f}
C {devices/lab_pin.sym} 2220 -310 0 0 {name=l224 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 2220 -250 0 0 {name=l225 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2300 -280 0 0 {name=Cw14 m=1 value=5f}
C {devices/lab_pin.sym} 2300 -310 0 0 {name=l226 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 2300 -250 0 0 {name=l227 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2380 -280 0 0 {name=Cw15 m=1 value=5f}
C {devices/lab_pin.sym} 2380 -310 0 0 {name=l228 sig_type=std_logic lab=cb10}
C {devices/lab_pin.sym} 2380 -250 0 0 {name=l229 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2460 -280 0 0 {name=Cw16 m=1 value=5f}
C {devices/lab_pin.sym} 2460 -310 0 0 {name=l230 sig_type=std_logic lab=cb11}
C {devices/lab_pin.sym} 2460 -250 0 0 {name=l231 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1900 -160 0 0 {name=Cw17 m=1 value=5f}
C {devices/lab_pin.sym} 1900 -190 0 0 {name=l232 sig_type=std_logic lab=cb12}
C {devices/lab_pin.sym} 1900 -130 0 0 {name=l233 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1980 -160 0 0 {name=Cw18 m=1 value=5f}
C {devices/lab_pin.sym} 1980 -190 0 0 {name=l234 sig_type=std_logic lab=cb13}
C {devices/lab_pin.sym} 1980 -130 0 0 {name=l235 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2060 -160 0 0 {name=Cw19 m=1 value=5f}
C {devices/lab_pin.sym} 2060 -190 0 0 {name=l236 sig_type=std_logic lab=cb20}
C {devices/lab_pin.sym} 2060 -130 0 0 {name=l237 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2140 -160 0 0 {name=Cw20 m=1 value=5f}
C {devices/lab_pin.sym} 2140 -190 0 0 {name=l238 sig_type=std_logic lab=cb21}
C {devices/lab_pin.sym} 2140 -130 0 0 {name=l239 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2220 -160 0 0 {name=Cw21 m=1 value=5f}
C {devices/lab_pin.sym} 2220 -190 0 0 {name=l240 sig_type=std_logic lab=cb22}
C {devices/lab_pin.sym} 2220 -130 0 0 {name=l241 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2300 -160 0 0 {name=Cw22 m=1 value=5f}
C {devices/lab_pin.sym} 2300 -190 0 0 {name=l242 sig_type=std_logic lab=cb23}
C {devices/lab_pin.sym} 2300 -130 0 0 {name=l243 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2380 -160 0 0 {name=Cw23 m=1 value=5f}
C {devices/lab_pin.sym} 2380 -190 0 0 {name=l244 sig_type=std_logic lab=cb30}
C {devices/lab_pin.sym} 2380 -130 0 0 {name=l245 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2460 -160 0 0 {name=Cw24 m=1 value=5f}
C {devices/lab_pin.sym} 2460 -190 0 0 {name=l246 sig_type=std_logic lab=cb31}
C {devices/lab_pin.sym} 2460 -130 0 0 {name=l247 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1900 -40 0 0 {name=Cw25 m=1 value=5f}
C {devices/lab_pin.sym} 1900 -70 0 0 {name=l248 sig_type=std_logic lab=cb32}
C {devices/lab_pin.sym} 1900 -10 0 0 {name=l249 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1980 -40 0 0 {name=Cw26 m=1 value=5f}
C {devices/lab_pin.sym} 1980 -70 0 0 {name=l250 sig_type=std_logic lab=cb33}
C {devices/lab_pin.sym} 1980 -10 0 0 {name=l251 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2060 -40 0 0 {name=Cw27 m=1 value=5f}
C {devices/lab_pin.sym} 2060 -70 0 0 {name=l252 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} 2060 -10 0 0 {name=l253 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2140 -40 0 0 {name=Cw28 m=1 value=5f}
C {devices/lab_pin.sym} 2140 -70 0 0 {name=l254 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 2140 -10 0 0 {name=l255 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2220 -40 0 0 {name=Cw29 m=1 value=5f}
C {devices/lab_pin.sym} 2220 -70 0 0 {name=l256 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2220 -10 0 0 {name=l257 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2300 -40 0 0 {name=Cw30 m=1 value=5f}
C {devices/lab_pin.sym} 2300 -70 0 0 {name=l258 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2300 -10 0 0 {name=l259 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2380 -40 0 0 {name=Cw31 m=1 value=5f}
C {devices/lab_pin.sym} 2380 -70 0 0 {name=l260 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2380 -10 0 0 {name=l261 sig_type=std_logic lab=vss}
