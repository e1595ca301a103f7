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
L 4 -70 120 70 120 {}
L 4 -70 -100 -70 120 {}
L 4 70 -100 70 120 {}
L 4 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=inj_p dir=in}
T {inj_p} -65 -86 0 0 0.15 0.15 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=inj_n dir=in}
T {inj_n} -65 -66 0 0 0.15 0.15 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=inj_en dir=in}
T {inj_en} -65 -46 0 0 0.15 0.15 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=trim[2] dir=in}
T {trim[2]} -65 -26 0 0 0.15 0.15 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=trim[1] dir=in}
T {trim[1]} -65 -6 0 0 0.15 0.15 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=trim[0] dir=in}
T {trim[0]} -65 14 0 0 0.15 0.15 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=iref dir=in}
T {iref} -65 34 0 0 0.15 0.15 {}
L 4 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=clk600 dir=out}
T {clk600} -65 54 0 0 0.15 0.15 {}
L 4 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=vdd dir=inout}
T {vdd} -65 74 0 0 0.15 0.15 {}
L 4 -90 100 -70 100 {}
B 5 -92.5 97.5 -87.5 102.5 {name=vss dir=inout}
T {vss} -65 94 0 0 0.15 0.15 {}
T {@symname} -70 -120 0 0 0.2 0.2 {}
T {@name} -70 125 0 0 0.2 0.2 {}
