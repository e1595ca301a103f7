v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch: current reference for the PLL blocks
------------------------------------------------------------} 40 -140 0 0 0.3 0.3 {}
C {ipin.sym} 40 120 0 0 {name=p1 lab=bias_en}
C {opin.sym} 40 160 0 0 {name=p2 lab=iref_cp}
C {opin.sym} 40 200 0 0 {name=p3 lab=iref_vco}
C {opin.sym} 40 240 0 0 {name=p4 lab=iref_div}
C {opin.sym} 40 280 0 0 {name=p5 lab=iref_psc}
C {iopin.sym} 40 320 0 0 {name=p6 lab=vdd}
C {iopin.sym} 40 360 0 0 {name=p7 lab=vss}
T {Enable} 200 60 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 300 160 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 160 0 0 {name=l1 lab=bias_en}
C {lab_pin.sym} 340 160 0 0 {name=l2 lab=en_b}
T {static, minimum size} 240 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 320 430 0 0 {name=l4 lab=pgate}
C {lab_pin.sym} 280 400 0 0 {name=l5 lab=bias_en}
C {lab_pin.sym} 320 400 0 0 {name=l6 lab=vdd}
T {pulls the mirror gates to vdd when off} 240 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l7 lab=nsink}
C {lab_pin.sym} 320 630 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l9 lab=en_b}
C {lab_pin.sym} 320 600 0 0 {name=l10 lab=vss}
T {pulls the sink mirror gate to vss when off} 240 645 0 0 0.18 0.18 {}
T {Reference divider} 600 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 720 190 0 0 {name=l12 lab=dtop}
C {lab_pin.sym} 680 160 0 0 {name=l13 lab=en_b}
C {lab_pin.sym} 720 160 0 0 {name=l14 lab=vdd}
T {W 4: 150 ohm, 0.1 % of the upper leg} 640 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 720 360 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 330 0 0 {name=l15 lab=dtop}
C {lab_pin.sym} 720 390 0 0 {name=l16 lab=d1}
C {lab_pin.sym} 700 360 0 0 {name=l17 lab=vss}
T {100k units: vref = vdd/2 at 4.5 uA} 660 405 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 720 560 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 530 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 720 590 0 0 {name=l19 lab=vref}
C {lab_pin.sym} 700 560 0 0 {name=l20 lab=vss}
T {100k units: vref = vdd/2 at 4.5 uA} 660 605 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 720 760 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 730 0 0 {name=l21 lab=vref}
C {lab_pin.sym} 720 790 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 700 760 0 0 {name=l23 lab=vss}
T {100k units: vref = vdd/2 at 4.5 uA} 660 805 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 720 960 0 0 {name=R4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 930 0 0 {name=l24 lab=d2}
C {lab_pin.sym} 720 990 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 700 960 0 0 {name=l26 lab=vss}
T {100k units: vref = vdd/2 at 4.5 uA} 660 1005 0 0 0.18 0.18 {}
T {Amplifier bias} 1000 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 160 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1120 190 0 0 {name=l28 lab=btop}
C {lab_pin.sym} 1080 160 0 0 {name=l29 lab=en_b}
C {lab_pin.sym} 1120 160 0 0 {name=l30 lab=vdd}
T {switch, carries 9.6 uA} 1040 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1120 360 0 0 {name=R5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 330 0 0 {name=l31 lab=btop}
C {lab_pin.sym} 1120 390 0 0 {name=l32 lab=ntb}
C {lab_pin.sym} 1100 360 0 0 {name=l33 lab=vss}
T {100k: 9.6 uA, so that ntb is up a few ns after the supply} 1060 405 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=M5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 970 0 0 {name=l40 lab=ntb}
C {lab_pin.sym} 1120 1030 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1080 1000 0 0 {name=l42 lab=ntb}
C {lab_pin.sym} 1120 1000 0 0 {name=l43 lab=vss}
T {tail mirror input, L 2} 1040 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l44 lab=ntb}
C {lab_pin.sym} 1420 1030 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1380 1000 0 0 {name=l46 lab=en_b}
C {lab_pin.sym} 1420 1000 0 0 {name=l47 lab=vss}
T {turns the amplifier off with the reference} 1340 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1200 0 0 {name=M6 L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l48 lab=ntail}
C {lab_pin.sym} 1120 1230 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1080 1200 0 0 {name=l50 lab=ntb}
C {lab_pin.sym} 1120 1200 0 0 {name=l51 lab=vss}
T {amplifier tail 19 uA, x2} 1040 1245 0 0 0.18 0.18 {}
T {Error amplifier} 1400 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 160 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1520 190 0 0 {name=l53 lab=nload}
C {lab_pin.sym} 1480 160 0 0 {name=l54 lab=nload}
C {lab_pin.sym} 1520 160 0 0 {name=l55 lab=vdd}
T {load, same density as the mirror} 1440 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=M8 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1820 190 0 0 {name=l57 lab=pgate}
C {lab_pin.sym} 1780 160 0 0 {name=l58 lab=nload}
C {lab_pin.sym} 1820 160 0 0 {name=l59 lab=vdd}
T {load, same density as the mirror} 1740 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=M9 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l60 lab=nload}
C {lab_pin.sym} 1520 430 0 0 {name=l61 lab=ntail}
C {lab_pin.sym} 1480 400 0 0 {name=l62 lab=nset}
C {lab_pin.sym} 1520 400 0 0 {name=l63 lab=vss}
T {LVT: tail headroom at vref 0.86 V} 1440 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=M10 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l64 lab=pgate}
C {lab_pin.sym} 1820 430 0 0 {name=l65 lab=ntail}
C {lab_pin.sym} 1780 400 0 0 {name=l66 lab=vref}
C {lab_pin.sym} 1820 400 0 0 {name=l67 lab=vss}
T {LVT pair, 10 uA each} 1740 445 0 0 0.18 0.18 {}
T {Reference branch} 2100 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 160 0 0 {name=M11 L=2 W=16 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 130 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 2220 190 0 0 {name=l69 lab=nset}
C {lab_pin.sym} 2180 160 0 0 {name=l70 lab=pgate}
C {lab_pin.sym} 2220 160 0 0 {name=l71 lab=vdd}
T {2 units of 16/2 at 10 uA: 20 uA} 2140 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2220 360 0 0 {name=R8 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2220 330 0 0 {name=l72 lab=nset}
C {lab_pin.sym} 2220 390 0 0 {name=l73 lab=s1}
C {lab_pin.sym} 2200 360 0 0 {name=l74 lab=vss}
T {nine filter R1 units: 45k} 2160 405 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2220 560 0 0 {name=R9 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2220 530 0 0 {name=l75 lab=s1}
C {lab_pin.sym} 2220 590 0 0 {name=l76 lab=s2}
C {lab_pin.sym} 2200 560 0 0 {name=l77 lab=vss}
T {nine filter R1 units: 45k} 2160 605 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2220 760 0 0 {name=R10 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2220 730 0 0 {name=l78 lab=s2}
C {lab_pin.sym} 2220 790 0 0 {name=l79 lab=s3}
C {lab_pin.sym} 2200 760 0 0 {name=l80 lab=vss}
T {nine filter R1 units: 45k} 2160 805 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2220 960 0 0 {name=R11 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2220 930 0 0 {name=l81 lab=s3}
C {lab_pin.sym} 2220 990 0 0 {name=l82 lab=s4}
C {lab_pin.sym} 2200 960 0 0 {name=l83 lab=vss}
T {nine filter R1 units: 45k} 2160 1005 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2220 1160 0 0 {name=R12 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2220 1130 0 0 {name=l84 lab=s4}
C {lab_pin.sym} 2220 1190 0 0 {name=l85 lab=s5}
C {lab_pin.sym} 2200 1160 0 0 {name=l86 lab=vss}
T {nine filter R1 units: 45k} 2160 1205 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2470 360 0 0 {name=R13 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2470 330 0 0 {name=l87 lab=s5}
C {lab_pin.sym} 2470 390 0 0 {name=l88 lab=s6}
C {lab_pin.sym} 2450 360 0 0 {name=l89 lab=vss}
T {nine filter R1 units: 45k} 2410 405 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2470 560 0 0 {name=R14 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2470 530 0 0 {name=l90 lab=s6}
C {lab_pin.sym} 2470 590 0 0 {name=l91 lab=s7}
C {lab_pin.sym} 2450 560 0 0 {name=l92 lab=vss}
T {nine filter R1 units: 45k} 2410 605 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2470 760 0 0 {name=R15 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2470 730 0 0 {name=l93 lab=s7}
C {lab_pin.sym} 2470 790 0 0 {name=l94 lab=s8}
C {lab_pin.sym} 2450 760 0 0 {name=l95 lab=vss}
T {nine filter R1 units: 45k} 2410 805 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2470 960 0 0 {name=R16 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2470 930 0 0 {name=l96 lab=s8}
C {lab_pin.sym} 2470 990 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 2450 960 0 0 {name=l98 lab=vss}
T {nine filter R1 units: 45k} 2410 1005 0 0 0.18 0.18 {}
T {Output mirrors} 2800 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 160 0 0 {name=M12 L=2 W=16 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 130 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2920 190 0 0 {name=l100 lab=iref_cp}
C {lab_pin.sym} 2880 160 0 0 {name=l101 lab=pgate}
C {lab_pin.sym} 2920 160 0 0 {name=l102 lab=vdd}
T {iref_cp 20 uA} 2840 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 160 0 0 {name=M13 L=2 W=16 nf=2 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 130 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 3220 190 0 0 {name=l104 lab=iref_div}
C {lab_pin.sym} 3180 160 0 0 {name=l105 lab=pgate}
C {lab_pin.sym} 3220 160 0 0 {name=l106 lab=vdd}
T {iref_div 50 uA} 3140 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 160 0 0 {name=M14 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 130 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 3520 190 0 0 {name=l108 lab=iref_psc}
C {lab_pin.sym} 3480 160 0 0 {name=l109 lab=pgate}
C {lab_pin.sym} 3520 160 0 0 {name=l110 lab=vdd}
T {iref_psc 10 uA} 3440 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 160 0 0 {name=M15 L=2 W=16 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 130 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 3820 190 0 0 {name=l112 lab=nsink}
C {lab_pin.sym} 3780 160 0 0 {name=l113 lab=pgate}
C {lab_pin.sym} 3820 160 0 0 {name=l114 lab=vdd}
T {feeds the sink mirror, 20 uA} 3740 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 500 0 0 {name=M16 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 470 0 0 {name=l115 lab=nsink}
C {lab_pin.sym} 2920 530 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 2880 500 0 0 {name=l117 lab=nsink}
C {lab_pin.sym} 2920 500 0 0 {name=l118 lab=vss}
T {sink mirror input, 20 uA} 2840 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 500 0 0 {name=M17 L=2 W=5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 470 0 0 {name=l119 lab=iref_vco}
C {lab_pin.sym} 3220 530 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 3180 500 0 0 {name=l121 lab=nsink}
C {lab_pin.sym} 3220 500 0 0 {name=l122 lab=vss}
T {iref_vco 100 uA, x5} 3140 545 0 0 0.18 0.18 {}
T {Start-up} 4200 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 160 0 0 {name=M19 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 130 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 4320 190 0 0 {name=l201 lab=sense}
C {lab_pin.sym} 4280 160 0 0 {name=l202 lab=pgate}
C {lab_pin.sym} 4320 160 0 0 {name=l203 lab=vdd}
T {half a mirror unit: 10 uA when settled} 4240 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 400 0 0 {name=M20 L=2 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 370 0 0 {name=l204 lab=sense}
C {lab_pin.sym} 4320 430 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 4280 400 0 0 {name=l206 lab=ntb}
C {lab_pin.sym} 4320 400 0 0 {name=l207 lab=vss}
T {0.75 of M5: sense rises near 70 % of the final current} 4240 445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 160 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 130 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 4620 190 0 0 {name=l209 lab=sense}
C {lab_pin.sym} 4580 160 0 0 {name=l210 lab=bias_en}
C {lab_pin.sym} 4620 160 0 0 {name=l211 lab=vdd}
T {holds sense high while off} 4540 205 0 0 0.18 0.18 {}
C {sky130_stdcells/nor2_1.sym} 4660 400 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 4600 380 0 0 {name=l212 lab=sense}
C {lab_pin.sym} 4600 420 0 0 {name=l213 lab=en_b}
C {lab_pin.sym} 4720 400 0 0 {name=l214 lab=kick}
T {kick while enabled and below 70 %} 4600 445 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 4660 560 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 4620 560 0 0 {name=l215 lab=kick}
C {lab_pin.sym} 4700 560 0 0 {name=l216 lab=kick_b}
T {static, minimum size} 4600 605 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 700 0 0 {name=M22 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 670 0 0 {name=l217 lab=pgate}
C {lab_pin.sym} 4320 730 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 4280 700 0 0 {name=l219 lab=kick}
C {lab_pin.sym} 4320 700 0 0 {name=l220 lab=vss}
T {about 100 uA: moves the mirror gate in 10 to 20 ns} 4240 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 700 0 0 {name=M23 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 670 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 4620 730 0 0 {name=l222 lab=nsink}
C {lab_pin.sym} 4580 700 0 0 {name=l223 lab=kick_b}
C {lab_pin.sym} 4620 700 0 0 {name=l224 lab=vdd}
T {charges the sink mirror gate alongside the kick} 4540 745 0 0 0.18 0.18 {}
