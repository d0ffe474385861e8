v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AC-coupled deep n-well source followers} -520 -480 0 0 0.3 0.3 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=vbn}
C {ipin.sym} -500 -280 0 0 {name=p4 lab=vbuf}
C {ipin.sym} -500 -240 0 0 {name=p5 lab=in_p}
C {ipin.sym} -500 -200 0 0 {name=p6 lab=in_n}
C {opin.sym} -500 -160 0 0 {name=p7 lab=out_p}
C {opin.sym} -500 -120 0 0 {name=p8 lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -300 0 0 {name=CF1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -330 0 0 {name=l_CF1_p lab=in_n}
C {lab_pin.sym} -200 -270 0 0 {name=l_CF1_m lab=in_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -300 0 0 {name=CF2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 -330 0 0 {name=l_CF2_p lab=in_p}
C {lab_pin.sym} -100 -270 0 0 {name=l_CF2_m lab=in_n}
T {CF is drawn as two anti-parallel 0.5 pF halves, so that each load node holds one bottom plate} -420 -390 0 0 0.2 0.2 {}
T {1 pF across the load nodes. It shunts the 857 MHz sum product, which the followers would otherwise drive into the 2 pF load where their Vgs bends, for 0.05 dB of gain} -420 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l_C1_p lab=gate_p}
C {lab_pin.sym} 0 -270 0 0 {name=l_C1_m lab=in_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -300 0 0 {name=C2 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 -330 0 0 {name=l_C2_p lab=gate_p}
C {lab_pin.sym} 80 -270 0 0 {name=l_C2_m lab=in_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -300 0 0 {name=C3 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -330 0 0 {name=l_C3_p lab=gate_p}
C {lab_pin.sym} 160 -270 0 0 {name=l_C3_m lab=in_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -300 0 0 {name=C4 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -330 0 0 {name=l_C4_p lab=gate_p}
C {lab_pin.sym} 240 -270 0 0 {name=l_C4_m lab=in_p}
T {5 pF as four 24.9 um units, since the generator stops at 30 um a side. Top plates on the gate: 0.5 dB against the follower gate load at 10.7 MHz, Rb Cc = 0.5 us} 20 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=C5 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l_C5_p lab=gate_n}
C {lab_pin.sym} 400 -270 0 0 {name=l_C5_m lab=in_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -300 0 0 {name=C6 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=l_C6_p lab=gate_n}
C {lab_pin.sym} 480 -270 0 0 {name=l_C6_m lab=in_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -300 0 0 {name=C7 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -330 0 0 {name=l_C7_p lab=gate_n}
C {lab_pin.sym} 560 -270 0 0 {name=l_C7_m lab=in_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -300 0 0 {name=C8 model=cap_mim_m3_1 W=24.9 L=24.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -330 0 0 {name=l_C8_p lab=gate_n}
C {lab_pin.sym} 640 -270 0 0 {name=l_C8_m lab=in_n}
T {5 pF, as C1 to C4} 420 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=R1 W=0.35 L=51.03 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 0 {name=l_R1_p lab=vbuf}
C {lab_pin.sym} 0 -570 0 0 {name=l_R1_m lab=bias_p}
C {lab_pin.sym} -20 -600 0 0 {name=l_R1_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 -600 0 0 {name=R2 W=0.35 L=51.03 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -630 0 0 {name=l_R2_p lab=bias_p}
C {lab_pin.sym} 150 -570 0 0 {name=l_R2_m lab=gate_p}
C {lab_pin.sym} 130 -600 0 0 {name=l_R2_b lab=vss}
T {100 kohm as two series units of the kit's 0.35 um width, L trimmed for the second head. Its noise at the gate is near 90 ohm against 650 ohm of RL} 20 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -600 0 0 {name=R3 W=0.35 L=51.03 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -630 0 0 {name=l_R3_p lab=vbuf}
C {lab_pin.sym} 400 -570 0 0 {name=l_R3_m lab=bias_n}
C {lab_pin.sym} 380 -600 0 0 {name=l_R3_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 -600 0 0 {name=R4 W=0.35 L=51.03 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 -630 0 0 {name=l_R4_p lab=bias_n}
C {lab_pin.sym} 550 -570 0 0 {name=l_R4_m lab=gate_n}
C {lab_pin.sym} 530 -600 0 0 {name=l_R4_b lab=vss}
T {100 kohm, as R1 and R2} 420 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_d lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g lab=gate_p}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_s lab=out_p}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_b lab=out_p}
T {gm near 15 mS at 1 mA, gain 0.88 into 500 ohm a side. L 0.5 for low flicker} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.5 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l_M2_d lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l_M2_g lab=gate_n}
C {lab_pin.sym} 420 30 0 1 {name=l_M2_s lab=out_n}
C {lab_pin.sym} 420 0 0 1 {name=l_M2_b lab=out_n}
T {equal to M1, body tied to source in its own p-well} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 L=0.5 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l_M3_d lab=out_p}
C {lab_pin.sym} -20 300 0 0 {name=l_M3_g lab=vbn}
C {lab_pin.sym} 20 330 0 1 {name=l_M3_s lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l_M3_b lab=vss}
T {40 x the 25 uA reference unit, 1.0 mA} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M4 L=0.5 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l_M4_d lab=out_n}
C {lab_pin.sym} 380 300 0 0 {name=l_M4_g lab=vbn}
C {lab_pin.sym} 420 330 0 1 {name=l_M4_s lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l_M4_b lab=vss}
T {equal to M3} 440 240 0 0 0.2 0.2 {}
T {The p-well to deep n-well junctions of M1 and M2 are not drawn here, because Magic extracts none and LVS could not match them. They stand in spice/if_buffer_wells.spice, which every bench that holds the followers includes.} -520 40 0 0 0.2 0.2 {}
C {ipin.sym} -500 -440 0 0 {name=p9 lab=pd}
T {Wake hold: the follower gates are tied to vbuf while pd is high and until the timer has run down after pd falls} 800 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=MSW1P L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=l_MSW1P_t lab=vbuf}
C {lab_pin.sym} 880 -700 0 0 {name=l_MSW1P_g lab=hold_b}
C {lab_pin.sym} 920 -670 0 1 {name=l_MSW1P_bt lab=gate_p}
C {lab_pin.sym} 920 -700 0 1 {name=l_MSW1P_b lab=vbuf}
C {sky130_fd_pr/nfet_01v8.sym} 900 -560 0 0 {name=MSW1N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -590 0 1 {name=l_MSW1N_t lab=gate_p}
C {lab_pin.sym} 880 -560 0 0 {name=l_MSW1N_g lab=hold}
C {lab_pin.sym} 920 -530 0 1 {name=l_MSW1N_bt lab=vbuf}
C {lab_pin.sym} 920 -560 0 1 {name=l_MSW1N_b lab=vss}
T {Transmission gate across R1 and R2. The nfet carries the gate up from its power-down level, the pfet the last 0.5 V. The pfet sits in its own n-well on vbuf, since with its body on vdd it kept only 0.1 V of overdrive at ss_cold and let the falling load node drag the gate 40 mV under vbuf} 940 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=MSW2P L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 1 {name=l_MSW2P_t lab=vbuf}
C {lab_pin.sym} 1480 -700 0 0 {name=l_MSW2P_g lab=hold_b}
C {lab_pin.sym} 1520 -670 0 1 {name=l_MSW2P_bt lab=gate_n}
C {lab_pin.sym} 1520 -700 0 1 {name=l_MSW2P_b lab=vbuf}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -560 0 0 {name=MSW2N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -590 0 1 {name=l_MSW2N_t lab=gate_n}
C {lab_pin.sym} 1480 -560 0 0 {name=l_MSW2N_g lab=hold}
C {lab_pin.sym} 1520 -530 0 1 {name=l_MSW2N_bt lab=vbuf}
C {lab_pin.sym} 1520 -560 0 1 {name=l_MSW2N_b lab=vss}
T {equal to MSW1P and MSW1N} 1540 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l_MPI_t lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l_MPI_g lab=pd}
C {lab_pin.sym} 920 -170 0 1 {name=l_MPI_bt lab=pd_b}
C {lab_pin.sym} 920 -200 0 1 {name=l_MPI_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l_MNI_t lab=pd_b}
C {lab_pin.sym} 880 -100 0 0 {name=l_MNI_g lab=pd}
C {lab_pin.sym} 920 -70 0 1 {name=l_MNI_bt lab=vss}
C {lab_pin.sym} 920 -100 0 1 {name=l_MNI_b lab=vss}
T {pd inverter} 940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MTP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l_MTP_t lab=vdd}
C {lab_pin.sym} 1280 -200 0 0 {name=l_MTP_g lab=pd_b}
C {lab_pin.sym} 1320 -170 0 1 {name=l_MTP_bt lab=timer}
C {lab_pin.sym} 1320 -200 0 1 {name=l_MTP_b lab=vdd}
T {Sets the timer to vdd while pd is high, in a few ns} 1340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MTN L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l_MTN_t lab=timer}
C {lab_pin.sym} 1280 100 0 0 {name=l_MTN_g lab=vbn}
C {lab_pin.sym} 1320 130 0 1 {name=l_MTN_bt lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l_MTN_b lab=vss}
T {Runs the timer down once vbn is up, about a twentieth of the reference current: the hold ends 0.75 us (ff_hot) to 1.8 us (ss_cold) after pd falls, once the Gm gates and the load nodes have settled. W 1 keeps narrow-width effects out of its spread} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -100 0 0 {name=CT model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 0 {name=l_CT_p lab=timer}
C {lab_pin.sym} 1600 -70 0 0 {name=l_CT_m lab=vdd}
T {1 pF to vdd, so the timer also rises with a supply ramp and holds the gates through start-up} 1640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=MHP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l_MHP_t lab=vdd}
C {lab_pin.sym} 1880 -200 0 0 {name=l_MHP_g lab=timer}
C {lab_pin.sym} 1920 -170 0 1 {name=l_MHP_bt lab=hold_b}
C {lab_pin.sym} 1920 -200 0 1 {name=l_MHP_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=MHN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l_MHN_t lab=hold_b}
C {lab_pin.sym} 1880 -100 0 0 {name=l_MHN_g lab=timer}
C {lab_pin.sym} 1920 -70 0 1 {name=l_MHN_bt lab=vss}
C {lab_pin.sym} 1920 -100 0 1 {name=l_MHN_b lab=vss}
T {L 1 keeps the crowbar current small while the timer ramps through the trip point} 1940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=MKP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l_MKP_t lab=vdd}
C {lab_pin.sym} 2280 -200 0 0 {name=l_MKP_g lab=hold_b}
C {lab_pin.sym} 2320 -170 0 1 {name=l_MKP_bt lab=hold}
C {lab_pin.sym} 2320 -200 0 1 {name=l_MKP_b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MKN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 1 {name=l_MKN_t lab=hold}
C {lab_pin.sym} 2280 -100 0 0 {name=l_MKN_g lab=hold_b}
C {lab_pin.sym} 2320 -70 0 1 {name=l_MKN_bt lab=vss}
C {lab_pin.sym} 2320 -100 0 1 {name=l_MKN_b lab=vss}
T {hold for the nfet switches} 2340 -260 0 0 0.2 0.2 {}
