v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=clk dir=in}
T {clk} -65 -26 0 0 0.15 0.15 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=p[1] dir=in}
T {p[1]} -65 -6 0 0 0.15 0.15 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=p[0] dir=in}
T {p[0]} -65 14 0 0 0.15 0.15 {}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=fb_clk dir=out}
T {fb_clk} 65 -26 0 1 0.15 0.15 {}
L 4 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=vdd dir=inout}
T {vdd} 65 -6 0 1 0.15 0.15 {}
L 4 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=vss dir=inout}
T {vss} 65 14 0 1 0.15 0.15 {}
T {@symname} -70 -60 0 0 0.2 0.2 {}
T {@name} -70 45 0 0 0.2 0.2 {}
