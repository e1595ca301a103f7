v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_buf: reference clock input buffer} 40 -120 0 0 0.4 0.4 {}
C {ipin.sym} 60 -60 0 0 {name=p1 lab=ref_in}
C {opin.sym} 60 -30 0 0 {name=p2 lab=ref_clk}
C {iopin.sym} 60 0 0 0 {name=p3 lab=vdd}
C {iopin.sym} 60 30 0 0 {name=p4 lab=vss}
C {sky130_stdcells/inv_1.sym} 300 0 0 0 {name=xinput VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 0 0 0 {name=l1 lab=ref_in}
N 340 0 380 0 {lab=ref_n}
C {lab_pin.sym} 380 0 0 1 {name=l2 lab=ref_n}
T {inv_1: small input load on the 50 ohm source} 260 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 650 0 0 0 {name=xdrive VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 610 0 0 0 {name=l3 lab=ref_n}
N 690 0 730 0 {lab=ref_clk}
C {lab_pin.sym} 730 0 0 1 {name=l4 lab=ref_clk}
T {inv_4: sharp edge into the pfd and about 30 fF of wire} 610 40 0 0 0.2 0.2 {}
C {capa.sym} 1000 40 0 0 {name=Cw1 m=1 value=30f}
N 1000 10 1000 -30 {lab=ref_clk}
C {lab_pin.sym} 1000 -30 0 1 {name=l5 lab=ref_clk}
C {lab_pin.sym} 1000 70 0 1 {name=l6 lab=vss}
T {wire load estimate: ref_clk runs to the pfd and the logic} 1060 30 0 0 0.2 0.2 {}
