v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -50 80 -50 80 90 -80 90 -80 -50 {}
T {@symname} -70 -75 0 0 0.3 0.3 {}
T {@name} -70 95 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=en dir=in}
L 4 -100 -20 -80 -20 {}
T {en} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ibias_cp dir=out}
L 4 80 -20 100 -20 {}
T {ibias_cp} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ibias_vco dir=out}
L 4 80 20 100 20 {}
T {ibias_vco} 75 14 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=ibias_rep dir=out}
L 4 80 60 100 60 {}
T {ibias_rep} 75 54 0 1 0.2 0.2 {}
B 5 37.5 -72.5 42.5 -67.5 {name=vdd dir=inout}
L 4 40 -70 40 -50 {}
T {vdd} 44 -46 0 0 0.2 0.2 {}
B 5 37.5 107.5 42.5 112.5 {name=vss dir=inout}
L 4 40 90 40 110 {}
T {vss} 44 74 0 0 0.2 0.2 {}
