v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
div2_cml.sch: CML quadrature divide-by-2
------------------------------------------------------------} 40 -200 0 0 0.3 0.3 {}
C {ipin.sym} 40 -120 0 0 {name=p1 lab=clk_p}
C {ipin.sym} 40 -90 0 0 {name=p2 lab=clk_n}
C {opin.sym} 40 -60 0 0 {name=p3 lab=i_p}
C {opin.sym} 40 -30 0 0 {name=p4 lab=i_n}
C {opin.sym} 40 0 0 0 {name=p5 lab=q_p}
C {opin.sym} 40 30 0 0 {name=p6 lab=q_n}
C {ipin.sym} 40 60 0 0 {name=p7 lab=iref}
C {iopin.sym} 40 90 0 0 {name=p8 lab=vdd}
C {iopin.sym} 40 120 0 0 {name=p9 lab=vss}
T {Clock coupling and gate bias} 400 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -60 0 0 {name=CCP model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 -90 0 0 {name=l1 lab=clk_p}
C {lab_pin.sym} 440 -30 0 0 {name=l2 lab=gate_p}
T {133 fF: about 80 % of the tank swing reaches the gates} 470 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -60 0 0 {name=CCN model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -90 0 0 {name=l3 lab=clk_n}
C {lab_pin.sym} 840 -30 0 0 {name=l4 lab=gate_n}
T {as CCP} 870 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 140 0 0 {name=RBP W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 110 0 0 {name=l5 lab=gate_p}
C {lab_pin.sym} 440 170 0 0 {name=l6 lab=clk_bias}
C {lab_pin.sym} 420 140 0 1 {name=l7 lab=vss}
T {40 kohm: 30 MHz high-pass corner with CCP} 470 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 140 0 0 {name=RBN W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 110 0 0 {name=l8 lab=gate_n}
C {lab_pin.sym} 840 170 0 0 {name=l9 lab=clk_bias}
C {lab_pin.sym} 820 140 0 1 {name=l10 lab=vss}
T {as RBP} 870 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 -60 0 0 {name=RDT W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -90 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1240 -30 0 0 {name=l12 lab=clk_bias}
C {lab_pin.sym} 1220 -60 0 1 {name=l13 lab=vss}
T {divider: clock gate bias 0.57 vdd, 37 uA} 1270 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 140 0 0 {name=RDB W=0.35 L=26.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 110 0 0 {name=l14 lab=clk_bias}
C {lab_pin.sym} 1240 170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 140 0 1 {name=l16 lab=vss}
T {with RDT} 1270 115 0 0 0.2 0.2 {}
T {The clock reaches the gates through CCP and CCN only, so the tank common mode
(0.8 to 0.9 V) does not set the stack. The master's clock pair and the slave's
swapped pair load gate_p and gate_n equally.} 1500 -40 0 0 0.2 0.2 {}
T {Tail bias} 400 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 380 0 0 {name=MREF L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 380 380 0 1 {name=l18 lab=iref}
C {lab_pin.sym} 420 410 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 380 0 0 {name=l20 lab=vss}
T {W 8 L 0.5: diode for the 50 uA from the bias block, 1/20 of MT} 450 355 0 0 0.2 0.2 {}
T {Master (I) and slave (Q) latches} 400 480 0 0 0.3 0.3 {}
C {cells/div2_cml/cml_latch.sym} 490 700 0 0 {name=xmaster}
C {lab_pin.sym} 400 620 0 1 {name=l21 lab=q_n}
C {lab_pin.sym} 400 660 0 1 {name=l22 lab=q_p}
C {lab_pin.sym} 400 700 0 1 {name=l23 lab=gate_p}
C {lab_pin.sym} 400 740 0 1 {name=l24 lab=gate_n}
C {lab_pin.sym} 400 780 0 1 {name=l25 lab=iref}
C {lab_pin.sym} 580 620 0 0 {name=l26 lab=i_p}
C {lab_pin.sym} 580 660 0 0 {name=l27 lab=i_n}
C {lab_pin.sym} 580 700 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 580 740 0 0 {name=l29 lab=vss}
C {cells/div2_cml/cml_latch.sym} 990 700 0 0 {name=xslave}
C {lab_pin.sym} 900 620 0 1 {name=l30 lab=i_p}
C {lab_pin.sym} 900 660 0 1 {name=l31 lab=i_n}
C {lab_pin.sym} 900 700 0 1 {name=l32 lab=gate_n}
C {lab_pin.sym} 900 740 0 1 {name=l33 lab=gate_p}
C {lab_pin.sym} 900 780 0 1 {name=l34 lab=iref}
C {lab_pin.sym} 1080 620 0 0 {name=l35 lab=q_p}
C {lab_pin.sym} 1080 660 0 0 {name=l36 lab=q_n}
C {lab_pin.sym} 1080 700 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1080 740 0 0 {name=l38 lab=vss}
T {The master tracks while clk_p is high and takes the slave's inverted output, so i_p leads q_p by 90 degrees.} 440 820 0 0 0.2 0.2 {}
T {Wire loads} 400 900 0 0 0.3 0.3 {}
C {devices/capa.sym} 440 1000 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 440 970 0 0 {name=l39 lab=i_p}
C {lab_pin.sym} 440 1030 0 0 {name=l40 lab=vss}
T {wire load estimate} 470 975 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1000 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 640 970 0 0 {name=l41 lab=i_n}
C {lab_pin.sym} 640 1030 0 0 {name=l42 lab=vss}
T {wire load estimate} 670 975 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1000 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 840 970 0 0 {name=l43 lab=q_p}
C {lab_pin.sym} 840 1030 0 0 {name=l44 lab=vss}
T {wire load estimate} 870 975 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1000 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 1040 970 0 0 {name=l45 lab=q_n}
C {lab_pin.sym} 1040 1030 0 0 {name=l46 lab=vss}
T {wire load estimate} 1070 975 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 1000 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 1240 970 0 0 {name=l47 lab=gate_p}
C {lab_pin.sym} 1240 1030 0 0 {name=l48 lab=vss}
T {wire load estimate} 1270 975 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 1000 0 0 {name=Cw6 m=1 value=5f}
C {lab_pin.sym} 1440 970 0 0 {name=l49 lab=gate_n}
C {lab_pin.sym} 1440 1030 0 0 {name=l50 lab=vss}
T {wire load estimate} 1470 975 0 0 0.2 0.2 {}
T {Cw1 to Cw4: about 50 um of route from each CML output to its two out_buf inputs.
Cw5, Cw6: the clock gate nets run to both latches.} 440 1080 0 0 0.2 0.2 {}
