v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=p[1]}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=p[0]}
C {opin.sym} -300 -180 0 0 {name=p4 lab=fb_clk}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vss}
T {2/3 chain} -40 -260 0 0 0.3 0.3 {}
T {N = 4 + 2 p[1] + p[0]} -40 -220 0 0 0.2 0.2 {}
C {cells/mmd/div23.sym} 0 -100 0 0 {name=x1}
C {lab_pin.sym} -90 -130 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -90 -110 0 0 {name=l2 lab=mod1}
C {lab_pin.sym} -90 -90 0 0 {name=l3 lab=p[0]}
C {lab_pin.sym} 90 -130 0 1 {name=l4 lab=mod0}
C {lab_pin.sym} 90 -110 0 1 {name=l5 lab=clk1}
C {lab_pin.sym} 90 -90 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 90 -70 0 1 {name=l7 lab=vss}
C {cells/mmd/div23.sym} 400 -100 0 0 {name=x2}
C {lab_pin.sym} 310 -130 0 0 {name=l8 lab=clk1}
C {lab_pin.sym} 310 -110 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 310 -90 0 0 {name=l10 lab=p[1]}
C {lab_pin.sym} 490 -130 0 1 {name=l11 lab=mod1}
C {lab_pin.sym} 490 -110 0 1 {name=l12 lab=out1}
C {lab_pin.sym} 490 -90 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 490 -70 0 1 {name=l14 lab=vss}
T {mod0 is retimed by clk and has a period of N clk cycles} -40 0 0 0 0.2 0.2 {}
T {last cell, mod_in tied high, out unused} 400 0 0 0 0.2 0.2 {}
T {fb_clk buffer} -40 80 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 200 0 0 {name=l15 lab=mod0}
C {lab_pin.sym} 40 200 0 1 {name=l16 lab=fb_bar}
C {sky130_stdcells/inv_4.sym} 250 200 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 200 0 0 {name=l17 lab=fb_bar}
C {lab_pin.sym} 290 200 0 1 {name=l18 lab=fb_clk}
T {inv_1: light load on mod0} -60 240 0 0 0.2 0.2 {}
T {inv_4: 100 ps edges into two flip-flop clocks and 20 fF} 190 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 230 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 500 200 0 0 {name=l19 lab=fb_clk}
C {lab_pin.sym} 500 260 0 0 {name=l20 lab=vss}
T {wire load estimate, route to the PFD and the logic} 530 220 0 0 0.2 0.2 {}
