v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -50 90 -50 {}
L 4 -90 50 90 50 {}
L 4 -90 -50 -90 50 {}
L 4 90 -50 90 50 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=bias_en dir=in}
B 5 107.5 -32.5 112.5 -27.5 {name=iref_cp dir=out}
B 5 107.5 -12.5 112.5 -7.5 {name=iref_vco dir=out}
B 5 107.5 7.5 112.5 12.5 {name=iref_div dir=out}
B 5 107.5 27.5 112.5 32.5 {name=iref_psc dir=out}
B 5 -112.5 -12.5 -107.5 -7.5 {name=vdd dir=inout}
B 5 -112.5 7.5 -107.5 12.5 {name=vss dir=inout}
L 4 -110 -30 -90 -30 {}
T {bias_en} -85 -36 0 0 0.2 0.2 {}
L 4 90 -30 110 -30 {}
T {iref_cp} 85 -36 0 1 0.2 0.2 {}
L 4 90 -10 110 -10 {}
T {iref_vco} 85 -16 0 1 0.2 0.2 {}
L 4 90 10 110 10 {}
T {iref_div} 85 4 0 1 0.2 0.2 {}
L 4 90 30 110 30 {}
T {iref_psc} 85 24 0 1 0.2 0.2 {}
L 4 -110 -10 -90 -10 {}
T {vdd} -85 -16 0 0 0.2 0.2 {}
L 4 -110 10 -90 10 {}
T {vss} -85 4 0 0 0.2 0.2 {}
T {@symname} -90 -75 0 0 0.25 0.25 {}
T {@name} -90 55 0 0 0.25 0.25 {}
