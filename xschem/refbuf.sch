v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -640 -760 400 -760 {}
L 4 -640 -700 400 -700 {}
T {refbuf.sch   MIM-coupled reference input buffer} -630 -745 0 0 0.35 0.35 {}
T {Enable} -600 -320 0 0 0.2 0.2 {}
T {Input coupling} -300 -420 0 0 0.2 0.2 {}
T {about 1 pF: 3 kOhm at 50 MHz} -160 -260 0 0 0.2 0.2 {}
T {about 51 kOhm: 80 ns settling} -160 40 0 0 0.2 0.2 {}
T {Trip-point replica} 0 -520 0 0 0.2 0.2 {}
T {wide: drop of a few mV} 60 -460 0 0 0.2 0.2 {}
T {stage 1 / 4} 60 -260 0 0 0.2 0.2 {}
T {Input stage} 260 -420 0 0 0.2 0.2 {}
T {L 0.3: gain and 40 uA} 320 -260 0 0 0.2 0.2 {}
T {Disable clamp} -300 300 0 0 0.2 0.2 {}
T {W 2: a within 0.15 V of vss} -140 340 0 0 0.2 0.2 {}
T {Output stages} 500 -420 0 0 0.2 0.2 {}
T {stage 1 ratio: same trip} 660 -360 0 0 0.2 0.2 {}
T {drives both outputs} 880 -360 0 0 0.2 0.2 {}
T {flop clock + 20 fF} 1100 -360 0 0 0.2 0.2 {}
T {clock tree 50 fF} 1320 -360 0 0 0.2 0.2 {}
C {devices/ipin.sym} -560 -560 0 0 {name=p_ref_in lab=ref_in}
C {devices/ipin.sym} -560 -520 0 0 {name=p_en lab=en}
C {devices/opin.sym} -560 -480 0 0 {name=p_ref lab=ref}
C {devices/opin.sym} -560 -440 0 0 {name=p_ref_clk lab=ref_clk}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -200 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -230 0 1 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -200 -170 0 1 {name=l10 sig_type=std_logic lab=ref_in}
C {sky130_fd_pr/res_high_po.sym} -200 100 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 70 0 1 {name=l11 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} -200 130 0 1 {name=l12 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -220 100 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l15 sig_type=std_logic lab=hrep}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l16 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M6 L=0.3 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l18 sig_type=std_logic lab=hrep}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l19 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l20 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M7 L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l22 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 20 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l24 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 20 0 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -200 0 0 {name=M2 L=0.3 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -230 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -170 0 1 {name=l27 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l28 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 280 -200 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M3 L=0.3 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l30 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 280 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 0 0 0 {name=l32 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 280 0 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 370 0 1 {name=l34 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -180 430 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 400 0 0 {name=l36 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -180 400 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M31 L=0.3 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l39 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l40 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M32 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l42 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l44 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 -300 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -330 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 -270 0 1 {name=l47 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 800 -300 0 0 {name=l48 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 840 -300 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 -100 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -130 0 1 {name=l50 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 840 -70 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l52 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -300 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l55 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l56 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -100 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l58 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l60 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -330 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -270 0 1 {name=l63 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l64 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1280 -300 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -100 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -130 0 1 {name=l66 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 1280 -70 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l68 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1280 -100 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 200 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 600 170 0 1 {name=l70 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 600 230 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/capa.sym} 680 200 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} 680 170 0 1 {name=l72 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 680 230 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/capa.sym} 760 200 0 0 {name=Cw3 m=1 value=5f}
C {devices/lab_pin.sym} 760 170 0 1 {name=l74 sig_type=std_logic lab=vm}
C {devices/lab_pin.sym} 760 230 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/capa.sym} 840 200 0 0 {name=Cw4 m=1 value=5f}
C {devices/lab_pin.sym} 840 170 0 1 {name=l76 sig_type=std_logic lab=hrep}
C {devices/lab_pin.sym} 840 230 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/capa.sym} 920 200 0 0 {name=Cw5 m=1 value=5f}
C {devices/lab_pin.sym} 920 170 0 1 {name=l78 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 920 230 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 200 0 0 {name=Cw6 m=1 value=5f}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l80 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1080 200 0 0 {name=Cw7 m=1 value=5f}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l82 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l83 sig_type=std_logic lab=vss}
