v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -320 0 0 {name=p3 lab=out}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=vbn}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=mirror}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
T {W 2: input pair, about 5 fF on the ring node} 180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l5 lab=out}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 620 230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 620 200 0 1 {name=l8 lab=vss}
T {as M1} 580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 980 200 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 1020 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l12 lab=vss}
T {W 2: half a ring tail, so that c1 still crosses the inverter threshold with its wiring at ff 125 C} 980 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 1420 230 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 1420 200 0 1 {name=l16 lab=vdd}
T {W 2: mirror load} 1380 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 1820 230 0 1 {name=l19 lab=out}
C {lab_pin.sym} 1820 200 0 1 {name=l20 lab=vdd}
T {as M4} 1780 245 0 0 0.2 0.2 {}
T {differential to single-ended converter} 0 -520 0 0 0.3 0.3 {}
