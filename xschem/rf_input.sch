v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RF input network: MIM coupling onto the Gm gates, res_high_po gate bias from vcm} -420 -420 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=rf_p}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=rf_n}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=vcm}
C {opin.sym} -250 -300 0 0 {name=p4 lab=gate_p}
C {opin.sym} -250 -260 0 0 {name=p5 lab=gate_n}
C {iopin.sym} -250 -220 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=70.7 L=70.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rf_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate_p}
T {10 pF: 0.4 dB against 0.5 pF of Gm gate load} 20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C2 model=cap_mim_m3_1 W=70.7 L=70.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=rf_n}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=gate_n}
T {10 pF, as C1} 20 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1 W=1 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=gate_p}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=vss}
T {20 kohm with heads: Rg Cin = 0.2 us, high-pass near 0.8 MHz} 320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=R2 W=1 L=60.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l8 lab=vcm}
C {lab_pin.sym} 300 230 0 0 {name=l9 lab=gate_n}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=vss}
T {20 kohm, as R1} 320 190 0 0 0.2 0.2 {}
C {capa.sym} 600 0 0 0 {name=C3 value=20f m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=gate_p}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=vss}
T {wire load estimate, gate_p route to the pair} 620 -10 0 0 0.2 0.2 {}
C {capa.sym} 600 200 0 0 {name=C4 value=20f m=1}
C {lab_pin.sym} 600 170 0 0 {name=l13 lab=gate_n}
C {lab_pin.sym} 600 230 0 0 {name=l14 lab=vss}
T {wire load estimate, gate_n route to the pair} 620 190 0 0 0.2 0.2 {}
