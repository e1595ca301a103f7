v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -120 70 -120 {}
L 4 -70 120 70 120 {}
L 4 -70 -120 -70 120 {}
L 4 70 -120 70 120 {}
L 4 -90 -100 -70 -100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=clk_p dir=in}
T {clk_p} -65 -106 0 0 0.15 0.15 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=clk_n dir=in}
T {clk_n} -65 -66 0 0 0.15 0.15 {}
L 4 90 -100 70 -100 {}
B 5 87.5 -102.5 92.5 -97.5 {name=i_p dir=out}
T {i_p} 65 -106 0 1 0.15 0.15 {}
L 4 90 -60 70 -60 {}
B 5 87.5 -62.5 92.5 -57.5 {name=i_n dir=out}
T {i_n} 65 -66 0 1 0.15 0.15 {}
L 4 90 -20 70 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=q_p dir=out}
T {q_p} 65 -26 0 1 0.15 0.15 {}
L 4 90 20 70 20 {}
B 5 87.5 17.5 92.5 22.5 {name=q_n dir=out}
T {q_n} 65 14 0 1 0.15 0.15 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=iref dir=in}
T {iref} -65 -26 0 0 0.15 0.15 {}
L 4 90 60 70 60 {}
B 5 87.5 57.5 92.5 62.5 {name=vdd dir=inout}
T {vdd} 65 54 0 1 0.15 0.15 {}
L 4 90 100 70 100 {}
B 5 87.5 97.5 92.5 102.5 {name=vss dir=inout}
T {vss} 65 94 0 1 0.15 0.15 {}
T {@symname} -70 -140 0 0 0.2 0.2 {}
T {@name} -70 125 0 0 0.2 0.2 {}
