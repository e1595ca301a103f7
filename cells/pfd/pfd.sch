v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector} -300 -280 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=fb}
C {opin.sym} -300 -140 0 0 {name=p3 lab=up}
C {opin.sym} -300 -110 0 0 {name=p4 lab=upb}
C {opin.sym} -300 -80 0 0 {name=p5 lab=dn}
C {opin.sym} -300 -50 0 0 {name=p6 lab=dnb}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 10 0 0 {name=p8 lab=vss}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=xflop_ref VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=reset_b}
N 90 -20 130 -20 {lab=q_up}
C {lab_pin.sym} 130 -20 0 1 {name=l4 lab=q_up}
T {dfrtp_1: D high, async reset, upb made from Q} -40 40 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 600 0 0 {name=xflop_fb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 580 0 0 {name=l5 lab=fb}
C {lab_pin.sym} -90 600 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -90 620 0 0 {name=l7 lab=reset_b}
N 90 580 130 580 {lab=q_dn}
C {lab_pin.sym} 130 580 0 1 {name=l8 lab=q_dn}
T {dfrtp_1: same cell as the ref side} -40 640 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 300 0 0 {name=xboth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 280 0 0 {name=l9 lab=q_up}
C {lab_pin.sym} -60 320 0 0 {name=l10 lab=q_dn}
N 60 300 100 300 {lab=both_n}
C {lab_pin.sym} 100 300 0 1 {name=l11 lab=both_n}
T {nand2_1: low when up and dn are both high} -40 340 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 0 440 0 0 {name=xdelay VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 440 0 0 {name=l12 lab=both_n}
N 40 440 80 440 {lab=reset_b}
C {lab_pin.sym} 80 440 0 1 {name=l13 lab=reset_b}
T {clkdlybuf4s25_1: with the nand, 230 ps of reset delay against the dead zone} -40 480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 0 0 0 {name=xup_first VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=q_up}
N 840 0 880 0 {lab=up_n}
C {lab_pin.sym} 880 0 0 1 {name=l15 lab=up_n}
T {inv_1: first of two stages to the true output} 760 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1400 0 0 0 {name=xup_drive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 0 0 0 {name=l16 lab=up_n}
N 1440 0 1480 0 {lab=up}
C {lab_pin.sym} 1480 0 0 1 {name=l17 lab=up}
T {inv_2: drives a pump switch gate, 15 fF} 1360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=Mup_pass_n L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 120 820 90 {lab=q_up}
C {lab_pin.sym} 820 90 0 1 {name=l18 lab=q_up}
C {lab_pin.sym} 780 150 0 0 {name=l19 lab=vdd}
N 820 180 820 210 {lab=up_pass}
C {lab_pin.sym} 820 210 0 1 {name=l20 lab=up_pass}
N 820 150 940 150 {lab=vss}
C {lab_pin.sym} 940 150 0 1 {name=l21 lab=vss}
T {W 0.7: pass gate matches the inv_1 path, skew under 18 ps at corners} 760 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 330 0 0 {name=Mup_pass_p L=0.15 W=1.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 820 300 820 270 {lab=up_pass}
C {lab_pin.sym} 820 270 0 1 {name=l22 lab=up_pass}
C {lab_pin.sym} 780 330 0 0 {name=l23 lab=vss}
N 820 360 820 390 {lab=q_up}
C {lab_pin.sym} 820 390 0 1 {name=l24 lab=q_up}
N 820 330 940 330 {lab=vdd}
C {lab_pin.sym} 940 330 0 1 {name=l25 lab=vdd}
T {W 1.05: hvt like the kit cells, 1.5 x the nfet} 760 425 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1400 240 0 0 {name=xupb_drive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 240 0 0 {name=l26 lab=up_pass}
N 1440 240 1480 240 {lab=upb}
C {lab_pin.sym} 1480 240 0 1 {name=l27 lab=upb}
T {inv_2: same cell and load as the true side} 1360 280 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 600 0 0 {name=xdn_first VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 600 0 0 {name=l28 lab=q_dn}
N 840 600 880 600 {lab=dn_n}
C {lab_pin.sym} 880 600 0 1 {name=l29 lab=dn_n}
T {inv_1: first of two stages to the true output} 760 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1400 600 0 0 {name=xdn_drive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 600 0 0 {name=l30 lab=dn_n}
N 1440 600 1480 600 {lab=dn}
C {lab_pin.sym} 1480 600 0 1 {name=l31 lab=dn}
T {inv_2: drives a pump switch gate, 15 fF} 1360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=Mdn_pass_n L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 720 820 690 {lab=q_dn}
C {lab_pin.sym} 820 690 0 1 {name=l32 lab=q_dn}
C {lab_pin.sym} 780 750 0 0 {name=l33 lab=vdd}
N 820 780 820 810 {lab=dn_pass}
C {lab_pin.sym} 820 810 0 1 {name=l34 lab=dn_pass}
N 820 750 940 750 {lab=vss}
C {lab_pin.sym} 940 750 0 1 {name=l35 lab=vss}
T {W 0.7: pass gate matches the inv_1 path, skew under 18 ps at corners} 760 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 930 0 0 {name=Mdn_pass_p L=0.15 W=1.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 820 900 820 870 {lab=dn_pass}
C {lab_pin.sym} 820 870 0 1 {name=l36 lab=dn_pass}
C {lab_pin.sym} 780 930 0 0 {name=l37 lab=vss}
N 820 960 820 990 {lab=q_dn}
C {lab_pin.sym} 820 990 0 1 {name=l38 lab=q_dn}
N 820 930 940 930 {lab=vdd}
C {lab_pin.sym} 940 930 0 1 {name=l39 lab=vdd}
T {W 1.05: hvt like the kit cells, 1.5 x the nfet} 760 1025 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1400 840 0 0 {name=xdnb_drive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 840 0 0 {name=l40 lab=dn_pass}
N 1440 840 1480 840 {lab=dnb}
C {lab_pin.sym} 1480 840 0 1 {name=l41 lab=dnb}
T {inv_2: same cell and load as the true side} 1360 880 0 0 0.2 0.2 {}
