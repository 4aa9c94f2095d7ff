v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vpump}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vfine}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vcoarse}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {lpf.sch   fine ladder, bias divider and coarse capacitor} -400 -200 0 0 0.4 0.4 {}
T {Fine ladder and coarse capacitor} -60 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=R1 L=31.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vpump}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {R5 15.3 kohm as R4 (head 0.53 kohm included)} 50 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 200 0 0 {name=R2 L=31.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l4 lab=vpump}
C {devices/lab_pin.sym} 0 230 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=vss}
T {R4 15.3 kohm, was 18: at ss the near-lock charge ignores the trim code, so Rb sets the gain} 50 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l7 lab=vpump}
C {devices/lab_pin.sym} 0 430 0 0 {name=l8 lab=vss}
T {C2 1 pF} 50 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 600 0 0 {name=R3 L=1.01 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l9 lab=vpump}
C {devices/lab_pin.sym} 0 630 0 0 {name=l10 lab=vlad}
C {devices/lab_pin.sym} -20 600 0 0 {name=l11 lab=vss}
T {R3 1 kohm} 50 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l12 lab=vlad}
C {devices/lab_pin.sym} 0 830 0 0 {name=l13 lab=vss}
T {C3 0.5 pF, halved with C4 for 55 deg at ss on the near-lock gain} 50 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1000 0 0 {name=R4 L=1.01 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l14 lab=vlad}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l15 lab=vfine}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l16 lab=vss}
T {R6 1 kohm} 50 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C3 model=cap_mim_m3_1 W=11.07 L=11.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l17 lab=vfine}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l18 lab=vss}
T {C4 0.25 pF, halved with C3: less ladder capacitance raises the fine pole} 50 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C4 model=cap_mim_m3_1 W=22.21 L=22.21 MF=60 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l19 lab=vcoarse}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l20 lab=vss}
T {Ccoarse 60 x 1 pF} 50 1360 0 0 0.2 0.2 {}
T {Wire load, 5 fF a net} 340 -140 0 0 0.4 0.4 {}
C {devices/capa.sym} 400 0 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l21 lab=vlad}
C {devices/lab_pin.sym} 400 30 0 0 {name=l22 lab=vss}
