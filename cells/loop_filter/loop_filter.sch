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
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l1 lab=in}
C {lab_pin.sym} 300 230 0 0 {name=l2 lab=vss}
T {C2 1 pF: the least that still holds the pump's pulses off R3. With 3.5 pF of VCO on vctrl, a larger C2 costs more margin than its gain in pump current returns} 240 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R1 W=1.41 L=34.83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l3 lab=in}
C {lab_pin.sym} 600 230 0 0 {name=l4 lab=z}
C {lab_pin.sym} 580 200 0 0 {name=l5 lab=vss}
T {R1 8.3k: centres the measured 155 to 181 MHz/V at the pump's effective 222 uA between 7.1k (1.5 MHz) and 9.8k (50 deg)} 540 245 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 450 0 0 {name=C1 model=cap_mim_m3_1 W=29.43 L=29.43 MF=57 spiceprefix=X}
C {lab_pin.sym} 600 420 0 0 {name=l6 lab=z}
C {lab_pin.sym} 600 480 0 0 {name=l7 lab=vss}
T {C1 100 pF: 57 units, zero near 190 kHz, a tenth of the crossover. A larger C1 gains little margin for its area} 540 495 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=R3 W=1.41 L=3.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 0 {name=l8 lab=in}
C {lab_pin.sym} 900 230 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 880 200 0 0 {name=l10 lab=vss}
T {R3 1k: third pole near 50 MHz with the VCO's own vctrl load} 840 245 0 0 0.18 0.18 {}
T {C3 is inside the VCO: its RF capacitor on vctrl and the varactor wells, about 3.5 pF.} 200 560 0 0 0.25 0.25 {}
T {Capacitor bottom plates (c1) sit on vss, where their substrate capacitance does no harm.} 200 600 0 0 0.25 0.25 {}
