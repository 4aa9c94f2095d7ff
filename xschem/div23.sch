v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
div23.sch   static 2/3 cell with range extension
============================================================} -1000 -1000 0 0 0.3 0.3 {}
T {The cell decides when it leaves state 0 with mod_in high (out and mod_out
rise), and reads p and ext one clock later: p adds an input period, ext
keeps the cell in its decision state with mod_out high, so that it passes
the lower cell straight through while the chain is shorter than it.} -1000 -900 0 0 0.2 0.2 {}
C {devices/ipin.sym} -1000 -700 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -1000 -660 0 0 {name=p2 lab=p}
C {devices/ipin.sym} -1000 -620 0 0 {name=p3 lab=mod_in}
C {devices/opin.sym} -1000 -580 0 0 {name=p4 lab=mod_out}
C {devices/opin.sym} -1000 -540 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -1000 -500 0 0 {name=p6 lab=ext}
C {devices/iopin.sym} -1000 -460 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -1000 -420 0 0 {name=p8 lab=vss}
T {Clock} -900 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -880 -240 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -860 -270 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -860 -210 0 0 {name=l2 lab=clkn}
C {devices/lab_pin.sym} -900 -240 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} -860 -240 0 0 {name=l4 lab=vdd}
T {drives eight clock gates} -840 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -880 -120 0 0 {name=M2 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -860 -150 0 0 {name=l5 lab=clkn}
C {devices/lab_pin.sym} -860 -90 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -900 -120 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} -860 -120 0 0 {name=l8 lab=vss}
T {half the pMOS} -840 -140 0 0 0.18 0.18 {}
T {Next state: h = !(mod_out (ext | p)), ds = !(out h)} -600 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -580 -240 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -560 -270 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -560 -210 0 0 {name=l10 lab=h}
C {devices/lab_pin.sym} -600 -240 0 0 {name=l11 lab=mod_out}
C {devices/lab_pin.sym} -560 -240 0 0 {name=l12 lab=vdd}
T {single device, 0.84} -540 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -380 -240 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 -270 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -360 -210 0 0 {name=l14 lab=h_p}
C {devices/lab_pin.sym} -400 -240 0 0 {name=l15 lab=p}
C {devices/lab_pin.sym} -360 -240 0 0 {name=l16 lab=vdd}
T {two in series, static input} -340 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -380 -120 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 -150 0 0 {name=l17 lab=h_p}
C {devices/lab_pin.sym} -360 -90 0 0 {name=l18 lab=h}
C {devices/lab_pin.sym} -400 -120 0 0 {name=l19 lab=ext}
C {devices/lab_pin.sym} -360 -120 0 0 {name=l20 lab=vdd}
T {static input} -340 -140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 0 0 0 {name=M6 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -560 -30 0 0 {name=l21 lab=h}
C {devices/lab_pin.sym} -560 30 0 0 {name=l22 lab=h_n}
C {devices/lab_pin.sym} -600 0 0 0 {name=l23 lab=mod_out}
C {devices/lab_pin.sym} -560 0 0 0 {name=l24 lab=vss}
T {two in series, 0.65} -540 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 120 0 0 {name=M7 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -560 90 0 0 {name=l25 lab=h_n}
C {devices/lab_pin.sym} -560 150 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -600 120 0 0 {name=l27 lab=ext}
C {devices/lab_pin.sym} -560 120 0 0 {name=l28 lab=vss}
T {as M6} -540 100 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -380 120 0 0 {name=M8 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 90 0 0 {name=l29 lab=h_n}
C {devices/lab_pin.sym} -360 150 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} -400 120 0 0 {name=l31 lab=p}
C {devices/lab_pin.sym} -360 120 0 0 {name=l32 lab=vss}
T {as M6} -340 100 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -180 -240 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -160 -270 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -160 -210 0 0 {name=l34 lab=ds}
C {devices/lab_pin.sym} -200 -240 0 0 {name=l35 lab=out}
C {devices/lab_pin.sym} -160 -240 0 0 {name=l36 lab=vdd}
T {drives one gate pair} -140 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -180 -120 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -160 -150 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -160 -90 0 0 {name=l38 lab=ds}
C {devices/lab_pin.sym} -200 -120 0 0 {name=l39 lab=h}
C {devices/lab_pin.sym} -160 -120 0 0 {name=l40 lab=vdd}
T {as M9} -140 -140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 0 0 0 {name=M11 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -160 -30 0 0 {name=l41 lab=ds}
C {devices/lab_pin.sym} -160 30 0 0 {name=l42 lab=ds_n}
C {devices/lab_pin.sym} -200 0 0 0 {name=l43 lab=out}
C {devices/lab_pin.sym} -160 0 0 0 {name=l44 lab=vss}
T {two in series, 0.65} -140 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 120 0 0 {name=M12 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -160 90 0 0 {name=l45 lab=ds_n}
C {devices/lab_pin.sym} -160 150 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} -200 120 0 0 {name=l47 lab=h}
C {devices/lab_pin.sym} -160 120 0 0 {name=l48 lab=vss}
T {as M11} -140 100 0 0 0.18 0.18 {}
T {State flip-flop, rising edge of clk: out = s} 40 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -240 0 0 {name=M13 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -270 0 0 {name=l49 lab=xs}
C {devices/lab_pin.sym} 80 -210 0 0 {name=l50 lab=ds}
C {devices/lab_pin.sym} 40 -240 0 0 {name=l51 lab=clkn}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l52 lab=vss}
T {master gate, open with clk low} 100 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -120 0 0 {name=M14 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l53 lab=ds}
C {devices/lab_pin.sym} 80 -90 0 0 {name=l54 lab=xs}
C {devices/lab_pin.sym} 40 -120 0 0 {name=l55 lab=clk}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l56 lab=vdd}
T {equal to M13, passes the high level} 100 -140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -240 0 0 {name=M15 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -270 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 380 -210 0 0 {name=l58 lab=xsb}
C {devices/lab_pin.sym} 340 -240 0 0 {name=l59 lab=xs}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l60 lab=vdd}
T {drives the slave gate and keeper} 400 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -120 0 0 {name=M16 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l61 lab=xsb}
C {devices/lab_pin.sym} 380 -90 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 340 -120 0 0 {name=l63 lab=xs}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l64 lab=vss}
T {about half M15} 400 -140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 380 30 0 0 {name=l66 lab=xs_p}
C {devices/lab_pin.sym} 340 0 0 0 {name=l67 lab=clkn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l68 lab=vdd}
T {keeper, on with clk high, minimum} 400 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 120 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 90 0 0 {name=l69 lab=xs_p}
C {devices/lab_pin.sym} 380 150 0 0 {name=l70 lab=xs}
C {devices/lab_pin.sym} 340 120 0 0 {name=l71 lab=xsb}
C {devices/lab_pin.sym} 380 120 0 0 {name=l72 lab=vdd}
T {keeper, minimum} 400 100 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 240 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 210 0 0 {name=l73 lab=xs}
C {devices/lab_pin.sym} 380 270 0 0 {name=l74 lab=xs_n}
C {devices/lab_pin.sym} 340 240 0 0 {name=l75 lab=xsb}
C {devices/lab_pin.sym} 380 240 0 0 {name=l76 lab=vss}
T {keeper, minimum} 400 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 360 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 330 0 0 {name=l77 lab=xs_n}
C {devices/lab_pin.sym} 380 390 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 340 360 0 0 {name=l79 lab=clk}
C {devices/lab_pin.sym} 380 360 0 0 {name=l80 lab=vss}
T {keeper, minimum} 400 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -240 0 0 {name=M21 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -270 0 0 {name=l81 lab=ys}
C {devices/lab_pin.sym} 680 -210 0 0 {name=l82 lab=xsb}
C {devices/lab_pin.sym} 640 -240 0 0 {name=l83 lab=clk}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l84 lab=vss}
T {slave gate, open with clk high} 700 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -120 0 0 {name=M22 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l85 lab=xsb}
C {devices/lab_pin.sym} 680 -90 0 0 {name=l86 lab=ys}
C {devices/lab_pin.sym} 640 -120 0 0 {name=l87 lab=clkn}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l88 lab=vdd}
T {equal to M21} 700 -140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -240 0 0 {name=M23 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -270 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 980 -210 0 0 {name=l90 lab=out}
C {devices/lab_pin.sym} 940 -240 0 0 {name=l91 lab=ys}
C {devices/lab_pin.sym} 980 -240 0 0 {name=l92 lab=vdd}
T {drives the next cell's clock and 20 fF} 1000 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -120 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l93 lab=out}
C {devices/lab_pin.sym} 980 -90 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 940 -120 0 0 {name=l95 lab=ys}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l96 lab=vss}
T {half M23} 1000 -140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l97 lab=ys}
C {devices/lab_pin.sym} 980 30 0 0 {name=l98 lab=ys_n}
C {devices/lab_pin.sym} 940 0 0 0 {name=l99 lab=out}
C {devices/lab_pin.sym} 980 0 0 0 {name=l100 lab=vss}
T {keeper, on with clk low, minimum} 1000 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 120 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 90 0 0 {name=l101 lab=ys_n}
C {devices/lab_pin.sym} 980 150 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 940 120 0 0 {name=l103 lab=clkn}
C {devices/lab_pin.sym} 980 120 0 0 {name=l104 lab=vss}
T {keeper, minimum} 1000 100 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 240 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 210 0 0 {name=l105 lab=ys_p}
C {devices/lab_pin.sym} 980 270 0 0 {name=l106 lab=ys}
C {devices/lab_pin.sym} 940 240 0 0 {name=l107 lab=out}
C {devices/lab_pin.sym} 980 240 0 0 {name=l108 lab=vdd}
T {keeper, minimum} 1000 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 360 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 330 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 980 390 0 0 {name=l110 lab=ys_p}
C {devices/lab_pin.sym} 940 360 0 0 {name=l111 lab=clk}
C {devices/lab_pin.sym} 980 360 0 0 {name=l112 lab=vdd}
T {keeper, minimum} 1000 340 0 0 0.18 0.18 {}
T {Next mod: dm = (ys mod_in) | (mod_out ext), ys being the complement of out} -600 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -580 660 0 0 {name=M29 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -560 630 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} -560 690 0 0 {name=l114 lab=dmb_p}
C {devices/lab_pin.sym} -600 660 0 0 {name=l115 lab=mod_out}
C {devices/lab_pin.sym} -560 660 0 0 {name=l116 lab=vdd}
T {two in series, 1.0} -540 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -580 780 0 0 {name=M30 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -560 750 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} -560 810 0 0 {name=l118 lab=dmb_p}
C {devices/lab_pin.sym} -600 780 0 0 {name=l119 lab=ext}
C {devices/lab_pin.sym} -560 780 0 0 {name=l120 lab=vdd}
T {as M29} -540 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -380 660 0 0 {name=M31 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 630 0 0 {name=l121 lab=dmb_p}
C {devices/lab_pin.sym} -360 690 0 0 {name=l122 lab=dmb}
C {devices/lab_pin.sym} -400 660 0 0 {name=l123 lab=ys}
C {devices/lab_pin.sym} -360 660 0 0 {name=l124 lab=vdd}
T {as M29} -340 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -380 780 0 0 {name=M32 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 750 0 0 {name=l125 lab=dmb_p}
C {devices/lab_pin.sym} -360 810 0 0 {name=l126 lab=dmb}
C {devices/lab_pin.sym} -400 780 0 0 {name=l127 lab=mod_in}
C {devices/lab_pin.sym} -360 780 0 0 {name=l128 lab=vdd}
T {as M29} -340 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 900 0 0 {name=M33 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -560 870 0 0 {name=l129 lab=dmb}
C {devices/lab_pin.sym} -560 930 0 0 {name=l130 lab=dmb_n1}
C {devices/lab_pin.sym} -600 900 0 0 {name=l131 lab=ys}
C {devices/lab_pin.sym} -560 900 0 0 {name=l132 lab=vss}
T {two in series, 0.65} -540 880 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 1020 0 0 {name=M34 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -560 990 0 0 {name=l133 lab=dmb_n1}
C {devices/lab_pin.sym} -560 1050 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} -600 1020 0 0 {name=l135 lab=mod_in}
C {devices/lab_pin.sym} -560 1020 0 0 {name=l136 lab=vss}
T {as M33} -540 1000 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -380 900 0 0 {name=M35 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 870 0 0 {name=l137 lab=dmb}
C {devices/lab_pin.sym} -360 930 0 0 {name=l138 lab=dmb_n2}
C {devices/lab_pin.sym} -400 900 0 0 {name=l139 lab=mod_out}
C {devices/lab_pin.sym} -360 900 0 0 {name=l140 lab=vss}
T {as M33} -340 880 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -380 1020 0 0 {name=M36 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 990 0 0 {name=l141 lab=dmb_n2}
C {devices/lab_pin.sym} -360 1050 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} -400 1020 0 0 {name=l143 lab=ext}
C {devices/lab_pin.sym} -360 1020 0 0 {name=l144 lab=vss}
T {as M33} -340 1000 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -180 660 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -160 630 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} -160 690 0 0 {name=l146 lab=dm}
C {devices/lab_pin.sym} -200 660 0 0 {name=l147 lab=dmb}
C {devices/lab_pin.sym} -160 660 0 0 {name=l148 lab=vdd}
T {drives one gate pair} -140 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 780 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -160 750 0 0 {name=l149 lab=dm}
C {devices/lab_pin.sym} -160 810 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} -200 780 0 0 {name=l151 lab=dmb}
C {devices/lab_pin.sym} -160 780 0 0 {name=l152 lab=vss}
T {half M37} -140 760 0 0 0.18 0.18 {}
T {Mod flip-flop, rising edge of clk: mod_out = m} 40 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 660 0 0 {name=M39 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 630 0 0 {name=l153 lab=xm}
C {devices/lab_pin.sym} 80 690 0 0 {name=l154 lab=dm}
C {devices/lab_pin.sym} 40 660 0 0 {name=l155 lab=clkn}
C {devices/lab_pin.sym} 80 660 0 0 {name=l156 lab=vss}
T {as the state flip-flop} 100 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 780 0 0 {name=M40 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 750 0 0 {name=l157 lab=dm}
C {devices/lab_pin.sym} 80 810 0 0 {name=l158 lab=xm}
C {devices/lab_pin.sym} 40 780 0 0 {name=l159 lab=clk}
C {devices/lab_pin.sym} 80 780 0 0 {name=l160 lab=vdd}
T {equal to M39} 100 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 660 0 0 {name=M41 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 630 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 380 690 0 0 {name=l162 lab=xmb}
C {devices/lab_pin.sym} 340 660 0 0 {name=l163 lab=xm}
C {devices/lab_pin.sym} 380 660 0 0 {name=l164 lab=vdd}
T {as M15} 400 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 780 0 0 {name=M42 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 0 {name=l165 lab=xmb}
C {devices/lab_pin.sym} 380 810 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 340 780 0 0 {name=l167 lab=xm}
C {devices/lab_pin.sym} 380 780 0 0 {name=l168 lab=vss}
T {as M16} 400 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 900 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 870 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 380 930 0 0 {name=l170 lab=xm_p}
C {devices/lab_pin.sym} 340 900 0 0 {name=l171 lab=clkn}
C {devices/lab_pin.sym} 380 900 0 0 {name=l172 lab=vdd}
T {keeper, on with clk high, minimum} 400 880 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1020 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 990 0 0 {name=l173 lab=xm_p}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l174 lab=xm}
C {devices/lab_pin.sym} 340 1020 0 0 {name=l175 lab=xmb}
C {devices/lab_pin.sym} 380 1020 0 0 {name=l176 lab=vdd}
T {keeper, minimum} 400 1000 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1140 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1110 0 0 {name=l177 lab=xm}
C {devices/lab_pin.sym} 380 1170 0 0 {name=l178 lab=xm_n}
C {devices/lab_pin.sym} 340 1140 0 0 {name=l179 lab=xmb}
C {devices/lab_pin.sym} 380 1140 0 0 {name=l180 lab=vss}
T {keeper, minimum} 400 1120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1260 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1230 0 0 {name=l181 lab=xm_n}
C {devices/lab_pin.sym} 380 1290 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 340 1260 0 0 {name=l183 lab=clk}
C {devices/lab_pin.sym} 380 1260 0 0 {name=l184 lab=vss}
T {keeper, minimum} 400 1240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 660 0 0 {name=M47 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 630 0 0 {name=l185 lab=ym}
C {devices/lab_pin.sym} 680 690 0 0 {name=l186 lab=xmb}
C {devices/lab_pin.sym} 640 660 0 0 {name=l187 lab=clk}
C {devices/lab_pin.sym} 680 660 0 0 {name=l188 lab=vss}
T {as M21} 700 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 780 0 0 {name=M48 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 750 0 0 {name=l189 lab=xmb}
C {devices/lab_pin.sym} 680 810 0 0 {name=l190 lab=ym}
C {devices/lab_pin.sym} 640 780 0 0 {name=l191 lab=clkn}
C {devices/lab_pin.sym} 680 780 0 0 {name=l192 lab=vdd}
T {equal to M47} 700 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 660 0 0 {name=M49 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 980 690 0 0 {name=l194 lab=mod_out}
C {devices/lab_pin.sym} 940 660 0 0 {name=l195 lab=ym}
C {devices/lab_pin.sym} 980 660 0 0 {name=l196 lab=vdd}
T {drives six gates here, the lower cell and 20 fF} 1000 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 780 0 0 {name=M50 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 750 0 0 {name=l197 lab=mod_out}
C {devices/lab_pin.sym} 980 810 0 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 940 780 0 0 {name=l199 lab=ym}
C {devices/lab_pin.sym} 980 780 0 0 {name=l200 lab=vss}
T {half M49} 1000 760 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 900 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 870 0 0 {name=l201 lab=ym}
C {devices/lab_pin.sym} 980 930 0 0 {name=l202 lab=ym_n}
C {devices/lab_pin.sym} 940 900 0 0 {name=l203 lab=mod_out}
C {devices/lab_pin.sym} 980 900 0 0 {name=l204 lab=vss}
T {keeper, on with clk low, minimum} 1000 880 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1020 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 990 0 0 {name=l205 lab=ym_n}
C {devices/lab_pin.sym} 980 1050 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 940 1020 0 0 {name=l207 lab=clkn}
C {devices/lab_pin.sym} 980 1020 0 0 {name=l208 lab=vss}
T {keeper, minimum} 1000 1000 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1140 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1110 0 0 {name=l209 lab=ym_p}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l210 lab=ym}
C {devices/lab_pin.sym} 940 1140 0 0 {name=l211 lab=mod_out}
C {devices/lab_pin.sym} 980 1140 0 0 {name=l212 lab=vdd}
T {keeper, minimum} 1000 1120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1260 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 980 1290 0 0 {name=l214 lab=ym_p}
C {devices/lab_pin.sym} 940 1260 0 0 {name=l215 lab=clk}
C {devices/lab_pin.sym} 980 1260 0 0 {name=l216 lab=vdd}
T {keeper, minimum} 1000 1240 0 0 0.18 0.18 {}
T {Wire loads, 5 fF a net} 1400 -340 0 0 0.3 0.3 {}
C {devices/capa.sym} 1420 -240 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l217 lab=clkn}
C {devices/lab_pin.sym} 1420 -210 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 1500 -240 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=l219 lab=h}
C {devices/lab_pin.sym} 1500 -210 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 1580 -240 0 0 {name=C3 m=1 value=5f}
C {devices/lab_pin.sym} 1580 -270 0 0 {name=l221 lab=ds}
C {devices/lab_pin.sym} 1580 -210 0 0 {name=l222 lab=vss}
C {devices/capa.sym} 1660 -240 0 0 {name=C4 m=1 value=5f}
C {devices/lab_pin.sym} 1660 -270 0 0 {name=l223 lab=xs}
C {devices/lab_pin.sym} 1660 -210 0 0 {name=l224 lab=vss}
C {devices/capa.sym} 1740 -240 0 0 {name=C5 m=1 value=5f}
C {devices/lab_pin.sym} 1740 -270 0 0 {name=l225 lab=xsb}
C {devices/lab_pin.sym} 1740 -210 0 0 {name=l226 lab=vss}
C {devices/capa.sym} 1820 -240 0 0 {name=C6 m=1 value=5f}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l227 lab=ys}
C {devices/lab_pin.sym} 1820 -210 0 0 {name=l228 lab=vss}
C {devices/capa.sym} 1420 -100 0 0 {name=C7 m=1 value=5f}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l229 lab=dmb}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l230 lab=vss}
C {devices/capa.sym} 1500 -100 0 0 {name=C8 m=1 value=5f}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=l231 lab=dm}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l232 lab=vss}
C {devices/capa.sym} 1580 -100 0 0 {name=C9 m=1 value=5f}
C {devices/lab_pin.sym} 1580 -130 0 0 {name=l233 lab=xm}
C {devices/lab_pin.sym} 1580 -70 0 0 {name=l234 lab=vss}
C {devices/capa.sym} 1660 -100 0 0 {name=C10 m=1 value=5f}
C {devices/lab_pin.sym} 1660 -130 0 0 {name=l235 lab=xmb}
C {devices/lab_pin.sym} 1660 -70 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 1740 -100 0 0 {name=C11 m=1 value=5f}
C {devices/lab_pin.sym} 1740 -130 0 0 {name=l237 lab=ym}
C {devices/lab_pin.sym} 1740 -70 0 0 {name=l238 lab=vss}
