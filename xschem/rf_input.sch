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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=gate_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=rf_p}
T {Cin of the p side, six 28.75 um units in parallel, 10.05 pF. The generator stops at 30 um a side. Top plate on the gate, bottom plate on the RF side} 20 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 0 0 0 {name=C2 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 -30 0 0 {name=l3 lab=gate_p}
C {lab_pin.sym} 80 30 0 0 {name=l4 lab=rf_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=C3 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 0 {name=l5 lab=gate_p}
C {lab_pin.sym} 160 30 0 0 {name=l6 lab=rf_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C4 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l7 lab=gate_p}
C {lab_pin.sym} 240 30 0 0 {name=l8 lab=rf_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C5 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=gate_p}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=rf_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C6 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=gate_p}
C {lab_pin.sym} 400 30 0 0 {name=l12 lab=rf_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C7 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l13 lab=gate_n}
C {lab_pin.sym} 0 230 0 0 {name=l14 lab=rf_n}
T {Cin of the n side, as C1 to C6} 20 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 200 0 0 {name=C8 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 170 0 0 {name=l15 lab=gate_n}
C {lab_pin.sym} 80 230 0 0 {name=l16 lab=rf_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 200 0 0 {name=C9 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 170 0 0 {name=l17 lab=gate_n}
C {lab_pin.sym} 160 230 0 0 {name=l18 lab=rf_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 200 0 0 {name=C10 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 170 0 0 {name=l19 lab=gate_n}
C {lab_pin.sym} 240 230 0 0 {name=l20 lab=rf_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 200 0 0 {name=C11 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=gate_n}
C {lab_pin.sym} 320 230 0 0 {name=l22 lab=rf_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C12 model=cap_mim_m3_1 W=28.75 L=28.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l23 lab=gate_n}
C {lab_pin.sym} 400 230 0 0 {name=l24 lab=rf_n}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1 W=1.41 L=85.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l25 lab=vcm}
C {lab_pin.sym} 600 30 0 0 {name=l26 lab=gate_p}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=vss}
T {20 kohm with heads, drawn 1.41 um wide as the kit's nearest unit to 1 um with L trimmed to keep the value: Rg Cin = 0.2 us, high-pass near 0.8 MHz} 620 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R2 W=1.41 L=85.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l28 lab=vcm}
C {lab_pin.sym} 600 230 0 0 {name=l29 lab=gate_n}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=vss}
T {20 kohm, as R1} 620 190 0 0 0.2 0.2 {}
