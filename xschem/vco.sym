v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -130 100 -130 100 130 -100 130 -100 -130 {}
T {@symname} -90 -155 0 0 0.3 0.3 {}
T {@name} -90 135 0 0 0.2 0.2 {}
B 5 -122.5 -107.5 -117.5 -102.5 {name=vcoarse dir=in}
L 4 -120 -105 -100 -105 {}
T {vcoarse} -95 -111 0 0 0.2 0.2 {}
B 5 -122.5 -77.5 -117.5 -72.5 {name=vfine dir=in}
L 4 -120 -75 -100 -75 {}
T {vfine} -95 -81 0 0 0.2 0.2 {}
B 5 -122.5 -47.5 -117.5 -42.5 {name=band3 dir=in}
L 4 -120 -45 -100 -45 {}
T {band3} -95 -51 0 0 0.2 0.2 {}
B 5 -122.5 -17.5 -117.5 -12.5 {name=band2 dir=in}
L 4 -120 -15 -100 -15 {}
T {band2} -95 -21 0 0 0.2 0.2 {}
B 5 -122.5 12.5 -117.5 17.5 {name=band1 dir=in}
L 4 -120 15 -100 15 {}
T {band1} -95 9 0 0 0.2 0.2 {}
B 5 -122.5 42.5 -117.5 47.5 {name=band0 dir=in}
L 4 -120 45 -100 45 {}
T {band0} -95 39 0 0 0.2 0.2 {}
B 5 -122.5 72.5 -117.5 77.5 {name=en dir=in}
L 4 -120 75 -100 75 {}
T {en} -95 69 0 0 0.2 0.2 {}
B 5 -122.5 102.5 -117.5 107.5 {name=ibias dir=inout}
L 4 -120 105 -100 105 {}
T {ibias} -95 99 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=clk dir=out}
L 4 100 0 120 0 {}
T {clk} 95 -6 0 1 0.2 0.2 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
L 4 0 -150 0 -130 {}
T {vdd} 4 -126 0 0 0.2 0.2 {}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
L 4 0 130 0 150 {}
T {vss} 4 114 0 0 0.2 0.2 {}
