v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
out_buf.sch: CML-to-CMOS converter and clock driver
------------------------------------------------------------} 40 -200 0 0 0.3 0.3 {}
C {ipin.sym} 40 -120 0 0 {name=p1 lab=in_p}
C {ipin.sym} 40 -90 0 0 {name=p2 lab=in_n}
C {opin.sym} 40 -60 0 0 {name=p3 lab=out}
C {iopin.sym} 40 -30 0 0 {name=p4 lab=vdd}
C {iopin.sym} 40 0 0 0 {name=p5 lab=vss}
T {AC coupling and trip-point bias} 400 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -60 0 0 {name=CA model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 -90 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 440 -30 0 0 {name=l2 lab=gate_a}
T {76 fF: about 80 % of the CML swing reaches gate_a} 470 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -60 0 0 {name=CB model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -90 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} 840 -30 0 0 {name=l4 lab=gate_b}
T {as CA} 870 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 140 0 0 {name=RA W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 110 0 0 {name=l5 lab=trip_bias}
C {lab_pin.sym} 440 170 0 0 {name=l6 lab=gate_a}
C {lab_pin.sym} 420 140 0 1 {name=l7 lab=vss}
T {100 kohm: 16 MHz high-pass corner with CA} 470 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 140 0 0 {name=RB W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 110 0 0 {name=l8 lab=trip_bias}
C {lab_pin.sym} 840 170 0 0 {name=l9 lab=gate_b}
C {lab_pin.sym} 820 140 0 1 {name=l10 lab=vss}
T {as RA} 870 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -60 0 0 {name=MRP L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -90 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 -60 0 1 {name=l12 lab=trip_bias}
C {lab_pin.sym} 1260 -30 0 0 {name=l13 lab=trip_bias}
C {lab_pin.sym} 1260 -60 0 0 {name=l14 lab=vdd}
T {N 3 P 9: replica of stage 1, trip_bias sits at its switching threshold} 1290 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 60 0 0 {name=MRN L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 30 0 0 {name=l15 lab=trip_bias}
C {lab_pin.sym} 1220 60 0 1 {name=l16 lab=trip_bias}
C {lab_pin.sym} 1260 90 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1260 60 0 0 {name=l18 lab=vss}
T {gate_a and gate_b are biased from a replica inverter, so stage 1 switches at the mean
of each CML output. Bias taken from the stage's own output holds that output's mean at
the trip point instead, which ties the duty cycle to trip/vdd and moved it by 3 %
between -40 and 125 C at the slow corner.} 1600 -60 0 0 0.2 0.2 {}
T {Stage 1} 400 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 380 0 0 {name=MA1P L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 380 380 0 1 {name=l20 lab=gate_a}
C {lab_pin.sym} 420 410 0 0 {name=l21 lab=stage1_a}
C {lab_pin.sym} 420 380 0 0 {name=l22 lab=vdd}
T {N 3 P 9: output settles within the CML edge (N 1 P 2 gave 3.3 ps rms of delay mismatch)} 450 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MA1N L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l23 lab=stage1_a}
C {lab_pin.sym} 380 500 0 1 {name=l24 lab=gate_a}
C {lab_pin.sym} 420 530 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 380 0 0 {name=MB1P L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 350 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 780 380 0 1 {name=l28 lab=gate_b}
C {lab_pin.sym} 820 410 0 0 {name=l29 lab=stage1_b}
C {lab_pin.sym} 820 380 0 0 {name=l30 lab=vdd}
T {as MA1} 850 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MB1N L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l31 lab=stage1_b}
C {lab_pin.sym} 780 500 0 1 {name=l32 lab=gate_b}
C {lab_pin.sym} 820 530 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l34 lab=vss}
T {No cross coupling at stage 1. A pair at 0.4 x stage 1 held its state against the
AC-coupled input at ss 1.71 V -40 C and the converter divided by 3.} 1200 380 0 0 0.2 0.2 {}
T {Stage 2 and cross coupling} 400 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 860 0 0 {name=MA2P L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 380 860 0 1 {name=l36 lab=stage1_a}
C {lab_pin.sym} 420 890 0 0 {name=l37 lab=stage2_a}
C {lab_pin.sym} 420 860 0 0 {name=l38 lab=vdd}
T {N 1 P 3: light load on stage 1} 450 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 980 0 0 {name=MA2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 950 0 0 {name=l39 lab=stage2_a}
C {lab_pin.sym} 380 980 0 1 {name=l40 lab=stage1_a}
C {lab_pin.sym} 420 1010 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 420 980 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 860 0 0 {name=MB2P L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 780 860 0 1 {name=l44 lab=stage1_b}
C {lab_pin.sym} 820 890 0 0 {name=l45 lab=stage2_b}
C {lab_pin.sym} 820 860 0 0 {name=l46 lab=vdd}
T {as MA2} 850 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 980 0 0 {name=MB2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 950 0 0 {name=l47 lab=stage2_b}
C {lab_pin.sym} 780 980 0 1 {name=l48 lab=stage1_b}
C {lab_pin.sym} 820 1010 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 820 980 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 860 0 0 {name=MYAP L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1180 860 0 1 {name=l52 lab=stage2_b}
C {lab_pin.sym} 1220 890 0 0 {name=l53 lab=stage2_a}
C {lab_pin.sym} 1220 860 0 0 {name=l54 lab=vdd}
T {0.7 x stage 2: pulls both sides to one crossing} 1250 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 980 0 0 {name=MYAN L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 950 0 0 {name=l55 lab=stage2_a}
C {lab_pin.sym} 1180 980 0 1 {name=l56 lab=stage2_b}
C {lab_pin.sym} 1220 1010 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1220 980 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 860 0 0 {name=MYBP L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1580 860 0 1 {name=l60 lab=stage2_a}
C {lab_pin.sym} 1620 890 0 0 {name=l61 lab=stage2_b}
C {lab_pin.sym} 1620 860 0 0 {name=l62 lab=vdd}
T {as MYA} 1650 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 980 0 0 {name=MYBN L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 950 0 0 {name=l63 lab=stage2_b}
C {lab_pin.sym} 1580 980 0 1 {name=l64 lab=stage2_a}
C {lab_pin.sym} 1620 1010 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1620 980 0 0 {name=l66 lab=vss}
T {Driver chain} 400 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MA3P L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 380 1200 0 1 {name=l68 lab=stage2_a}
C {lab_pin.sym} 420 1230 0 0 {name=l69 lab=stage3_a}
C {lab_pin.sym} 420 1200 0 0 {name=l70 lab=vdd}
T {load dummy: gives stage2_a the same load as stage2_b} 450 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1320 0 0 {name=MA3N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1290 0 0 {name=l71 lab=stage3_a}
C {lab_pin.sym} 380 1320 0 1 {name=l72 lab=stage2_a}
C {lab_pin.sym} 420 1350 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 420 1320 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MB3P L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 780 1200 0 1 {name=l76 lab=stage2_b}
C {lab_pin.sym} 820 1230 0 0 {name=l77 lab=stage3}
C {lab_pin.sym} 820 1200 0 0 {name=l78 lab=vdd}
T {N 2 P 6: taper of 2 per stage into 100 fF} 850 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1320 0 0 {name=MB3N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1290 0 0 {name=l79 lab=stage3}
C {lab_pin.sym} 780 1320 0 1 {name=l80 lab=stage2_b}
C {lab_pin.sym} 820 1350 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 820 1320 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MB4P L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1180 1200 0 1 {name=l84 lab=stage3}
C {lab_pin.sym} 1220 1230 0 0 {name=l85 lab=stage4}
C {lab_pin.sym} 1220 1200 0 0 {name=l86 lab=vdd}
T {N 4 P 12: as MB3} 1250 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1320 0 0 {name=MB4N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 0 {name=l87 lab=stage4}
C {lab_pin.sym} 1180 1320 0 1 {name=l88 lab=stage3}
C {lab_pin.sym} 1220 1350 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1220 1320 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MB5P L=0.15 W=22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1580 1200 0 1 {name=l92 lab=stage4}
C {lab_pin.sym} 1620 1230 0 0 {name=l93 lab=out}
C {lab_pin.sym} 1620 1200 0 0 {name=l94 lab=vdd}
T {N 8 P 22: 100 fF in 40 to 70 ps} 1650 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1320 0 0 {name=MB5N L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1290 0 0 {name=l95 lab=out}
C {lab_pin.sym} 1580 1320 0 1 {name=l96 lab=stage4}
C {lab_pin.sym} 1620 1350 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1620 1320 0 0 {name=l98 lab=vss}
T {The mean crossing of a single-ended CML output sits about 2.5 % of a period off the
differential crossing. MYA and MYB make the output follow the crossing of the two sides
instead. At 0.35 x stage 2 the duty cycle still reached 52.9 % at ss 1.71 V -40 C.
They must stay weaker than MA2 and MB2, or the pair latches.

The output is taken from the in_n side, so four inverters follow stage 1 and the rise-fall
skews of consecutive stages cancel in pairs. P/N is 3 in the chain. MB5P sets the duty
cycle at typical, about 0.19 % per um.} 400 1440 0 0 0.2 0.2 {}
