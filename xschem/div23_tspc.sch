v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
div23_tspc.sch   first 2/3 cell in TSPC logic
============================================================} -700 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -700 -700 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -700 -660 0 0 {name=p2 lab=p}
C {devices/ipin.sym} -700 -620 0 0 {name=p3 lab=mod_in}
C {devices/opin.sym} -700 -580 0 0 {name=p4 lab=mod_out}
C {devices/opin.sym} -700 -540 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -700 -500 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -700 -460 0 0 {name=p7 lab=vss}
T {Program and mod inputs} -400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -660 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -690 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -280 -630 0 0 {name=l2 lab=keep}
C {devices/lab_pin.sym} -320 -660 0 0 {name=l3 lab=p}
C {devices/lab_pin.sym} -280 -660 0 0 {name=l4 lab=vdd}
T {static, sampled once per output cycle} -260 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 -660 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -690 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -130 -630 0 0 {name=l6 lab=keep}
C {devices/lab_pin.sym} -170 -660 0 0 {name=l7 lab=mod_in}
C {devices/lab_pin.sym} -130 -660 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -560 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -590 0 0 {name=l9 lab=keep}
C {devices/lab_pin.sym} -280 -530 0 0 {name=l10 lab=keep_s}
C {devices/lab_pin.sym} -320 -560 0 0 {name=l11 lab=p}
C {devices/lab_pin.sym} -280 -560 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -460 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -490 0 0 {name=l13 lab=keep_s}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -320 -460 0 0 {name=l15 lab=mod_in}
C {devices/lab_pin.sym} -280 -460 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -660 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -690 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l18 lab=swallow_en}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l19 lab=keep}
C {devices/lab_pin.sym} 20 -660 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 0 {name=l21 lab=swallow_en}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l23 lab=keep}
C {devices/lab_pin.sym} 20 -560 0 0 {name=l24 lab=vss}
T {minimum, static} 40 -580 0 0 0.2 0.2 {}
T {State flip-flop} -400 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -260 0 0 {name=M7 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -290 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -280 -230 0 0 {name=l26 lab=a_u}
C {devices/lab_pin.sym} -320 -260 0 0 {name=l27 lab=state_b}
C {devices/lab_pin.sym} -280 -260 0 0 {name=l28 lab=vdd}
T {stage 1 carries the next-state logic} -260 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 -260 0 0 {name=M8 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -290 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -130 -230 0 0 {name=l30 lab=a_v}
C {devices/lab_pin.sym} -170 -260 0 0 {name=l31 lab=swallow}
C {devices/lab_pin.sym} -130 -260 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -150 -160 0 0 {name=M9 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -190 0 0 {name=l33 lab=a_v}
C {devices/lab_pin.sym} -130 -130 0 0 {name=l34 lab=a_u}
C {devices/lab_pin.sym} -170 -160 0 0 {name=l35 lab=keep}
C {devices/lab_pin.sym} -130 -160 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 -60 0 0 {name=M10 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -90 0 0 {name=l37 lab=a_u}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l38 lab=a_x}
C {devices/lab_pin.sym} -320 -60 0 0 {name=l39 lab=clk}
C {devices/lab_pin.sym} -280 -60 0 0 {name=l40 lab=vdd}
T {1.5 times the nMOS for the pMOS mobility} -260 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 40 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 10 0 0 {name=l41 lab=a_x}
C {devices/lab_pin.sym} -280 70 0 0 {name=l42 lab=a_w}
C {devices/lab_pin.sym} -320 40 0 0 {name=l43 lab=state_b}
C {devices/lab_pin.sym} -280 40 0 0 {name=l44 lab=vss}
T {two high, 0.84 um is enough at 2.3 GHz ff} -260 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 140 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 110 0 0 {name=l45 lab=a_w}
C {devices/lab_pin.sym} -280 170 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} -320 140 0 0 {name=l47 lab=swallow}
C {devices/lab_pin.sym} -280 140 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 140 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 110 0 0 {name=l49 lab=a_w}
C {devices/lab_pin.sym} -130 170 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} -170 140 0 0 {name=l51 lab=keep}
C {devices/lab_pin.sym} -130 140 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -260 0 0 {name=M14 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -290 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l54 lab=a_y}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l55 lab=clk}
C {devices/lab_pin.sym} 120 -260 0 0 {name=l56 lab=vdd}
T {precharges within half a period at ss} 140 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -160 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -190 0 0 {name=l57 lab=a_y}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l58 lab=a_s2}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l59 lab=a_x}
C {devices/lab_pin.sym} 120 -160 0 0 {name=l60 lab=vss}
T {fast discharge keeps the output glitch small} 140 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l61 lab=a_s2}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l63 lab=clk}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -260 0 0 {name=M17 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -290 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l66 lab=state_b}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l67 lab=a_y}
C {devices/lab_pin.sym} 420 -260 0 0 {name=l68 lab=vdd}
T {drives six gates and the output inverter} 440 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=M18 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -190 0 0 {name=l69 lab=state_b}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l70 lab=a_s3}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l71 lab=clk}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l72 lab=vss}
T {weaker than stage 2 to limit the glitch} 440 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=M19 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l73 lab=a_s3}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l75 lab=a_y}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l76 lab=vss}
T {Swallow flip-flop} -400 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 400 0 0 {name=M20 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 370 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} -280 430 0 0 {name=l78 lab=b_u}
C {devices/lab_pin.sym} -320 400 0 0 {name=l79 lab=state_b}
C {devices/lab_pin.sym} -280 400 0 0 {name=l80 lab=vdd}
T {same sizes as the state flip-flop} -260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 400 0 0 {name=M21 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 370 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -180 430 0 0 {name=l82 lab=b_u}
C {devices/lab_pin.sym} -220 400 0 0 {name=l83 lab=swallow_b}
C {devices/lab_pin.sym} -180 400 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 400 0 0 {name=M22 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 370 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} -80 430 0 0 {name=l86 lab=b_u}
C {devices/lab_pin.sym} -120 400 0 0 {name=l87 lab=swallow_en}
C {devices/lab_pin.sym} -80 400 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 500 0 0 {name=M23 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 470 0 0 {name=l89 lab=b_u}
C {devices/lab_pin.sym} -280 530 0 0 {name=l90 lab=b_x}
C {devices/lab_pin.sym} -320 500 0 0 {name=l91 lab=clk}
C {devices/lab_pin.sym} -280 500 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 600 0 0 {name=M24 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 570 0 0 {name=l93 lab=b_x}
C {devices/lab_pin.sym} -280 630 0 0 {name=l94 lab=b_w1}
C {devices/lab_pin.sym} -320 600 0 0 {name=l95 lab=state_b}
C {devices/lab_pin.sym} -280 600 0 0 {name=l96 lab=vss}
T {three high, widened to 1 um} -260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 700 0 0 {name=M25 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 670 0 0 {name=l97 lab=b_w1}
C {devices/lab_pin.sym} -280 730 0 0 {name=l98 lab=b_w2}
C {devices/lab_pin.sym} -320 700 0 0 {name=l99 lab=swallow_b}
C {devices/lab_pin.sym} -280 700 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 800 0 0 {name=M26 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 770 0 0 {name=l101 lab=b_w2}
C {devices/lab_pin.sym} -280 830 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} -320 800 0 0 {name=l103 lab=swallow_en}
C {devices/lab_pin.sym} -280 800 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=M27 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 120 430 0 0 {name=l106 lab=b_y}
C {devices/lab_pin.sym} 80 400 0 0 {name=l107 lab=clk}
C {devices/lab_pin.sym} 120 400 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=M28 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 0 {name=l109 lab=b_y}
C {devices/lab_pin.sym} 120 530 0 0 {name=l110 lab=b_s2}
C {devices/lab_pin.sym} 80 500 0 0 {name=l111 lab=b_x}
C {devices/lab_pin.sym} 120 500 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=M29 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 0 {name=l113 lab=b_s2}
C {devices/lab_pin.sym} 120 630 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 80 600 0 0 {name=l115 lab=clk}
C {devices/lab_pin.sym} 120 600 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M30 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 420 430 0 0 {name=l118 lab=swallow_b}
C {devices/lab_pin.sym} 380 400 0 0 {name=l119 lab=b_y}
C {devices/lab_pin.sym} 420 400 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M31 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l121 lab=swallow_b}
C {devices/lab_pin.sym} 420 530 0 0 {name=l122 lab=b_s3}
C {devices/lab_pin.sym} 380 500 0 0 {name=l123 lab=clk}
C {devices/lab_pin.sym} 420 500 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M32 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l125 lab=b_s3}
C {devices/lab_pin.sym} 420 630 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l127 lab=b_y}
C {devices/lab_pin.sym} 420 600 0 0 {name=l128 lab=vss}
T {Mod flip-flop} -400 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1050 0 0 {name=M33 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1020 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} -280 1080 0 0 {name=l130 lab=m_u}
C {devices/lab_pin.sym} -320 1050 0 0 {name=l131 lab=state_b}
C {devices/lab_pin.sym} -280 1050 0 0 {name=l132 lab=vdd}
T {same sizes as the state flip-flop} -260 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1050 0 0 {name=M34 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 1020 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} -180 1080 0 0 {name=l134 lab=m_u}
C {devices/lab_pin.sym} -220 1050 0 0 {name=l135 lab=swallow_b}
C {devices/lab_pin.sym} -180 1050 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 1050 0 0 {name=M35 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1020 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} -80 1080 0 0 {name=l138 lab=m_u}
C {devices/lab_pin.sym} -120 1050 0 0 {name=l139 lab=mod_in}
C {devices/lab_pin.sym} -80 1050 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 1150 0 0 {name=M36 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1120 0 0 {name=l141 lab=m_u}
C {devices/lab_pin.sym} -280 1180 0 0 {name=l142 lab=m_x}
C {devices/lab_pin.sym} -320 1150 0 0 {name=l143 lab=clk}
C {devices/lab_pin.sym} -280 1150 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 1250 0 0 {name=M37 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1220 0 0 {name=l145 lab=m_x}
C {devices/lab_pin.sym} -280 1280 0 0 {name=l146 lab=m_w1}
C {devices/lab_pin.sym} -320 1250 0 0 {name=l147 lab=state_b}
C {devices/lab_pin.sym} -280 1250 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 1350 0 0 {name=M38 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1320 0 0 {name=l149 lab=m_w1}
C {devices/lab_pin.sym} -280 1380 0 0 {name=l150 lab=m_w2}
C {devices/lab_pin.sym} -320 1350 0 0 {name=l151 lab=swallow_b}
C {devices/lab_pin.sym} -280 1350 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 1450 0 0 {name=M39 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1420 0 0 {name=l153 lab=m_w2}
C {devices/lab_pin.sym} -280 1480 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} -320 1450 0 0 {name=l155 lab=mod_in}
C {devices/lab_pin.sym} -280 1450 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1050 0 0 {name=M40 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1020 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 120 1080 0 0 {name=l158 lab=m_y}
C {devices/lab_pin.sym} 80 1050 0 0 {name=l159 lab=clk}
C {devices/lab_pin.sym} 120 1050 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1150 0 0 {name=M41 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1120 0 0 {name=l161 lab=m_y}
C {devices/lab_pin.sym} 120 1180 0 0 {name=l162 lab=m_s2}
C {devices/lab_pin.sym} 80 1150 0 0 {name=l163 lab=m_x}
C {devices/lab_pin.sym} 120 1150 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1250 0 0 {name=M42 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1220 0 0 {name=l165 lab=m_s2}
C {devices/lab_pin.sym} 120 1280 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 80 1250 0 0 {name=l167 lab=clk}
C {devices/lab_pin.sym} 120 1250 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1050 0 0 {name=M43 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1020 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l170 lab=mod_b}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l171 lab=m_y}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1150 0 0 {name=M44 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l173 lab=mod_b}
C {devices/lab_pin.sym} 420 1180 0 0 {name=l174 lab=m_s3}
C {devices/lab_pin.sym} 380 1150 0 0 {name=l175 lab=clk}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1250 0 0 {name=M45 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1220 0 0 {name=l177 lab=m_s3}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l179 lab=m_y}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l180 lab=vss}
T {Outputs} 800 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -660 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -690 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l182 lab=swallow}
C {devices/lab_pin.sym} 880 -660 0 0 {name=l183 lab=swallow_b}
C {devices/lab_pin.sym} 920 -660 0 0 {name=l184 lab=vdd}
T {restores swallow for the state logic} 940 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -560 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -590 0 0 {name=l185 lab=swallow}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 880 -560 0 0 {name=l187 lab=swallow_b}
C {devices/lab_pin.sym} 920 -560 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -420 0 0 {name=M48 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 920 -390 0 0 {name=l190 lab=state}
C {devices/lab_pin.sym} 880 -420 0 0 {name=l191 lab=state_b}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l192 lab=vdd}
T {light load on the dynamic node} 940 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -320 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l193 lab=state}
C {devices/lab_pin.sym} 920 -290 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l195 lab=state_b}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -420 0 0 {name=M50 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -450 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 1120 -390 0 0 {name=l198 lab=state_d2}
C {devices/lab_pin.sym} 1080 -420 0 0 {name=l199 lab=state}
C {devices/lab_pin.sym} 1120 -420 0 0 {name=l200 lab=vdd}
T {taper of about three} 1140 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -320 0 0 {name=M51 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -350 0 0 {name=l201 lab=state_d2}
C {devices/lab_pin.sym} 1120 -290 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 1080 -320 0 0 {name=l203 lab=state}
C {devices/lab_pin.sym} 1120 -320 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -420 0 0 {name=M52 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -450 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 1320 -390 0 0 {name=l206 lab=out}
C {devices/lab_pin.sym} 1280 -420 0 0 {name=l207 lab=state_d2}
C {devices/lab_pin.sym} 1320 -420 0 0 {name=l208 lab=vdd}
T {drives three flip-flop clocks and 20 fF wire} 1340 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -320 0 0 {name=M53 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -350 0 0 {name=l209 lab=out}
C {devices/lab_pin.sym} 1320 -290 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 1280 -320 0 0 {name=l211 lab=state_d2}
C {devices/lab_pin.sym} 1320 -320 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -160 0 0 {name=M54 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -190 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l214 lab=mod_q}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l215 lab=mod_b}
C {devices/lab_pin.sym} 920 -160 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=M55 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l217 lab=mod_q}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l219 lab=mod_b}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -160 0 0 {name=M56 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -190 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l222 lab=mod_q2}
C {devices/lab_pin.sym} 1080 -160 0 0 {name=l223 lab=mod_q}
C {devices/lab_pin.sym} 1120 -160 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=M57 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -90 0 0 {name=l225 lab=mod_q2}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l227 lab=mod_q}
C {devices/lab_pin.sym} 1120 -60 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -160 0 0 {name=M58 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -190 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l230 lab=mod_out}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l231 lab=mod_q2}
C {devices/lab_pin.sym} 1320 -160 0 0 {name=l232 lab=vdd}
T {drives the fdiv gate, load buffer and 20 fF} 1340 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=M59 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -90 0 0 {name=l233 lab=mod_out}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l235 lab=mod_q2}
C {devices/lab_pin.sym} 1320 -60 0 0 {name=l236 lab=vss}
T {Wire loads} 800 100 0 0 0.3 0.3 {}
C {devices/capa.sym} 850 200 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 850 170 0 0 {name=l237 lab=keep}
C {devices/lab_pin.sym} 850 230 0 0 {name=l238 lab=vss}
C {devices/capa.sym} 930 200 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} 930 170 0 0 {name=l239 lab=keep_s}
C {devices/lab_pin.sym} 930 230 0 0 {name=l240 lab=vss}
C {devices/capa.sym} 1010 200 0 0 {name=Cw3 m=1 value=5f}
C {devices/lab_pin.sym} 1010 170 0 0 {name=l241 lab=swallow_en}
C {devices/lab_pin.sym} 1010 230 0 0 {name=l242 lab=vss}
C {devices/capa.sym} 1090 200 0 0 {name=Cw4 m=1 value=5f}
C {devices/lab_pin.sym} 1090 170 0 0 {name=l243 lab=a_u}
C {devices/lab_pin.sym} 1090 230 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 1170 200 0 0 {name=Cw5 m=1 value=5f}
C {devices/lab_pin.sym} 1170 170 0 0 {name=l245 lab=a_v}
C {devices/lab_pin.sym} 1170 230 0 0 {name=l246 lab=vss}
C {devices/capa.sym} 1250 200 0 0 {name=Cw6 m=1 value=5f}
C {devices/lab_pin.sym} 1250 170 0 0 {name=l247 lab=a_x}
C {devices/lab_pin.sym} 1250 230 0 0 {name=l248 lab=vss}
C {devices/capa.sym} 1330 200 0 0 {name=Cw7 m=1 value=5f}
C {devices/lab_pin.sym} 1330 170 0 0 {name=l249 lab=a_w}
C {devices/lab_pin.sym} 1330 230 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 1410 200 0 0 {name=Cw8 m=1 value=5f}
C {devices/lab_pin.sym} 1410 170 0 0 {name=l251 lab=a_y}
C {devices/lab_pin.sym} 1410 230 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 850 300 0 0 {name=Cw9 m=1 value=5f}
C {devices/lab_pin.sym} 850 270 0 0 {name=l253 lab=a_s2}
C {devices/lab_pin.sym} 850 330 0 0 {name=l254 lab=vss}
C {devices/capa.sym} 930 300 0 0 {name=Cw10 m=1 value=5f}
C {devices/lab_pin.sym} 930 270 0 0 {name=l255 lab=a_s3}
C {devices/lab_pin.sym} 930 330 0 0 {name=l256 lab=vss}
C {devices/capa.sym} 1010 300 0 0 {name=Cw11 m=1 value=5f}
C {devices/lab_pin.sym} 1010 270 0 0 {name=l257 lab=state_b}
C {devices/lab_pin.sym} 1010 330 0 0 {name=l258 lab=vss}
C {devices/capa.sym} 1090 300 0 0 {name=Cw12 m=1 value=5f}
C {devices/lab_pin.sym} 1090 270 0 0 {name=l259 lab=b_u}
C {devices/lab_pin.sym} 1090 330 0 0 {name=l260 lab=vss}
C {devices/capa.sym} 1170 300 0 0 {name=Cw13 m=1 value=5f}
C {devices/lab_pin.sym} 1170 270 0 0 {name=l261 lab=b_x}
C {devices/lab_pin.sym} 1170 330 0 0 {name=l262 lab=vss}
C {devices/capa.sym} 1250 300 0 0 {name=Cw14 m=1 value=5f}
C {devices/lab_pin.sym} 1250 270 0 0 {name=l263 lab=b_w1}
C {devices/lab_pin.sym} 1250 330 0 0 {name=l264 lab=vss}
C {devices/capa.sym} 1330 300 0 0 {name=Cw15 m=1 value=5f}
C {devices/lab_pin.sym} 1330 270 0 0 {name=l265 lab=b_w2}
C {devices/lab_pin.sym} 1330 330 0 0 {name=l266 lab=vss}
C {devices/capa.sym} 1410 300 0 0 {name=Cw16 m=1 value=5f}
C {devices/lab_pin.sym} 1410 270 0 0 {name=l267 lab=b_y}
C {devices/lab_pin.sym} 1410 330 0 0 {name=l268 lab=vss}
C {devices/capa.sym} 850 400 0 0 {name=Cw17 m=1 value=5f}
C {devices/lab_pin.sym} 850 370 0 0 {name=l269 lab=b_s2}
C {devices/lab_pin.sym} 850 430 0 0 {name=l270 lab=vss}
C {devices/capa.sym} 930 400 0 0 {name=Cw18 m=1 value=5f}
C {devices/lab_pin.sym} 930 370 0 0 {name=l271 lab=b_s3}
C {devices/lab_pin.sym} 930 430 0 0 {name=l272 lab=vss}
C {devices/capa.sym} 1010 400 0 0 {name=Cw19 m=1 value=5f}
C {devices/lab_pin.sym} 1010 370 0 0 {name=l273 lab=swallow_b}
C {devices/lab_pin.sym} 1010 430 0 0 {name=l274 lab=vss}
C {devices/capa.sym} 1090 400 0 0 {name=Cw20 m=1 value=5f}
C {devices/lab_pin.sym} 1090 370 0 0 {name=l275 lab=swallow}
C {devices/lab_pin.sym} 1090 430 0 0 {name=l276 lab=vss}
C {devices/capa.sym} 1170 400 0 0 {name=Cw21 m=1 value=5f}
C {devices/lab_pin.sym} 1170 370 0 0 {name=l277 lab=m_u}
C {devices/lab_pin.sym} 1170 430 0 0 {name=l278 lab=vss}
C {devices/capa.sym} 1250 400 0 0 {name=Cw22 m=1 value=5f}
C {devices/lab_pin.sym} 1250 370 0 0 {name=l279 lab=m_x}
C {devices/lab_pin.sym} 1250 430 0 0 {name=l280 lab=vss}
C {devices/capa.sym} 1330 400 0 0 {name=Cw23 m=1 value=5f}
C {devices/lab_pin.sym} 1330 370 0 0 {name=l281 lab=m_w1}
C {devices/lab_pin.sym} 1330 430 0 0 {name=l282 lab=vss}
C {devices/capa.sym} 1410 400 0 0 {name=Cw24 m=1 value=5f}
C {devices/lab_pin.sym} 1410 370 0 0 {name=l283 lab=m_w2}
C {devices/lab_pin.sym} 1410 430 0 0 {name=l284 lab=vss}
C {devices/capa.sym} 850 500 0 0 {name=Cw25 m=1 value=5f}
C {devices/lab_pin.sym} 850 470 0 0 {name=l285 lab=m_y}
C {devices/lab_pin.sym} 850 530 0 0 {name=l286 lab=vss}
C {devices/capa.sym} 930 500 0 0 {name=Cw26 m=1 value=5f}
C {devices/lab_pin.sym} 930 470 0 0 {name=l287 lab=m_s2}
C {devices/lab_pin.sym} 930 530 0 0 {name=l288 lab=vss}
C {devices/capa.sym} 1010 500 0 0 {name=Cw27 m=1 value=5f}
C {devices/lab_pin.sym} 1010 470 0 0 {name=l289 lab=m_s3}
C {devices/lab_pin.sym} 1010 530 0 0 {name=l290 lab=vss}
C {devices/capa.sym} 1090 500 0 0 {name=Cw28 m=1 value=5f}
C {devices/lab_pin.sym} 1090 470 0 0 {name=l291 lab=mod_b}
C {devices/lab_pin.sym} 1090 530 0 0 {name=l292 lab=vss}
C {devices/capa.sym} 1170 500 0 0 {name=Cw29 m=1 value=5f}
C {devices/lab_pin.sym} 1170 470 0 0 {name=l293 lab=state}
C {devices/lab_pin.sym} 1170 530 0 0 {name=l294 lab=vss}
C {devices/capa.sym} 1250 500 0 0 {name=Cw30 m=1 value=5f}
C {devices/lab_pin.sym} 1250 470 0 0 {name=l295 lab=state_d2}
C {devices/lab_pin.sym} 1250 530 0 0 {name=l296 lab=vss}
C {devices/capa.sym} 1330 500 0 0 {name=Cw31 m=1 value=5f}
C {devices/lab_pin.sym} 1330 470 0 0 {name=l297 lab=mod_q}
C {devices/lab_pin.sym} 1330 530 0 0 {name=l298 lab=vss}
C {devices/capa.sym} 1410 500 0 0 {name=Cw32 m=1 value=5f}
C {devices/lab_pin.sym} 1410 470 0 0 {name=l299 lab=mod_q2}
C {devices/lab_pin.sym} 1410 530 0 0 {name=l300 lab=vss}
