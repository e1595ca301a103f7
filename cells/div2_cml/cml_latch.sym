v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -100 70 -100 {}
L 4 -70 100 70 100 {}
L 4 -70 -100 -70 100 {}
L 4 70 -100 70 100 {}
L 4 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=d_p dir=in}
T {d_p} -65 -86 0 0 0.15 0.15 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=d_n dir=in}
T {d_n} -65 -46 0 0 0.15 0.15 {}
L 4 90 -80 70 -80 {}
B 5 87.5 -82.5 92.5 -77.5 {name=q_p dir=out}
T {q_p} 65 -86 0 1 0.15 0.15 {}
L 4 90 -40 70 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=q_n dir=out}
T {q_n} 65 -46 0 1 0.15 0.15 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=clk_p dir=in}
T {clk_p} -65 -6 0 0 0.15 0.15 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=clk_n dir=in}
T {clk_n} -65 34 0 0 0.15 0.15 {}
L 4 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=tail_bias dir=in}
T {tail_bias} -65 74 0 0 0.15 0.15 {}
L 4 90 0 70 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=vdd dir=inout}
T {vdd} 65 -6 0 1 0.15 0.15 {}
L 4 90 40 70 40 {}
B 5 87.5 37.5 92.5 42.5 {name=vss dir=inout}
T {vss} 65 34 0 1 0.15 0.15 {}
T {@symname} -70 -120 0 0 0.2 0.2 {}
T {@name} -70 105 0 0 0.2 0.2 {}
