v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -640 -760 400 -760 {}
L 4 -640 -700 400 -700 {}
T {outbuf.sch   tapered clock output driver} -630 -745 0 0 0.35 0.35 {}
T {Gate} -400 -420 0 0 0.2 0.2 {}
T {light load on in} -240 -360 0 0 0.2 0.2 {}
T {in on top: faster edge} -240 -160 0 0 0.2 0.2 {}
T {en low: x1 high, out low} -240 40 0 0 0.2 0.2 {}
T {Taper} 100 -420 0 0 0.2 0.2 {}
T {taper 3} 260 -360 0 0 0.2 0.2 {}
T {taper 3} 480 -360 0 0 0.2 0.2 {}
T {0.2 pF at 1 GHz} 700 -360 0 0 0.2 0.2 {}
C {devices/ipin.sym} -560 -560 0 0 {name=p_in lab=in}
C {devices/ipin.sym} -560 -520 0 0 {name=p_en lab=en}
C {devices/opin.sym} -560 -480 0 0 {name=p_out lab=out}
C {devices/iopin.sym} -560 -440 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -560 -400 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l2 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l6 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l9 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l10 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l11 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 1 {name=l13 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -280 130 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -320 100 0 0 {name=l15 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -280 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M10 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l18 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l19 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M11 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l21 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l23 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=M12 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -330 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -270 0 1 {name=l26 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l27 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 440 -300 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 -100 0 0 {name=M13 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -130 0 1 {name=l29 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 440 -70 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l31 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=M14 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -330 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l34 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l35 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 -100 0 0 {name=M15 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -130 0 1 {name=l37 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 660 -70 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l39 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 660 -100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 200 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 200 170 0 1 {name=l41 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 200 230 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} 280 200 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} 280 170 0 1 {name=l43 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 230 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/capa.sym} 360 200 0 0 {name=Cw3 m=1 value=5f}
C {devices/lab_pin.sym} 360 170 0 1 {name=l45 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 360 230 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 440 200 0 0 {name=Cw4 m=1 value=5f}
C {devices/lab_pin.sym} 440 170 0 1 {name=l47 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 440 230 0 1 {name=l48 sig_type=std_logic lab=vss}
