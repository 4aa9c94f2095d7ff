v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 120 -60 120 -60 -20 {}
B 5 77.5 -2.5 82.5 2.5 {name=vpump dir=inout}
L 4 60 0 80 0 {}
T {vpump} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vfine dir=inout}
L 4 60 20 80 20 {}
T {vfine} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vcoarse dir=inout}
L 4 60 40 80 40 {}
T {vcoarse} 55 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vdd dir=inout}
L 4 60 60 80 60 {}
T {vdd} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=vss dir=inout}
L 4 60 80 80 80 {}
T {vss} 55 75 0 1 0.15 0.15 {}
T {@symname} -50 -35 0 0 0.2 0.2 {}
T {@name} -50 -50 0 0 0.2 0.2 {}
