v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 -400 0 0 {name=p1 lab=vctrl}
C {opin.sym} -300 -360 0 0 {name=p2 lab=pb}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=trim[2]}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=trim[1]}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=trim[0]}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=diode}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=diode}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
T {W 16 L 1: diode in weak inversion at 3 uA} 180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2 L=1 W=16 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=diode}
C {lab_pin.sym} 620 230 0 1 {name=l7 lab=source}
C {lab_pin.sym} 620 200 0 1 {name=l8 lab=vss}
T {8 x M1: 54 mV of ln 8 across R1, 3 uA} 580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R1 W=0.35 L=24.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 1 {name=l9 lab=source}
C {lab_pin.sym} 1000 230 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l11 lab=vss}
T {25 k: sets the ptat current} 980 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 1420 230 0 1 {name=l14 lab=pb}
C {lab_pin.sym} 1420 200 0 1 {name=l15 lab=vdd}
T {W 4 L 1: mirror of the core} 1380 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 1820 230 0 1 {name=l18 lab=diode}
C {lab_pin.sym} 1820 200 0 1 {name=l19 lab=vdd}
T {as M3} 1780 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=M5 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 2180 200 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2220 230 0 1 {name=l22 lab=start}
C {lab_pin.sym} 2220 200 0 1 {name=l23 lab=vdd}
T {L 20: under 0.2 uA pull-up} 2180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=M6 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l24 lab=start}
C {lab_pin.sym} 180 460 0 0 {name=l25 lab=diode}
C {lab_pin.sym} 220 490 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 220 460 0 1 {name=l27 lab=vss}
T {as M1: holds start low once running} 180 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 460 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l28 lab=pb}
C {lab_pin.sym} 580 460 0 0 {name=l29 lab=start}
C {lab_pin.sym} 620 490 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 620 460 0 1 {name=l31 lab=vss}
T {min W: kicks the core at power-up} 580 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 460 0 0 {name=R2 W=0.35 L=99.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 430 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1000 490 0 1 {name=l33 lab=r2mid}
C {lab_pin.sym} 980 460 0 0 {name=l34 lab=vss}
T {R2 200 k in two: ratio to R3 sets the process gain} 980 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 460 0 0 {name=R3 W=0.35 L=99.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 430 0 1 {name=l35 lab=r2mid}
C {lab_pin.sym} 1400 490 0 1 {name=l36 lab=gate}
C {lab_pin.sym} 1380 460 0 0 {name=l37 lab=vss}
T {second half of R2 200 k} 1380 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 460 0 0 {name=R4 W=0.35 L=148.84 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 430 0 1 {name=l38 lab=gate}
C {lab_pin.sym} 1800 490 0 1 {name=l39 lab=stage}
C {lab_pin.sym} 1780 460 0 0 {name=l40 lab=vss}
T {150 k: 0.75 of R2, the higher stage gain trims ff 0.6 % lower and ss higher, which centres both lock ranges at 125 C} 1780 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 460 0 0 {name=R5 W=0.35 L=121.69 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 430 0 1 {name=l41 lab=gate}
C {lab_pin.sym} 2200 490 0 1 {name=l42 lab=r5a}
C {lab_pin.sym} 2180 460 0 0 {name=l43 lab=vss}
T {R5 367 k in three: vctrl 30 mV lower re-centres the ring that the 3.3 uA follower slows, supply slope -0.14 V/V} 2180 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 720 0 0 {name=R6 W=0.35 L=121.69 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 690 0 1 {name=l44 lab=r5a}
C {lab_pin.sym} 200 750 0 1 {name=l45 lab=r5b}
C {lab_pin.sym} 180 720 0 0 {name=l46 lab=vss}
T {second third of R5} 180 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 720 0 0 {name=R7 W=0.35 L=121.69 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 690 0 1 {name=l47 lab=r5b}
C {lab_pin.sym} 600 750 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 580 720 0 0 {name=l49 lab=vss}
T {last third of R5} 580 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 720 0 0 {name=M8 L=0.35 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 690 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 980 720 0 0 {name=l51 lab=gate}
C {lab_pin.sym} 1020 750 0 1 {name=l52 lab=stage}
C {lab_pin.sym} 1020 720 0 1 {name=l53 lab=vdd}
T {W 1.25 lvt: tracks the ring loads} 980 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 720 0 0 {name=M9 L=1 W=56 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 690 0 1 {name=l54 lab=stage}
C {lab_pin.sym} 1380 720 0 0 {name=l55 lab=diode}
C {lab_pin.sym} 1420 750 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1420 720 0 1 {name=l57 lab=vss}
T {W 56: 10.5 uA, keeps M8 on at ff 125 C} 1380 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 720 0 0 {name=R8 W=0.35 L=68.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 690 0 1 {name=l58 lab=stage}
C {lab_pin.sym} 1800 750 0 1 {name=l59 lab=vctrl}
C {lab_pin.sym} 1780 720 0 0 {name=l60 lab=vss}
T {69 k: 0.16 V ptat, 18 mV a trim step} 1780 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 720 0 0 {name=M10 L=1 W=7.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 690 0 1 {name=l61 lab=vctrl}
C {lab_pin.sym} 2180 720 0 0 {name=l62 lab=diode}
C {lab_pin.sym} 2220 750 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2220 720 0 1 {name=l64 lab=vss}
T {W 7.6: base current, code 3.5 at 600 MHz} 2180 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 950 0 1 {name=l65 lab=vctrl}
C {lab_pin.sym} 180 980 0 0 {name=l66 lab=trim[0]}
C {lab_pin.sym} 220 1010 0 1 {name=l67 lab=t0}
C {lab_pin.sym} 220 980 0 1 {name=l68 lab=vss}
T {min size switch} 180 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 980 0 0 {name=M12 L=1 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 950 0 1 {name=l69 lab=t0}
C {lab_pin.sym} 580 980 0 0 {name=l70 lab=diode}
C {lab_pin.sym} 620 1010 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 620 980 0 1 {name=l72 lab=vss}
T {W 1.25: 0.23 uA, one 3 % step} 580 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 980 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 950 0 1 {name=l73 lab=vctrl}
C {lab_pin.sym} 980 980 0 0 {name=l74 lab=trim[1]}
C {lab_pin.sym} 1020 1010 0 1 {name=l75 lab=t1}
C {lab_pin.sym} 1020 980 0 1 {name=l76 lab=vss}
T {min size switch} 980 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 980 0 0 {name=M14 L=1 W=1.25 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 950 0 1 {name=l77 lab=t1}
C {lab_pin.sym} 1380 980 0 0 {name=l78 lab=diode}
C {lab_pin.sym} 1420 1010 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1420 980 0 1 {name=l80 lab=vss}
T {2 x M12} 1380 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 980 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 950 0 1 {name=l81 lab=vctrl}
C {lab_pin.sym} 1780 980 0 0 {name=l82 lab=trim[2]}
C {lab_pin.sym} 1820 1010 0 1 {name=l83 lab=t2}
C {lab_pin.sym} 1820 980 0 1 {name=l84 lab=vss}
T {min size switch} 1780 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 980 0 0 {name=M16 L=1 W=1.25 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 950 0 1 {name=l85 lab=t2}
C {lab_pin.sym} 2180 980 0 0 {name=l86 lab=diode}
C {lab_pin.sym} 2220 1010 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2220 980 0 1 {name=l88 lab=vss}
T {4 x M12} 2180 1025 0 0 0.2 0.2 {}
T {process and temperature compensation generator with trim} 0 -520 0 0 0.3 0.3 {}
