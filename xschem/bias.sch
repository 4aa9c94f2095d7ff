v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -640 -760 400 -760 {}
L 4 -640 -700 400 -700 {}
T {bias.sch   beta-multiplier bias with start-up} -630 -745 0 0 0.35 0.35 {}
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
C {devices/iopin.sym} -560 -440 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -560 -400 0 0 {name=p_vss lab=vss}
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
