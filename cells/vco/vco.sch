v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vco.sch: complementary LC VCO with varactor and MIM bank
------------------------------------------------------------} 40 -260 0 0 0.3 0.3 {}
C {iopin.sym} 40 -160 0 0 {name=p1 lab=tank_p}
C {iopin.sym} 40 -130 0 0 {name=p2 lab=tank_n}
C {ipin.sym} 40 -100 0 0 {name=p3 lab=vctrl}
C {ipin.sym} 40 -70 0 0 {name=p4 lab=band[2]}
C {ipin.sym} 40 -40 0 0 {name=p5 lab=band[1]}
C {ipin.sym} 40 -10 0 0 {name=p6 lab=band[0]}
C {ipin.sym} 40 20 0 0 {name=p7 lab=vco_en}
C {ipin.sym} 40 50 0 0 {name=p8 lab=iref}
C {iopin.sym} 40 80 0 0 {name=p9 lab=vdd}
C {iopin.sym} 40 110 0 0 {name=p10 lab=vss}
T {Tail, pairs and foot} 400 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 200 0 0 {name=MTAIL L=1 W=3600 nf=360 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=w1 lab=vdd}
C {lab_pin.sym} 460 230 0 0 {name=w2 lab=top}
C {lab_pin.sym} 420 200 0 0 {name=w3 lab=pbias}
C {lab_pin.sym} 460 200 0 0 {name=w4 lab=vdd}
T {W 3600u L 1u, 30 times MBIAS: 2.9 mA in saturation with 0.25 V of Vsd, so the tail current does not follow vdd} 490 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 400 0 0 {name=MP1 L=0.35 W=210 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l31 lab=top}
C {lab_pin.sym} 460 430 0 0 {name=l32 lab=tank_p}
C {lab_pin.sym} 420 400 0 0 {name=l33 lab=tank_n}
C {lab_pin.sym} 460 400 0 0 {name=l34 lab=top}
T {lvt, W 210u L 0.35u: the low threshold leaves
the tail its headroom with the tank common mode
at 0.8 V. Body at source} 490 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 400 0 0 {name=MP2 L=0.35 W=210 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 370 0 0 {name=l35 lab=top}
C {lab_pin.sym} 1260 430 0 0 {name=l36 lab=tank_n}
C {lab_pin.sym} 1220 400 0 0 {name=l37 lab=tank_p}
C {lab_pin.sym} 1260 400 0 0 {name=l38 lab=top}
T {as MP1} 1290 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 600 0 0 {name=MN1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=w5 lab=tank_p}
C {lab_pin.sym} 460 630 0 0 {name=w6 lab=foot}
C {lab_pin.sym} 420 600 0 0 {name=w7 lab=tank_n}
C {lab_pin.sym} 460 600 0 0 {name=w8 lab=vss}
T {W 40u: the tank common mode sits at 0.75 V, which leaves the tail its Vsd} 490 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=MN2 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 0 {name=w9 lab=tank_n}
C {lab_pin.sym} 1260 630 0 0 {name=w10 lab=foot}
C {lab_pin.sym} 1220 600 0 0 {name=w11 lab=tank_p}
C {lab_pin.sym} 1260 600 0 0 {name=w12 lab=vss}
T {as MN1} 1290 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 800 0 0 {name=MFOOT L=0.15 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 770 0 0 {name=w13 lab=foot}
C {lab_pin.sym} 460 830 0 0 {name=w14 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=w15 lab=vco_en}
C {lab_pin.sym} 460 800 0 0 {name=w16 lab=vss}
T {W 200u: opens the core while vco_en is low, 15 mV drop at 3 mA} 490 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 800 0 0 {name=RDUMP W=5 L=6.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 770 0 0 {name=w17 lab=top}
C {lab_pin.sym} 1240 830 0 0 {name=w18 lab=dmp}
C {lab_pin.sym} 1220 800 0 0 {name=w19 lab=vss}
T {W 5u L 6.2u, 0.47 kohm: takes the tail current while vco_en is low and holds top near its running value, so the tail gate keeps its charge when the core starts} 1270 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 800 0 0 {name=MDUMP L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 770 0 0 {name=w20 lab=dmp}
C {lab_pin.sym} 1660 830 0 0 {name=w21 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=w22 lab=en_b}
C {lab_pin.sym} 1660 800 0 0 {name=w23 lab=vss}
T {dump switch} 1690 775 0 0 0.2 0.2 {}
T {Fixed tank capacitance} 400 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1100 0 0 {name=CFIX1 model=cap_mim_m3_1 W=12.7 L=12.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l55 lab=tank_p}
C {lab_pin.sym} 440 1130 0 0 {name=l56 lab=tank_n}
T {12.7u square, 0.33 pF across the tank: places
2.4 GHz mid-range with the divider loads} 470 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1100 0 0 {name=CFIX2 model=cap_mim_m3_1 W=12.7 L=12.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 1070 0 0 {name=l57 lab=tank_n}
C {lab_pin.sym} 1240 1130 0 0 {name=l58 lab=tank_p}
T {as CFIX1, plates swapped for symmetry} 1270 1075 0 0 0.2 0.2 {}
T {Band bank: a high bit removes its capacitors, so frequency rises with the code} 400 1240 0 0 0.3 0.3 {}
T {bit 0, weight 1} 400 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1340 0 0 {name=MS0P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1310 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 460 1370 0 0 {name=l60 lab=sw0}
C {lab_pin.sym} 420 1340 0 0 {name=l61 lab=band[0]}
C {lab_pin.sym} 460 1340 0 0 {name=l62 lab=vdd}
T {inverter: switch gate} 490 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1460 0 0 {name=MS0N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1430 0 0 {name=l63 lab=sw0}
C {lab_pin.sym} 460 1490 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 420 1460 0 0 {name=l65 lab=band[0]}
C {lab_pin.sym} 460 1460 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1340 0 0 {name=MH0P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1310 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 860 1370 0 0 {name=l68 lab=hold0}
C {lab_pin.sym} 820 1340 0 0 {name=l69 lab=sw0}
C {lab_pin.sym} 860 1340 0 0 {name=l70 lab=vdd}
T {inverter: plate bias} 890 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1460 0 0 {name=MH0N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1430 0 0 {name=l71 lab=hold0}
C {lab_pin.sym} 860 1490 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 820 1460 0 0 {name=l73 lab=sw0}
C {lab_pin.sym} 860 1460 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1340 0 0 {name=CB0P model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 1310 0 0 {name=l75 lab=plate_p0}
C {lab_pin.sym} 1240 1370 0 0 {name=l76 lab=tank_p}
T {7.3u square, 1 unit: 0.11 pF a unit, a step of
1.3 % of 2.4 GHz} 1270 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1460 0 0 {name=CB0N model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 1430 0 0 {name=l77 lab=plate_n0}
C {lab_pin.sym} 1240 1490 0 0 {name=l78 lab=tank_n}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1340 0 0 {name=MSW0 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1310 0 0 {name=l79 lab=plate_p0}
C {lab_pin.sym} 1660 1370 0 0 {name=l80 lab=plate_n0}
C {lab_pin.sym} 1620 1340 0 0 {name=l81 lab=sw0}
C {lab_pin.sym} 1660 1340 0 0 {name=l82 lab=vss}
T {W 32u a unit: 28 ohm on, so a switched unit
keeps Q near 40} 1690 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2040 1340 0 0 {name=R0P W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 1310 0 0 {name=l83 lab=plate_p0}
C {lab_pin.sym} 2040 1370 0 0 {name=l84 lab=hold0}
C {lab_pin.sym} 2020 1340 0 0 {name=l85 lab=vss}
T {21 kohm: the plates sit at vdd while the bit is
high, so the open switch stays off over the
swing} 2070 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2040 1460 0 0 {name=R0N W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 1430 0 0 {name=l86 lab=plate_n0}
C {lab_pin.sym} 2040 1490 0 0 {name=l87 lab=hold0}
C {lab_pin.sym} 2020 1460 0 0 {name=l88 lab=vss}
T {bit 1, weight 2} 400 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1800 0 0 {name=MS1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1770 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 460 1830 0 0 {name=l90 lab=sw1}
C {lab_pin.sym} 420 1800 0 0 {name=l91 lab=band[1]}
C {lab_pin.sym} 460 1800 0 0 {name=l92 lab=vdd}
T {inverter: switch gate} 490 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1920 0 0 {name=MS1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1890 0 0 {name=l93 lab=sw1}
C {lab_pin.sym} 460 1950 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 420 1920 0 0 {name=l95 lab=band[1]}
C {lab_pin.sym} 460 1920 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1800 0 0 {name=MH1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 860 1830 0 0 {name=l98 lab=hold1}
C {lab_pin.sym} 820 1800 0 0 {name=l99 lab=sw1}
C {lab_pin.sym} 860 1800 0 0 {name=l100 lab=vdd}
T {inverter: plate bias} 890 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1920 0 0 {name=MH1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1890 0 0 {name=l101 lab=hold1}
C {lab_pin.sym} 860 1950 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 820 1920 0 0 {name=l103 lab=sw1}
C {lab_pin.sym} 860 1920 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1800 0 0 {name=CB1P model=cap_mim_m3_1 W=7.3 L=7.3 MF=2 spiceprefix=X}
C {lab_pin.sym} 1240 1770 0 0 {name=l105 lab=plate_p1}
C {lab_pin.sym} 1240 1830 0 0 {name=l106 lab=tank_p}
T {2 units} 1270 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1920 0 0 {name=CB1N model=cap_mim_m3_1 W=7.3 L=7.3 MF=2 spiceprefix=X}
C {lab_pin.sym} 1240 1890 0 0 {name=l107 lab=plate_n1}
C {lab_pin.sym} 1240 1950 0 0 {name=l108 lab=tank_n}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1800 0 0 {name=MSW1 L=0.15 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1770 0 0 {name=l109 lab=plate_p1}
C {lab_pin.sym} 1660 1830 0 0 {name=l110 lab=plate_n1}
C {lab_pin.sym} 1620 1800 0 0 {name=l111 lab=sw1}
C {lab_pin.sym} 1660 1800 0 0 {name=l112 lab=vss}
T {W 64u, 2 units} 1690 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2040 1800 0 0 {name=R1P W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 1770 0 0 {name=l113 lab=plate_p1}
C {lab_pin.sym} 2040 1830 0 0 {name=l114 lab=hold1}
C {lab_pin.sym} 2020 1800 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2040 1920 0 0 {name=R1N W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 1890 0 0 {name=l116 lab=plate_n1}
C {lab_pin.sym} 2040 1950 0 0 {name=l117 lab=hold1}
C {lab_pin.sym} 2020 1920 0 0 {name=l118 lab=vss}
T {bit 2, weight 4} 400 2200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 2260 0 0 {name=MS2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2230 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 460 2290 0 0 {name=l120 lab=sw2}
C {lab_pin.sym} 420 2260 0 0 {name=l121 lab=band[2]}
C {lab_pin.sym} 460 2260 0 0 {name=l122 lab=vdd}
T {inverter: switch gate} 490 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 2380 0 0 {name=MS2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2350 0 0 {name=l123 lab=sw2}
C {lab_pin.sym} 460 2410 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 420 2380 0 0 {name=l125 lab=band[2]}
C {lab_pin.sym} 460 2380 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 2260 0 0 {name=MH2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2230 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 860 2290 0 0 {name=l128 lab=hold2}
C {lab_pin.sym} 820 2260 0 0 {name=l129 lab=sw2}
C {lab_pin.sym} 860 2260 0 0 {name=l130 lab=vdd}
T {inverter: plate bias} 890 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2380 0 0 {name=MH2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2350 0 0 {name=l131 lab=hold2}
C {lab_pin.sym} 860 2410 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 820 2380 0 0 {name=l133 lab=sw2}
C {lab_pin.sym} 860 2380 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 2260 0 0 {name=CB2P model=cap_mim_m3_1 W=7.3 L=7.3 MF=4 spiceprefix=X}
C {lab_pin.sym} 1240 2230 0 0 {name=l135 lab=plate_p2}
C {lab_pin.sym} 1240 2290 0 0 {name=l136 lab=tank_p}
T {4 units} 1270 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 2380 0 0 {name=CB2N model=cap_mim_m3_1 W=7.3 L=7.3 MF=4 spiceprefix=X}
C {lab_pin.sym} 1240 2350 0 0 {name=l137 lab=plate_n2}
C {lab_pin.sym} 1240 2410 0 0 {name=l138 lab=tank_n}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2260 0 0 {name=MSW2 L=0.15 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2230 0 0 {name=l139 lab=plate_p2}
C {lab_pin.sym} 1660 2290 0 0 {name=l140 lab=plate_n2}
C {lab_pin.sym} 1620 2260 0 0 {name=l141 lab=sw2}
C {lab_pin.sym} 1660 2260 0 0 {name=l142 lab=vss}
T {W 128u, 4 units} 1690 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2040 2260 0 0 {name=R2P W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 2230 0 0 {name=l143 lab=plate_p2}
C {lab_pin.sym} 2040 2290 0 0 {name=l144 lab=hold2}
C {lab_pin.sym} 2020 2260 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2040 2380 0 0 {name=R2N W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 2350 0 0 {name=l146 lab=plate_n2}
C {lab_pin.sym} 2040 2410 0 0 {name=l147 lab=hold2}
C {lab_pin.sym} 2020 2380 0 0 {name=l148 lab=vss}
T {Wire loads} 400 2660 0 0 0.3 0.3 {}
C {devices/capa.sym} 440 2760 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 440 2730 0 0 {name=l149 lab=tank_p}
C {lab_pin.sym} 440 2790 0 0 {name=l150 lab=vss}
T {wire load estimate} 470 2735 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 2760 0 0 {name=Cw2 m=1 value=10f}
C {lab_pin.sym} 840 2730 0 0 {name=l151 lab=tank_n}
C {lab_pin.sym} 840 2790 0 0 {name=l152 lab=vss}
T {wire load estimate} 870 2735 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 2760 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 1240 2730 0 0 {name=l153 lab=vctrl}
C {lab_pin.sym} 1240 2790 0 0 {name=l154 lab=vss}
T {wire load estimate} 1270 2735 0 0 0.2 0.2 {}
T {Tail bias: a copy of the reference current, filtered at the tail gate} 400 -1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -1300 0 0 {name=MTO L=4 W=320 nf=8 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -1330 0 0 {name=w24 lab=vdd}
C {lab_pin.sym} 460 -1270 0 0 {name=w25 lab=tn}
C {lab_pin.sym} 420 -1300 0 0 {name=w26 lab=pg}
C {lab_pin.sym} 460 -1300 0 0 {name=w27 lab=vdd}
T {two core units, 21 uA} 490 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -1300 0 0 {name=MTN1 L=1 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -1330 0 0 {name=w28 lab=tn}
C {lab_pin.sym} 860 -1270 0 0 {name=w29 lab=vss}
C {lab_pin.sym} 820 -1300 0 0 {name=w30 lab=tn}
C {lab_pin.sym} 860 -1300 0 0 {name=w31 lab=vss}
T {two units of W 5u L 1u} 890 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -1300 0 0 {name=MTN2 L=1 W=5 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -1330 0 0 {name=w32 lab=pd}
C {lab_pin.sym} 1260 -1270 0 0 {name=w33 lab=vss}
C {lab_pin.sym} 1220 -1300 0 0 {name=w34 lab=tn}
C {lab_pin.sym} 1260 -1300 0 0 {name=w35 lab=vss}
T {nine units: 96 uA into the tail diode} 1290 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -1300 0 0 {name=MBIAS L=1 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -1330 0 0 {name=w36 lab=vdd}
C {lab_pin.sym} 1660 -1270 0 0 {name=w37 lab=pd}
C {lab_pin.sym} 1620 -1300 0 0 {name=w38 lab=pd}
C {lab_pin.sym} 1660 -1300 0 0 {name=w39 lab=vdd}
T {W 120u L 1u: tail mirror diode at the tail density} 1690 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 -1000 0 0 {name=RF W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -1030 0 0 {name=w40 lab=pbias}
C {lab_pin.sym} 440 -970 0 0 {name=w41 lab=pd}
C {lab_pin.sym} 420 -1000 0 0 {name=w42 lab=vss}
T {W 0.35u L 300u, 0.3 Mohm: with CF and the tail gate, about 40 pF, a 13 kHz low-pass} 470 -1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -1000 0 0 {name=CF model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -1030 0 0 {name=w43 lab=pbias}
C {lab_pin.sym} 840 -970 0 0 {name=w44 lab=vdd}
T {70u square, 10 pF to vdd, so the tail keeps its Vsg through supply steps} 870 -1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -1000 0 0 {name=MBYP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -1030 0 0 {name=w45 lab=pbias}
C {lab_pin.sym} 1260 -970 0 0 {name=w46 lab=pd}
C {lab_pin.sym} 1220 -1000 0 0 {name=w47 lab=en_b}
C {lab_pin.sym} 1260 -1000 0 0 {name=w48 lab=vss}
T {minimum nfet: shorts RF while vco_en is low. Opening moves the gate by about 10 uV} 1290 -1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -1000 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -1030 0 0 {name=w49 lab=vdd}
C {lab_pin.sym} 1660 -970 0 0 {name=w50 lab=en_b}
C {lab_pin.sym} 1620 -1000 0 0 {name=w51 lab=vco_en}
C {lab_pin.sym} 1660 -1000 0 0 {name=w52 lab=vdd}
T {enable inverter} 1690 -1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -1000 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 -1030 0 0 {name=w53 lab=en_b}
C {lab_pin.sym} 2060 -970 0 0 {name=w54 lab=vss}
C {lab_pin.sym} 2020 -1000 0 0 {name=w55 lab=vco_en}
C {lab_pin.sym} 2060 -1000 0 0 {name=w56 lab=vss}
T {enable inverter} 2090 -1025 0 0 0.2 0.2 {}
T {Reference: bipolar core with a ptat and a Vbe half, amplifier biased from iref} 400 -3000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -2900 0 0 {name=MC1 L=4 W=320 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -2930 0 0 {name=w57 lab=vdd}
C {lab_pin.sym} 460 -2870 0 0 {name=w58 lab=na}
C {lab_pin.sym} 420 -2900 0 0 {name=w59 lab=pg}
C {lab_pin.sym} 460 -2900 0 0 {name=w60 lab=vdd}
T {lvt, W 320u L 4u: about 11 uA in weak inversion, so every copy saturates within 0.1 V} 490 -2925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -2900 0 0 {name=MC2 L=4 W=320 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -2930 0 0 {name=w61 lab=vdd}
C {lab_pin.sym} 860 -2870 0 0 {name=w62 lab=nb}
C {lab_pin.sym} 820 -2900 0 0 {name=w63 lab=pg}
C {lab_pin.sym} 860 -2900 0 0 {name=w64 lab=vdd}
T {as MC1} 890 -2925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1240 -2900 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -2930 0 0 {name=w65 lab=na}
C {lab_pin.sym} 1220 -2900 0 0 {name=w66 lab=vss}
C {lab_pin.sym} 1260 -2870 0 0 {name=w67 lab=vss}
T {3.4u square, one unit} 1290 -2925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1640 -2900 0 0 {name=Q2A model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 -2930 0 0 {name=w68 lab=ne}
C {lab_pin.sym} 1620 -2900 0 0 {name=w69 lab=vss}
C {lab_pin.sym} 1660 -2870 0 0 {name=w70 lab=vss}
T {eight units of Q1} 1690 -2925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1840 -2900 0 0 {name=Q2B model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1860 -2930 0 0 {name=w71 lab=ne}
C {lab_pin.sym} 1820 -2900 0 0 {name=w72 lab=vss}
C {lab_pin.sym} 1860 -2870 0 0 {name=w73 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2040 -2900 0 0 {name=Q2C model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2060 -2930 0 0 {name=w74 lab=ne}
C {lab_pin.sym} 2020 -2900 0 0 {name=w75 lab=vss}
C {lab_pin.sym} 2060 -2870 0 0 {name=w76 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2240 -2900 0 0 {name=Q2D model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 -2930 0 0 {name=w77 lab=ne}
C {lab_pin.sym} 2220 -2900 0 0 {name=w78 lab=vss}
C {lab_pin.sym} 2260 -2870 0 0 {name=w79 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2440 -2900 0 0 {name=Q2E model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2460 -2930 0 0 {name=w80 lab=ne}
C {lab_pin.sym} 2420 -2900 0 0 {name=w81 lab=vss}
C {lab_pin.sym} 2460 -2870 0 0 {name=w82 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2640 -2900 0 0 {name=Q2F model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2660 -2930 0 0 {name=w83 lab=ne}
C {lab_pin.sym} 2620 -2900 0 0 {name=w84 lab=vss}
C {lab_pin.sym} 2660 -2870 0 0 {name=w85 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 2840 -2900 0 0 {name=Q2G model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2860 -2930 0 0 {name=w86 lab=ne}
C {lab_pin.sym} 2820 -2900 0 0 {name=w87 lab=vss}
C {lab_pin.sym} 2860 -2870 0 0 {name=w88 lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 3040 -2900 0 0 {name=Q2H model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 3060 -2930 0 0 {name=w89 lab=ne}
C {lab_pin.sym} 3020 -2900 0 0 {name=w90 lab=vss}
C {lab_pin.sym} 3060 -2870 0 0 {name=w91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 -2600 0 0 {name=R1 W=1 L=29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -2630 0 0 {name=w92 lab=nb}
C {lab_pin.sym} 440 -2570 0 0 {name=w93 lab=ne}
C {lab_pin.sym} 420 -2600 0 0 {name=w94 lab=vss}
T {W 1u L 29u, 9.7 kohm: 54 mV of ln 8, the ptat half, 5.5 uA} 470 -2625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 -2600 0 0 {name=R2A W=1 L=376 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -2630 0 0 {name=w95 lab=na}
C {lab_pin.sym} 840 -2570 0 0 {name=w96 lab=vss}
C {lab_pin.sym} 820 -2600 0 0 {name=w97 lab=vss}
T {W 1u L 376u, 122 kohm: the Vbe half. The ratio to R1 gives the levels +0.035 %/K} 870 -2625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 -2600 0 0 {name=R2B W=1 L=376 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -2630 0 0 {name=w98 lab=nb}
C {lab_pin.sym} 1240 -2570 0 0 {name=w99 lab=vss}
C {lab_pin.sym} 1220 -2600 0 0 {name=w100 lab=vss}
T {as R2A} 1270 -2625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -2300 0 0 {name=MIREF L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -2330 0 0 {name=w101 lab=vdd}
C {lab_pin.sym} 460 -2270 0 0 {name=w102 lab=iref}
C {lab_pin.sym} 420 -2300 0 0 {name=w103 lab=iref}
C {lab_pin.sym} 460 -2300 0 0 {name=w104 lab=vdd}
T {W 8u L 0.25u: load of iref, 100 uA} 490 -2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -2300 0 0 {name=MAMP L=0.25 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -2330 0 0 {name=w105 lab=vdd}
C {lab_pin.sym} 860 -2270 0 0 {name=w106 lab=abias}
C {lab_pin.sym} 820 -2300 0 0 {name=w107 lab=iref}
C {lab_pin.sym} 860 -2300 0 0 {name=w108 lab=vdd}
T {a tenth of MIREF, 10 uA} 890 -2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -2300 0 0 {name=MAMPN L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -2330 0 0 {name=w109 lab=abias}
C {lab_pin.sym} 1260 -2270 0 0 {name=w110 lab=vss}
C {lab_pin.sym} 1220 -2300 0 0 {name=w111 lab=abias}
C {lab_pin.sym} 1260 -2300 0 0 {name=w112 lab=vss}
T {diode of the amplifier tails} 1290 -2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -2300 0 0 {name=MA6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -2330 0 0 {name=w113 lab=atail}
C {lab_pin.sym} 1660 -2270 0 0 {name=w114 lab=vss}
C {lab_pin.sym} 1620 -2300 0 0 {name=w115 lab=abias}
C {lab_pin.sym} 1660 -2300 0 0 {name=w116 lab=vss}
T {10 uA from iref, so the amplifier works before the core carries current} 1690 -2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 -2300 0 0 {name=MA7 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2060 -2330 0 0 {name=w117 lab=ad}
C {lab_pin.sym} 2060 -2270 0 0 {name=w118 lab=atail}
C {lab_pin.sym} 2020 -2300 0 0 {name=w119 lab=nb}
C {lab_pin.sym} 2060 -2300 0 0 {name=w120 lab=vss}
T {lvt pair: inputs at Vbe, 0.55 to 0.84 V} 2090 -2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 -2300 0 0 {name=MA8 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2460 -2330 0 0 {name=w121 lab=pg}
C {lab_pin.sym} 2460 -2270 0 0 {name=w122 lab=atail}
C {lab_pin.sym} 2420 -2300 0 0 {name=w123 lab=na}
C {lab_pin.sym} 2460 -2300 0 0 {name=w124 lab=vss}
T {as MA7} 2490 -2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 -2300 0 0 {name=MA9 L=4 W=144 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2860 -2330 0 0 {name=w125 lab=vdd}
C {lab_pin.sym} 2860 -2270 0 0 {name=w126 lab=ad}
C {lab_pin.sym} 2820 -2300 0 0 {name=w127 lab=ad}
C {lab_pin.sym} 2860 -2300 0 0 {name=w128 lab=vdd}
T {W 144u L 4u: the density of MC1, so both loads sit at the core gate voltage and the offset stays under 1 mV} 2890 -2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 -2300 0 0 {name=MA10 L=4 W=144 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3260 -2330 0 0 {name=w129 lab=vdd}
C {lab_pin.sym} 3260 -2270 0 0 {name=w130 lab=pg}
C {lab_pin.sym} 3220 -2300 0 0 {name=w131 lab=ad}
C {lab_pin.sym} 3260 -2300 0 0 {name=w132 lab=vdd}
T {as MA9} 3290 -2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 -2300 0 0 {name=CCOMP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3640 -2330 0 0 {name=w133 lab=pg}
C {lab_pin.sym} 3640 -2270 0 0 {name=w134 lab=vdd}
T {10u square: dominant pole of the core loop} 3670 -2325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -2000 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -2030 0 0 {name=w135 lab=vdd}
C {lab_pin.sym} 460 -1970 0 0 {name=w136 lab=st}
C {lab_pin.sym} 420 -2000 0 0 {name=w137 lab=vss}
C {lab_pin.sym} 460 -2000 0 0 {name=w138 lab=vdd}
T {L 20u: 0.1 uA pull-up of the start node} 490 -2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -2000 0 0 {name=MS2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -2030 0 0 {name=w139 lab=st}
C {lab_pin.sym} 860 -1970 0 0 {name=w140 lab=vss}
C {lab_pin.sym} 820 -2000 0 0 {name=w141 lab=na}
C {lab_pin.sym} 860 -2000 0 0 {name=w142 lab=vss}
T {releases the start node once na is up} 890 -2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -2000 0 0 {name=MS3 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -2030 0 0 {name=w143 lab=pg}
C {lab_pin.sym} 1260 -1970 0 0 {name=w144 lab=vss}
C {lab_pin.sym} 1220 -2000 0 0 {name=w145 lab=st}
C {lab_pin.sym} 1260 -2000 0 0 {name=w146 lab=vss}
T {pulls the core gates down while the core is off} 1290 -2025 0 0 0.2 0.2 {}
T {Varactor levels: reference filtered at 11 kHz, string driven by a buffer} 2400 -1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 -1300 0 0 {name=MREF L=4 W=320 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2460 -1330 0 0 {name=w147 lab=vdd}
C {lab_pin.sym} 2460 -1270 0 0 {name=w148 lab=vr}
C {lab_pin.sym} 2420 -1300 0 0 {name=w149 lab=pg}
C {lab_pin.sym} 2460 -1300 0 0 {name=w150 lab=vdd}
T {one core unit, 11 uA} 2490 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2840 -1300 0 0 {name=RREF W=1 L=186 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2840 -1330 0 0 {name=w151 lab=vr}
C {lab_pin.sym} 2840 -1270 0 0 {name=w152 lab=vss}
C {lab_pin.sym} 2820 -1300 0 0 {name=w153 lab=vss}
T {W 1u L 186u, 61 kohm: 0.70 V, the lev1 reference} 2870 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 -1300 0 0 {name=RFR W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 -1330 0 0 {name=w154 lab=vrf}
C {lab_pin.sym} 3240 -1270 0 0 {name=w155 lab=vr}
C {lab_pin.sym} 3220 -1300 0 0 {name=w156 lab=vss}
T {W 0.35u L 1000u, 1 Mohm: with CFR an 11 kHz low-pass for the core noise} 3270 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 -1300 0 0 {name=CFR model=cap_mim_m3_1 W=87 L=87 MF=1 spiceprefix=X}
C {lab_pin.sym} 3640 -1330 0 0 {name=w157 lab=vrf}
C {lab_pin.sym} 3640 -1270 0 0 {name=w158 lab=vss}
T {87u square, 15 pF} 3670 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4040 -1300 0 0 {name=MBYPR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4060 -1330 0 0 {name=w159 lab=vrf}
C {lab_pin.sym} 4060 -1270 0 0 {name=w160 lab=vr}
C {lab_pin.sym} 4020 -1300 0 0 {name=w161 lab=en_b}
C {lab_pin.sym} 4060 -1300 0 0 {name=w162 lab=vss}
T {minimum nfet: shorts RFR while vco_en is low, so the 15 us filter is settled when BAND starts} 4090 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -1000 0 0 {name=MB1 L=2 W=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -1030 0 0 {name=w163 lab=bt}
C {lab_pin.sym} 2460 -970 0 0 {name=w164 lab=vss}
C {lab_pin.sym} 2420 -1000 0 0 {name=w165 lab=abias}
C {lab_pin.sym} 2460 -1000 0 0 {name=w166 lab=vss}
T {twelve units, 120 uA: buffer tail} 2490 -1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2840 -1000 0 0 {name=MB2 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2860 -1030 0 0 {name=w167 lab=bd}
C {lab_pin.sym} 2860 -970 0 0 {name=w168 lab=bt}
C {lab_pin.sym} 2820 -1000 0 0 {name=w169 lab=lev1}
C {lab_pin.sym} 2860 -1000 0 0 {name=w170 lab=vss}
T {lvt pair W 20u L 1u. A 200u pair halves the noise but left ngspice without an operating point at ff, -40 C} 2890 -1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3240 -1000 0 0 {name=MB3 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3260 -1030 0 0 {name=w171 lab=bo}
C {lab_pin.sym} 3260 -970 0 0 {name=w172 lab=bt}
C {lab_pin.sym} 3220 -1000 0 0 {name=w173 lab=vrf}
C {lab_pin.sym} 3260 -1000 0 0 {name=w174 lab=vss}
T {as MB2} 3290 -1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 -1000 0 0 {name=MB4 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3660 -1030 0 0 {name=w175 lab=vdd}
C {lab_pin.sym} 3660 -970 0 0 {name=w176 lab=bd}
C {lab_pin.sym} 3620 -1000 0 0 {name=w177 lab=bd}
C {lab_pin.sym} 3660 -1000 0 0 {name=w178 lab=vdd}
T {lvt mirror W 10u L 1u} 3690 -1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4040 -1000 0 0 {name=MB5 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4060 -1030 0 0 {name=w179 lab=vdd}
C {lab_pin.sym} 4060 -970 0 0 {name=w180 lab=bo}
C {lab_pin.sym} 4020 -1000 0 0 {name=w181 lab=bd}
C {lab_pin.sym} 4060 -1000 0 0 {name=w182 lab=vdd}
T {as MB4} 4090 -1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4440 -1000 0 0 {name=CB model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 4440 -1030 0 0 {name=w183 lab=bo}
C {lab_pin.sym} 4440 -970 0 0 {name=w184 lab=lev2}
T {31u square, 2 pF: Miller compensation of the buffer} 4470 -1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4840 -1000 0 0 {name=MPASS L=0.35 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4860 -1030 0 0 {name=w185 lab=vdd}
C {lab_pin.sym} 4860 -970 0 0 {name=w186 lab=lev2}
C {lab_pin.sym} 4820 -1000 0 0 {name=w187 lab=bo}
C {lab_pin.sym} 4860 -1000 0 0 {name=w188 lab=vdd}
T {lvt W 200u L 0.35u: sources the 1 mA string with 0.25 V of headroom at 1.71 V} 4890 -1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2440 -700 0 0 {name=RS2 W=8 L=16.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2440 -730 0 0 {name=w189 lab=lev1}
C {lab_pin.sym} 2440 -670 0 0 {name=w190 lab=lev2}
C {lab_pin.sym} 2420 -700 0 0 {name=w191 lab=vss}
T {W 8u L 16.2u, 0.71 kohm. The string puts lev2 at 2.01 and lev0 at 0.24 of lev1, and its low resistance takes the charge that the gates rectify when the tank starts} 2470 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2840 -700 0 0 {name=RS1 W=8 L=12.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2840 -730 0 0 {name=w192 lab=lev0}
C {lab_pin.sym} 2840 -670 0 0 {name=w193 lab=lev1}
C {lab_pin.sym} 2820 -700 0 0 {name=w194 lab=vss}
T {W 8u L 12u, 0.53 kohm} 2870 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 -700 0 0 {name=RS0 W=8 L=2.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 -730 0 0 {name=w195 lab=vss}
C {lab_pin.sym} 3240 -670 0 0 {name=w196 lab=lev0}
C {lab_pin.sym} 3220 -700 0 0 {name=w197 lab=vss}
T {W 8u L 2.9u, 0.17 kohm} 3270 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 -700 0 0 {name=CL0 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3640 -730 0 0 {name=w198 lab=lev0}
C {lab_pin.sym} 3640 -670 0 0 {name=w199 lab=vss}
T {30u square, 1.8 pF: holds the level at RF} 3670 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4040 -700 0 0 {name=CL1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4040 -730 0 0 {name=w200 lab=lev1}
C {lab_pin.sym} 4040 -670 0 0 {name=w201 lab=vss}
T {as CL0} 4070 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4440 -700 0 0 {name=CL2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4440 -730 0 0 {name=w202 lab=lev2}
C {lab_pin.sym} 4440 -670 0 0 {name=w203 lab=vss}
T {as CL0} 4470 -725 0 0 0.2 0.2 {}
T {Varactors: gates AC-coupled from the tank and biased from the three levels, wells at vctrl} 2400 -260 0 0 0.3 0.3 {}
T {group 0, gate bias lev0} 2400 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -160 0 0 {name=MV0P L=0.5 W=5 nf=1 mult=28 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -190 0 0 {name=w204 lab=vss}
C {lab_pin.sym} 2460 -130 0 0 {name=w205 lab=vss}
C {lab_pin.sym} 2420 -160 0 0 {name=w206 lab=vg0p}
C {lab_pin.sym} 2460 -160 0 0 {name=w207 lab=vctrl}
T {28 units of 5u x 0.5u: weight of lev0, from a fit of the C-V measured under swing at nine corner and temperature points. Units, because the model puts one body resistance in each instance} 2490 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 -160 0 0 {name=CC0P model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 2840 -190 0 0 {name=w208 lab=tank_p}
C {lab_pin.sym} 2840 -130 0 0 {name=w209 lab=vg0p}
T {31u square, about 2 pF: several times the varactor, so most of the swing reaches the gate} 2870 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 -160 0 0 {name=RB0P W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 -190 0 0 {name=w210 lab=vg0p}
C {lab_pin.sym} 3240 -130 0 0 {name=w211 lab=lev0}
C {lab_pin.sym} 3220 -160 0 0 {name=w212 lab=vss}
T {W 0.35u L 5u, about 6 kohm: loads the tank half as much as 3 kohm did, and the gate follows a vctrl step in about 15 ns} 3270 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 -160 0 0 {name=MV0N L=0.5 W=5 nf=1 mult=28 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 -190 0 0 {name=w213 lab=vss}
C {lab_pin.sym} 3660 -130 0 0 {name=w214 lab=vss}
C {lab_pin.sym} 3620 -160 0 0 {name=w215 lab=vg0n}
C {lab_pin.sym} 3660 -160 0 0 {name=w216 lab=vctrl}
T {as MV0P} 3690 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4040 -160 0 0 {name=CC0N model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 4040 -190 0 0 {name=w217 lab=tank_n}
C {lab_pin.sym} 4040 -130 0 0 {name=w218 lab=vg0n}
C {sky130_fd_pr/res_high_po.sym} 4440 -160 0 0 {name=RB0N W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4440 -190 0 0 {name=w219 lab=vg0n}
C {lab_pin.sym} 4440 -130 0 0 {name=w220 lab=lev0}
C {lab_pin.sym} 4420 -160 0 0 {name=w221 lab=vss}
T {group 1, gate bias lev1} 2400 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 240 0 0 {name=MV1P L=0.5 W=5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 210 0 0 {name=w222 lab=vss}
C {lab_pin.sym} 2460 270 0 0 {name=w223 lab=vss}
C {lab_pin.sym} 2420 240 0 0 {name=w224 lab=vg1p}
C {lab_pin.sym} 2460 240 0 0 {name=w225 lab=vctrl}
T {24 units: weight of lev1, from the same fit} 2490 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 240 0 0 {name=CC1P model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 2840 210 0 0 {name=w226 lab=tank_p}
C {lab_pin.sym} 2840 270 0 0 {name=w227 lab=vg1p}
C {sky130_fd_pr/res_high_po.sym} 3240 240 0 0 {name=RB1P W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 210 0 0 {name=w228 lab=vg1p}
C {lab_pin.sym} 3240 270 0 0 {name=w229 lab=lev1}
C {lab_pin.sym} 3220 240 0 0 {name=w230 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3640 240 0 0 {name=MV1N L=0.5 W=5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 210 0 0 {name=w231 lab=vss}
C {lab_pin.sym} 3660 270 0 0 {name=w232 lab=vss}
C {lab_pin.sym} 3620 240 0 0 {name=w233 lab=vg1n}
C {lab_pin.sym} 3660 240 0 0 {name=w234 lab=vctrl}
T {as MV1P} 3690 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4040 240 0 0 {name=CC1N model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 4040 210 0 0 {name=w235 lab=tank_n}
C {lab_pin.sym} 4040 270 0 0 {name=w236 lab=vg1n}
C {sky130_fd_pr/res_high_po.sym} 4440 240 0 0 {name=RB1N W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4440 210 0 0 {name=w237 lab=vg1n}
C {lab_pin.sym} 4440 270 0 0 {name=w238 lab=lev1}
C {lab_pin.sym} 4420 240 0 0 {name=w239 lab=vss}
T {group 2, gate bias lev2} 2400 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 640 0 0 {name=MV2P L=0.5 W=5 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 610 0 0 {name=w240 lab=vss}
C {lab_pin.sym} 2460 670 0 0 {name=w241 lab=vss}
C {lab_pin.sym} 2420 640 0 0 {name=w242 lab=vg2p}
C {lab_pin.sym} 2460 640 0 0 {name=w243 lab=vctrl}
T {30 units: weight of lev2, from the same fit} 2490 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 640 0 0 {name=CC2P model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 2840 610 0 0 {name=w244 lab=tank_p}
C {lab_pin.sym} 2840 670 0 0 {name=w245 lab=vg2p}
C {sky130_fd_pr/res_high_po.sym} 3240 640 0 0 {name=RB2P W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 610 0 0 {name=w246 lab=vg2p}
C {lab_pin.sym} 3240 670 0 0 {name=w247 lab=lev2}
C {lab_pin.sym} 3220 640 0 0 {name=w248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3640 640 0 0 {name=MV2N L=0.5 W=5 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 610 0 0 {name=w249 lab=vss}
C {lab_pin.sym} 3660 670 0 0 {name=w250 lab=vss}
C {lab_pin.sym} 3620 640 0 0 {name=w251 lab=vg2n}
C {lab_pin.sym} 3660 640 0 0 {name=w252 lab=vctrl}
T {as MV2P} 3690 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4040 640 0 0 {name=CC2N model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 4040 610 0 0 {name=w253 lab=tank_n}
C {lab_pin.sym} 4040 670 0 0 {name=w254 lab=vg2n}
C {sky130_fd_pr/res_high_po.sym} 4440 640 0 0 {name=RB2N W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4440 610 0 0 {name=w255 lab=vg2n}
C {lab_pin.sym} 4440 670 0 0 {name=w256 lab=lev2}
C {lab_pin.sym} 4420 640 0 0 {name=w257 lab=vss}
T {RF ground of the wells} 2400 1840 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1940 0 0 {name=CRF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2440 1910 0 0 {name=v89 lab=vctrl}
C {lab_pin.sym} 2440 1970 0 0 {name=v90 lab=vss}
T {22u square, about 1 pF: returns the 4.8 GHz common mode that the wells couple onto vctrl. It is the C3 of the loop filter, so it is kept small for phase margin} 2470 1915 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 2840 1940 0 0 {name=DNW model=model__parasitic__diode_pd2nw area=1230 perim=460 spiceprefix=X}
C {lab_pin.sym} 2840 1970 0 0 {name=w258 lab=vss}
C {lab_pin.sym} 2840 1910 0 0 {name=w259 lab=vctrl}
T {n-well of the 164 varactor units to the substrate, 1230 um2 and 460 um of edge for six wells of one row each. The combined library gives this junction as diode_pd2nw} 2870 1915 0 0 0.2 0.2 {}
