v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=vbn}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=inj}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1 L=0.4 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=outn}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
T {W 5 L 0.4: 2 um2 of gate, so that 600 MHz holds under the 15 to 19 fF of wiring on a ring node} 180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2 L=0.4 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 620 230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 620 200 0 1 {name=l8 lab=vss}
T {as M1} 580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 980 200 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 1020 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l12 lab=vss}
T {W 4 L 0.5: about 140 uA, set by the replica} 980 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=M4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 1420 230 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 1420 200 0 1 {name=l16 lab=vdd}
T {W 2 lvt: diode half of the symmetric load} 1380 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=M5 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l18 lab=vctrl}
C {lab_pin.sym} 1820 230 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 1820 200 0 1 {name=l20 lab=vdd}
T {as M4, biased at vctrl} 1780 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 200 0 0 {name=M6 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2180 200 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 2220 230 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 2220 200 0 1 {name=l24 lab=vdd}
T {as M4} 2180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 460 0 0 {name=M7 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 180 460 0 0 {name=l26 lab=vctrl}
C {lab_pin.sym} 220 490 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 220 460 0 1 {name=l28 lab=vdd}
T {as M4, biased at vctrl} 180 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 460 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 580 460 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 620 490 0 1 {name=l31 lab=ltail}
C {lab_pin.sym} 620 460 0 1 {name=l32 lab=vss}
T {W 2: latch, widens the lock range} 580 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 460 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 980 460 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 1020 490 0 1 {name=l35 lab=ltail}
C {lab_pin.sym} 1020 460 0 1 {name=l36 lab=vss}
T {as M8} 980 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 460 0 0 {name=M10 L=0.5 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l37 lab=ltail}
C {lab_pin.sym} 1380 460 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 1420 490 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 460 0 1 {name=l40 lab=vss}
T {W 2.25: latch current 56 % of M3} 1380 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 460 0 0 {name=M11 L=0.35 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l41 lab=outn}
C {lab_pin.sym} 1780 460 0 0 {name=l42 lab=inj}
C {lab_pin.sym} 1820 490 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 1820 460 0 1 {name=l44 lab=vdd}
T {W 2.5 lvt: injection switch, 16 % lock range, centre within 1 %} 1780 505 0 0 0.2 0.2 {}
T {symmetric-load delay cell with latch and injection switch} 0 -520 0 0 0.3 0.3 {}
