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
T {Tail bias and enable} 400 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -160 0 0 {name=MBIAS L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -190 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 460 -130 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 420 -160 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 460 -160 0 0 {name=l4 lab=vdd}
T {W 8u L 0.25u: diode of the tail mirror, 100 uA
at 1.2 V} 490 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -160 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -190 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 860 -130 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 820 -160 0 0 {name=l7 lab=vco_en}
C {lab_pin.sym} 860 -160 0 0 {name=l8 lab=vdd}
T {enable inverter} 890 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -40 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -70 0 0 {name=l9 lab=en_b}
C {lab_pin.sym} 860 -10 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 820 -40 0 0 {name=l11 lab=vco_en}
C {lab_pin.sym} 860 -40 0 0 {name=l12 lab=vss}
T {enable inverter} 890 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -160 0 0 {name=MPASSP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -190 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 1260 -130 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 1220 -160 0 0 {name=l15 lab=en_b}
C {lab_pin.sym} 1260 -160 0 0 {name=l16 lab=vdd}
T {W 4u: pass gate, low enough in resistance for
the tail gate to settle in a few ns} 1290 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -40 0 0 {name=MPASSN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -70 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 1260 -10 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 1220 -40 0 0 {name=l19 lab=vco_en}
C {lab_pin.sym} 1260 -40 0 0 {name=l20 lab=vss}
T {as MPASSP} 1290 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -160 0 0 {name=MOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -190 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1660 -130 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1620 -160 0 0 {name=l23 lab=vco_en}
C {lab_pin.sym} 1660 -160 0 0 {name=l24 lab=vdd}
T {holds the tail off while vco_en is low} 1690 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -40 0 0 {name=CBIAS model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 -70 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 1640 -10 0 0 {name=l26 lab=vdd}
T {15u square, 0.46 pF: filters noise on the tail
gate} 1670 -65 0 0 0.2 0.2 {}
T {Tail and cross-coupled pairs} 400 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 200 0 0 {name=MTAIL L=0.25 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 460 230 0 0 {name=l28 lab=top}
C {lab_pin.sym} 420 200 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 460 200 0 0 {name=l30 lab=vdd}
T {W 300u L 0.25u: 37.5 times the diode gives 3 mA,
because the tail runs near triode at 0.3 V Vsd} 490 175 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 440 600 0 0 {name=MN1 L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l39 lab=tank_p}
C {lab_pin.sym} 460 630 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l41 lab=tank_n}
C {lab_pin.sym} 460 600 0 0 {name=l42 lab=vss}
T {W 24u: Vgs sets the tank common mode near 0.8 V,
which moves the varactor transition toward
mid-rail} 490 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=MN2 L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 0 {name=l43 lab=tank_n}
C {lab_pin.sym} 1260 630 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l45 lab=tank_p}
C {lab_pin.sym} 1260 600 0 0 {name=l46 lab=vss}
T {as MN1} 1290 575 0 0 0.2 0.2 {}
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
T {Varactors: gates AC-coupled from the tank, biased from three tracking levels, wells at vctrl} 2400 -260 0 0 0.3 0.3 {}
T {group 0, gate bias lev0} 2400 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -160 0 0 {name=MV0P L=0.5 W=5 nf=1 mult=34 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -190 0 0 {name=v1 lab=vss}
C {lab_pin.sym} 2460 -130 0 0 {name=v2 lab=vss}
C {lab_pin.sym} 2420 -160 0 0 {name=v3 lab=vg0p}
C {lab_pin.sym} 2460 -160 0 0 {name=v4 lab=vctrl}
T {34 units of 5u x 0.5u: weight of lev0, from a fit of the summed C-V for a flat gain. Units, because the model puts one body resistance in each instance} 2490 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 -160 0 0 {name=CC0P model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 2840 -190 0 0 {name=v5 lab=tank_p}
C {lab_pin.sym} 2840 -130 0 0 {name=v6 lab=vg0p}
T {31u square, about 2 pF: several times the varactor, so most of the swing reaches the gate} 2870 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 -160 0 0 {name=RB0P W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 -190 0 0 {name=v7 lab=vg0p}
C {lab_pin.sym} 3240 -130 0 0 {name=v8 lab=lev0}
C {lab_pin.sym} 3220 -160 0 0 {name=v9 lab=vss}
T {About 2 kohm: with the level driven from under 1 kohm the gate follows a vctrl step within about 10 ns, so the gain has no pole-zero pair below 15 MHz. Costs about 8 % of tank swing} 3270 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 -160 0 0 {name=MV0N L=0.5 W=5 nf=1 mult=34 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 -190 0 0 {name=v10 lab=vss}
C {lab_pin.sym} 3660 -130 0 0 {name=v11 lab=vss}
C {lab_pin.sym} 3620 -160 0 0 {name=v12 lab=vg0n}
C {lab_pin.sym} 3660 -160 0 0 {name=v13 lab=vctrl}
T {as MV0P} 3690 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4040 -160 0 0 {name=CC0N model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 4040 -190 0 0 {name=v14 lab=tank_n}
C {lab_pin.sym} 4040 -130 0 0 {name=v15 lab=vg0n}
C {sky130_fd_pr/res_high_po.sym} 4440 -160 0 0 {name=RB0N W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4440 -190 0 0 {name=v16 lab=vg0n}
C {lab_pin.sym} 4440 -130 0 0 {name=v17 lab=lev0}
C {lab_pin.sym} 4420 -160 0 0 {name=v18 lab=vss}
T {group 1, gate bias lev1} 2400 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 240 0 0 {name=MV1P L=0.5 W=5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 210 0 0 {name=v19 lab=vss}
C {lab_pin.sym} 2460 270 0 0 {name=v20 lab=vss}
C {lab_pin.sym} 2420 240 0 0 {name=v21 lab=vg1p}
C {lab_pin.sym} 2460 240 0 0 {name=v22 lab=vctrl}
T {12 units of 5u x 0.5u: weight of lev1, cut from the fit until the middle of the window no longer peaks at the slow corner. Units, because the model puts one body resistance in each instance} 2490 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 240 0 0 {name=CC1P model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 2840 210 0 0 {name=v23 lab=tank_p}
C {lab_pin.sym} 2840 270 0 0 {name=v24 lab=vg1p}
C {sky130_fd_pr/res_high_po.sym} 3240 240 0 0 {name=RB1P W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 210 0 0 {name=v25 lab=vg1p}
C {lab_pin.sym} 3240 270 0 0 {name=v26 lab=lev1}
C {lab_pin.sym} 3220 240 0 0 {name=v27 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3640 240 0 0 {name=MV1N L=0.5 W=5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 210 0 0 {name=v28 lab=vss}
C {lab_pin.sym} 3660 270 0 0 {name=v29 lab=vss}
C {lab_pin.sym} 3620 240 0 0 {name=v30 lab=vg1n}
C {lab_pin.sym} 3660 240 0 0 {name=v31 lab=vctrl}
T {as MV1P} 3690 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4040 240 0 0 {name=CC1N model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 4040 210 0 0 {name=v32 lab=tank_n}
C {lab_pin.sym} 4040 270 0 0 {name=v33 lab=vg1n}
C {sky130_fd_pr/res_high_po.sym} 4440 240 0 0 {name=RB1N W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4440 210 0 0 {name=v34 lab=vg1n}
C {lab_pin.sym} 4440 270 0 0 {name=v35 lab=lev1}
C {lab_pin.sym} 4420 240 0 0 {name=v36 lab=vss}
T {group 2, gate bias lev2} 2400 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 640 0 0 {name=MV2P L=0.5 W=5 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 610 0 0 {name=v37 lab=vss}
C {lab_pin.sym} 2460 670 0 0 {name=v38 lab=vss}
C {lab_pin.sym} 2420 640 0 0 {name=v39 lab=vg2p}
C {lab_pin.sym} 2460 640 0 0 {name=v40 lab=vctrl}
T {36 units of 5u x 0.5u: weight of lev2, from a fit of the summed C-V for a flat gain and the measured top of the window. Units, because the model puts one body resistance in each instance} 2490 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 640 0 0 {name=CC2P model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 2840 610 0 0 {name=v41 lab=tank_p}
C {lab_pin.sym} 2840 670 0 0 {name=v42 lab=vg2p}
C {sky130_fd_pr/res_high_po.sym} 3240 640 0 0 {name=RB2P W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 610 0 0 {name=v43 lab=vg2p}
C {lab_pin.sym} 3240 670 0 0 {name=v44 lab=lev2}
C {lab_pin.sym} 3220 640 0 0 {name=v45 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3640 640 0 0 {name=MV2N L=0.5 W=5 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 610 0 0 {name=v46 lab=vss}
C {lab_pin.sym} 3660 670 0 0 {name=v47 lab=vss}
C {lab_pin.sym} 3620 640 0 0 {name=v48 lab=vg2n}
C {lab_pin.sym} 3660 640 0 0 {name=v49 lab=vctrl}
T {as MV2P} 3690 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4040 640 0 0 {name=CC2N model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 4040 610 0 0 {name=v50 lab=tank_n}
C {lab_pin.sym} 4040 670 0 0 {name=v51 lab=vg2n}
C {sky130_fd_pr/res_high_po.sym} 4440 640 0 0 {name=RB2N W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4440 610 0 0 {name=v52 lab=vg2n}
C {lab_pin.sym} 4440 670 0 0 {name=v53 lab=lev2}
C {lab_pin.sym} 4420 640 0 0 {name=v54 lab=vss}
T {Varactor bias: levels hang below a weak-inversion lvt diode, so they rise with temperature as the C-V does} 2400 1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1240 0 0 {name=MREF L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1210 0 0 {name=v55 lab=nref}
C {lab_pin.sym} 2460 1270 0 0 {name=v56 lab=vdd}
C {lab_pin.sym} 2420 1240 0 0 {name=v57 lab=iref}
C {lab_pin.sym} 2460 1240 0 0 {name=v58 lab=vdd}
T {W 2u L 0.25u: a quarter of the tail diode, 25 uA} 2490 1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1440 0 0 {name=MNREF L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1410 0 0 {name=v59 lab=nref}
C {lab_pin.sym} 2460 1470 0 0 {name=v60 lab=vss}
C {lab_pin.sym} 2420 1440 0 0 {name=v61 lab=nref}
C {lab_pin.sym} 2460 1440 0 0 {name=v62 lab=vss}
T {W 10u L 1u: diode of the level sink, near weak inversion} 2490 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1640 0 0 {name=MSINK L=1 W=10 nf=2 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1610 0 0 {name=v63 lab=lev0}
C {lab_pin.sym} 2460 1670 0 0 {name=v64 lab=vss}
C {lab_pin.sym} 2420 1640 0 0 {name=v65 lab=nref}
C {lab_pin.sym} 2460 1640 0 0 {name=v66 lab=vss}
T {48 units as MNREF: 1.2 mA down the string, so each level is driven from under 1 kohm. Saturated with lev0 down to 0.15 V} 2490 1615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 1240 0 0 {name=MDIODE L=0.5 W=80 nf=8 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3260 1210 0 0 {name=v67 lab=dn}
C {lab_pin.sym} 3260 1270 0 0 {name=v68 lab=vdd}
C {lab_pin.sym} 3220 1240 0 0 {name=v69 lab=dn}
C {lab_pin.sym} 3260 1240 0 0 {name=v70 lab=vdd}
T {lvt, 48 units of W 80u L 0.5u: weak inversion at 1.2 mA, Vsg 0.44 V falling 1.8 mV/K, the drift of the varactor flat-band} 3290 1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4040 1240 0 0 {name=RA W=5.73 L=18.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4040 1210 0 0 {name=v71 lab=vdd}
C {lab_pin.sym} 4040 1270 0 0 {name=v72 lab=lev2}
C {lab_pin.sym} 4020 1240 0 0 {name=v73 lab=vss}
T {1.15 kohm with RB: lev2 sits at 0.62 of the diode drop below vdd, to reach the top of the window. Wide, so the end resistance stays small} 4070 1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4040 1440 0 0 {name=RB W=5.73 L=11.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4040 1410 0 0 {name=v74 lab=lev2}
C {lab_pin.sym} 4040 1470 0 0 {name=v75 lab=dn}
C {lab_pin.sym} 4020 1440 0 0 {name=v76 lab=vss}
T {0.7 kohm} 4070 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 1440 0 0 {name=RDM W=5.73 L=5.32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 1410 0 0 {name=v77 lab=dn}
C {lab_pin.sym} 3240 1470 0 0 {name=v78 lab=lev1}
C {lab_pin.sym} 3220 1440 0 0 {name=v79 lab=vss}
T {0.38 kohm: 0.45 V from dn to lev1 at 1.2 mA} 3270 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 1640 0 0 {name=RMB W=5.73 L=5.69 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 1610 0 0 {name=v80 lab=lev1}
C {lab_pin.sym} 3240 1670 0 0 {name=v81 lab=lev0}
C {lab_pin.sym} 3220 1640 0 0 {name=v82 lab=vss}
T {0.4 kohm: 0.47 V from lev1 to lev0} 3270 1615 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4440 1440 0 0 {name=CD0 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 4440 1410 0 0 {name=v83 lab=lev0}
C {lab_pin.sym} 4440 1470 0 0 {name=v84 lab=vss}
T {22u square, about 1 pF: holds the level still at RF and filters the string noise} 4470 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4840 1440 0 0 {name=CD1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 4840 1410 0 0 {name=v85 lab=lev1}
C {lab_pin.sym} 4840 1470 0 0 {name=v86 lab=vss}
T {as CD0} 4870 1415 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5240 1440 0 0 {name=CD2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 5240 1410 0 0 {name=v87 lab=lev2}
C {lab_pin.sym} 5240 1470 0 0 {name=v88 lab=vss}
T {as CD0} 5270 1415 0 0 0.2 0.2 {}
T {RF ground of the wells} 2400 1840 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1940 0 0 {name=CRF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2440 1910 0 0 {name=v89 lab=vctrl}
C {lab_pin.sym} 2440 1970 0 0 {name=v90 lab=vss}
T {22u square, about 1 pF: returns the 4.8 GHz common mode that the wells couple onto vctrl. It is the C3 of the loop filter, so it is kept small for phase margin} 2470 1915 0 0 0.2 0.2 {}
