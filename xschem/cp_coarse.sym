v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 140 -60 140 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=up dir=in}
L 4 -80 0 -60 0 {}
T {up} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=dn dir=in}
L 4 -80 20 -60 20 {}
T {dn} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=window dir=in}
L 4 -80 40 -60 40 {}
T {window} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=en dir=in}
L 4 -80 60 -60 60 {}
T {en} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=preset dir=in}
L 4 -80 80 -60 80 {}
T {preset} -55 75 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=ibias dir=inout}
L 4 60 0 80 0 {}
T {ibias} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vcoarse dir=inout}
L 4 60 20 80 20 {}
T {vcoarse} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vc_low dir=out}
L 4 60 40 80 40 {}
T {vc_low} 55 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vc_high dir=out}
L 4 60 60 80 60 {}
T {vc_high} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=vdd dir=inout}
L 4 60 80 80 80 {}
T {vdd} 55 75 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
L 4 60 100 80 100 {}
T {vss} 55 95 0 1 0.15 0.15 {}
T {@symname} -50 -35 0 0 0.2 0.2 {}
T {@name} -50 -50 0 0 0.2 0.2 {}
