v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
L 4 100 -100 80 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=tank_p dir=inout}
T {tank_p} 75 -106 0 1 0.15 0.15 {}
L 4 100 -60 80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=tank_n dir=inout}
T {tank_n} 75 -66 0 1 0.15 0.15 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vctrl dir=in}
T {vctrl} -75 -106 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=band[2] dir=in}
T {band[2]} -75 -66 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=band[1] dir=in}
T {band[1]} -75 -26 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=band[0] dir=in}
T {band[0]} -75 14 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vco_en dir=in}
T {vco_en} -75 54 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=iref dir=in}
T {iref} -75 94 0 0 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
T {vdd} 75 14 0 1 0.15 0.15 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
T {vss} 75 54 0 1 0.15 0.15 {}
T {@symname} -80 -160 0 0 0.2 0.2 {}
T {@name} -80 145 0 0 0.2 0.2 {}
