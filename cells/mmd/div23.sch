v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=mod_in}
C {opin.sym} -300 -340 0 0 {name=p3 lab=mod_out}
C {opin.sym} -300 -310 0 0 {name=p4 lab=out}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=p}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=vss}
T {toggle flip-flop, state = NOR(state, mod_out AND p) sampled on clk rising} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=state}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=a_series}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {W 1.5: series of three to vdd, charges a_stage1 in half a cycle} 50 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -400 0 0 {name=MP2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -430 0 0 {name=l5 lab=a_series}
C {lab_pin.sym} 400 -400 0 0 {name=l6 lab=mod_out}
C {lab_pin.sym} 440 -370 0 0 {name=l7 lab=a_clk}
C {lab_pin.sym} 440 -400 0 0 {name=l8 lab=vdd}
T {W 1.5: as MP1} 470 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -400 0 0 {name=MP3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -430 0 0 {name=l9 lab=a_series}
C {lab_pin.sym} 820 -400 0 0 {name=l10 lab=p}
C {lab_pin.sym} 860 -370 0 0 {name=l11 lab=a_clk}
C {lab_pin.sym} 860 -400 0 0 {name=l12 lab=vdd}
T {W 1.5: as MP1} 890 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -400 0 0 {name=MP4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -430 0 0 {name=l13 lab=a_clk}
C {lab_pin.sym} 1240 -400 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1280 -370 0 0 {name=l15 lab=a_stage1}
C {lab_pin.sym} 1280 -400 0 0 {name=l16 lab=vdd}
T {W 1.5: clock next to a_stage1 avoids charge sharing} 1310 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -400 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -430 0 0 {name=l17 lab=a_stage1}
C {lab_pin.sym} 1660 -400 0 0 {name=l18 lab=state}
C {lab_pin.sym} 1700 -370 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1700 -400 0 0 {name=l20 lab=vss}
T {W 0.84: discharges one gate within clk high} 1730 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l21 lab=a_stage1}
C {lab_pin.sym} 2080 -400 0 0 {name=l22 lab=mod_out}
C {lab_pin.sym} 2120 -370 0 0 {name=l23 lab=a_swallow}
C {lab_pin.sym} 2120 -400 0 0 {name=l24 lab=vss}
T {W 0.84: swallow path, two in series} 2150 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -400 0 0 {name=MN3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -430 0 0 {name=l25 lab=a_swallow}
C {lab_pin.sym} 2500 -400 0 0 {name=l26 lab=p}
C {lab_pin.sym} 2540 -370 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2540 -400 0 0 {name=l28 lab=vss}
T {W 0.84: as MN2} 2570 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 20 -170 0 0 {name=l31 lab=a_stage2}
C {lab_pin.sym} 20 -200 0 0 {name=l32 lab=vdd}
T {W 1.0: precharge in clk low} 50 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -200 0 0 {name=MN4 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -230 0 0 {name=l33 lab=a_stage2}
C {lab_pin.sym} 400 -200 0 0 {name=l34 lab=a_stage1}
C {lab_pin.sym} 440 -170 0 0 {name=l35 lab=a_foot}
C {lab_pin.sym} 440 -200 0 0 {name=l36 lab=vss}
T {W 1.26: evaluates before a_stage1 falls} 470 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -200 0 0 {name=MN5 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -230 0 0 {name=l37 lab=a_foot}
C {lab_pin.sym} 820 -200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 860 -170 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 860 -200 0 0 {name=l40 lab=vss}
T {W 1.26: as MN4} 890 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -200 0 0 {name=MP6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1240 -200 0 0 {name=l42 lab=a_stage2}
C {lab_pin.sym} 1280 -170 0 0 {name=l43 lab=state}
C {lab_pin.sym} 1280 -200 0 0 {name=l44 lab=vdd}
T {W 1.5: drives state and four gates} 1310 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -200 0 0 {name=MN6 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 0 {name=l45 lab=state}
C {lab_pin.sym} 1660 -200 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1700 -170 0 0 {name=l47 lab=a_hold}
C {lab_pin.sym} 1700 -200 0 0 {name=l48 lab=vss}
T {W 1.26: clock next to state holds it in clk low} 1730 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=MN7 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=l49 lab=a_hold}
C {lab_pin.sym} 2080 -200 0 0 {name=l50 lab=a_stage2}
C {lab_pin.sym} 2120 -170 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 2120 -200 0 0 {name=l52 lab=vss}
T {W 1.26: as MN6} 2150 -225 0 0 0.2 0.2 {}
T {output buffer} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MP7 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -20 120 0 0 {name=l54 lab=state}
C {lab_pin.sym} 20 150 0 0 {name=l55 lab=state_bar}
C {lab_pin.sym} 20 120 0 0 {name=l56 lab=vdd}
T {W 1.68: light load on dynamic state} 50 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 120 0 0 {name=MN8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 90 0 0 {name=l57 lab=state_bar}
C {lab_pin.sym} 400 120 0 0 {name=l58 lab=state}
C {lab_pin.sym} 440 150 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 440 120 0 0 {name=l60 lab=vss}
T {W 0.84: as MP7} 470 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 120 0 0 {name=MP8 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 90 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 820 120 0 0 {name=l62 lab=state_bar}
C {lab_pin.sym} 860 150 0 0 {name=l63 lab=out}
C {lab_pin.sym} 860 120 0 0 {name=l64 lab=vdd}
T {W 2.52: drives the next cell clock, 15 fF} 890 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 120 0 0 {name=MN9 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 90 0 0 {name=l65 lab=out}
C {lab_pin.sym} 1240 120 0 0 {name=l66 lab=state_bar}
C {lab_pin.sym} 1280 150 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1280 120 0 0 {name=l68 lab=vss}
T {W 1.26: as MP8} 1310 95 0 0 0.2 0.2 {}
T {modulus flip-flop, mod_bar = NAND(state, mod_in) sampled on clk rising} 0 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MP9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l70 lab=state}
C {lab_pin.sym} 20 670 0 0 {name=l71 lab=m_clk}
C {lab_pin.sym} 20 640 0 0 {name=l72 lab=vdd}
T {W 1.5: as MP1, two in parallel} 50 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=MP10 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 400 640 0 0 {name=l74 lab=mod_in}
C {lab_pin.sym} 440 670 0 0 {name=l75 lab=m_clk}
C {lab_pin.sym} 440 640 0 0 {name=l76 lab=vdd}
T {W 1.5: as MP9} 470 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 640 0 0 {name=MP11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 610 0 0 {name=l77 lab=m_clk}
C {lab_pin.sym} 820 640 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 860 670 0 0 {name=l79 lab=m_stage1}
C {lab_pin.sym} 860 640 0 0 {name=l80 lab=vdd}
T {W 1.5: as MP4} 890 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 640 0 0 {name=MN10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 610 0 0 {name=l81 lab=m_stage1}
C {lab_pin.sym} 1240 640 0 0 {name=l82 lab=state}
C {lab_pin.sym} 1280 670 0 0 {name=l83 lab=m_series}
C {lab_pin.sym} 1280 640 0 0 {name=l84 lab=vss}
T {W 0.84: two in series, one gate load} 1310 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=MN11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l85 lab=m_series}
C {lab_pin.sym} 1660 640 0 0 {name=l86 lab=mod_in}
C {lab_pin.sym} 1700 670 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1700 640 0 0 {name=l88 lab=vss}
T {W 0.84: as MN10} 1730 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 640 0 0 {name=MP12 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 610 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2080 640 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 2120 670 0 0 {name=l91 lab=m_stage2}
C {lab_pin.sym} 2120 640 0 0 {name=l92 lab=vdd}
T {W 1.0: as MP5} 2150 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 640 0 0 {name=MN12 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 610 0 0 {name=l93 lab=m_stage2}
C {lab_pin.sym} 2500 640 0 0 {name=l94 lab=m_stage1}
C {lab_pin.sym} 2540 670 0 0 {name=l95 lab=m_foot}
C {lab_pin.sym} 2540 640 0 0 {name=l96 lab=vss}
T {W 1.26: as MN4} 2570 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MN13 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l97 lab=m_foot}
C {lab_pin.sym} -20 840 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 20 870 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l100 lab=vss}
T {W 1.26: as MN4} 50 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 840 0 0 {name=MP13 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 810 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 400 840 0 0 {name=l102 lab=m_stage2}
C {lab_pin.sym} 440 870 0 0 {name=l103 lab=mod_bar}
C {lab_pin.sym} 440 840 0 0 {name=l104 lab=vdd}
T {W 1.5: as MP6} 470 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 840 0 0 {name=MN14 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 810 0 0 {name=l105 lab=mod_bar}
C {lab_pin.sym} 820 840 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 860 870 0 0 {name=l107 lab=m_hold}
C {lab_pin.sym} 860 840 0 0 {name=l108 lab=vss}
T {W 1.26: as MN6} 890 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 840 0 0 {name=MN15 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l109 lab=m_hold}
C {lab_pin.sym} 1240 840 0 0 {name=l110 lab=m_stage2}
C {lab_pin.sym} 1280 870 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1280 840 0 0 {name=l112 lab=vss}
T {W 1.26: as MN6} 1310 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 840 0 0 {name=MP14 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1660 840 0 0 {name=l114 lab=mod_bar}
C {lab_pin.sym} 1700 870 0 0 {name=l115 lab=mod_out}
C {lab_pin.sym} 1700 840 0 0 {name=l116 lab=vdd}
T {W 1.68: drives own swallow gates and the previous cell} 1730 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 840 0 0 {name=MN16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 810 0 0 {name=l117 lab=mod_out}
C {lab_pin.sym} 2080 840 0 0 {name=l118 lab=mod_bar}
C {lab_pin.sym} 2120 870 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2120 840 0 0 {name=l120 lab=vss}
T {W 0.84: as MP14} 2150 815 0 0 0.2 0.2 {}
