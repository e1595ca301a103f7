v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=mod_in}
C {opin.sym} -300 -320 0 0 {name=p3 lab=mod_out}
C {opin.sym} -300 -280 0 0 {name=p4 lab=out}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=p}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=vss}
T {toggle flip-flop} 0 -510 0 0 0.3 0.3 {}
T {next state = NOT(state OR (p AND mod_out))} 0 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=state}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=a_series}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {W 1.5: three in series, charge a_stage1 in clk low to 1.6 GHz at ss} -20 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MP2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l5 lab=a_series}
C {lab_pin.sym} 480 -400 0 0 {name=l6 lab=mod_out}
C {lab_pin.sym} 520 -370 0 1 {name=l7 lab=a_clk}
C {lab_pin.sym} 520 -400 0 1 {name=l8 lab=vdd}
T {W 1.5: as MP1} 480 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MP3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l9 lab=a_series}
C {lab_pin.sym} 980 -400 0 0 {name=l10 lab=p}
C {lab_pin.sym} 1020 -370 0 1 {name=l11 lab=a_clk}
C {lab_pin.sym} 1020 -400 0 1 {name=l12 lab=vdd}
T {W 1.5: as MP1} 980 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MP4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l13 lab=a_clk}
C {lab_pin.sym} 1480 -400 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1520 -370 0 1 {name=l15 lab=a_stage1}
C {lab_pin.sym} 1520 -400 0 1 {name=l16 lab=vdd}
T {W 1.5: as MP1, next to a_stage1 so it floats in clk high} 1480 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l17 lab=a_stage1}
C {lab_pin.sym} 1980 -400 0 0 {name=l18 lab=state}
C {lab_pin.sym} 2020 -370 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2020 -400 0 1 {name=l20 lab=vss}
T {W 0.84: one stage-2 gate, falls well within clk high} 1980 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -400 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -430 0 1 {name=l21 lab=a_stage1}
C {lab_pin.sym} 2480 -400 0 0 {name=l22 lab=p}
C {lab_pin.sym} 2520 -370 0 1 {name=l23 lab=a_swallow}
C {lab_pin.sym} 2520 -400 0 1 {name=l24 lab=vss}
T {W 0.84: p next to a_stage1, no charge sharing at p = 0} 2480 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -400 0 0 {name=MN3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 1 {name=l25 lab=a_swallow}
C {lab_pin.sym} 2980 -400 0 0 {name=l26 lab=mod_out}
C {lab_pin.sym} 3020 -370 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 3020 -400 0 1 {name=l28 lab=vss}
T {W 0.84: as MN1, two in series} 2980 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MP5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 -180 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 20 -150 0 1 {name=l31 lab=a_stage2}
C {lab_pin.sym} 20 -180 0 1 {name=l32 lab=vdd}
T {W 1.0: precharge of one gate pair in clk low} -20 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -180 0 0 {name=MN4 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -210 0 1 {name=l33 lab=a_stage2}
C {lab_pin.sym} 480 -180 0 0 {name=l34 lab=a_stage1}
C {lab_pin.sym} 520 -150 0 1 {name=l35 lab=a_foot}
C {lab_pin.sym} 520 -180 0 1 {name=l36 lab=vss}
T {W 1.26: discharge a_stage2 before state pulls a_stage1 low} 480 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -180 0 0 {name=MN5 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -210 0 1 {name=l37 lab=a_foot}
C {lab_pin.sym} 980 -180 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1020 -150 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 -180 0 1 {name=l40 lab=vss}
T {W 1.26: as MN4} 980 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -180 0 0 {name=MP6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -210 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1480 -180 0 0 {name=l42 lab=a_stage2}
C {lab_pin.sym} 1520 -150 0 1 {name=l43 lab=state}
C {lab_pin.sym} 1520 -180 0 1 {name=l44 lab=vdd}
T {W 1.5: drives six gates, about 10 fF} 1480 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -180 0 0 {name=MN6 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -210 0 1 {name=l45 lab=state}
C {lab_pin.sym} 1980 -180 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 2020 -150 0 1 {name=l47 lab=a_hold}
C {lab_pin.sym} 2020 -180 0 1 {name=l48 lab=vss}
T {W 1.26: as MP6, clock next to state to hold it in clk low} 1980 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -180 0 0 {name=MN7 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -210 0 1 {name=l49 lab=a_hold}
C {lab_pin.sym} 2480 -180 0 0 {name=l50 lab=a_stage2}
C {lab_pin.sym} 2520 -150 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2520 -180 0 1 {name=l52 lab=vss}
T {W 1.26: as MN6} 2480 -135 0 0 0.2 0.2 {}
T {output buffer} 0 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP7 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l54 lab=state}
C {lab_pin.sym} 20 190 0 1 {name=l55 lab=state_bar}
C {lab_pin.sym} 20 160 0 1 {name=l56 lab=vdd}
T {W 1.68: small load on state} -20 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MN8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l57 lab=state_bar}
C {lab_pin.sym} 480 160 0 0 {name=l58 lab=state}
C {lab_pin.sym} 520 190 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 520 160 0 1 {name=l60 lab=vss}
T {W 0.84: as MP7} 480 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MP8 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 980 160 0 0 {name=l62 lab=state_bar}
C {lab_pin.sym} 1020 190 0 1 {name=l63 lab=out}
C {lab_pin.sym} 1020 160 0 1 {name=l64 lab=vdd}
T {W 2.52: drives the next cell clk, 12 fF} 980 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=MN9 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l65 lab=out}
C {lab_pin.sym} 1480 160 0 0 {name=l66 lab=state_bar}
C {lab_pin.sym} 1520 190 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1520 160 0 1 {name=l68 lab=vss}
T {W 1.26: as MP8} 1480 205 0 0 0.2 0.2 {}
T {modulus flip-flop} 0 610 0 0 0.3 0.3 {}
T {next mod_out = state AND mod_in} 0 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MP9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l70 lab=state}
C {lab_pin.sym} 20 750 0 1 {name=l71 lab=m_clk}
C {lab_pin.sym} 20 720 0 1 {name=l72 lab=vdd}
T {W 1.5: as MP1} -20 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 720 0 0 {name=MP10 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 690 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 480 720 0 0 {name=l74 lab=mod_in}
C {lab_pin.sym} 520 750 0 1 {name=l75 lab=m_clk}
C {lab_pin.sym} 520 720 0 1 {name=l76 lab=vdd}
T {W 1.5: as MP1} 480 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 720 0 0 {name=MP11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 690 0 1 {name=l77 lab=m_clk}
C {lab_pin.sym} 980 720 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 1020 750 0 1 {name=l79 lab=m_stage1}
C {lab_pin.sym} 1020 720 0 1 {name=l80 lab=vdd}
T {W 1.5: as MP4} 980 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 720 0 0 {name=MN10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 690 0 1 {name=l81 lab=m_stage1}
C {lab_pin.sym} 1480 720 0 0 {name=l82 lab=mod_in}
C {lab_pin.sym} 1520 750 0 1 {name=l83 lab=m_series}
C {lab_pin.sym} 1520 720 0 1 {name=l84 lab=vss}
T {W 0.84: as MN2, mod_in changes once a cycle} 1480 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 720 0 0 {name=MN11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 690 0 1 {name=l85 lab=m_series}
C {lab_pin.sym} 1980 720 0 0 {name=l86 lab=state}
C {lab_pin.sym} 2020 750 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2020 720 0 1 {name=l88 lab=vss}
T {W 0.84: as MN1, two in series} 1980 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 720 0 0 {name=MP12 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 690 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2480 720 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 2520 750 0 1 {name=l91 lab=m_stage2}
C {lab_pin.sym} 2520 720 0 1 {name=l92 lab=vdd}
T {W 1.0: as MP5} 2480 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 720 0 0 {name=MN12 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 690 0 1 {name=l93 lab=m_stage2}
C {lab_pin.sym} 2980 720 0 0 {name=l94 lab=m_stage1}
C {lab_pin.sym} 3020 750 0 1 {name=l95 lab=m_foot}
C {lab_pin.sym} 3020 720 0 1 {name=l96 lab=vss}
T {W 1.26: as MN4} 2980 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=MN13 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l97 lab=m_foot}
C {lab_pin.sym} -20 940 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 20 970 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 940 0 1 {name=l100 lab=vss}
T {W 1.26: as MN4} -20 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 940 0 0 {name=MP13 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 910 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 480 940 0 0 {name=l102 lab=m_stage2}
C {lab_pin.sym} 520 970 0 1 {name=l103 lab=mod_bar}
C {lab_pin.sym} 520 940 0 1 {name=l104 lab=vdd}
T {W 1.5: as MP6, one inverter load} 480 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 940 0 0 {name=MN14 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 910 0 1 {name=l105 lab=mod_bar}
C {lab_pin.sym} 980 940 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 1020 970 0 1 {name=l107 lab=m_hold}
C {lab_pin.sym} 1020 940 0 1 {name=l108 lab=vss}
T {W 1.26: as MN6} 980 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 940 0 0 {name=MN15 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 910 0 1 {name=l109 lab=m_hold}
C {lab_pin.sym} 1480 940 0 0 {name=l110 lab=m_stage2}
C {lab_pin.sym} 1520 970 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1520 940 0 1 {name=l112 lab=vss}
T {W 1.26: as MN6} 1480 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 940 0 0 {name=MP14 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 910 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1980 940 0 0 {name=l114 lab=mod_bar}
C {lab_pin.sym} 2020 970 0 1 {name=l115 lab=mod_out}
C {lab_pin.sym} 2020 940 0 1 {name=l116 lab=vdd}
T {W 1.68: drives own swallow gates and 4 fF beyond} 1980 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 940 0 0 {name=MN16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 910 0 1 {name=l117 lab=mod_out}
C {lab_pin.sym} 2480 940 0 0 {name=l118 lab=mod_bar}
C {lab_pin.sym} 2520 970 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2520 940 0 1 {name=l120 lab=vss}
T {W 0.84: as MP14} 2480 985 0 0 0.2 0.2 {}
