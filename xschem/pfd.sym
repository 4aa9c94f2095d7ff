v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
T {@symname} 0 -135 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -140 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ref dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=div dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=window_en dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=up dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=dn dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=window dir=out}
B 5 97.5 37.5 102.5 42.5 {name=late dir=out}
B 5 97.5 77.5 102.5 82.5 {name=early dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 -100 -80 -80 -80 {}
T {ref} -75 -86 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {div} -75 -46 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {en} -75 -6 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {window_en} -75 34 0 0 0.15 0.15 {}
L 4 80 -80 100 -80 {}
T {up} 75 -86 0 1 0.15 0.15 {}
L 4 80 -40 100 -40 {}
T {dn} 75 -46 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
T {window} 75 -6 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {late} 75 34 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
T {early} 75 74 0 1 0.15 0.15 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
