v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Degenerated Gm pair with its mirrored tail and PMOS bleeders} -520 -480 0 0 0.3 0.3 {}
C {iopin.sym} -500 -440 0 0 {name=p0 lab=vdd}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=vss}
C {ipin.sym} -500 -360 0 0 {name=p2 lab=gate_p}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=gate_n}
C {ipin.sym} -500 -280 0 0 {name=p4 lab=vbn}
C {ipin.sym} -500 -240 0 0 {name=p7 lab=vbp}
C {opin.sym} -500 -200 0 0 {name=p5 lab=out_p}
C {opin.sym} -500 -160 0 0 {name=p6 lab=out_n}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MB1 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l_MB1_s lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l_MB1_g lab=vbp}
C {lab_pin.sym} 20 -270 0 1 {name=l_MB1_d lab=out_p}
C {lab_pin.sym} 20 -300 0 1 {name=l_MB1_b lab=vdd}
T {16 x the vbp diode, 0.4 mA at tt with about 0.3 V of overdrive so its noise stays near a third of the pair's} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MB2 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l_MB2_s lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l_MB2_g lab=vbp}
C {lab_pin.sym} 420 -270 0 1 {name=l_MB2_d lab=out_n}
C {lab_pin.sym} 420 -300 0 1 {name=l_MB2_b lab=vdd}
T {equal to MB1, interdigitated with it in its own n-well} 440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.25 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_d lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g lab=gate_p}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_s lab=src_p}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_b lab=vss}
T {gm/I near 16 /V at 1 mA. L 0.25 keeps ro above 3 kohm against the quad input} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.25 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l_M2_d lab=out_n}
C {lab_pin.sym} 380 0 0 0 {name=l_M2_g lab=gate_n}
C {lab_pin.sym} 420 30 0 1 {name=l_M2_s lab=src_n}
C {lab_pin.sym} 420 0 0 1 {name=l_M2_b lab=vss}
T {equal to M1, interdigitated ABBA in layout} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R1 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l_R1_p lab=src_p}
C {lab_pin.sym} 0 230 0 0 {name=l_R1_m lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l_R1_b lab=vss}
T {two 200 ohm units per leg give RE = 100 ohm, (gm + gmb) RE near 1.8} 20 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 200 0 0 {name=R2 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 170 0 0 {name=l_R2_p lab=src_p}
C {lab_pin.sym} 150 230 0 0 {name=l_R2_m lab=tail}
C {lab_pin.sym} 130 200 0 0 {name=l_R2_b lab=vss}
T {second unit of RE, same width as RL for tracking} 170 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R3 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l_R3_p lab=src_n}
C {lab_pin.sym} 400 230 0 0 {name=l_R3_m lab=tail}
C {lab_pin.sym} 380 200 0 0 {name=l_R3_b lab=vss}
T {RE of the n leg, unit 1} 420 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 550 200 0 0 {name=R4 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 170 0 0 {name=l_R4_p lab=src_n}
C {lab_pin.sym} 550 230 0 0 {name=l_R4_m lab=tail}
C {lab_pin.sym} 530 200 0 0 {name=l_R4_b lab=vss}
T {RE of the n leg, unit 2} 570 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=M3 L=0.5 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l_M3_d lab=tail}
C {lab_pin.sym} 180 450 0 0 {name=l_M3_g lab=vbn}
C {lab_pin.sym} 220 480 0 1 {name=l_M3_s lab=vss}
C {lab_pin.sym} 220 450 0 1 {name=l_M3_b lab=vss}
T {80 x the 25 uA reference unit, 2.0 mA, Vdsat near 0.15 V} 240 390 0 0 0.2 0.2 {}
