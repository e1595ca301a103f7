v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -30 90 -30 {}
L 4 -90 30 90 30 {}
L 4 -90 -30 -90 30 {}
L 4 90 -30 90 30 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=in dir=inout}
B 5 107.5 -12.5 112.5 -7.5 {name=vctrl dir=inout}
B 5 -112.5 7.5 -107.5 12.5 {name=vss dir=inout}
L 4 -110 -10 -90 -10 {}
T {in} -85 -16 0 0 0.2 0.2 {}
L 4 90 -10 110 -10 {}
T {vctrl} 85 -16 0 1 0.2 0.2 {}
L 4 -110 10 -90 10 {}
T {vss} -85 4 0 0 0.2 0.2 {}
T {@symname} -90 -55 0 0 0.25 0.25 {}
T {@name} -90 35 0 0 0.25 0.25 {}
