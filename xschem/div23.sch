v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
div23.sch   static 2/3 cell with range extension
============================================================} -600 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -500 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -600 -460 0 0 {name=p2 lab=p}
C {devices/ipin.sym} -600 -420 0 0 {name=p3 lab=mod_in}
C {devices/opin.sym} -600 -380 0 0 {name=p4 lab=mod_out}
C {devices/opin.sym} -600 -340 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=ext}
C {devices/iopin.sym} -600 -260 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -220 0 0 {name=p8 lab=vss}
T {Input gating} -300 -560 0 0 0.3 0.3 {}
C {sky130_stdcells/or2_1.sym} -200 -480 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -260 -500 0 0 {name=l1 lab=mod_in}
C {devices/lab_pin.sym} -260 -460 0 0 {name=l2 lab=ext}
C {devices/lab_pin.sym} -140 -480 0 0 {name=l3 lab=mi}
T {range extension: last active cell sees mod_in high} -260 -420 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 100 -480 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 -500 0 0 {name=l4 lab=mod_in}
C {devices/lab_pin.sym} 40 -460 0 0 {name=l5 lab=ext}
C {devices/lab_pin.sym} 160 -480 0 0 {name=l6 lab=hold_b}
T {mod_in and ext together hold the cell (never both high in use)} 40 -420 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 -480 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 -480 0 0 {name=l7 lab=p}
C {devices/lab_pin.sym} 440 -480 0 0 {name=l8 lab=p_b}
C {sky130_stdcells/nand3_1.sym} -200 -300 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -260 -340 0 0 {name=l9 lab=mod_in}
C {devices/lab_pin.sym} -260 -300 0 0 {name=l10 lab=ext}
C {devices/lab_pin.sym} -260 -260 0 0 {name=l11 lab=p}
C {devices/lab_pin.sym} -140 -300 0 0 {name=l12 lab=set_b}
T {hold sets out to p, swallow and mod_out cleared} -260 -240 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 100 -300 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 -340 0 0 {name=l13 lab=mod_in}
C {devices/lab_pin.sym} 40 -300 0 0 {name=l14 lab=ext}
C {devices/lab_pin.sym} 40 -260 0 0 {name=l15 lab=p_b}
C {devices/lab_pin.sym} 160 -300 0 0 {name=l16 lab=clear_b}
T {Next state} -300 -160 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} -200 -80 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -260 -100 0 0 {name=l17 lab=p}
C {devices/lab_pin.sym} -260 -60 0 0 {name=l18 lab=mi}
C {devices/lab_pin.sym} -140 -80 0 0 {name=l19 lab=keep}
C {sky130_stdcells/o21a_1.sym} 100 -80 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 20 -120 0 0 {name=l20 lab=swallow}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l21 lab=keep}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l22 lab=state_b}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l23 lab=state_d}
T {out stays low one more cycle when swallowing} 40 -20 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} -200 100 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -260 60 0 0 {name=l24 lab=state_b}
C {devices/lab_pin.sym} -260 100 0 0 {name=l25 lab=swallow_b}
C {devices/lab_pin.sym} -260 140 0 0 {name=l26 lab=mi}
C {devices/lab_pin.sym} -140 100 0 0 {name=l27 lab=mod_d}
C {sky130_stdcells/and2_1.sym} 100 100 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 80 0 0 {name=l28 lab=mod_d}
C {devices/lab_pin.sym} 40 120 0 0 {name=l29 lab=p}
C {devices/lab_pin.sym} 160 100 0 0 {name=l30 lab=swallow_d}
T {State} -300 220 0 0 0.3 0.3 {}
C {sky130_stdcells/dfbbp_1.sym} -200 320 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -290 290 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} -290 310 0 0 {name=l32 lab=state_d}
C {devices/lab_pin.sym} -290 330 0 0 {name=l33 lab=clear_b}
C {devices/lab_pin.sym} -290 350 0 0 {name=l34 lab=set_b}
C {devices/lab_pin.sym} -110 290 0 0 {name=l35 lab=state}
C {devices/lab_pin.sym} -110 310 0 0 {name=l36 lab=state_b}
C {sky130_stdcells/dfrbp_1.sym} 150 320 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 300 0 0 {name=l37 lab=clk}
C {devices/lab_pin.sym} 60 320 0 0 {name=l38 lab=swallow_d}
C {devices/lab_pin.sym} 60 340 0 0 {name=l39 lab=hold_b}
C {devices/lab_pin.sym} 240 300 0 0 {name=l40 lab=swallow}
C {devices/lab_pin.sym} 240 320 0 0 {name=l41 lab=swallow_b}
C {sky130_stdcells/dfrbp_1.sym} 500 320 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 410 300 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 410 320 0 0 {name=l43 lab=mod_d}
C {devices/lab_pin.sym} 410 340 0 0 {name=l44 lab=hold_b}
C {devices/lab_pin.sym} 590 300 0 0 {name=l45 lab=mod_q}
C {devices/lab_pin.sym} 590 320 0 0 {name=l46 lab=mod_q_b}
T {Outputs} -300 440 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} -200 520 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -240 520 0 0 {name=l47 lab=state}
C {devices/lab_pin.sym} -160 520 0 0 {name=l48 lab=out}
T {isolates the state loop from the next cell} -260 580 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 150 520 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 110 520 0 0 {name=l49 lab=mod_q}
C {devices/lab_pin.sym} 190 520 0 0 {name=l50 lab=mod_out}
T {Wire loads} 700 -560 0 0 0.3 0.3 {}
C {devices/capa.sym} 750 -460 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 750 -490 0 0 {name=l51 lab=mi}
C {devices/lab_pin.sym} 750 -430 0 0 {name=l52 lab=vss}
C {devices/capa.sym} 830 -460 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} 830 -490 0 0 {name=l53 lab=hold_b}
C {devices/lab_pin.sym} 830 -430 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 910 -460 0 0 {name=Cw3 m=1 value=5f}
C {devices/lab_pin.sym} 910 -490 0 0 {name=l55 lab=p_b}
C {devices/lab_pin.sym} 910 -430 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 990 -460 0 0 {name=Cw4 m=1 value=5f}
C {devices/lab_pin.sym} 990 -490 0 0 {name=l57 lab=set_b}
C {devices/lab_pin.sym} 990 -430 0 0 {name=l58 lab=vss}
C {devices/capa.sym} 1070 -460 0 0 {name=Cw5 m=1 value=5f}
C {devices/lab_pin.sym} 1070 -490 0 0 {name=l59 lab=clear_b}
C {devices/lab_pin.sym} 1070 -430 0 0 {name=l60 lab=vss}
C {devices/capa.sym} 750 -360 0 0 {name=Cw6 m=1 value=5f}
C {devices/lab_pin.sym} 750 -390 0 0 {name=l61 lab=keep}
C {devices/lab_pin.sym} 750 -330 0 0 {name=l62 lab=vss}
C {devices/capa.sym} 830 -360 0 0 {name=Cw7 m=1 value=5f}
C {devices/lab_pin.sym} 830 -390 0 0 {name=l63 lab=state_d}
C {devices/lab_pin.sym} 830 -330 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 910 -360 0 0 {name=Cw8 m=1 value=5f}
C {devices/lab_pin.sym} 910 -390 0 0 {name=l65 lab=mod_d}
C {devices/lab_pin.sym} 910 -330 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 990 -360 0 0 {name=Cw9 m=1 value=5f}
C {devices/lab_pin.sym} 990 -390 0 0 {name=l67 lab=swallow_d}
C {devices/lab_pin.sym} 990 -330 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 1070 -360 0 0 {name=Cw10 m=1 value=5f}
C {devices/lab_pin.sym} 1070 -390 0 0 {name=l69 lab=state}
C {devices/lab_pin.sym} 1070 -330 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 750 -260 0 0 {name=Cw11 m=1 value=5f}
C {devices/lab_pin.sym} 750 -290 0 0 {name=l71 lab=state_b}
C {devices/lab_pin.sym} 750 -230 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 830 -260 0 0 {name=Cw12 m=1 value=5f}
C {devices/lab_pin.sym} 830 -290 0 0 {name=l73 lab=swallow}
C {devices/lab_pin.sym} 830 -230 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 910 -260 0 0 {name=Cw13 m=1 value=5f}
C {devices/lab_pin.sym} 910 -290 0 0 {name=l75 lab=swallow_b}
C {devices/lab_pin.sym} 910 -230 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 990 -260 0 0 {name=Cw14 m=1 value=5f}
C {devices/lab_pin.sym} 990 -290 0 0 {name=l77 lab=mod_q}
C {devices/lab_pin.sym} 990 -230 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 1070 -260 0 0 {name=Cw15 m=1 value=5f}
C {devices/lab_pin.sym} 1070 -290 0 0 {name=l79 lab=mod_q_b}
C {devices/lab_pin.sym} 1070 -230 0 0 {name=l80 lab=vss}
