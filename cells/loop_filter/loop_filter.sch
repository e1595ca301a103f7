v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
loop_filter.sch: third-order passive loop filter
------------------------------------------------------------} 40 -140 0 0 0.3 0.3 {}
C {iopin.sym} 40 120 0 0 {name=p1 lab=in}
C {iopin.sym} 40 160 0 0 {name=p2 lab=vctrl}
C {iopin.sym} 40 200 0 0 {name=p3 lab=vss}
T {Loop filter} 200 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l1 lab=in}
C {lab_pin.sym} 300 230 0 0 {name=l2 lab=vss}
T {C2 0.5 pF: the VCO's 3.5 pF behind R3 already sets the second pole; every pF more here costs about 3.5 deg of margin} 240 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R1 W=1.41 L=21.37 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l3 lab=in}
C {lab_pin.sym} 600 230 0 0 {name=l4 lab=z}
C {lab_pin.sym} 580 200 0 0 {name=l5 lab=vss}
T {R1 5.2k: lock-point crossover near 2.0 to 2.1 MHz at every corner (gain bench at 4.8k: 1.83 slow, 1.97 typical), leaving about 15 % each way for the ramp ends inside 1.6 to 2.8 MHz} 540 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 450 0 0 {name=C1 model=cap_mim_m3_1 W=29.43 L=29.43 MF=86 spiceprefix=X}
C {lab_pin.sym} 600 420 0 0 {name=l6 lab=z}
C {lab_pin.sym} 600 480 0 0 {name=l7 lab=vss}
T {C1 150 pF: 86 units, zero near 190 kHz, under an eighth of the lowest crossover. 200 pF gains under 1 deg} 540 495 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=R3 W=1.41 L=3.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 0 {name=l8 lab=in}
C {lab_pin.sym} 900 230 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 880 200 0 0 {name=l10 lab=vss}
T {R3 1k: third pole near 45 MHz with the VCO's own vctrl load, which holds the 100 MHz ripple down} 840 245 0 0 0.18 0.18 {}
T {C3 is inside the VCO: its RF capacitor on vctrl and the varactor wells, about 3.5 pF.} 200 560 0 0 0.25 0.25 {}
T {Capacitor bottom plates (c1) sit on vss, where their substrate capacitance does no harm.} 200 600 0 0 0.25 0.25 {}
