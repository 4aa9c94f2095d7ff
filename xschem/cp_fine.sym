v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 240 -60 240 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=up dir=in}
L 4 -80 0 -60 0 {}
T {up} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=dn dir=in}
L 4 -80 20 -60 20 {}
T {dn} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=window dir=in}
L 4 -80 40 -60 40 {}
T {window} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=cal_up dir=in}
L 4 -80 60 -60 60 {}
T {cal_up} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=cal_dn dir=in}
L 4 -80 80 -60 80 {}
T {cal_dn} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=trim4 dir=in}
L 4 -80 100 -60 100 {}
T {trim4} -55 95 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=trim3 dir=in}
L 4 -80 120 -60 120 {}
T {trim3} -55 115 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=trim2 dir=in}
L 4 -80 140 -60 140 {}
T {trim2} -55 135 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=trim1 dir=in}
L 4 -80 160 -60 160 {}
T {trim1} -55 155 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=trim0 dir=in}
L 4 -80 180 -60 180 {}
T {trim0} -55 175 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=ibias dir=in}
L 4 -80 220 -60 220 {}
T {ibias} -55 215 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vpump dir=inout}
L 4 60 0 80 0 {}
T {vpump} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
L 4 60 20 80 20 {}
T {vdd} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 4 60 40 80 40 {}
T {vss} 55 35 0 1 0.15 0.15 {}
T {@symname} -50 -35 0 0 0.2 0.2 {}
T {@name} -50 -50 0 0 0.2 0.2 {}
