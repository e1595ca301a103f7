v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 -70 60 70 60 {}
L 4 -70 -60 -70 60 {}
L 4 70 -60 70 60 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=in_p dir=in}
T {in_p} -65 -46 0 0 0.15 0.15 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=in_n dir=in}
T {in_n} -65 -6 0 0 0.15 0.15 {}
L 4 90 -40 70 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=out dir=out}
T {out} 65 -46 0 1 0.15 0.15 {}
L 4 90 0 70 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=vdd dir=inout}
T {vdd} 65 -6 0 1 0.15 0.15 {}
L 4 90 40 70 40 {}
B 5 87.5 37.5 92.5 42.5 {name=vss dir=inout}
T {vss} 65 34 0 1 0.15 0.15 {}
T {@symname} -70 -80 0 0 0.2 0.2 {}
T {@name} -70 65 0 0 0.2 0.2 {}
