v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
div23_tspc.sch   first 2/3 cell in TSPC logic
============================================================} -1000 -1000 0 0 0.3 0.3 {}
T {Three rising-edge TSPC flip-flops. The cell decides when it leaves state 0
with mod_in high (out and mod_out rise) and takes p into swallow at that edge.
A set swallow holds out high for one more input period, so out never rises
on the edge that ends mod_out, which is the edge that loads the modulus.} -1000 -900 0 0 0.2 0.2 {}
C {devices/ipin.sym} -1000 -700 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -1000 -660 0 0 {name=p2 lab=p}
C {devices/ipin.sym} -1000 -620 0 0 {name=p3 lab=mod_in}
C {devices/opin.sym} -1000 -580 0 0 {name=p4 lab=mod_out}
C {devices/opin.sym} -1000 -540 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -1000 -500 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -1000 -460 0 0 {name=p7 lab=vss}
T {Input clock buffer} -900 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -880 -240 0 0 {name=M1 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -860 -270 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -860 -210 0 0 {name=l2 lab=clk_b}
C {devices/lab_pin.sym} -900 -240 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} -860 -240 0 0 {name=l4 lab=vdd}
T {the ring's load, near a kit and2_4 input} -840 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -880 -120 0 0 {name=M2 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -860 -150 0 0 {name=l5 lab=clk_b}
C {devices/lab_pin.sym} -860 -90 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -900 -120 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} -860 -120 0 0 {name=l8 lab=vss}
T {half M1, equal edges keep the duty} -840 -140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -880 0 0 0 {name=M3 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -860 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -860 30 0 0 {name=l10 lab=clk_i}
C {devices/lab_pin.sym} -900 0 0 0 {name=l11 lab=clk_b}
C {devices/lab_pin.sym} -860 0 0 0 {name=l12 lab=vdd}
T {fan-out of three, drives twelve clock gates} -840 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -880 120 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -860 90 0 0 {name=l13 lab=clk_i}
C {devices/lab_pin.sym} -860 150 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -900 120 0 0 {name=l15 lab=clk_b}
C {devices/lab_pin.sym} -860 120 0 0 {name=l16 lab=vss}
T {half M3} -840 100 0 0 0.18 0.18 {}
T {State flip-flop: state' = !state | mod swallow} -500 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 -240 0 0 {name=M5 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 -270 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -460 -210 0 0 {name=l18 lab=a_u}
C {devices/lab_pin.sym} -500 -240 0 0 {name=l19 lab=state}
C {devices/lab_pin.sym} -460 -240 0 0 {name=l20 lab=vdd}
T {two in series with the clock, charges a_x in half a period at ff} -440 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 -120 0 0 {name=M6 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 -150 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -460 -90 0 0 {name=l22 lab=a_v}
C {devices/lab_pin.sym} -500 -120 0 0 {name=l23 lab=swallow_b}
C {devices/lab_pin.sym} -460 -120 0 0 {name=l24 lab=vdd}
T {holds a_x high through a swallow only} -440 -140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 0 0 0 {name=M7 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 -30 0 0 {name=l25 lab=a_v}
C {devices/lab_pin.sym} -460 30 0 0 {name=l26 lab=a_u}
C {devices/lab_pin.sym} -500 0 0 0 {name=l27 lab=mod_b}
C {devices/lab_pin.sym} -460 0 0 0 {name=l28 lab=vdd}
T {as M6} -440 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 120 0 0 {name=M8 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 90 0 0 {name=l29 lab=a_u}
C {devices/lab_pin.sym} -460 150 0 0 {name=l30 lab=a_x}
C {devices/lab_pin.sym} -500 120 0 0 {name=l31 lab=clk_i}
C {devices/lab_pin.sym} -460 120 0 0 {name=l32 lab=vdd}
T {as M5} -440 100 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 240 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 210 0 0 {name=l33 lab=a_x}
C {devices/lab_pin.sym} -460 270 0 0 {name=l34 lab=a_w}
C {devices/lab_pin.sym} -500 240 0 0 {name=l35 lab=state}
C {devices/lab_pin.sym} -460 240 0 0 {name=l36 lab=vss}
T {two in series, 0.84 is enough at ff} -440 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 360 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 330 0 0 {name=l37 lab=a_w}
C {devices/lab_pin.sym} -460 390 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} -500 360 0 0 {name=l39 lab=mod_b}
C {devices/lab_pin.sym} -460 360 0 0 {name=l40 lab=vss}
T {as M9} -440 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 480 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 450 0 0 {name=l41 lab=a_w}
C {devices/lab_pin.sym} -460 510 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} -500 480 0 0 {name=l43 lab=swallow_b}
C {devices/lab_pin.sym} -460 480 0 0 {name=l44 lab=vss}
T {as M9} -440 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -80 -240 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 -270 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -60 -210 0 0 {name=l46 lab=a_y}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l47 lab=clk_i}
C {devices/lab_pin.sym} -60 -240 0 0 {name=l48 lab=vdd}
T {precharges within half a period at ss} -40 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 -120 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 -150 0 0 {name=l49 lab=a_y}
C {devices/lab_pin.sym} -60 -90 0 0 {name=l50 lab=a_s2}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l51 lab=a_x}
C {devices/lab_pin.sym} -60 -120 0 0 {name=l52 lab=vss}
T {fast discharge keeps the output glitch small} -40 -140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 0 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 -30 0 0 {name=l53 lab=a_s2}
C {devices/lab_pin.sym} -60 30 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} -100 0 0 0 {name=l55 lab=clk_i}
C {devices/lab_pin.sym} -60 0 0 0 {name=l56 lab=vss}
T {as M13} -40 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -240 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -270 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 340 -210 0 0 {name=l58 lab=state}
C {devices/lab_pin.sym} 300 -240 0 0 {name=l59 lab=a_y}
C {devices/lab_pin.sym} 340 -240 0 0 {name=l60 lab=vdd}
T {drives four gates and the output stage} 360 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -120 0 0 {name=M16 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l61 lab=state}
C {devices/lab_pin.sym} 340 -90 0 0 {name=l62 lab=a_s3}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l63 lab=clk_i}
C {devices/lab_pin.sym} 340 -120 0 0 {name=l64 lab=vss}
T {weaker than stage 2 to limit the glitch} 360 -140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M17 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l65 lab=a_s3}
C {devices/lab_pin.sym} 340 30 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 300 0 0 0 {name=l67 lab=a_y}
C {devices/lab_pin.sym} 340 0 0 0 {name=l68 lab=vss}
T {as M16} 360 -20 0 0 0.18 0.18 {}
T {Mod flip-flop: mod' = !state mod_in, stored inverted} -500 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 760 0 0 {name=M18 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 730 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} -460 790 0 0 {name=l70 lab=m_u}
C {devices/lab_pin.sym} -500 760 0 0 {name=l71 lab=state_b}
C {devices/lab_pin.sym} -460 760 0 0 {name=l72 lab=vdd}
T {in series with the clock, as the state flip-flop} -440 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 880 0 0 {name=M19 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 850 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -460 910 0 0 {name=l74 lab=m_u}
C {devices/lab_pin.sym} -500 880 0 0 {name=l75 lab=mod_in}
C {devices/lab_pin.sym} -460 880 0 0 {name=l76 lab=vdd}
T {as M18} -440 860 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 1000 0 0 {name=M20 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 970 0 0 {name=l77 lab=m_u}
C {devices/lab_pin.sym} -460 1030 0 0 {name=l78 lab=m_x}
C {devices/lab_pin.sym} -500 1000 0 0 {name=l79 lab=clk_i}
C {devices/lab_pin.sym} -460 1000 0 0 {name=l80 lab=vdd}
T {as M18} -440 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 1120 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 1090 0 0 {name=l81 lab=m_x}
C {devices/lab_pin.sym} -460 1150 0 0 {name=l82 lab=m_w}
C {devices/lab_pin.sym} -500 1120 0 0 {name=l83 lab=state_b}
C {devices/lab_pin.sym} -460 1120 0 0 {name=l84 lab=vss}
T {two in series, as M9} -440 1100 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 1240 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 1210 0 0 {name=l85 lab=m_w}
C {devices/lab_pin.sym} -460 1270 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} -500 1240 0 0 {name=l87 lab=mod_in}
C {devices/lab_pin.sym} -460 1240 0 0 {name=l88 lab=vss}
T {as M21} -440 1220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -80 760 0 0 {name=M23 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 730 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} -60 790 0 0 {name=l90 lab=m_y}
C {devices/lab_pin.sym} -100 760 0 0 {name=l91 lab=clk_i}
C {devices/lab_pin.sym} -60 760 0 0 {name=l92 lab=vdd}
T {as M12} -40 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 880 0 0 {name=M24 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 850 0 0 {name=l93 lab=m_y}
C {devices/lab_pin.sym} -60 910 0 0 {name=l94 lab=m_s2}
C {devices/lab_pin.sym} -100 880 0 0 {name=l95 lab=m_x}
C {devices/lab_pin.sym} -60 880 0 0 {name=l96 lab=vss}
T {as M13} -40 860 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 1000 0 0 {name=M25 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 970 0 0 {name=l97 lab=m_s2}
C {devices/lab_pin.sym} -60 1030 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} -100 1000 0 0 {name=l99 lab=clk_i}
C {devices/lab_pin.sym} -60 1000 0 0 {name=l100 lab=vss}
T {as M13} -40 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 760 0 0 {name=M26 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 730 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 340 790 0 0 {name=l102 lab=mod_b}
C {devices/lab_pin.sym} 300 760 0 0 {name=l103 lab=m_y}
C {devices/lab_pin.sym} 340 760 0 0 {name=l104 lab=vdd}
T {as M15} 360 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 880 0 0 {name=M27 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 850 0 0 {name=l105 lab=mod_b}
C {devices/lab_pin.sym} 340 910 0 0 {name=l106 lab=m_s3}
C {devices/lab_pin.sym} 300 880 0 0 {name=l107 lab=clk_i}
C {devices/lab_pin.sym} 340 880 0 0 {name=l108 lab=vss}
T {as M16} 360 860 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1000 0 0 {name=M28 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 970 0 0 {name=l109 lab=m_s3}
C {devices/lab_pin.sym} 340 1030 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l111 lab=m_y}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l112 lab=vss}
T {as M16} 360 980 0 0 0.18 0.18 {}
T {Swallow flip-flop: swallow' = !state mod_in p, stored inverted} -500 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 1560 0 0 {name=M29 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 1530 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} -460 1590 0 0 {name=l114 lab=b_u}
C {devices/lab_pin.sym} -500 1560 0 0 {name=l115 lab=state_b}
C {devices/lab_pin.sym} -460 1560 0 0 {name=l116 lab=vdd}
T {as M18} -440 1540 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 1680 0 0 {name=M30 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 1650 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} -460 1710 0 0 {name=l118 lab=b_u}
C {devices/lab_pin.sym} -500 1680 0 0 {name=l119 lab=mod_in}
C {devices/lab_pin.sym} -460 1680 0 0 {name=l120 lab=vdd}
T {as M18} -440 1660 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 1800 0 0 {name=M31 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 1770 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} -460 1830 0 0 {name=l122 lab=b_u}
C {devices/lab_pin.sym} -500 1800 0 0 {name=l123 lab=p}
C {devices/lab_pin.sym} -460 1800 0 0 {name=l124 lab=vdd}
T {as M18} -440 1780 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 1920 0 0 {name=M32 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 1890 0 0 {name=l125 lab=b_u}
C {devices/lab_pin.sym} -460 1950 0 0 {name=l126 lab=b_x}
C {devices/lab_pin.sym} -500 1920 0 0 {name=l127 lab=clk_i}
C {devices/lab_pin.sym} -460 1920 0 0 {name=l128 lab=vdd}
T {as M18} -440 1900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 2040 0 0 {name=M33 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 2010 0 0 {name=l129 lab=b_x}
C {devices/lab_pin.sym} -460 2070 0 0 {name=l130 lab=b_w1}
C {devices/lab_pin.sym} -500 2040 0 0 {name=l131 lab=state_b}
C {devices/lab_pin.sym} -460 2040 0 0 {name=l132 lab=vss}
T {three in series, widened to 1 um} -440 2020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 2160 0 0 {name=M34 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 2130 0 0 {name=l133 lab=b_w1}
C {devices/lab_pin.sym} -460 2190 0 0 {name=l134 lab=b_w2}
C {devices/lab_pin.sym} -500 2160 0 0 {name=l135 lab=mod_in}
C {devices/lab_pin.sym} -460 2160 0 0 {name=l136 lab=vss}
T {as M33} -440 2140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 2280 0 0 {name=M35 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 2250 0 0 {name=l137 lab=b_w2}
C {devices/lab_pin.sym} -460 2310 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} -500 2280 0 0 {name=l139 lab=p}
C {devices/lab_pin.sym} -460 2280 0 0 {name=l140 lab=vss}
T {as M33} -440 2260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -80 1560 0 0 {name=M36 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 1530 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} -60 1590 0 0 {name=l142 lab=b_y}
C {devices/lab_pin.sym} -100 1560 0 0 {name=l143 lab=clk_i}
C {devices/lab_pin.sym} -60 1560 0 0 {name=l144 lab=vdd}
T {as M12} -40 1540 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 1680 0 0 {name=M37 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 1650 0 0 {name=l145 lab=b_y}
C {devices/lab_pin.sym} -60 1710 0 0 {name=l146 lab=b_s2}
C {devices/lab_pin.sym} -100 1680 0 0 {name=l147 lab=b_x}
C {devices/lab_pin.sym} -60 1680 0 0 {name=l148 lab=vss}
T {as M13} -40 1660 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 1800 0 0 {name=M38 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 1770 0 0 {name=l149 lab=b_s2}
C {devices/lab_pin.sym} -60 1830 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} -100 1800 0 0 {name=l151 lab=clk_i}
C {devices/lab_pin.sym} -60 1800 0 0 {name=l152 lab=vss}
T {as M13} -40 1780 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1560 0 0 {name=M39 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1530 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 340 1590 0 0 {name=l154 lab=swallow_b}
C {devices/lab_pin.sym} 300 1560 0 0 {name=l155 lab=b_y}
C {devices/lab_pin.sym} 340 1560 0 0 {name=l156 lab=vdd}
T {as M15} 360 1540 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1680 0 0 {name=M40 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1650 0 0 {name=l157 lab=swallow_b}
C {devices/lab_pin.sym} 340 1710 0 0 {name=l158 lab=b_s3}
C {devices/lab_pin.sym} 300 1680 0 0 {name=l159 lab=clk_i}
C {devices/lab_pin.sym} 340 1680 0 0 {name=l160 lab=vss}
T {as M16} 360 1660 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1800 0 0 {name=M41 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1770 0 0 {name=l161 lab=b_s3}
C {devices/lab_pin.sym} 340 1830 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l163 lab=b_y}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l164 lab=vss}
T {as M16} 360 1780 0 0 0.18 0.18 {}
T {Outputs} 800 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -240 0 0 {name=M42 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -270 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 840 -210 0 0 {name=l166 lab=state_b}
C {devices/lab_pin.sym} 800 -240 0 0 {name=l167 lab=state}
C {devices/lab_pin.sym} 840 -240 0 0 {name=l168 lab=vdd}
T {drives four gates and the out stage} 860 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -120 0 0 {name=M43 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -150 0 0 {name=l169 lab=state_b}
C {devices/lab_pin.sym} 840 -90 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l171 lab=state}
C {devices/lab_pin.sym} 840 -120 0 0 {name=l172 lab=vss}
T {half M42} 860 -140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 0 0 0 {name=M44 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 840 30 0 0 {name=l174 lab=out}
C {devices/lab_pin.sym} 800 0 0 0 {name=l175 lab=state_b}
C {devices/lab_pin.sym} 840 0 0 0 {name=l176 lab=vdd}
T {drives the static cell's clock, eight gates and 20 fF} 860 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 120 0 0 {name=M45 L=0.15 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 90 0 0 {name=l177 lab=out}
C {devices/lab_pin.sym} 840 150 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 800 120 0 0 {name=l179 lab=state_b}
C {devices/lab_pin.sym} 840 120 0 0 {name=l180 lab=vss}
T {half M44} 860 100 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 240 0 0 {name=M46 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 210 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 840 270 0 0 {name=l182 lab=mod_out}
C {devices/lab_pin.sym} 800 240 0 0 {name=l183 lab=mod_b}
C {devices/lab_pin.sym} 840 240 0 0 {name=l184 lab=vdd}
T {drives the fdiv gate and 20 fF} 860 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 360 0 0 {name=M47 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 330 0 0 {name=l185 lab=mod_out}
C {devices/lab_pin.sym} 840 390 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 800 360 0 0 {name=l187 lab=mod_b}
C {devices/lab_pin.sym} 840 360 0 0 {name=l188 lab=vss}
T {half M46} 860 340 0 0 0.18 0.18 {}
T {Wire loads, 5 fF a net} 1400 -340 0 0 0.3 0.3 {}
C {devices/capa.sym} 1420 -240 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l189 lab=clk_b}
C {devices/lab_pin.sym} 1420 -210 0 0 {name=l190 lab=vss}
C {devices/capa.sym} 1500 -240 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=l191 lab=clk_i}
C {devices/lab_pin.sym} 1500 -210 0 0 {name=l192 lab=vss}
C {devices/capa.sym} 1580 -240 0 0 {name=C3 m=1 value=5f}
C {devices/lab_pin.sym} 1580 -270 0 0 {name=l193 lab=a_u}
C {devices/lab_pin.sym} 1580 -210 0 0 {name=l194 lab=vss}
C {devices/capa.sym} 1660 -240 0 0 {name=C4 m=1 value=5f}
C {devices/lab_pin.sym} 1660 -270 0 0 {name=l195 lab=a_v}
C {devices/lab_pin.sym} 1660 -210 0 0 {name=l196 lab=vss}
C {devices/capa.sym} 1740 -240 0 0 {name=C5 m=1 value=5f}
C {devices/lab_pin.sym} 1740 -270 0 0 {name=l197 lab=a_x}
C {devices/lab_pin.sym} 1740 -210 0 0 {name=l198 lab=vss}
C {devices/capa.sym} 1820 -240 0 0 {name=C6 m=1 value=5f}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l199 lab=a_w}
C {devices/lab_pin.sym} 1820 -210 0 0 {name=l200 lab=vss}
C {devices/capa.sym} 1420 -100 0 0 {name=C7 m=1 value=5f}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l201 lab=a_y}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l202 lab=vss}
C {devices/capa.sym} 1500 -100 0 0 {name=C8 m=1 value=5f}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=l203 lab=state}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l204 lab=vss}
C {devices/capa.sym} 1580 -100 0 0 {name=C9 m=1 value=5f}
C {devices/lab_pin.sym} 1580 -130 0 0 {name=l205 lab=state_b}
C {devices/lab_pin.sym} 1580 -70 0 0 {name=l206 lab=vss}
C {devices/capa.sym} 1660 -100 0 0 {name=C10 m=1 value=5f}
C {devices/lab_pin.sym} 1660 -130 0 0 {name=l207 lab=m_u}
C {devices/lab_pin.sym} 1660 -70 0 0 {name=l208 lab=vss}
C {devices/capa.sym} 1740 -100 0 0 {name=C11 m=1 value=5f}
C {devices/lab_pin.sym} 1740 -130 0 0 {name=l209 lab=m_x}
C {devices/lab_pin.sym} 1740 -70 0 0 {name=l210 lab=vss}
C {devices/capa.sym} 1820 -100 0 0 {name=C12 m=1 value=5f}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l211 lab=m_y}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l212 lab=vss}
C {devices/capa.sym} 1420 40 0 0 {name=C13 m=1 value=5f}
C {devices/lab_pin.sym} 1420 10 0 0 {name=l213 lab=mod_b}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 1500 40 0 0 {name=C14 m=1 value=5f}
C {devices/lab_pin.sym} 1500 10 0 0 {name=l215 lab=b_u}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 1580 40 0 0 {name=C15 m=1 value=5f}
C {devices/lab_pin.sym} 1580 10 0 0 {name=l217 lab=b_x}
C {devices/lab_pin.sym} 1580 70 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 1660 40 0 0 {name=C16 m=1 value=5f}
C {devices/lab_pin.sym} 1660 10 0 0 {name=l219 lab=b_y}
C {devices/lab_pin.sym} 1660 70 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 1740 40 0 0 {name=C17 m=1 value=5f}
C {devices/lab_pin.sym} 1740 10 0 0 {name=l221 lab=swallow_b}
C {devices/lab_pin.sym} 1740 70 0 0 {name=l222 lab=vss}
