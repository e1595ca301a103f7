v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cml_latch.sch: CML D latch with resistive loads
------------------------------------------------------------} 40 -200 0 0 0.3 0.3 {}
C {ipin.sym} 40 -120 0 0 {name=p1 lab=d_p}
C {ipin.sym} 40 -90 0 0 {name=p2 lab=d_n}
C {opin.sym} 40 -60 0 0 {name=p3 lab=q_p}
C {opin.sym} 40 -30 0 0 {name=p4 lab=q_n}
C {ipin.sym} 40 0 0 0 {name=p5 lab=clk_p}
C {ipin.sym} 40 30 0 0 {name=p6 lab=clk_n}
C {ipin.sym} 40 60 0 0 {name=p7 lab=tail_bias}
C {iopin.sym} 40 90 0 0 {name=p8 lab=vdd}
C {iopin.sym} 40 120 0 0 {name=p9 lab=vss}
T {Loads} 400 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 440 -60 0 0 {name=RL1 W=2.85 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 440 -30 0 0 {name=l2 lab=q_p}
C {lab_pin.sym} 420 -60 0 1 {name=l3 lab=vss}
T {600 ohm: 0.6 V swing at 1 mA} 470 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 -60 0 0 {name=RL2 W=2.85 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -90 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 840 -30 0 0 {name=l5 lab=q_n}
C {lab_pin.sym} 820 -60 0 1 {name=l6 lab=vss}
T {as RL1} 870 -85 0 0 0.2 0.2 {}
T {Track and hold pairs} 400 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 160 0 0 {name=MD1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=q_n}
C {lab_pin.sym} 380 160 0 1 {name=l8 lab=d_p}
C {lab_pin.sym} 420 190 0 0 {name=l9 lab=track_source}
C {lab_pin.sym} 420 160 0 0 {name=l10 lab=vss}
T {W 8 lvt: steers the full 1 mA with the 0.6 V CML swing} 450 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 160 0 0 {name=MD2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l11 lab=q_p}
C {lab_pin.sym} 780 160 0 1 {name=l12 lab=d_n}
C {lab_pin.sym} 820 190 0 0 {name=l13 lab=track_source}
C {lab_pin.sym} 820 160 0 0 {name=l14 lab=vss}
T {as MD1} 850 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 160 0 0 {name=ML1 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l15 lab=q_n}
C {lab_pin.sym} 1180 160 0 1 {name=l16 lab=q_p}
C {lab_pin.sym} 1220 190 0 0 {name=l17 lab=hold_source}
C {lab_pin.sym} 1220 160 0 0 {name=l18 lab=vss}
T {W 12 lvt: hold gain at ff 1.71 V 125 C (W 8 with 550 ohm stopped dividing there)} 1250 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 160 0 0 {name=ML2 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 130 0 0 {name=l19 lab=q_p}
C {lab_pin.sym} 1580 160 0 1 {name=l20 lab=q_n}
C {lab_pin.sym} 1620 190 0 0 {name=l21 lab=hold_source}
C {lab_pin.sym} 1620 160 0 0 {name=l22 lab=vss}
T {as ML1} 1650 135 0 0 0.2 0.2 {}
T {Clock pair and tail} 400 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 380 0 0 {name=MC1 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l23 lab=track_source}
C {lab_pin.sym} 380 380 0 1 {name=l24 lab=clk_p}
C {lab_pin.sym} 420 410 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 420 380 0 0 {name=l26 lab=vss}
T {W 12 lvt: 0.5 mA at the crossing leaves about 0.17 V on the tail at the slow corner} 450 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 380 0 0 {name=MC2 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 350 0 0 {name=l27 lab=hold_source}
C {lab_pin.sym} 780 380 0 1 {name=l28 lab=clk_n}
C {lab_pin.sym} 820 410 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 820 380 0 0 {name=l30 lab=vss}
T {as MC1} 850 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=MT L=0.5 W=8 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 580 560 0 1 {name=l32 lab=tail_bias}
C {lab_pin.sym} 620 590 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 620 560 0 0 {name=l34 lab=vss}
T {W 8 L 0.5 x 20: 20 x the 50 uA diode, 1 mA} 650 535 0 0 0.2 0.2 {}
