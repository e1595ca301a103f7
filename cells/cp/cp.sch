v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cp.sch: charge pump with dummy branch and hold
------------------------------------------------------------} 40 -140 0 0 0.3 0.3 {}
C {ipin.sym} 40 120 0 0 {name=p1 lab=up}
C {ipin.sym} 40 160 0 0 {name=p2 lab=upb}
C {ipin.sym} 40 200 0 0 {name=p3 lab=dn}
C {ipin.sym} 40 240 0 0 {name=p4 lab=dnb}
C {iopin.sym} 40 280 0 0 {name=p5 lab=out}
C {ipin.sym} 40 320 0 0 {name=p6 lab=hold}
C {ipin.sym} 40 360 0 0 {name=p7 lab=cp_en}
C {ipin.sym} 40 400 0 0 {name=p8 lab=icp[1]}
C {ipin.sym} 40 440 0 0 {name=p9 lab=icp[0]}
C {ipin.sym} 40 480 0 0 {name=p10 lab=iref}
C {iopin.sym} 40 520 0 0 {name=p11 lab=vdd}
C {iopin.sym} 40 560 0 0 {name=p12 lab=vss}
T {Steering logic} 200 40 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 300 140 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 140 0 0 {name=l1 lab=hold}
C {lab_pin.sym} 340 140 0 0 {name=l2 lab=holdb}
T {static, minimum size} 240 185 0 0 0.18 0.18 {}
C {sky130_stdcells/nand2_1.sym} 300 260 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 240 0 0 {name=l3 lab=cp_en}
C {lab_pin.sym} 240 280 0 0 {name=l4 lab=holdb}
C {lab_pin.sym} 360 260 0 0 {name=l5 lab=enb}
T {enb high in hold or with cp_en low} 240 305 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 300 380 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 380 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 340 380 0 0 {name=l7 lab=en}
T {static, minimum size} 240 425 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 300 480 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 480 0 0 {name=l8 lab=icp[0]}
C {lab_pin.sym} 340 480 0 0 {name=l9 lab=icpb0}
T {static, minimum size} 240 525 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 300 580 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 580 0 0 {name=l10 lab=icp[1]}
C {lab_pin.sym} 340 580 0 0 {name=l11 lab=icpb1}
T {static, minimum size} 240 625 0 0 0.18 0.18 {}
C {sky130_stdcells/einvp_2.sym} 300 720 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 720 0 0 {name=l12 lab=up}
C {lab_pin.sym} 260 760 0 0 {name=l13 lab=en}
C {lab_pin.sym} 340 720 0 0 {name=l14 lab=upg1}
T {gated first, so all four chains are identical} 240 765 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_2.sym} 500 720 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 720 0 0 {name=l15 lab=upg1}
C {lab_pin.sym} 540 720 0 0 {name=l16 lab=upg2}
T {taper x2} 440 765 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_4.sym} 650 720 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 720 0 0 {name=l17 lab=upg2}
C {lab_pin.sym} 690 720 0 0 {name=l18 lab=upg3}
T {taper x2} 590 765 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_12.sym} 800 720 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 720 0 0 {name=l19 lab=upg3}
C {lab_pin.sym} 840 720 0 0 {name=l20 lab=upg}
T {drives 170 fF of switch gates} 740 765 0 0 0.18 0.18 {}
C {sky130_stdcells/einvp_2.sym} 300 880 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 880 0 0 {name=l21 lab=upb}
C {lab_pin.sym} 260 920 0 0 {name=l22 lab=en}
C {lab_pin.sym} 340 880 0 0 {name=l23 lab=upgb1}
T {same chain as up} 240 925 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_2.sym} 500 880 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 880 0 0 {name=l24 lab=upgb1}
C {lab_pin.sym} 540 880 0 0 {name=l25 lab=upgb2}
T {taper x2} 440 925 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_4.sym} 650 880 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 880 0 0 {name=l26 lab=upgb2}
C {lab_pin.sym} 690 880 0 0 {name=l27 lab=upgb3}
T {taper x2} 590 925 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_12.sym} 800 880 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 880 0 0 {name=l28 lab=upgb3}
C {lab_pin.sym} 840 880 0 0 {name=l29 lab=upgb}
T {drives 170 fF of switch gates} 740 925 0 0 0.18 0.18 {}
C {sky130_stdcells/einvp_2.sym} 300 1040 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 1040 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 260 1080 0 0 {name=l31 lab=en}
C {lab_pin.sym} 340 1040 0 0 {name=l32 lab=dng1}
T {same chain as up} 240 1085 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_2.sym} 500 1040 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 1040 0 0 {name=l33 lab=dng1}
C {lab_pin.sym} 540 1040 0 0 {name=l34 lab=dng2}
T {taper x2} 440 1085 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_4.sym} 650 1040 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 1040 0 0 {name=l35 lab=dng2}
C {lab_pin.sym} 690 1040 0 0 {name=l36 lab=dng3}
T {taper x2} 590 1085 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_12.sym} 800 1040 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 1040 0 0 {name=l37 lab=dng3}
C {lab_pin.sym} 840 1040 0 0 {name=l38 lab=dng}
T {drives 170 fF of switch gates} 740 1085 0 0 0.18 0.18 {}
C {sky130_stdcells/einvp_2.sym} 300 1200 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 1200 0 0 {name=l39 lab=dnb}
C {lab_pin.sym} 260 1240 0 0 {name=l40 lab=en}
C {lab_pin.sym} 340 1200 0 0 {name=l41 lab=dngb1}
T {same chain as up} 240 1245 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_2.sym} 500 1200 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 1200 0 0 {name=l42 lab=dngb1}
C {lab_pin.sym} 540 1200 0 0 {name=l43 lab=dngb2}
T {taper x2} 440 1245 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_4.sym} 650 1200 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 1200 0 0 {name=l44 lab=dngb2}
C {lab_pin.sym} 690 1200 0 0 {name=l45 lab=dngb3}
T {taper x2} 590 1245 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_12.sym} 800 1200 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 1200 0 0 {name=l46 lab=dngb3}
C {lab_pin.sym} 840 1200 0 0 {name=l47 lab=dngb}
T {drives 170 fF of switch gates} 740 1245 0 0 0.18 0.18 {}
T {Cascode bias} 700 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 800 160 0 0 {name=R1 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 130 0 0 {name=l48 lab=iref}
C {lab_pin.sym} 800 190 0 0 {name=l49 lab=r1}
C {lab_pin.sym} 780 160 0 0 {name=l50 lab=vss}
T {R1 + R2 7.5k: 0.15 V on the nmos source drains} 740 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 800 360 0 0 {name=R2 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 800 330 0 0 {name=l51 lab=r1}
C {lab_pin.sym} 800 390 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 780 360 0 0 {name=l53 lab=vss}
T {two units in parallel} 740 405 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M1 L=0.5 W=12 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 1120 330 0 0 {name=l55 lab=nr}
C {lab_pin.sym} 1080 300 0 0 {name=l56 lab=iref}
C {lab_pin.sym} 1120 300 0 0 {name=l57 lab=vss}
T {cascode replica, pump density} 1040 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=M2 L=1 W=12 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 470 0 0 {name=l58 lab=nr}
C {lab_pin.sym} 1120 530 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1080 500 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 1120 500 0 0 {name=l61 lab=vss}
T {iref input, 2 units of 10 uA} 1040 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M3 L=0.5 W=12 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l62 lab=vcp}
C {lab_pin.sym} 1420 330 0 0 {name=l63 lab=np}
C {lab_pin.sym} 1380 300 0 0 {name=l64 lab=iref}
C {lab_pin.sym} 1420 300 0 0 {name=l65 lab=vss}
T {cascode, pump density} 1340 345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M4 L=1 W=12 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l66 lab=np}
C {lab_pin.sym} 1420 530 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1380 500 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 1420 500 0 0 {name=l69 lab=vss}
T {20 uA to the pmos input} 1340 545 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=M5 L=1 W=24 nf=4 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1120 830 0 0 {name=l71 lab=pr}
C {lab_pin.sym} 1080 800 0 0 {name=l72 lab=vbp}
C {lab_pin.sym} 1120 800 0 0 {name=l73 lab=vdd}
T {pmos input, 2 units of 10 uA} 1040 845 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1000 0 0 {name=M6 L=0.5 W=40 nf=4 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 970 0 0 {name=l74 lab=pr}
C {lab_pin.sym} 1120 1030 0 0 {name=l75 lab=vbp}
C {lab_pin.sym} 1080 1000 0 0 {name=l76 lab=vcp}
C {lab_pin.sym} 1120 1000 0 0 {name=l77 lab=vdd}
T {cascode replica, pump density} 1040 1045 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1400 900 0 0 {name=R3 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 870 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 1400 930 0 0 {name=l79 lab=vcp}
C {lab_pin.sym} 1380 900 0 0 {name=l80 lab=vss}
T {5k: 0.14 V across the pmos sources} 1340 945 0 0 0.18 0.18 {}
T {Pump sources (always on)} 1700 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=M7 L=1 W=24 nf=4 mult=33 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1820 190 0 0 {name=l82 lab=psb}
C {lab_pin.sym} 1780 160 0 0 {name=l83 lab=vbp}
C {lab_pin.sym} 1820 160 0 0 {name=l84 lab=vdd}
T {up base 330 uA, 33 units} 1740 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 360 0 0 {name=M8 L=0.5 W=40 nf=4 mult=33 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l85 lab=psb}
C {lab_pin.sym} 1820 390 0 0 {name=l86 lab=pu}
C {lab_pin.sym} 1780 360 0 0 {name=l87 lab=vcp}
C {lab_pin.sym} 1820 360 0 0 {name=l88 lab=vdd}
T {W 40 units: headroom at vdd-0.3} 1740 405 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=M9 L=0.5 W=12 nf=1 mult=33 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 610 0 0 {name=l89 lab=nd}
C {lab_pin.sym} 1820 670 0 0 {name=l90 lab=nsb}
C {lab_pin.sym} 1780 640 0 0 {name=l91 lab=iref}
C {lab_pin.sym} 1820 640 0 0 {name=l92 lab=vss}
T {dn base 330 uA, 33 units} 1740 685 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 840 0 0 {name=M10 L=1 W=12 nf=1 mult=33 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 810 0 0 {name=l93 lab=nsb}
C {lab_pin.sym} 1820 870 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1780 840 0 0 {name=l95 lab=vbn}
C {lab_pin.sym} 1820 840 0 0 {name=l96 lab=vss}
T {L 1: matching and flicker} 1740 885 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 160 0 0 {name=M11 L=1 W=24 nf=4 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 130 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2140 190 0 0 {name=l98 lab=ps0}
C {lab_pin.sym} 2100 160 0 0 {name=l99 lab=vbp}
C {lab_pin.sym} 2140 160 0 0 {name=l100 lab=vdd}
T {up icp[0] +110 uA} 2060 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 360 0 0 {name=M12 L=0.5 W=40 nf=4 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 330 0 0 {name=l101 lab=ps0}
C {lab_pin.sym} 2140 390 0 0 {name=l102 lab=pu}
C {lab_pin.sym} 2100 360 0 0 {name=l103 lab=vcp0}
C {lab_pin.sym} 2140 360 0 0 {name=l104 lab=vdd}
T {W 40 units: headroom at vdd-0.3} 2060 405 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 640 0 0 {name=M13 L=0.5 W=12 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 610 0 0 {name=l105 lab=nd}
C {lab_pin.sym} 2140 670 0 0 {name=l106 lab=ns0}
C {lab_pin.sym} 2100 640 0 0 {name=l107 lab=vcn0}
C {lab_pin.sym} 2140 640 0 0 {name=l108 lab=vss}
T {dn icp[0] +110 uA} 2060 685 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 840 0 0 {name=M14 L=1 W=12 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 810 0 0 {name=l109 lab=ns0}
C {lab_pin.sym} 2140 870 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2100 840 0 0 {name=l111 lab=vbn}
C {lab_pin.sym} 2140 840 0 0 {name=l112 lab=vss}
T {L 1: matching and flicker} 2060 885 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 160 0 0 {name=M15 L=1 W=24 nf=4 mult=22 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 130 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2460 190 0 0 {name=l114 lab=ps1}
C {lab_pin.sym} 2420 160 0 0 {name=l115 lab=vbp}
C {lab_pin.sym} 2460 160 0 0 {name=l116 lab=vdd}
T {up icp[1] +220 uA} 2380 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 360 0 0 {name=M16 L=0.5 W=40 nf=4 mult=22 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 330 0 0 {name=l117 lab=ps1}
C {lab_pin.sym} 2460 390 0 0 {name=l118 lab=pu}
C {lab_pin.sym} 2420 360 0 0 {name=l119 lab=vcp1}
C {lab_pin.sym} 2460 360 0 0 {name=l120 lab=vdd}
T {W 40 units: headroom at vdd-0.3} 2380 405 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 640 0 0 {name=M17 L=0.5 W=12 nf=1 mult=22 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 610 0 0 {name=l121 lab=nd}
C {lab_pin.sym} 2460 670 0 0 {name=l122 lab=ns1}
C {lab_pin.sym} 2420 640 0 0 {name=l123 lab=vcn1}
C {lab_pin.sym} 2460 640 0 0 {name=l124 lab=vss}
T {dn icp[1] +220 uA} 2380 685 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 840 0 0 {name=M18 L=1 W=12 nf=1 mult=22 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 810 0 0 {name=l125 lab=ns1}
C {lab_pin.sym} 2460 870 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 2420 840 0 0 {name=l127 lab=vbn}
C {lab_pin.sym} 2460 840 0 0 {name=l128 lab=vss}
T {L 1: matching and flicker} 2380 885 0 0 0.18 0.18 {}
T {Segment switches} 2800 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 160 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 130 0 0 {name=l129 lab=iref}
C {lab_pin.sym} 2920 190 0 0 {name=l130 lab=vcn0}
C {lab_pin.sym} 2880 160 0 0 {name=l131 lab=icp[0]}
C {lab_pin.sym} 2920 160 0 0 {name=l132 lab=vss}
T {passes the cascode bias} 2840 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 360 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 330 0 0 {name=l133 lab=vcn0}
C {lab_pin.sym} 2920 390 0 0 {name=l134 lab=iref}
C {lab_pin.sym} 2880 360 0 0 {name=l135 lab=icpb0}
C {lab_pin.sym} 2920 360 0 0 {name=l136 lab=vdd}
T {static, minimum size} 2840 405 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 560 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 530 0 0 {name=l137 lab=vcn0}
C {lab_pin.sym} 2920 590 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 2880 560 0 0 {name=l139 lab=icpb0}
C {lab_pin.sym} 2920 560 0 0 {name=l140 lab=vss}
T {segment off} 2840 605 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 760 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 730 0 0 {name=l141 lab=vcp}
C {lab_pin.sym} 2920 790 0 0 {name=l142 lab=vcp0}
C {lab_pin.sym} 2880 760 0 0 {name=l143 lab=icp[0]}
C {lab_pin.sym} 2920 760 0 0 {name=l144 lab=vss}
T {passes vcp} 2840 805 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 960 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 930 0 0 {name=l145 lab=vcp0}
C {lab_pin.sym} 2920 990 0 0 {name=l146 lab=vcp}
C {lab_pin.sym} 2880 960 0 0 {name=l147 lab=icpb0}
C {lab_pin.sym} 2920 960 0 0 {name=l148 lab=vdd}
T {static, minimum size} 2840 1005 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1160 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1130 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 2920 1190 0 0 {name=l150 lab=vcp0}
C {lab_pin.sym} 2880 1160 0 0 {name=l151 lab=icp[0]}
C {lab_pin.sym} 2920 1160 0 0 {name=l152 lab=vdd}
T {segment off} 2840 1205 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3220 160 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 130 0 0 {name=l153 lab=iref}
C {lab_pin.sym} 3240 190 0 0 {name=l154 lab=vcn1}
C {lab_pin.sym} 3200 160 0 0 {name=l155 lab=icp[1]}
C {lab_pin.sym} 3240 160 0 0 {name=l156 lab=vss}
T {passes the cascode bias} 3160 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3220 360 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 330 0 0 {name=l157 lab=vcn1}
C {lab_pin.sym} 3240 390 0 0 {name=l158 lab=iref}
C {lab_pin.sym} 3200 360 0 0 {name=l159 lab=icpb1}
C {lab_pin.sym} 3240 360 0 0 {name=l160 lab=vdd}
T {static, minimum size} 3160 405 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3220 560 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 530 0 0 {name=l161 lab=vcn1}
C {lab_pin.sym} 3240 590 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 3200 560 0 0 {name=l163 lab=icpb1}
C {lab_pin.sym} 3240 560 0 0 {name=l164 lab=vss}
T {segment off} 3160 605 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3220 760 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 730 0 0 {name=l165 lab=vcp}
C {lab_pin.sym} 3240 790 0 0 {name=l166 lab=vcp1}
C {lab_pin.sym} 3200 760 0 0 {name=l167 lab=icp[1]}
C {lab_pin.sym} 3240 760 0 0 {name=l168 lab=vss}
T {passes vcp} 3160 805 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3220 960 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 930 0 0 {name=l169 lab=vcp1}
C {lab_pin.sym} 3240 990 0 0 {name=l170 lab=vcp}
C {lab_pin.sym} 3200 960 0 0 {name=l171 lab=icpb1}
C {lab_pin.sym} 3240 960 0 0 {name=l172 lab=vdd}
T {static, minimum size} 3160 1005 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3220 1160 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 1130 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 3240 1190 0 0 {name=l174 lab=vcp1}
C {lab_pin.sym} 3200 1160 0 0 {name=l175 lab=icp[1]}
C {lab_pin.sym} 3240 1160 0 0 {name=l176 lab=vdd}
T {segment off} 3160 1205 0 0 0.18 0.18 {}
T {Steering} 3600 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 160 0 0 {name=M31 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 130 0 0 {name=l177 lab=pu}
C {lab_pin.sym} 3720 190 0 0 {name=l178 lab=out}
C {lab_pin.sym} 3680 160 0 0 {name=l179 lab=upg}
C {lab_pin.sym} 3720 160 0 0 {name=l180 lab=vss}
T {up to out, LVT for mid-rail} 3640 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 360 0 0 {name=M32 L=0.35 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 330 0 0 {name=l181 lab=out}
C {lab_pin.sym} 3720 390 0 0 {name=l182 lab=pu}
C {lab_pin.sym} 3680 360 0 0 {name=l183 lab=upgb}
C {lab_pin.sym} 3720 360 0 0 {name=l184 lab=vdd}
T {W 40: 60 mV drop at vdd-0.3} 3640 405 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4020 160 0 0 {name=M33 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4040 130 0 0 {name=l185 lab=pu}
C {lab_pin.sym} 4040 190 0 0 {name=l186 lab=dummy}
C {lab_pin.sym} 4000 160 0 0 {name=l187 lab=upgb}
C {lab_pin.sym} 4040 160 0 0 {name=l188 lab=vss}
T {up to dummy, LVT for mid-rail} 3960 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4020 360 0 0 {name=M34 L=0.35 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4040 330 0 0 {name=l189 lab=dummy}
C {lab_pin.sym} 4040 390 0 0 {name=l190 lab=pu}
C {lab_pin.sym} 4000 360 0 0 {name=l191 lab=upg}
C {lab_pin.sym} 4040 360 0 0 {name=l192 lab=vdd}
T {W 40: 60 mV drop at vdd-0.3} 3960 405 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4340 160 0 0 {name=M35 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4360 130 0 0 {name=l193 lab=nd}
C {lab_pin.sym} 4360 190 0 0 {name=l194 lab=out}
C {lab_pin.sym} 4320 160 0 0 {name=l195 lab=dng}
C {lab_pin.sym} 4360 160 0 0 {name=l196 lab=vss}
T {dn to out, LVT for mid-rail} 4280 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4340 360 0 0 {name=M36 L=0.35 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4360 330 0 0 {name=l197 lab=out}
C {lab_pin.sym} 4360 390 0 0 {name=l198 lab=nd}
C {lab_pin.sym} 4320 360 0 0 {name=l199 lab=dngb}
C {lab_pin.sym} 4360 360 0 0 {name=l200 lab=vdd}
T {W 40: 60 mV drop at vdd-0.3} 4280 405 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4660 160 0 0 {name=M37 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4680 130 0 0 {name=l201 lab=nd}
C {lab_pin.sym} 4680 190 0 0 {name=l202 lab=dummy}
C {lab_pin.sym} 4640 160 0 0 {name=l203 lab=dngb}
C {lab_pin.sym} 4680 160 0 0 {name=l204 lab=vss}
T {dn to dummy, LVT for mid-rail} 4600 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4660 360 0 0 {name=M38 L=0.35 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4680 330 0 0 {name=l205 lab=dummy}
C {lab_pin.sym} 4680 390 0 0 {name=l206 lab=nd}
C {lab_pin.sym} 4640 360 0 0 {name=l207 lab=dng}
C {lab_pin.sym} 4680 360 0 0 {name=l208 lab=vdd}
T {W 40: 60 mV drop at vdd-0.3} 4600 405 0 0 0.18 0.18 {}
T {Dummy buffer} 3600 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 700 0 0 {name=M39 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 670 0 0 {name=l209 lab=ft1}
C {lab_pin.sym} 3720 730 0 0 {name=l210 lab=nt}
C {lab_pin.sym} 3680 700 0 0 {name=l211 lab=dummy}
C {lab_pin.sym} 3720 700 0 0 {name=l212 lab=vss}
T {LVT pair, on for out above 0.7 V} 3640 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 700 0 0 {name=M40 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 670 0 0 {name=l213 lab=ft2}
C {lab_pin.sym} 4020 730 0 0 {name=l214 lab=nt}
C {lab_pin.sym} 3980 700 0 0 {name=l215 lab=out}
C {lab_pin.sym} 4020 700 0 0 {name=l216 lab=vss}
T {pair, 5 uA each} 3940 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 700 0 0 {name=M41 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 670 0 0 {name=l217 lab=nt}
C {lab_pin.sym} 4320 730 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 4280 700 0 0 {name=l219 lab=vbn}
C {lab_pin.sym} 4320 700 0 0 {name=l220 lab=vss}
T {tail 10 uA} 4240 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 700 0 0 {name=M42 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 670 0 0 {name=l221 lab=pt}
C {lab_pin.sym} 4620 730 0 0 {name=l222 lab=fb1}
C {lab_pin.sym} 4580 700 0 0 {name=l223 lab=dummy}
C {lab_pin.sym} 4620 700 0 0 {name=l224 lab=vdd}
T {LVT pair, on for out below 1.1 V} 4540 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 700 0 0 {name=M43 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4920 670 0 0 {name=l225 lab=pt}
C {lab_pin.sym} 4920 730 0 0 {name=l226 lab=fb2}
C {lab_pin.sym} 4880 700 0 0 {name=l227 lab=out}
C {lab_pin.sym} 4920 700 0 0 {name=l228 lab=vdd}
T {pair, 5 uA each} 4840 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 700 0 0 {name=M44 L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 670 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 5220 730 0 0 {name=l230 lab=pt}
C {lab_pin.sym} 5180 700 0 0 {name=l231 lab=vbp}
C {lab_pin.sym} 5220 700 0 0 {name=l232 lab=vdd}
T {tail 10 uA} 5140 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 700 0 0 {name=M45 L=1 W=24 nf=4 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 670 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 5520 730 0 0 {name=l234 lab=ft1}
C {lab_pin.sym} 5480 700 0 0 {name=l235 lab=vbp}
C {lab_pin.sym} 5520 700 0 0 {name=l236 lab=vdd}
T {folding source 20 uA} 5440 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 700 0 0 {name=M46 L=1 W=24 nf=4 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 670 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 5820 730 0 0 {name=l238 lab=ft2}
C {lab_pin.sym} 5780 700 0 0 {name=l239 lab=vbp}
C {lab_pin.sym} 5820 700 0 0 {name=l240 lab=vdd}
T {folding source 20 uA} 5740 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 700 0 0 {name=M47 L=0.5 W=40 nf=4 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 670 0 0 {name=l241 lab=ft1}
C {lab_pin.sym} 6120 730 0 0 {name=l242 lab=bl}
C {lab_pin.sym} 6080 700 0 0 {name=l243 lab=vcp}
C {lab_pin.sym} 6120 700 0 0 {name=l244 lab=vdd}
T {cascode, pump bias} 6040 745 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 940 0 0 {name=M48 L=0.5 W=40 nf=4 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 910 0 0 {name=l245 lab=ft2}
C {lab_pin.sym} 3720 970 0 0 {name=l246 lab=gp}
C {lab_pin.sym} 3680 940 0 0 {name=l247 lab=vcp}
C {lab_pin.sym} 3720 940 0 0 {name=l248 lab=vdd}
T {cascode, pump bias} 3640 985 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 940 0 0 {name=M49 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 910 0 0 {name=l249 lab=bl}
C {lab_pin.sym} 4020 970 0 0 {name=l250 lab=bl2}
C {lab_pin.sym} 3980 940 0 0 {name=l251 lab=vbf}
C {lab_pin.sym} 4020 940 0 0 {name=l252 lab=vss}
T {floating source, copy of the control} 3940 985 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 940 0 0 {name=M50 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4320 910 0 0 {name=l253 lab=bl}
C {lab_pin.sym} 4320 970 0 0 {name=l254 lab=bl2}
C {lab_pin.sym} 4280 940 0 0 {name=l255 lab=vpf}
C {lab_pin.sym} 4320 940 0 0 {name=l256 lab=vdd}
T {floating source, copy of the control} 4240 985 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 940 0 0 {name=M51 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 910 0 0 {name=l257 lab=gp}
C {lab_pin.sym} 4620 970 0 0 {name=l258 lab=gn}
C {lab_pin.sym} 4580 940 0 0 {name=l259 lab=vbf}
C {lab_pin.sym} 4620 940 0 0 {name=l260 lab=vss}
T {class-AB control, 10 uA} 4540 985 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 940 0 0 {name=M52 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4920 910 0 0 {name=l261 lab=gp}
C {lab_pin.sym} 4920 970 0 0 {name=l262 lab=gn}
C {lab_pin.sym} 4880 940 0 0 {name=l263 lab=vpf}
C {lab_pin.sym} 4920 940 0 0 {name=l264 lab=vdd}
T {class-AB control, 10 uA} 4840 985 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 940 0 0 {name=M53 L=0.5 W=12 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 910 0 0 {name=l265 lab=bl2}
C {lab_pin.sym} 5220 970 0 0 {name=l266 lab=fb1}
C {lab_pin.sym} 5180 940 0 0 {name=l267 lab=iref}
C {lab_pin.sym} 5220 940 0 0 {name=l268 lab=vss}
T {cascode, pump bias} 5140 985 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 940 0 0 {name=M54 L=0.5 W=12 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 910 0 0 {name=l269 lab=gn}
C {lab_pin.sym} 5520 970 0 0 {name=l270 lab=fb2}
C {lab_pin.sym} 5480 940 0 0 {name=l271 lab=iref}
C {lab_pin.sym} 5520 940 0 0 {name=l272 lab=vss}
T {cascode, pump bias} 5440 985 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 940 0 0 {name=M55 L=1 W=12 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 910 0 0 {name=l273 lab=fb1}
C {lab_pin.sym} 5820 970 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 5780 940 0 0 {name=l275 lab=bl2}
C {lab_pin.sym} 5820 940 0 0 {name=l276 lab=vss}
T {summing mirror, 20 uA} 5740 985 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 6100 940 0 0 {name=M56 L=1 W=12 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6120 910 0 0 {name=l277 lab=fb2}
C {lab_pin.sym} 6120 970 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 6080 940 0 0 {name=l279 lab=bl2}
C {lab_pin.sym} 6120 940 0 0 {name=l280 lab=vss}
T {summing mirror, 20 uA} 6040 985 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 1180 0 0 {name=M57 L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 1150 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 3720 1210 0 0 {name=l282 lab=dummy}
C {lab_pin.sym} 3680 1180 0 0 {name=l283 lab=gp}
C {lab_pin.sym} 3720 1180 0 0 {name=l284 lab=vdd}
T {sources 0.7 mA, 80 uA idle} 3640 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1180 0 0 {name=M58 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1150 0 0 {name=l285 lab=dummy}
C {lab_pin.sym} 4020 1210 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 3980 1180 0 0 {name=l287 lab=gn}
C {lab_pin.sym} 4020 1180 0 0 {name=l288 lab=vss}
T {sinks 0.7 mA, 80 uA idle} 3940 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 1180 0 0 {name=M59 L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 1150 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 4320 1210 0 0 {name=l290 lab=vbf}
C {lab_pin.sym} 4280 1180 0 0 {name=l291 lab=vbp}
C {lab_pin.sym} 4320 1180 0 0 {name=l292 lab=vdd}
T {10 uA into the vbf stack} 4240 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1180 0 0 {name=M60 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 1150 0 0 {name=l293 lab=vbf}
C {lab_pin.sym} 4620 1210 0 0 {name=l294 lab=nf1}
C {lab_pin.sym} 4580 1180 0 0 {name=l295 lab=vbf}
C {lab_pin.sym} 4620 1180 0 0 {name=l296 lab=vss}
T {copy of the control nmos} 4540 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1180 0 0 {name=M61 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 1150 0 0 {name=l297 lab=nf1}
C {lab_pin.sym} 4920 1210 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 4880 1180 0 0 {name=l299 lab=nf1}
C {lab_pin.sym} 4920 1180 0 0 {name=l300 lab=vss}
T {eighth of the output nmos} 4840 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1180 0 0 {name=M62 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 1150 0 0 {name=l301 lab=vpf}
C {lab_pin.sym} 5220 1210 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 5180 1180 0 0 {name=l303 lab=vbn}
C {lab_pin.sym} 5220 1180 0 0 {name=l304 lab=vss}
T {10 uA out of the vpf stack} 5140 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5500 1180 0 0 {name=M63 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5520 1150 0 0 {name=l305 lab=pf1}
C {lab_pin.sym} 5520 1210 0 0 {name=l306 lab=vpf}
C {lab_pin.sym} 5480 1180 0 0 {name=l307 lab=vpf}
C {lab_pin.sym} 5520 1180 0 0 {name=l308 lab=vdd}
T {copy of the control pmos} 5440 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 1180 0 0 {name=M64 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5820 1150 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 5820 1210 0 0 {name=l310 lab=pf1}
C {lab_pin.sym} 5780 1180 0 0 {name=l311 lab=pf1}
C {lab_pin.sym} 5820 1180 0 0 {name=l312 lab=vdd}
T {eighth of the output pmos} 5740 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 1460 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 1430 0 0 {name=l313 lab=gp}
C {lab_pin.sym} 3700 1490 0 0 {name=l314 lab=dummy}
T {Miller 0.4 pF} 3640 1505 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 1460 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 1430 0 0 {name=l315 lab=gn}
C {lab_pin.sym} 4000 1490 0 0 {name=l316 lab=dummy}
T {Miller 0.4 pF} 3940 1505 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 1460 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 4300 1430 0 0 {name=l317 lab=dummy}
C {lab_pin.sym} 4300 1490 0 0 {name=l318 lab=vss}
T {1 pF: absorbs switch charge} 4240 1505 0 0 0.18 0.18 {}
T {Hold divider} 6200 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 160 0 0 {name=M65 L=0.15 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 130 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 6320 190 0 0 {name=l320 lab=htop}
C {lab_pin.sym} 6280 160 0 0 {name=l321 lab=holdb}
C {lab_pin.sym} 6320 160 0 0 {name=l322 lab=vdd}
T {160 ohm, same as the nmos switch} 6240 205 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 6320 360 0 0 {name=R5 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 6320 330 0 0 {name=l323 lab=htop}
C {lab_pin.sym} 6320 390 0 0 {name=l324 lab=hmid}
C {lab_pin.sym} 6300 360 0 0 {name=l325 lab=vss}
T {2.5k per leg: settles with C1} 6260 405 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 6320 560 0 0 {name=R6 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 6320 530 0 0 {name=l326 lab=hmid}
C {lab_pin.sym} 6320 590 0 0 {name=l327 lab=hbot}
C {lab_pin.sym} 6300 560 0 0 {name=l328 lab=vss}
T {2.5k per leg} 6260 605 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 760 0 0 {name=M66 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 730 0 0 {name=l329 lab=hbot}
C {lab_pin.sym} 6320 790 0 0 {name=l330 lab=vss}
C {lab_pin.sym} 6280 760 0 0 {name=l331 lab=hold}
C {lab_pin.sym} 6320 760 0 0 {name=l332 lab=vss}
T {divider draws nothing outside hold} 6240 805 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6600 360 0 0 {name=M67 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6620 330 0 0 {name=l333 lab=hmid}
C {lab_pin.sym} 6620 390 0 0 {name=l334 lab=out}
C {lab_pin.sym} 6580 360 0 0 {name=l335 lab=hold}
C {lab_pin.sym} 6620 360 0 0 {name=l336 lab=vss}
T {hold switch, LVT for mid-rail} 6540 405 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6600 560 0 0 {name=M68 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6620 530 0 0 {name=l337 lab=out}
C {lab_pin.sym} 6620 590 0 0 {name=l338 lab=hmid}
C {lab_pin.sym} 6580 560 0 0 {name=l339 lab=holdb}
C {lab_pin.sym} 6620 560 0 0 {name=l340 lab=vdd}
T {hold switch, LVT} 6540 605 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=M69 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} 320 1430 0 0 {name=l342 lab=upg1}
C {lab_pin.sym} 280 1400 0 0 {name=l343 lab=en}
C {lab_pin.sym} 320 1400 0 0 {name=l344 lab=vdd}
T {keeper: steering off when disabled} 240 1445 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 1400 0 0 {name=M70 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 1370 0 0 {name=l345 lab=upgb1}
C {lab_pin.sym} 570 1430 0 0 {name=l346 lab=vss}
C {lab_pin.sym} 530 1400 0 0 {name=l347 lab=enb}
C {lab_pin.sym} 570 1400 0 0 {name=l348 lab=vss}
T {keeper} 490 1445 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=M71 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 320 1630 0 0 {name=l350 lab=dng1}
C {lab_pin.sym} 280 1600 0 0 {name=l351 lab=en}
C {lab_pin.sym} 320 1600 0 0 {name=l352 lab=vdd}
T {keeper} 240 1645 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 1600 0 0 {name=M72 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 1570 0 0 {name=l353 lab=dngb1}
C {lab_pin.sym} 570 1630 0 0 {name=l354 lab=vss}
C {lab_pin.sym} 530 1600 0 0 {name=l355 lab=enb}
C {lab_pin.sym} 570 1600 0 0 {name=l356 lab=vss}
T {keeper} 490 1645 0 0 0.18 0.18 {}
