v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 4 -60 0 -80 0 {}
L 4 60 0 80 0 {}
L 4 0 -30 0 -50 {}
L 4 0 30 0 50 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ref_in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=ref_clk dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {ref_in} -55 -6 0 0 0.2 0.2 {}
T {ref_clk} 55 -6 0 1 0.2 0.2 {}
T {vdd} 4 -26 0 0 0.2 0.2 {}
T {vss} 4 14 0 0 0.2 0.2 {}
T {@symname} -60 -65 0 0 0.3 0.3 {}
T {@name} 50 -50 0 0 0.2 0.2 {}
