v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AC-coupled deep n-well source followers with resistor-set sinks} -520 -480 0 0 0.3 0.3 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=vbn}
C {ipin.sym} -500 -280 0 0 {name=p4 lab=vbuf}
C {ipin.sym} -500 -240 0 0 {name=p5 lab=in_p}
C {ipin.sym} -500 -200 0 0 {name=p6 lab=in_n}
C {opin.sym} -500 -160 0 0 {name=p7 lab=out_p}
C {opin.sym} -500 -120 0 0 {name=p8 lab=out_n}
T {vbn is left unconnected: the sinks take their current from their own resistor reference, not from the constant-gm bias. The pin stays so that both buffers drop into the top level as if_buffer does} -420 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l_C1_p lab=gate_p}
C {lab_pin.sym} 0 -270 0 0 {name=l_C1_m lab=in_p}
T {5 pF as four 24.9 um units, top plates on the gate. With RB it gives 0.2 us, 0.8 MHz, so the whole-circuit transient settles sooner than with doubal's 0.5 us} 20 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -300 0 0 {name=C2 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 -330 0 0 {name=l_C2_p lab=gate_p}
C {lab_pin.sym} 80 -270 0 0 {name=l_C2_m lab=in_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -300 0 0 {name=C3 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -330 0 0 {name=l_C3_p lab=gate_p}
C {lab_pin.sym} 160 -270 0 0 {name=l_C3_m lab=in_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -300 0 0 {name=C4 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -330 0 0 {name=l_C4_p lab=gate_p}
C {lab_pin.sym} 240 -270 0 0 {name=l_C4_m lab=in_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -300 0 0 {name=C5 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l_C5_p lab=gate_n}
C {lab_pin.sym} 320 -270 0 0 {name=l_C5_m lab=in_n}
T {5 pF, as C1 to C4} 340 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=C6 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l_C6_p lab=gate_n}
C {lab_pin.sym} 400 -270 0 0 {name=l_C6_m lab=in_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -300 0 0 {name=C7 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=l_C7_p lab=gate_n}
C {lab_pin.sym} 480 -270 0 0 {name=l_C7_m lab=in_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -300 0 0 {name=C8 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -330 0 0 {name=l_C8_p lab=gate_n}
C {lab_pin.sym} 560 -270 0 0 {name=l_C8_m lab=in_n}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=R1 W=0.35 L=39.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 0 {name=l_R1_p lab=vbuf}
C {lab_pin.sym} 0 -570 0 0 {name=l_R1_m lab=gate_p}
C {lab_pin.sym} -20 -600 0 0 {name=l_R1_b lab=vss}
T {RB, 40 kohm in one 0.35 um unit. Its noise at the gate is near 220 ohm, small against the 1.8 kohm loads} 20 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -600 0 0 {name=R2 W=0.35 L=39.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -630 0 0 {name=l_R2_p lab=vbuf}
C {lab_pin.sym} 400 -570 0 0 {name=l_R2_m lab=gate_n}
C {lab_pin.sym} 380 -600 0 0 {name=l_R2_b lab=vss}
T {RB of the n side, equal to R1} 420 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_d lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g lab=gate_p}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_s lab=out_p}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_b lab=out_p}
T {if_buffer's follower, gm near 14 mS at 0.89 mA. L 0.5 for low flicker, body on source in its own p-well} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.5 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l_M2_d lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l_M2_g lab=gate_n}
C {lab_pin.sym} 420 30 0 1 {name=l_M2_s lab=out_n}
C {lab_pin.sym} 420 0 0 1 {name=l_M2_b lab=out_n}
T {equal to M1} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 L=0.5 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l_M3_d lab=out_p}
C {lab_pin.sym} -20 300 0 0 {name=l_M3_g lab=sink}
C {lab_pin.sym} 20 330 0 1 {name=l_M3_s lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l_M3_b lab=vss}
T {sink, 20 x the reference diode, 0.89 mA at tt and 0.71 mA at ss_cold. The -18 dBm tone draws up to 0.47 mA peak from the load, and the mean sink current stays above 1.5 x that at every corner} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M4 L=0.5 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l_M4_d lab=out_n}
C {lab_pin.sym} 380 300 0 0 {name=l_M4_g lab=sink}
C {lab_pin.sym} 420 330 0 1 {name=l_M4_s lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l_M4_b lab=vss}
T {equal to M3} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M5 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l_M5_d lab=sink}
C {lab_pin.sym} 780 300 0 0 {name=l_M5_g lab=sink}
C {lab_pin.sym} 820 330 0 1 {name=l_M5_s lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l_M5_b lab=vss}
T {reference diode, one half-width finger of the sinks, so the reference costs a twentieth of a sink} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R3 W=0.35 L=22.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l_R3_p lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l_R3_m lab=sink}
C {lab_pin.sym} 780 0 0 0 {name=l_R3_b lab=vss}
T {24 kohm. The reference is vdd less the diode Vgs over res_high_po, so the sinks lose only a fifth at ss_cold, where the constant-gm current loses a third} 820 -10 0 0 0.2 0.2 {}
T {The p-well to deep n-well junctions of M1 and M2 are not drawn here. They stand in spice/if_buffer_iq_wells.spice, which every bench that holds the followers includes.} -520 40 0 0 0.2 0.2 {}
T {No CF across in_p and in_n: the ripple caps to vdd in quad_iq already shunt the sum product, and any cap across the pair would count twice in the IF pole} -520 80 0 0 0.2 0.2 {}
