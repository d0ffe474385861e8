v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {I/Q switching quad for a 25 % LO, with its res_high_po loads and ripple caps} -520 -480 0 0 0.3 0.3 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=in_p}
C {ipin.sym} -500 -280 0 0 {name=p4 lab=in_n}
C {ipin.sym} -500 -240 0 0 {name=p5 lab=p0}
C {ipin.sym} -500 -200 0 0 {name=p6 lab=p90}
C {ipin.sym} -500 -160 0 0 {name=p7 lab=p180}
C {ipin.sym} -500 -120 0 0 {name=p8 lab=p270}
C {opin.sym} -500 -80 0 0 {name=p9 lab=ip}
C {opin.sym} -500 -40 0 0 {name=p10 lab=in}
C {opin.sym} -500 0 0 0 {name=p11 lab=qp}
C {opin.sym} -500 40 0 0 {name=p12 lab=qn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_d lab=ip}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g lab=p0}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_s lab=in_p}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_b lab=vss}
T {doubal's quad switch kept: it carries the same 0.6 mA while on, so the Gm drain sits where it does in doubal, and each pulse driver sees two 40 um gates as the plan sizes it} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l_M2_d lab=qp}
C {lab_pin.sym} 230 0 0 0 {name=l_M2_g lab=p90}
C {lab_pin.sym} 270 30 0 1 {name=l_M2_s lab=in_p}
C {lab_pin.sym} 270 0 0 1 {name=l_M2_b lab=vss}
T {equal to M1, all eight in one common-centroid row} 290 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l_M3_d lab=in}
C {lab_pin.sym} 480 0 0 0 {name=l_M3_g lab=p180}
C {lab_pin.sym} 520 30 0 1 {name=l_M3_s lab=in_p}
C {lab_pin.sym} 520 0 0 1 {name=l_M3_b lab=vss}
T {equal to M1, all eight in one common-centroid row} 540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M4 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l_M4_d lab=qn}
C {lab_pin.sym} 730 0 0 0 {name=l_M4_g lab=p270}
C {lab_pin.sym} 770 30 0 1 {name=l_M4_s lab=in_p}
C {lab_pin.sym} 770 0 0 1 {name=l_M4_b lab=vss}
T {equal to M1, all eight in one common-centroid row} 790 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M5 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l_M5_d lab=in}
C {lab_pin.sym} 980 0 0 0 {name=l_M5_g lab=p0}
C {lab_pin.sym} 1020 30 0 1 {name=l_M5_s lab=in_n}
C {lab_pin.sym} 1020 0 0 1 {name=l_M5_b lab=vss}
T {equal to M1, all eight in one common-centroid row} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=M6 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l_M6_d lab=qn}
C {lab_pin.sym} 1230 0 0 0 {name=l_M6_g lab=p90}
C {lab_pin.sym} 1270 30 0 1 {name=l_M6_s lab=in_n}
C {lab_pin.sym} 1270 0 0 1 {name=l_M6_b lab=vss}
T {equal to M1, all eight in one common-centroid row} 1290 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M7 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l_M7_d lab=ip}
C {lab_pin.sym} 1480 0 0 0 {name=l_M7_g lab=p180}
C {lab_pin.sym} 1520 30 0 1 {name=l_M7_s lab=in_n}
C {lab_pin.sym} 1520 0 0 1 {name=l_M7_b lab=vss}
T {equal to M1, all eight in one common-centroid row} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 0 0 0 {name=M8 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l_M8_d lab=qp}
C {lab_pin.sym} 1730 0 0 0 {name=l_M8_g lab=p270}
C {lab_pin.sym} 1770 30 0 1 {name=l_M8_s lab=in_n}
C {lab_pin.sym} 1770 0 0 1 {name=l_M8_b lab=vss}
T {equal to M1, all eight in one common-centroid row} 1790 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1 W=2.85 L=14.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l_R1_p lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l_R1_m lab=ip}
C {lab_pin.sym} -20 -300 0 0 {name=l_R1_b lab=vss}
T {RL_iq near 1.8 kohm: each load carries a Gm side's 0.6 mA for two quarters of the period, so the mean drop equals doubal's. One 2.85 um unit, since the IF is AC-coupled and offset does not matter here} 20 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 -300 0 0 {name=R2 W=2.85 L=14.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 -330 0 0 {name=l_R2_p lab=vdd}
C {lab_pin.sym} 250 -270 0 0 {name=l_R2_m lab=in}
C {lab_pin.sym} 230 -300 0 0 {name=l_R2_b lab=vss}
T {RL_iq of in, equal to R1} 270 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -300 0 0 {name=R3 W=2.85 L=14.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -330 0 0 {name=l_R3_p lab=vdd}
C {lab_pin.sym} 500 -270 0 0 {name=l_R3_m lab=qp}
C {lab_pin.sym} 480 -300 0 0 {name=l_R3_b lab=vss}
T {RL_iq of qp, equal to R1} 520 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 -300 0 0 {name=R4 W=2.85 L=14.55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 -330 0 0 {name=l_R4_p lab=vdd}
C {lab_pin.sym} 750 -270 0 0 {name=l_R4_m lab=qn}
C {lab_pin.sym} 730 -300 0 0 {name=l_R4_b lab=vss}
T {RL_iq of qn, equal to R1} 770 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=C1 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 0 {name=l_C1_p lab=ip}
C {lab_pin.sym} 0 -570 0 0 {name=l_C1_m lab=vdd}
T {2 x 19.5 um units to vdd (1.54 pF) on every load node, bottom plate on vdd. They cut the 2 f_LO common-mode ripple of the two conducting quarters to about 35 mV, which no cap across the pair can. With the switch drains, the buffer gate and the wiring each node holds about 1.75 pF, an IF pole near 50 MHz at tt and 42 MHz at ss_cold} 20 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -600 0 0 {name=C2 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -630 0 0 {name=l_C2_p lab=ip}
C {lab_pin.sym} 100 -570 0 0 {name=l_C2_m lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -600 0 0 {name=C3 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 -630 0 0 {name=l_C3_p lab=in}
C {lab_pin.sym} 250 -570 0 0 {name=l_C3_m lab=vdd}
T {ripple cap of in, as C1 and C2} 270 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -600 0 0 {name=C4 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 350 -630 0 0 {name=l_C4_p lab=in}
C {lab_pin.sym} 350 -570 0 0 {name=l_C4_m lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -600 0 0 {name=C5 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -630 0 0 {name=l_C5_p lab=qp}
C {lab_pin.sym} 500 -570 0 0 {name=l_C5_m lab=vdd}
T {ripple cap of qp, as C1 and C2} 520 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -600 0 0 {name=C6 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l_C6_p lab=qp}
C {lab_pin.sym} 600 -570 0 0 {name=l_C6_m lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -600 0 0 {name=C7 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 -630 0 0 {name=l_C7_p lab=qn}
C {lab_pin.sym} 750 -570 0 0 {name=l_C7_m lab=vdd}
T {ripple cap of qn, as C1 and C2} 770 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -600 0 0 {name=C8 model=cap_mim_m3_1 W=19.5 L=19.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 -630 0 0 {name=l_C8_p lab=qn}
C {lab_pin.sym} 850 -570 0 0 {name=l_C8_m lab=vdd}
C {capa.sym} 0 300 0 0 {name=CW1 m=1 value=25f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 270 0 0 {name=l_CW1_p lab=in_p}
C {lab_pin.sym} 0 330 0 0 {name=l_CW1_m lab=vss}
T {wire load estimate, Gm drain run along the row of four switches} 20 290 0 0 0.2 0.2 {}
C {capa.sym} 250 300 0 0 {name=CW2 m=1 value=25f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 250 270 0 0 {name=l_CW2_p lab=in_n}
C {lab_pin.sym} 250 330 0 0 {name=l_CW2_m lab=vss}
T {wire load estimate, as CW1} 270 290 0 0 0.2 0.2 {}
C {capa.sym} 500 300 0 0 {name=CW3 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 500 270 0 0 {name=l_CW3_p lab=ip}
C {lab_pin.sym} 500 330 0 0 {name=l_CW3_m lab=vss}
T {wire load estimate, switch drains to the load and the buffer} 520 290 0 0 0.2 0.2 {}
C {capa.sym} 750 300 0 0 {name=CW4 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 750 270 0 0 {name=l_CW4_p lab=in}
C {lab_pin.sym} 750 330 0 0 {name=l_CW4_m lab=vss}
T {wire load estimate, as CW3} 770 290 0 0 0.2 0.2 {}
C {capa.sym} 1000 300 0 0 {name=CW5 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1000 270 0 0 {name=l_CW5_p lab=qp}
C {lab_pin.sym} 1000 330 0 0 {name=l_CW5_m lab=vss}
T {wire load estimate, as CW3} 1020 290 0 0 0.2 0.2 {}
C {capa.sym} 1250 300 0 0 {name=CW6 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1250 270 0 0 {name=l_CW6_p lab=qn}
C {lab_pin.sym} 1250 330 0 0 {name=l_CW6_m lab=vss}
T {wire load estimate, as CW3} 1270 290 0 0 0.2 0.2 {}
C {capa.sym} 1500 300 0 0 {name=CW7 m=1 value=15f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1500 270 0 0 {name=l_CW7_p lab=p0}
C {lab_pin.sym} 1500 330 0 0 {name=l_CW7_m lab=vss}
T {wire load estimate, pulse gate run to both ends of the row} 1520 290 0 0 0.2 0.2 {}
C {capa.sym} 1750 300 0 0 {name=CW8 m=1 value=15f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1750 270 0 0 {name=l_CW8_p lab=p90}
C {lab_pin.sym} 1750 330 0 0 {name=l_CW8_m lab=vss}
T {wire load estimate, as CW7} 1770 290 0 0 0.2 0.2 {}
C {capa.sym} 2000 300 0 0 {name=CW9 m=1 value=15f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2000 270 0 0 {name=l_CW9_p lab=p180}
C {lab_pin.sym} 2000 330 0 0 {name=l_CW9_m lab=vss}
T {wire load estimate, as CW7} 2020 290 0 0 0.2 0.2 {}
C {capa.sym} 2250 300 0 0 {name=CW10 m=1 value=15f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2250 270 0 0 {name=l_CW10_p lab=p270}
C {lab_pin.sym} 2250 330 0 0 {name=l_CW10_m lab=vss}
T {wire load estimate, as CW7} 2270 290 0 0 0.2 0.2 {}
