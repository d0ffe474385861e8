v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switching quad with its res_high_po loads} -520 -480 0 0 0.3 0.3 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=in_p}
C {ipin.sym} -500 -280 0 0 {name=p4 lab=in_n}
C {ipin.sym} -500 -240 0 0 {name=p5 lab=lo_p}
C {ipin.sym} -500 -200 0 0 {name=p6 lab=lo_n}
C {opin.sym} -500 -160 0 0 {name=p7 lab=out_p}
C {opin.sym} -500 -120 0 0 {name=p8 lab=out_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_d lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g lab=lo_p}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_s lab=in_p}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_b lab=vss}
T {40 um, so the Gm drain sits one small Vgs under the LO high level at 0.6 mA} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l_M2_d lab=out_n}
C {lab_pin.sym} 230 0 0 0 {name=l_M2_g lab=lo_n}
C {lab_pin.sym} 270 30 0 1 {name=l_M2_s lab=in_p}
C {lab_pin.sym} 270 0 0 1 {name=l_M2_b lab=vss}
T {equal to M1, common-centroid 2 x 2} 290 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l_M3_d lab=out_n}
C {lab_pin.sym} 480 0 0 0 {name=l_M3_g lab=lo_p}
C {lab_pin.sym} 520 30 0 1 {name=l_M3_s lab=in_n}
C {lab_pin.sym} 520 0 0 1 {name=l_M3_b lab=vss}
T {equal to M1} 540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M4 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l_M4_d lab=out_p}
C {lab_pin.sym} 730 0 0 0 {name=l_M4_g lab=lo_n}
C {lab_pin.sym} 770 30 0 1 {name=l_M4_s lab=in_n}
C {lab_pin.sym} 770 0 0 1 {name=l_M4_b lab=vss}
T {equal to M1} 790 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1 W=5.73 L=6.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l_R1_p lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l_R1_m lab=load_p}
C {lab_pin.sym} -20 -300 0 0 {name=l_R1_b lab=vss}
T {RL of out_p is two 450 ohm units in series, 900 ohm with heads, drawn 5.73 um wide for offset} 20 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -150 0 0 {name=R2 W=5.73 L=6.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -180 0 0 {name=l_R2_p lab=load_p}
C {lab_pin.sym} 0 -120 0 0 {name=l_R2_m lab=out_p}
C {lab_pin.sym} -20 -150 0 0 {name=l_R2_b lab=vss}
T {second unit of RL, interdigitated with the out_n units} 20 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 -300 0 0 {name=R3 W=5.73 L=6.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 -330 0 0 {name=l_R3_p lab=vdd}
C {lab_pin.sym} 250 -270 0 0 {name=l_R3_m lab=load_n}
C {lab_pin.sym} 230 -300 0 0 {name=l_R3_b lab=vss}
T {RL of out_n, unit 1} 270 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 -150 0 0 {name=R4 W=5.73 L=6.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 -180 0 0 {name=l_R4_p lab=load_n}
C {lab_pin.sym} 250 -120 0 0 {name=l_R4_m lab=out_n}
C {lab_pin.sym} 230 -150 0 0 {name=l_R4_b lab=vss}
T {RL of out_n, unit 2} 270 -160 0 0 0.2 0.2 {}
