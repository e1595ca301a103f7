v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=inj_p}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=inj_n}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=inj_en}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=trim[2]}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=trim[1]}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=trim[0]}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=iref}
C {opin.sym} -300 -120 0 0 {name=p8 lab=clk600}
C {iopin.sym} -300 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p10 lab=vss}
C {cells/prescaler/psc_gen.sym} 200 200 0 0 {name=x1}
C {lab_pin.sym} 110 120 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 110 140 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 110 160 0 0 {name=l3 lab=trim[2]}
C {lab_pin.sym} 110 180 0 0 {name=l4 lab=trim[1]}
C {lab_pin.sym} 110 200 0 0 {name=l5 lab=trim[0]}
C {lab_pin.sym} 110 220 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 110 240 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C1 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l8 lab=vctrl}
C {lab_pin.sym} 600 230 0 1 {name=l9 lab=vss}
T {0.5 pF: holds vctrl against ring kickback} 580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M1 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l12 lab=iref}
C {lab_pin.sym} 1380 200 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 1420 230 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l15 lab=vss}
T {W 3 L 1: takes iref 10 uA, three units to M2's one} 1380 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l16 lab=vbs}
C {lab_pin.sym} 1780 200 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 1820 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l19 lab=vss}
T {W 1: 3.3 uA into the follower lifts vbs 40 mV toward vctrl, so the injection switches conduct less at dc and lock wider when hot} 1780 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 200 0 0 {name=M3 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 2180 200 0 0 {name=l21 lab=vctrl}
C {lab_pin.sym} 2220 230 0 1 {name=l22 lab=vbs}
C {lab_pin.sym} 2220 200 0 1 {name=l23 lab=vss}
T {W 16 lvt: vbs 0.5 V below vctrl, tracks it with vdd} 2180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 460 0 0 {name=R1 W=0.35 L=99.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 430 0 1 {name=l24 lab=vbs}
C {lab_pin.sym} 200 490 0 1 {name=l25 lab=rb1}
C {lab_pin.sym} 180 460 0 0 {name=l26 lab=vss}
T {g1 bias, 200 k in two} 180 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 460 0 0 {name=R2 W=0.35 L=99.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 430 0 1 {name=l27 lab=rb1}
C {lab_pin.sym} 600 490 0 1 {name=l28 lab=g1}
C {lab_pin.sym} 580 460 0 0 {name=l29 lab=vss}
T {second half of the g1 bias} 580 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 460 0 0 {name=R3 W=0.35 L=99.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 430 0 1 {name=l30 lab=vbs}
C {lab_pin.sym} 1000 490 0 1 {name=l31 lab=rb2}
C {lab_pin.sym} 980 460 0 0 {name=l32 lab=vss}
T {g2 bias, 200 k in two} 980 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 460 0 0 {name=R4 W=0.35 L=99.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 430 0 1 {name=l33 lab=rb2}
C {lab_pin.sym} 1400 490 0 1 {name=l34 lab=g2}
C {lab_pin.sym} 1380 460 0 0 {name=l35 lab=vss}
T {second half of the g2 bias} 1380 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 460 0 0 {name=R5 W=0.35 L=99.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 430 0 1 {name=l36 lab=vbs}
C {lab_pin.sym} 1800 490 0 1 {name=l37 lab=rb3}
C {lab_pin.sym} 1780 460 0 0 {name=l38 lab=vss}
T {g3 bias, 200 k in two} 1780 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 460 0 0 {name=R6 W=0.35 L=99.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 430 0 1 {name=l39 lab=rb3}
C {lab_pin.sym} 2200 490 0 1 {name=l40 lab=g3}
C {lab_pin.sym} 2180 460 0 0 {name=l41 lab=vss}
T {second half of the g3 bias} 2180 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 720 0 0 {name=R7 W=0.35 L=99.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 690 0 1 {name=l42 lab=vbs}
C {lab_pin.sym} 200 750 0 1 {name=l43 lab=rb4}
C {lab_pin.sym} 180 720 0 0 {name=l44 lab=vss}
T {g4 bias, 200 k in two} 180 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 720 0 0 {name=R8 W=0.35 L=99.33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 690 0 1 {name=l45 lab=rb4}
C {lab_pin.sym} 600 750 0 1 {name=l46 lab=g4}
C {lab_pin.sym} 580 720 0 0 {name=l47 lab=vss}
T {second half of the g4 bias} 580 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 720 0 0 {name=C2 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 690 0 1 {name=l48 lab=inj_p}
C {lab_pin.sym} 1000 750 0 1 {name=l49 lab=g1}
T {30 fF: 0.3 V of the 0.4 V tank swing on the gate} 980 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 720 0 0 {name=C3 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 690 0 1 {name=l50 lab=inj_n}
C {lab_pin.sym} 1400 750 0 1 {name=l51 lab=g2}
T {as C2} 1380 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 720 0 0 {name=C4 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 690 0 1 {name=l52 lab=inj_p}
C {lab_pin.sym} 1800 750 0 1 {name=l53 lab=g3}
T {as C2} 1780 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 720 0 0 {name=C5 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 690 0 1 {name=l54 lab=inj_n}
C {lab_pin.sym} 2200 750 0 1 {name=l55 lab=g4}
T {as C2} 2180 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 950 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 180 980 0 0 {name=l57 lab=inj_en}
C {lab_pin.sym} 220 1010 0 1 {name=l58 lab=en_b}
C {lab_pin.sym} 220 980 0 1 {name=l59 lab=vdd}
T {min inverter} 180 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 980 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 950 0 1 {name=l60 lab=en_b}
C {lab_pin.sym} 580 980 0 0 {name=l61 lab=inj_en}
C {lab_pin.sym} 620 1010 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 620 980 0 1 {name=l63 lab=vss}
T {min inverter} 580 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 980 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 950 0 1 {name=l64 lab=g1}
C {lab_pin.sym} 980 980 0 0 {name=l65 lab=en_b}
C {lab_pin.sym} 1020 1010 0 1 {name=l66 lab=g2}
C {lab_pin.sym} 1020 980 0 1 {name=l67 lab=vss}
T {W 1: cancels the injection, gates at one dc} 980 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 980 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 950 0 1 {name=l68 lab=g3}
C {lab_pin.sym} 1380 980 0 0 {name=l69 lab=en_b}
C {lab_pin.sym} 1420 1010 0 1 {name=l70 lab=g4}
C {lab_pin.sym} 1420 980 0 1 {name=l71 lab=vss}
T {as M6} 1380 1025 0 0 0.2 0.2 {}
C {cells/prescaler/psc_cell.sym} 1800 980 0 0 {name=x2}
C {lab_pin.sym} 1710 900 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1710 920 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1710 940 0 0 {name=l74 lab=replica_p}
C {lab_pin.sym} 1710 960 0 0 {name=l75 lab=replica}
C {lab_pin.sym} 1710 980 0 0 {name=l76 lab=vctrl}
C {lab_pin.sym} 1710 1000 0 0 {name=l77 lab=vbn}
C {lab_pin.sym} 1710 1020 0 0 {name=l78 lab=vbs}
C {lab_pin.sym} 1710 1040 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1710 1060 0 0 {name=l80 lab=vss}
C {cells/prescaler/psc_amp.sym} 2200 980 0 0 {name=x3}
C {lab_pin.sym} 2110 900 0 0 {name=l81 lab=replica}
C {lab_pin.sym} 2110 920 0 0 {name=l82 lab=vctrl}
C {lab_pin.sym} 2110 940 0 0 {name=l83 lab=vbn}
C {lab_pin.sym} 2110 960 0 0 {name=l84 lab=pb}
C {lab_pin.sym} 2110 980 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2110 1000 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1240 0 0 {name=C6 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1210 0 1 {name=l87 lab=vbn}
C {lab_pin.sym} 200 1270 0 1 {name=l88 lab=vss}
T {0.2 pF: dominant pole of the replica loop} 180 1285 0 0 0.2 0.2 {}
C {cells/prescaler/psc_cell.sym} 1000 1240 0 0 {name=x4}
C {lab_pin.sym} 910 1160 0 0 {name=l91 lab=o4n}
C {lab_pin.sym} 910 1180 0 0 {name=l92 lab=o4p}
C {lab_pin.sym} 910 1200 0 0 {name=l93 lab=o1p}
C {lab_pin.sym} 910 1220 0 0 {name=l94 lab=o1n}
C {lab_pin.sym} 910 1240 0 0 {name=l95 lab=vctrl}
C {lab_pin.sym} 910 1260 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} 910 1280 0 0 {name=l97 lab=g1}
C {lab_pin.sym} 910 1300 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 910 1320 0 0 {name=l99 lab=vss}
C {cells/prescaler/psc_cell.sym} 1400 1240 0 0 {name=x5}
C {lab_pin.sym} 1310 1160 0 0 {name=l100 lab=o1p}
C {lab_pin.sym} 1310 1180 0 0 {name=l101 lab=o1n}
C {lab_pin.sym} 1310 1200 0 0 {name=l102 lab=o2p}
C {lab_pin.sym} 1310 1220 0 0 {name=l103 lab=o2n}
C {lab_pin.sym} 1310 1240 0 0 {name=l104 lab=vctrl}
C {lab_pin.sym} 1310 1260 0 0 {name=l105 lab=vbn}
C {lab_pin.sym} 1310 1280 0 0 {name=l106 lab=g2}
C {lab_pin.sym} 1310 1300 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1310 1320 0 0 {name=l108 lab=vss}
C {cells/prescaler/psc_cell.sym} 1800 1240 0 0 {name=x6}
C {lab_pin.sym} 1710 1160 0 0 {name=l109 lab=o2p}
C {lab_pin.sym} 1710 1180 0 0 {name=l110 lab=o2n}
C {lab_pin.sym} 1710 1200 0 0 {name=l111 lab=o3p}
C {lab_pin.sym} 1710 1220 0 0 {name=l112 lab=o3n}
C {lab_pin.sym} 1710 1240 0 0 {name=l113 lab=vctrl}
C {lab_pin.sym} 1710 1260 0 0 {name=l114 lab=vbn}
C {lab_pin.sym} 1710 1280 0 0 {name=l115 lab=g3}
C {lab_pin.sym} 1710 1300 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1710 1320 0 0 {name=l117 lab=vss}
C {cells/prescaler/psc_cell.sym} 2200 1240 0 0 {name=x7}
C {lab_pin.sym} 2110 1160 0 0 {name=l118 lab=o3p}
C {lab_pin.sym} 2110 1180 0 0 {name=l119 lab=o3n}
C {lab_pin.sym} 2110 1200 0 0 {name=l120 lab=o4p}
C {lab_pin.sym} 2110 1220 0 0 {name=l121 lab=o4n}
C {lab_pin.sym} 2110 1240 0 0 {name=l122 lab=vctrl}
C {lab_pin.sym} 2110 1260 0 0 {name=l123 lab=vbn}
C {lab_pin.sym} 2110 1280 0 0 {name=l124 lab=g4}
C {lab_pin.sym} 2110 1300 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 2110 1320 0 0 {name=l126 lab=vss}
C {cells/prescaler/psc_conv.sym} 200 1500 0 0 {name=x8}
C {lab_pin.sym} 110 1420 0 0 {name=l127 lab=o4p}
C {lab_pin.sym} 110 1440 0 0 {name=l128 lab=o4n}
C {lab_pin.sym} 110 1460 0 0 {name=l129 lab=c1}
C {lab_pin.sym} 110 1480 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 110 1500 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 110 1520 0 0 {name=l132 lab=vss}
C {cells/prescaler/psc_conv.sym} 600 1500 0 0 {name=x9}
C {lab_pin.sym} 510 1420 0 0 {name=l133 lab=o1p}
C {lab_pin.sym} 510 1440 0 0 {name=l134 lab=o1n}
C {lab_pin.sym} 510 1460 0 0 {name=l135 lab=dummy1}
C {lab_pin.sym} 510 1480 0 0 {name=l136 lab=vbn}
C {lab_pin.sym} 510 1500 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 510 1520 0 0 {name=l138 lab=vss}
C {cells/prescaler/psc_conv.sym} 1000 1500 0 0 {name=x10}
C {lab_pin.sym} 910 1420 0 0 {name=l139 lab=o2p}
C {lab_pin.sym} 910 1440 0 0 {name=l140 lab=o2n}
C {lab_pin.sym} 910 1460 0 0 {name=l141 lab=dummy2}
C {lab_pin.sym} 910 1480 0 0 {name=l142 lab=vbn}
C {lab_pin.sym} 910 1500 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 910 1520 0 0 {name=l144 lab=vss}
C {cells/prescaler/psc_conv.sym} 1400 1500 0 0 {name=x11}
C {lab_pin.sym} 1310 1420 0 0 {name=l145 lab=o3p}
C {lab_pin.sym} 1310 1440 0 0 {name=l146 lab=o3n}
C {lab_pin.sym} 1310 1460 0 0 {name=l147 lab=dummy3}
C {lab_pin.sym} 1310 1480 0 0 {name=l148 lab=vbn}
C {lab_pin.sym} 1310 1500 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1310 1520 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1780 1500 0 0 {name=l152 lab=c1}
C {lab_pin.sym} 1820 1530 0 1 {name=l153 lab=c2}
C {lab_pin.sym} 1820 1500 0 1 {name=l154 lab=vdd}
T {W 2: restores the converter output} 1780 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1500 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 1 {name=l155 lab=c2}
C {lab_pin.sym} 2180 1500 0 0 {name=l156 lab=c1}
C {lab_pin.sym} 2220 1530 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2220 1500 0 1 {name=l158 lab=vss}
T {W 1: as M8} 2180 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1760 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1730 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 180 1760 0 0 {name=l160 lab=c2}
C {lab_pin.sym} 220 1790 0 1 {name=l161 lab=clk600}
C {lab_pin.sym} 220 1760 0 1 {name=l162 lab=vdd}
T {W 4: drives the mmd, 30 fF in 60 ps} 180 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1760 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1730 0 1 {name=l163 lab=clk600}
C {lab_pin.sym} 580 1760 0 0 {name=l164 lab=c2}
C {lab_pin.sym} 620 1790 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 620 1760 0 1 {name=l166 lab=vss}
T {W 2: as M10} 580 1805 0 0 0.2 0.2 {}
T {injection-locked divide-by-4 prescaler} 0 -520 0 0 0.3 0.3 {}
