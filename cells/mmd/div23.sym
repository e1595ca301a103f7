v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 70 -50 70 50 {}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=clk dir=in}
T {clk} -65 -36 0 0 0.15 0.15 {}
L 4 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=mod_in dir=in}
T {mod_in} -65 -16 0 0 0.15 0.15 {}
L 4 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=mod_out dir=out}
T {mod_out} 65 -36 0 1 0.15 0.15 {}
L 4 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=out dir=out}
T {out} 65 -16 0 1 0.15 0.15 {}
L 4 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=p dir=in}
T {p} -65 4 0 0 0.15 0.15 {}
L 4 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=vdd dir=inout}
T {vdd} 65 4 0 1 0.15 0.15 {}
L 4 70 30 90 30 {}
B 5 87.5 27.5 92.5 32.5 {name=vss dir=inout}
T {vss} 65 24 0 1 0.15 0.15 {}
T {@symname} -70 -70 0 0 0.2 0.2 {}
T {@name} -70 55 0 0 0.2 0.2 {}
