v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
T {========================================
div23.sym   static 2/3 cell
========================================} -60 -180 0 0 0.15 0.15 {}
T {@symname} -40 -120 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=clk dir=in}
T {clk} -55 -87 0 0 0.15 0.15 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=p dir=in}
T {p} -55 -67 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=mod_in dir=in}
T {mod_in} -55 -47 0 0 0.15 0.15 {}
B 5 57.5 -82.5 62.5 -77.5 {name=mod_out dir=out}
T {mod_out} 15 -87 0 0 0.15 0.15 {}
B 5 57.5 -62.5 62.5 -57.5 {name=out dir=out}
T {out} 15 -67 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=ext dir=in}
T {ext} -55 -27 0 0 0.15 0.15 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} -10 -95 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vss} -10 85 0 0 0.15 0.15 {}
