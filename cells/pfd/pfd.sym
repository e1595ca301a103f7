v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -60 -10 -80 -10 {}
L 4 -60 10 -80 10 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 0 -60 0 -80 {}
L 4 0 60 0 80 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ref dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=fb dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=up dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=upb dir=out}
B 5 77.5 7.5 82.5 12.5 {name=dn dir=out}
B 5 77.5 27.5 82.5 32.5 {name=dnb dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {ref} -55 -16 0 0 0.2 0.2 {}
T {fb} -55 4 0 0 0.2 0.2 {}
T {up} 55 -36 0 1 0.2 0.2 {}
T {upb} 55 -16 0 1 0.2 0.2 {}
T {dn} 55 4 0 1 0.2 0.2 {}
T {dnb} 55 24 0 1 0.2 0.2 {}
T {vdd} 4 -56 0 0 0.2 0.2 {}
T {vss} 4 44 0 0 0.2 0.2 {}
T {@symname} -60 -95 0 0 0.3 0.3 {}
T {@name} 50 -80 0 0 0.2 0.2 {}
