v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
T {========================================
div23_tspc.sym   TSPC 2/3 cell
========================================} -60 -170 0 0 0.15 0.15 {}
T {@symname} -40 -110 0 0 0.2 0.2 {}
T {@name} -40 95 0 0 0.2 0.2 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=clk dir=in}
T {clk} -55 -77 0 0 0.15 0.15 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=p dir=in}
T {p} -55 -57 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=mod_in dir=in}
T {mod_in} -55 -37 0 0 0.15 0.15 {}
B 5 57.5 -72.5 62.5 -67.5 {name=mod_out dir=out}
T {mod_out} 15 -77 0 0 0.15 0.15 {}
B 5 57.5 -52.5 62.5 -47.5 {name=out dir=out}
T {out} 15 -57 0 0 0.15 0.15 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
T {vdd} -10 -85 0 0 0.15 0.15 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {vss} -10 75 0 0 0.15 0.15 {}
