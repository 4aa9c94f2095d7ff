v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -640 -760 2000 -760 {}
L 4 -640 -700 2000 -700 {}
T {bias.sch   beta-multiplier bias and V/R replica reference} -630 -745 0 0 0.35 0.35 {}
T {Enable} -600 -320 0 0 0.2 0.2 {}
T {min size: static} -440 -260 0 0 0.2 0.2 {}
T {Core} -200 -420 0 0 0.2 0.2 {}
T {1:1 with M4} -40 -360 0 0 0.2 0.2 {}
T {W/L 8: vbp near 0.6 V} 180 -360 0 0 0.2 0.2 {}
T {W/L 4: moderate inversion} -40 -160 0 0 0.2 0.2 {}
T {4 units: K = 4} 180 -160 0 0 0.2 0.2 {}
T {about 6.9 kOhm: 10 uA} 180 40 0 0 0.2 0.2 {}
T {Outputs} 380 -420 0 0 0.2 0.2 {}
T {1:1 with M4: 10 uA out} 460 -360 0 0 0.2 0.2 {}
T {Start-up and disable} -600 200 0 0 0.2 0.2 {}
T {two L=4 in series: weak} -440 240 0 0 0.2 0.2 {}
T {beats M10/M16 once vbn is up} -240 240 0 0 0.2 0.2 {}
T {pulls vbp low at start} -40 240 0 0 0.2 0.2 {}
T {min size: off state} 180 240 0 0 0.2 0.2 {}
T {off: vbp to vdd} -440 440 0 0 0.2 0.2 {}
T {off: vbn to vss} -240 440 0 0 0.2 0.2 {}
C {devices/ipin.sym} -560 -560 0 0 {name=p_en lab=en}
C {devices/opin.sym} -560 -520 0 0 {name=p_ibias_cp lab=ibias_cp}
C {devices/opin.sym} -560 -480 0 0 {name=p_ibias_vco lab=ibias_vco}
C {devices/opin.sym} -560 -440 0 0 {name=p_ibias_rep lab=ibias_rep}
C {devices/iopin.sym} -560 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -560 -360 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 -200 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -170 0 1 {name=l2 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -480 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 0 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -480 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -520 0 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -480 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=M3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 -300 0 0 {name=M4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 -270 0 1 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 140 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -130 0 1 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -80 -70 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 -100 0 0 {name=M2 L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -130 0 1 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 140 -70 0 1 {name=l22 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 140 -100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 140 100 0 0 {name=R1 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 70 0 1 {name=l25 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 140 130 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 100 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M5 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l29 sig_type=std_logic lab=ibias_cp}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M6 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l33 sig_type=std_logic lab=ibias_vco}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -500 300 0 0 {name=M10 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 270 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 330 0 1 {name=l37 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} -520 300 0 0 {name=l38 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -480 300 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -700 300 0 0 {name=M16 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 270 0 1 {name=l40 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} -680 330 0 1 {name=l41 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} -720 300 0 0 {name=l42 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -680 300 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 270 0 1 {name=l44 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} -280 330 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -320 300 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -280 300 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 300 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 270 0 1 {name=l48 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -80 330 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 300 0 0 {name=l50 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} -80 300 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 300 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 270 0 1 {name=l52 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 140 330 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 300 0 0 {name=l54 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 140 300 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 500 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 470 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 530 0 1 {name=l57 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -520 500 0 0 {name=l58 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -480 500 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 470 0 1 {name=l60 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -280 530 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -320 500 0 0 {name=l62 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -280 500 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 200 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 500 170 0 1 {name=l64 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 500 230 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/capa.sym} 580 200 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} 580 170 0 1 {name=l66 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 580 230 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/capa.sym} 660 200 0 0 {name=Cw3 m=1 value=5f}
C {devices/lab_pin.sym} 660 170 0 1 {name=l68 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 660 230 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/capa.sym} 740 200 0 0 {name=Cw4 m=1 value=5f}
C {devices/lab_pin.sym} 740 170 0 1 {name=l70 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 740 230 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 200 0 0 {name=Cw5 m=1 value=5f}
C {devices/lab_pin.sym} 820 170 0 1 {name=l72 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 820 230 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 200 0 0 {name=Cw6 m=1 value=5f}
C {devices/lab_pin.sym} 900 170 0 1 {name=l74 sig_type=std_logic lab=pull}
C {devices/lab_pin.sym} 900 230 0 1 {name=l75 sig_type=std_logic lab=vss}
T {Replica reference} 1100 -420 0 0 0.2 0.2 {}
T {VDD/2 over a res_high_po resistor, so Icp times Rb holds over the resistor corner} 1100 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 -300 0 0 {name=R2 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -330 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 -270 0 1 {name=l101 sig_type=std_logic lab=vhalf}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 -100 0 0 {name=R3 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -130 0 1 {name=l103 sig_type=std_logic lab=vhalf}
C {devices/lab_pin.sym} 1140 -70 0 1 {name=l104 sig_type=std_logic lab=vdiv}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l105 sig_type=std_logic lab=vss}
T {equal pair: VDD/2, about 4 uA} 1180 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 100 0 0 {name=M30 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l106 sig_type=std_logic lab=vdiv}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l108 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l109 sig_type=std_logic lab=vss}
T {wide: under 1 % of the divider} 1180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M33 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l111 sig_type=std_logic lab=amp_m}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l112 sig_type=std_logic lab=amp_m}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -300 0 0 {name=M34 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -330 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -270 0 1 {name=l115 sig_type=std_logic lab=vgr}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l116 sig_type=std_logic lab=amp_m}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=l117 sig_type=std_logic lab=vdd}
T {mirror load} 1440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -100 0 0 {name=M31 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l118 sig_type=std_logic lab=amp_m}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l119 sig_type=std_logic lab=amp_t}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l120 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -100 0 0 {name=M32 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -130 0 1 {name=l122 sig_type=std_logic lab=vgr}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l123 sig_type=std_logic lab=amp_t}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l124 sig_type=std_logic lab=vhalf}
C {devices/lab_pin.sym} 1580 -100 0 1 {name=l125 sig_type=std_logic lab=vss}
T {lvt pair: tail headroom at VDD/2} 1440 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 100 0 0 {name=M35 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 70 0 1 {name=l126 sig_type=std_logic lab=amp_t}
C {devices/lab_pin.sym} 1500 130 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l128 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1500 100 0 1 {name=l129 sig_type=std_logic lab=vss}
T {half of M1: 5 uA tail} 1540 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -300 0 0 {name=M36 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -330 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -270 0 1 {name=l131 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1740 -300 0 0 {name=l132 sig_type=std_logic lab=vgr}
C {devices/lab_pin.sym} 1780 -300 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {W/L 4: saturated at slow cold} 1820 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1780 -100 0 0 {name=R4 L=185 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1780 -130 0 1 {name=l134 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1780 -70 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 -100 0 0 {name=l136 sig_type=std_logic lab=vss}
T {about 87 kOhm, same kind as R4 and R5 of the loop filter: 10 uA} 1820 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -300 0 0 {name=M37 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -330 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -270 0 1 {name=l138 sig_type=std_logic lab=ibias_rep}
C {devices/lab_pin.sym} 1940 -300 0 0 {name=l139 sig_type=std_logic lab=vgr}
C {devices/lab_pin.sym} 1980 -300 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {1:1 with M36: ibias_rep} 2020 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -30 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 30 0 1 {name=l142 sig_type=std_logic lab=vgr}
T {0.2 pF: dominant pole of the V/R loop} 2000 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 200 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 170 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 230 0 1 {name=l144 sig_type=std_logic lab=vgr}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l145 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1980 200 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {off: output gate to vdd} 2020 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 400 0 0 {name=Cw7 m=1 value=5f}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l147 sig_type=std_logic lab=vhalf}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1180 400 0 0 {name=Cw8 m=1 value=5f}
C {devices/lab_pin.sym} 1180 370 0 1 {name=l149 sig_type=std_logic lab=vdiv}
C {devices/lab_pin.sym} 1180 430 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1260 400 0 0 {name=Cw9 m=1 value=5f}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l151 sig_type=std_logic lab=amp_m}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1340 400 0 0 {name=Cw10 m=1 value=5f}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l153 sig_type=std_logic lab=amp_t}
C {devices/lab_pin.sym} 1340 430 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1420 400 0 0 {name=Cw11 m=1 value=5f}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l155 sig_type=std_logic lab=vgr}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 400 0 0 {name=Cw12 m=1 value=5f}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l157 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l158 sig_type=std_logic lab=vss}
