v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p7 lab=pd}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=in_p}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=in_n}
C {opin.sym} -600 -200 0 0 {name=p5 lab=out_p}
C {opin.sym} -600 -160 0 0 {name=p6 lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -100 0 0 {name=CCp model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -130 0 0 {name=l1 lab=g1_p}
C {lab_pin.sym} -400 -70 0 0 {name=l2 lab=in_p}
T {0.5 pF, about 40x the stage 1 gate load} -380 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -250 -350 0 0 {name=RFp W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -250 -380 0 0 {name=l3 lab=o1_p}
C {lab_pin.sym} -250 -320 0 0 {name=l4 lab=g1_p}
C {lab_pin.sym} -270 -350 0 0 {name=l5 lab=vss}
T {50 kohm self-bias, loop pole near 6 MHz} -230 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -50 -180 0 0 {name=MP1P L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 -150 0 1 {name=l6 lab=o1_p}
C {lab_pin.sym} -30 -210 0 1 {name=l7 lab=head_p}
C {lab_pin.sym} -70 -180 0 0 {name=l8 lab=g1_p}
C {lab_pin.sym} -30 -180 0 1 {name=l9 lab=vdd}
T {p/n 1.75, trip point below that of stage 2} -10 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -50 -20 0 0 {name=MN1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 -50 0 1 {name=l10 lab=o1_p}
C {lab_pin.sym} -30 10 0 1 {name=l11 lab=foot_p}
C {lab_pin.sym} -70 -20 0 0 {name=l12 lab=g1_p}
C {lab_pin.sym} -30 -20 0 1 {name=l13 lab=vss}
T {self-biased at its trip point, a little under vdd/2} -10 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -180 0 0 {name=MP2P L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -150 0 1 {name=l14 lab=o2_p}
C {lab_pin.sym} 270 -210 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 230 -180 0 0 {name=l16 lab=o1_p}
C {lab_pin.sym} 270 -180 0 1 {name=l17 lab=vdd}
T {p/n 2.5} 290 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -20 0 0 {name=MN2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -50 0 1 {name=l18 lab=o2_p}
C {lab_pin.sym} 270 10 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 230 -20 0 0 {name=l20 lab=o1_p}
C {lab_pin.sym} 270 -20 0 1 {name=l21 lab=vss}
T {slices o1 above its mean, which holds the gate crossing at a weak LO} 290 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -180 0 0 {name=MP3P L=0.15 W=18 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -150 0 1 {name=l22 lab=o3_p}
C {lab_pin.sym} 570 -210 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 530 -180 0 0 {name=l24 lab=o2_p}
C {lab_pin.sym} 570 -180 0 1 {name=l25 lab=vdd}
T {p/n 3 against 2.5, the first of the two skewed stages} 590 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -20 0 0 {name=MN3P L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -50 0 1 {name=l26 lab=o3_p}
C {lab_pin.sym} 570 10 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 530 -20 0 0 {name=l28 lab=o2_p}
C {lab_pin.sym} 570 -20 0 1 {name=l29 lab=vss}
T {taper x3.4 from stage 2, so the 108 um driver still gets sharp edges} 590 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -180 0 0 {name=MP4P L=0.15 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -150 0 1 {name=l30 lab=out_p}
C {lab_pin.sym} 870 -210 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 830 -180 0 0 {name=l32 lab=o3_p}
C {lab_pin.sym} 870 -180 0 1 {name=l33 lab=vdd}
T {strong pull-up for two 40 um quad gates, rises first, so the gates cross near 0.85 vdd at tt. 96 um with MN4 at 12 um holds the high gate under 1.95 V against the kick of the other gate at ff_hot, with the duty unmoved} 890 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 -20 0 0 {name=MN4P L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -50 0 1 {name=l34 lab=out_p}
C {lab_pin.sym} 870 10 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 830 -20 0 0 {name=l36 lab=o3_p}
C {lab_pin.sym} 870 -20 0 1 {name=l37 lab=vss}
T {weak pull-down (p/n 8), so the falling edge lags} 890 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 500 0 0 {name=CCn model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 470 0 0 {name=l38 lab=g1_n}
C {lab_pin.sym} -400 530 0 0 {name=l39 lab=in_n}
C {sky130_fd_pr/res_high_po.sym} -250 250 0 0 {name=RFn W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -250 220 0 0 {name=l40 lab=o1_n}
C {lab_pin.sym} -250 280 0 0 {name=l41 lab=g1_n}
C {lab_pin.sym} -270 250 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -50 420 0 0 {name=MP1N L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 450 0 1 {name=l43 lab=o1_n}
C {lab_pin.sym} -30 390 0 1 {name=l44 lab=head_n}
C {lab_pin.sym} -70 420 0 0 {name=l45 lab=g1_n}
C {lab_pin.sym} -30 420 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -50 580 0 0 {name=MN1N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 550 0 1 {name=l47 lab=o1_n}
C {lab_pin.sym} -30 610 0 1 {name=l48 lab=foot_n}
C {lab_pin.sym} -70 580 0 0 {name=l49 lab=g1_n}
C {lab_pin.sym} -30 580 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 420 0 0 {name=MP2N L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 450 0 1 {name=l51 lab=o2_n}
C {lab_pin.sym} 270 390 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 230 420 0 0 {name=l53 lab=o1_n}
C {lab_pin.sym} 270 420 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 580 0 0 {name=MN2N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 550 0 1 {name=l55 lab=o2_n}
C {lab_pin.sym} 270 610 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 230 580 0 0 {name=l57 lab=o1_n}
C {lab_pin.sym} 270 580 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 420 0 0 {name=MP3N L=0.15 W=18 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 450 0 1 {name=l59 lab=o3_n}
C {lab_pin.sym} 570 390 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 530 420 0 0 {name=l61 lab=o2_n}
C {lab_pin.sym} 570 420 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 580 0 0 {name=MN3N L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 550 0 1 {name=l63 lab=o3_n}
C {lab_pin.sym} 570 610 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 530 580 0 0 {name=l65 lab=o2_n}
C {lab_pin.sym} 570 580 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 850 420 0 0 {name=MP4N L=0.15 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 450 0 1 {name=l67 lab=out_n}
C {lab_pin.sym} 870 390 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 830 420 0 0 {name=l69 lab=o3_n}
C {lab_pin.sym} 870 420 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 850 580 0 0 {name=MN4N L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 550 0 1 {name=l71 lab=out_n}
C {lab_pin.sym} 870 610 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 830 580 0 0 {name=l73 lab=o3_n}
C {lab_pin.sym} 870 580 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -180 0 0 {name=MPXP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l75 lab=out_p}
C {lab_pin.sym} 1220 -210 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1180 -180 0 0 {name=l77 lab=out_n}
C {lab_pin.sym} 1220 -180 0 1 {name=l78 lab=vdd}
T {small, the latch is n-heavy} 1240 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -20 0 0 {name=MNXP L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -50 0 1 {name=l79 lab=out_p}
C {lab_pin.sym} 1220 10 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1180 -20 0 0 {name=l81 lab=out_n}
C {lab_pin.sym} 1220 -20 0 1 {name=l82 lab=vss}
T {pulls the falling gate down against the skew, hardest where the overlap is longest (ss_cold), so the duty stays under 53 %} 1240 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 420 0 0 {name=MPXN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l85 lab=out_n}
C {lab_pin.sym} 1220 390 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1180 420 0 0 {name=l87 lab=out_p}
C {lab_pin.sym} 1220 420 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 580 0 0 {name=MNXN L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 550 0 1 {name=l89 lab=out_n}
C {lab_pin.sym} 1220 610 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1180 580 0 0 {name=l91 lab=out_p}
C {lab_pin.sym} 1220 580 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -50 -760 0 0 {name=MHP L=0.15 W=14 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 -730 0 1 {name=l200 lab=head_p}
C {lab_pin.sym} -30 -790 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} -70 -760 0 0 {name=l202 lab=pd}
C {lab_pin.sym} -30 -760 0 1 {name=l203 lab=vdd}
T {header, off at pd: four fingers of MP1, in the ratio of MP1 to MN1 with the footer, so stage 1 keeps its trip point} -10 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -50 -600 0 0 {name=MFP L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 -630 0 1 {name=l204 lab=foot_p}
C {lab_pin.sym} -30 -570 0 1 {name=l205 lab=vss}
C {lab_pin.sym} -70 -600 0 0 {name=l206 lab=pd_b_p}
C {lab_pin.sym} -30 -600 0 1 {name=l207 lab=vss}
T {footer, off at pd: four fingers of MN1. Both chains carry a header and a footer, so they stay alike and the duty moves by about 0.1 %, against 0.26 % with one switch a chain} -10 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -760 0 0 {name=MPBP L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -730 0 1 {name=l208 lab=pd_b_p}
C {lab_pin.sym} 570 -790 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 530 -760 0 0 {name=l210 lab=pd}
C {lab_pin.sym} 570 -760 0 1 {name=l211 lab=vdd}
T {own pd_b of the chain, drives only two small gates: about the least width that the cell script draws} 590 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -600 0 0 {name=MNBP L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -630 0 1 {name=l212 lab=pd_b_p}
C {lab_pin.sym} 570 -570 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 530 -600 0 0 {name=l214 lab=pd}
C {lab_pin.sym} 570 -600 0 1 {name=l215 lab=vss}
T {the least width that the cell script draws with separate tracks} 590 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -50 900 0 0 {name=MHN L=0.15 W=14 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 930 0 1 {name=l216 lab=head_n}
C {lab_pin.sym} -30 870 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} -70 900 0 0 {name=l218 lab=pd}
C {lab_pin.sym} -30 900 0 1 {name=l219 lab=vdd}
T {header, off at pd: four fingers of MP1, in the ratio of MP1 to MN1 with the footer, so stage 1 keeps its trip point} -10 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -50 1060 0 0 {name=MFN L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 1030 0 1 {name=l220 lab=foot_n}
C {lab_pin.sym} -30 1090 0 1 {name=l221 lab=vss}
C {lab_pin.sym} -70 1060 0 0 {name=l222 lab=pd_b_n}
C {lab_pin.sym} -30 1060 0 1 {name=l223 lab=vss}
T {footer, off at pd: four fingers of MN1. Both chains carry a header and a footer, so they stay alike and the duty moves by about 0.1 %, against 0.26 % with one switch a chain} -10 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 900 0 0 {name=MPBN L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 930 0 1 {name=l224 lab=pd_b_n}
C {lab_pin.sym} 570 870 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 530 900 0 0 {name=l226 lab=pd}
C {lab_pin.sym} 570 900 0 1 {name=l227 lab=vdd}
T {own pd_b of the chain, drives only two small gates: about the least width that the cell script draws} 590 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 1060 0 0 {name=MNBN L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 1030 0 1 {name=l228 lab=pd_b_n}
C {lab_pin.sym} 570 1090 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 530 1060 0 0 {name=l230 lab=pd}
C {lab_pin.sym} 570 1060 0 1 {name=l231 lab=vss}
T {the least width that the cell script draws with separate tracks} 590 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -600 0 0 {name=MDP L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -630 0 1 {name=l232 lab=o1_p}
C {lab_pin.sym} 270 -570 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 230 -600 0 0 {name=l234 lab=pd}
C {lab_pin.sym} 270 -600 0 1 {name=l235 lab=vss}
T {parks o1_p low at pd, and g1_p follows through RFp: the least width that the cell script draws, since stage 1 is cut and nothing fights it} 290 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 740 0 0 {name=MUN L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 770 0 1 {name=l236 lab=o1_n}
C {lab_pin.sym} 270 710 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 230 740 0 0 {name=l238 lab=pd_b_n}
C {lab_pin.sym} 270 740 0 1 {name=l239 lab=vdd}
T {parks o1_n high at pd, so the two chains and the latch agree: the least width that the cell script draws, nothing fights it} 290 720 0 0 0.2 0.2 {}
