v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -100 90 -100 {}
L 4 -90 100 90 100 {}
L 4 -90 -100 -90 100 {}
L 4 90 -100 90 100 {}
B 5 -112.5 -82.5 -107.5 -77.5 {name=up dir=in}
B 5 -112.5 -62.5 -107.5 -57.5 {name=upb dir=in}
B 5 -112.5 -42.5 -107.5 -37.5 {name=dn dir=in}
B 5 -112.5 -22.5 -107.5 -17.5 {name=dnb dir=in}
B 5 107.5 -82.5 112.5 -77.5 {name=out dir=inout}
B 5 -112.5 -2.5 -107.5 2.5 {name=hold dir=in}
B 5 -112.5 17.5 -107.5 22.5 {name=cp_en dir=in}
B 5 -112.5 37.5 -107.5 42.5 {name=icp[1] dir=in}
B 5 -112.5 57.5 -107.5 62.5 {name=icp[0] dir=in}
B 5 -112.5 77.5 -107.5 82.5 {name=iref dir=in}
B 5 107.5 -62.5 112.5 -57.5 {name=vdd dir=inout}
B 5 107.5 -42.5 112.5 -37.5 {name=vss dir=inout}
L 4 -110 -80 -90 -80 {}
T {up} -85 -86 0 0 0.2 0.2 {}
L 4 -110 -60 -90 -60 {}
T {upb} -85 -66 0 0 0.2 0.2 {}
L 4 -110 -40 -90 -40 {}
T {dn} -85 -46 0 0 0.2 0.2 {}
L 4 -110 -20 -90 -20 {}
T {dnb} -85 -26 0 0 0.2 0.2 {}
L 4 90 -80 110 -80 {}
T {out} 85 -86 0 1 0.2 0.2 {}
L 4 -110 0 -90 0 {}
T {hold} -85 -6 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
T {cp_en} -85 14 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
T {icp[1]} -85 34 0 0 0.2 0.2 {}
L 4 -110 60 -90 60 {}
T {icp[0]} -85 54 0 0 0.2 0.2 {}
L 4 -110 80 -90 80 {}
T {iref} -85 74 0 0 0.2 0.2 {}
L 4 90 -60 110 -60 {}
T {vdd} 85 -66 0 1 0.2 0.2 {}
L 4 90 -40 110 -40 {}
T {vss} 85 -46 0 1 0.2 0.2 {}
T {@symname} -90 -125 0 0 0.25 0.25 {}
T {@name} -90 105 0 0 0.25 0.25 {}
