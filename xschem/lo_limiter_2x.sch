v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -320 0 0 {name=p3 lab=in_p}
C {ipin.sym} -800 -280 0 0 {name=p4 lab=in_n}
C {opin.sym} -800 -240 0 0 {name=p5 lab=ck_p}
C {opin.sym} -800 -200 0 0 {name=p6 lab=ck_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 100 0 0 {name=CCP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} -600 70 0 0 {name=l1 lab=g1_p}
C {lab_pin.sym} -600 130 0 0 {name=l2 lab=in_p}
T {0.5 pF, passes the LO to g1 with little loss} -580 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -450 -150 0 0 {name=RFP W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -450 -180 0 0 {name=l3 lab=o1_p}
C {lab_pin.sym} -450 -120 0 0 {name=l4 lab=g1_p}
C {lab_pin.sym} -470 -150 0 0 {name=l5 lab=vss}
T {about 110 kohm, holds g1 at its trip point from early in the ramp} -430 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=MP1P L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -170 0 1 {name=l6 lab=o1_p}
C {lab_pin.sym} -180 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -220 -200 0 0 {name=l8 lab=g1_p}
C {lab_pin.sym} -180 -200 0 1 {name=l9 lab=vdd}
T {p/n 2.5, self-biased, so its trip point needs no match} -160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MN1P L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l10 lab=o1_p}
C {lab_pin.sym} -180 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -220 0 0 0 {name=l12 lab=g1_p}
C {lab_pin.sym} -180 0 0 1 {name=l13 lab=vss}
T {small, its crowbar current flows all the time} -160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MP2P L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -170 0 1 {name=l14 lab=o2_p}
C {lab_pin.sym} 520 -230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l16 lab=o1_p}
C {lab_pin.sym} 520 -200 0 1 {name=l17 lab=vdd}
T {p/n 3, unskewed} 540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN2P L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l18 lab=o2_p}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l20 lab=o1_p}
C {lab_pin.sym} 520 0 0 1 {name=l21 lab=vss}
T {slices o1 near its own mean} 540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP3P L=0.15 W=7.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l22 lab=o3_p}
C {lab_pin.sym} 1220 -230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l24 lab=o2_p}
C {lab_pin.sym} 1220 -200 0 1 {name=l25 lab=vdd}
T {p/n 3.5, taper x2} 1240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN3P L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 lab=o3_p}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l28 lab=o2_p}
C {lab_pin.sym} 1220 0 0 1 {name=l29 lab=vss}
T {taper x2} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=MP4P L=0.15 W=14.0 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -170 0 1 {name=l30 lab=ck_p}
C {lab_pin.sym} 1920 -230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1880 -200 0 0 {name=l32 lab=o3_p}
C {lab_pin.sym} 1920 -200 0 1 {name=l33 lab=vdd}
T {p/n 3.5, rise and fall within 16 ps at every corner} 1940 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MN4P L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l34 lab=ck_p}
C {lab_pin.sym} 1920 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1880 0 0 0 {name=l36 lab=o3_p}
C {lab_pin.sym} 1920 0 0 1 {name=l37 lab=vss}
T {drives four latch gates (about 60 fF) and the wire} 1940 -20 0 0 0.2 0.2 {}
C {capa.sym} 2700 250 0 0 {name=CWP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 220 0 0 {name=l38 lab=ck_p}
C {lab_pin.sym} 2700 280 0 0 {name=l39 lab=vss}
T {wire load estimate, route to the divider clock pins} 2720 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -450 600 0 0 {name=RLP W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -450 570 0 0 {name=l40 lab=ck_p}
C {lab_pin.sym} -450 630 0 0 {name=l41 lab=lp_p}
C {lab_pin.sym} -470 600 0 0 {name=l42 lab=vss}
T {about 55 kohm, with CL an 8 ns low-pass ahead of the servo amplifier} -430 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 700 0 0 {name=CLP model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 670 0 0 {name=l43 lab=lp_p}
C {lab_pin.sym} -100 730 0 0 {name=l44 lab=vss}
T {0.15 pF, leaves about 70 mV p-p of ripple on lp} -80 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MAP L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l45 lab=mir_p}
C {lab_pin.sym} 420 830 0 1 {name=l46 lab=tail_p}
C {lab_pin.sym} 380 800 0 0 {name=l47 lab=vref}
C {lab_pin.sym} 420 800 0 1 {name=l48 lab=vss}
T {long and wide for offset, 1 mV is 0.06 % of duty} 440 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MBP L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l49 lab=int_p}
C {lab_pin.sym} 1120 830 0 1 {name=l50 lab=tail_p}
C {lab_pin.sym} 1080 800 0 0 {name=l51 lab=lp_p}
C {lab_pin.sym} 1120 800 0 1 {name=l52 lab=vss}
T {senses the mean of ck, vdd times its duty} 1140 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MCP L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l53 lab=mir_p}
C {lab_pin.sym} 420 570 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l55 lab=mir_p}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vdd}
T {wide mirror, keeps MA saturated at ss_cold} 440 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=MDP L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 630 0 1 {name=l57 lab=int_p}
C {lab_pin.sym} 1120 570 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1080 600 0 0 {name=l59 lab=mir_p}
C {lab_pin.sym} 1120 600 0 1 {name=l60 lab=vdd}
T {output onto the integrating cap} 1140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1000 0 0 {name=MTP L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 970 0 1 {name=l61 lab=tail_p}
C {lab_pin.sym} 770 1030 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 730 1000 0 0 {name=l63 lab=nbias}
C {lab_pin.sym} 770 1000 0 1 {name=l64 lab=vss}
T {twice MBIAS, near 19 uA a pair at tt} 790 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 750 0 0 {name=CIP model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {lab_pin.sym} 1800 720 0 0 {name=l65 lab=int_p}
C {lab_pin.sym} 1800 780 0 0 {name=l66 lab=vss}
T {2.5 pF in two units, servo time constant 55 to 70 ns with one overshoot under 4 %} 1820 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 700 0 0 {name=RTP W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 670 0 0 {name=l67 lab=int_p}
C {lab_pin.sym} 2500 730 0 0 {name=l68 lab=g1_p}
C {lab_pin.sym} 2480 700 0 0 {name=l69 lab=vss}
T {about 220 kohm, twice RF, so the servo only trims g1} 2520 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 1500 0 0 {name=CCN model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} -600 1470 0 0 {name=l70 lab=g1_n}
C {lab_pin.sym} -600 1530 0 0 {name=l71 lab=in_n}
C {sky130_fd_pr/res_high_po.sym} -450 1250 0 0 {name=RFN W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -450 1220 0 0 {name=l72 lab=o1_n}
C {lab_pin.sym} -450 1280 0 0 {name=l73 lab=g1_n}
C {lab_pin.sym} -470 1250 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 1200 0 0 {name=MP1N L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1230 0 1 {name=l75 lab=o1_n}
C {lab_pin.sym} -180 1170 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} -220 1200 0 0 {name=l77 lab=g1_n}
C {lab_pin.sym} -180 1200 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 1400 0 0 {name=MN1N L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1370 0 1 {name=l79 lab=o1_n}
C {lab_pin.sym} -180 1430 0 1 {name=l80 lab=vss}
C {lab_pin.sym} -220 1400 0 0 {name=l81 lab=g1_n}
C {lab_pin.sym} -180 1400 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=MP2N L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1230 0 1 {name=l83 lab=o2_n}
C {lab_pin.sym} 520 1170 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 480 1200 0 0 {name=l85 lab=o1_n}
C {lab_pin.sym} 520 1200 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1400 0 0 {name=MN2N L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l87 lab=o2_n}
C {lab_pin.sym} 520 1430 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 480 1400 0 0 {name=l89 lab=o1_n}
C {lab_pin.sym} 520 1400 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MP3N L=0.15 W=7.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l91 lab=o3_n}
C {lab_pin.sym} 1220 1170 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l93 lab=o2_n}
C {lab_pin.sym} 1220 1200 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MN3N L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l95 lab=o3_n}
C {lab_pin.sym} 1220 1430 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l97 lab=o2_n}
C {lab_pin.sym} 1220 1400 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1200 0 0 {name=MP4N L=0.15 W=14.0 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1230 0 1 {name=l99 lab=ck_n}
C {lab_pin.sym} 1920 1170 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1880 1200 0 0 {name=l101 lab=o3_n}
C {lab_pin.sym} 1920 1200 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1400 0 0 {name=MN4N L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1370 0 1 {name=l103 lab=ck_n}
C {lab_pin.sym} 1920 1430 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1880 1400 0 0 {name=l105 lab=o3_n}
C {lab_pin.sym} 1920 1400 0 1 {name=l106 lab=vss}
C {capa.sym} 2700 1650 0 0 {name=CWN m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 1620 0 0 {name=l107 lab=ck_n}
C {lab_pin.sym} 2700 1680 0 0 {name=l108 lab=vss}
T {wire load estimate} 2720 1640 0 0 0.2 0.2 {}
T {ck_n chain and servo, sized as those of ck_p} -700 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -450 2000 0 0 {name=RLN W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -450 1970 0 0 {name=l109 lab=ck_n}
C {lab_pin.sym} -450 2030 0 0 {name=l110 lab=lp_n}
C {lab_pin.sym} -470 2000 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 2100 0 0 {name=CLN model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 2070 0 0 {name=l112 lab=lp_n}
C {lab_pin.sym} -100 2130 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=MAN L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l114 lab=mir_n}
C {lab_pin.sym} 420 2230 0 1 {name=l115 lab=tail_n}
C {lab_pin.sym} 380 2200 0 0 {name=l116 lab=vref}
C {lab_pin.sym} 420 2200 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2200 0 0 {name=MBN L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2170 0 1 {name=l118 lab=int_n}
C {lab_pin.sym} 1120 2230 0 1 {name=l119 lab=tail_n}
C {lab_pin.sym} 1080 2200 0 0 {name=l120 lab=lp_n}
C {lab_pin.sym} 1120 2200 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=MCN L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2030 0 1 {name=l122 lab=mir_n}
C {lab_pin.sym} 420 1970 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 380 2000 0 0 {name=l124 lab=mir_n}
C {lab_pin.sym} 420 2000 0 1 {name=l125 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2000 0 0 {name=MDN L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2030 0 1 {name=l126 lab=int_n}
C {lab_pin.sym} 1120 1970 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1080 2000 0 0 {name=l128 lab=mir_n}
C {lab_pin.sym} 1120 2000 0 1 {name=l129 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 2400 0 0 {name=MTN L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 2370 0 1 {name=l130 lab=tail_n}
C {lab_pin.sym} 770 2430 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 730 2400 0 0 {name=l132 lab=nbias}
C {lab_pin.sym} 770 2400 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2150 0 0 {name=CIN model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {lab_pin.sym} 1800 2120 0 0 {name=l134 lab=int_n}
C {lab_pin.sym} 1800 2180 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 2100 0 0 {name=RTN W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 2070 0 0 {name=l136 lab=int_n}
C {lab_pin.sym} 2500 2130 0 0 {name=l137 lab=g1_n}
C {lab_pin.sym} 2480 2100 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -450 3000 0 0 {name=RR1 W=0.69 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -450 2970 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} -450 3030 0 0 {name=l140 lab=vref}
C {lab_pin.sym} -470 3000 0 0 {name=l141 lab=vss}
T {vdd/2 reference, 0.69 um wide for matching, 9 uA, shared by both servos} -430 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -450 3150 0 0 {name=RR2 W=0.69 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -450 3120 0 0 {name=l142 lab=vref}
C {lab_pin.sym} -450 3180 0 0 {name=l143 lab=vss}
C {lab_pin.sym} -470 3150 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 3100 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} -250 3070 0 0 {name=l145 lab=vref}
C {lab_pin.sym} -250 3130 0 0 {name=l146 lab=vss}
T {holds vref against the pairs' gate kick} -230 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 3000 0 0 {name=RB W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2970 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 600 3030 0 0 {name=l148 lab=nbias}
C {lab_pin.sym} 580 3000 0 0 {name=l149 lab=vss}
T {about 10 uA from vdd for both servo amplifiers} 620 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3150 0 0 {name=MBIAS L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3120 0 1 {name=l150 lab=nbias}
C {lab_pin.sym} 620 3180 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 580 3150 0 0 {name=l152 lab=nbias}
C {lab_pin.sym} 620 3150 0 1 {name=l153 lab=vss}
T {bias diode, mirrored x2 into each tail} 640 3130 0 0 0.2 0.2 {}
