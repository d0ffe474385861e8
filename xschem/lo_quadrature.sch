v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide-by-2 with four 25 % pulses and their drivers} -620 -580 0 0 0.3 0.3 {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -420 0 0 {name=p3 lab=ck_p}
C {ipin.sym} -600 -380 0 0 {name=p4 lab=ck_n}
C {opin.sym} -600 -340 0 0 {name=p5 lab=p0}
C {opin.sym} -600 -300 0 0 {name=p6 lab=p90}
C {opin.sym} -600 -260 0 0 {name=p7 lab=p180}
C {opin.sym} -600 -220 0 0 {name=p8 lab=p270}
T {master latch, data clocked by ck_p, held on ck_n} -400 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -220 0 0 {name=MPDI L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -190 0 1 {name=l1 lab=pd_i}
C {lab_pin.sym} -380 -250 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -420 -220 0 0 {name=l3 lab=q}
C {lab_pin.sym} -380 -220 0 1 {name=l4 lab=vdd}
T {p 10 against n 3, so the phase nets rise and fall alike at every corner} -360 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -140 0 0 {name=MPCI L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -110 0 1 {name=l5 lab=i}
C {lab_pin.sym} -380 -170 0 1 {name=l6 lab=pd_i}
C {lab_pin.sym} -420 -140 0 0 {name=l7 lab=ck_n}
C {lab_pin.sym} -380 -140 0 1 {name=l8 lab=vdd}
T {clock device next to the output, as wide as the data device} -360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -60 0 0 {name=MNCI L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -90 0 1 {name=l9 lab=i}
C {lab_pin.sym} -380 -30 0 1 {name=l10 lab=nd_i}
C {lab_pin.sym} -420 -60 0 0 {name=l11 lab=ck_p}
C {lab_pin.sym} -380 -60 0 1 {name=l12 lab=vss}
T {ck_p: master n and slave p, ck_n the reverse, for equal clock loads} -360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 20 0 0 {name=MNDI L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -10 0 1 {name=l13 lab=nd_i}
C {lab_pin.sym} -380 50 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -420 20 0 0 {name=l15 lab=q}
C {lab_pin.sym} -380 20 0 1 {name=l16 lab=vss}
T {phase net edges of 110 to 170 ps at ss_cold, well inside half a 2 f_LO period} -360 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -220 0 0 {name=MPKI L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -190 0 1 {name=l17 lab=pk_i}
C {lab_pin.sym} 470 -250 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 430 -220 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 470 -220 0 1 {name=l20 lab=vdd}
T {keeper, a fifth of the data path, off while the latch is open} 490 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -140 0 0 {name=MPKCI L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -110 0 1 {name=l21 lab=i}
C {lab_pin.sym} 470 -170 0 1 {name=l22 lab=pk_i}
C {lab_pin.sym} 430 -140 0 0 {name=l23 lab=ck_p}
C {lab_pin.sym} 470 -140 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 -60 0 0 {name=MNKCI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -90 0 1 {name=l25 lab=i}
C {lab_pin.sym} 470 -30 0 1 {name=l26 lab=nk_i}
C {lab_pin.sym} 430 -60 0 0 {name=l27 lab=ck_n}
C {lab_pin.sym} 470 -60 0 1 {name=l28 lab=vss}
T {clocked, so it never fights the data path} 490 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 20 0 0 {name=MNKI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -10 0 1 {name=l29 lab=nk_i}
C {lab_pin.sym} 470 50 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 430 20 0 0 {name=l31 lab=ib}
C {lab_pin.sym} 470 20 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -220 0 0 {name=MPDIB L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -190 0 1 {name=l33 lab=pd_ib}
C {lab_pin.sym} 1320 -250 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1280 -220 0 0 {name=l35 lab=qb}
C {lab_pin.sym} 1320 -220 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -140 0 0 {name=MPCIB L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -110 0 1 {name=l37 lab=ib}
C {lab_pin.sym} 1320 -170 0 1 {name=l38 lab=pd_ib}
C {lab_pin.sym} 1280 -140 0 0 {name=l39 lab=ck_n}
C {lab_pin.sym} 1320 -140 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=MNCIB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -90 0 1 {name=l41 lab=ib}
C {lab_pin.sym} 1320 -30 0 1 {name=l42 lab=nd_ib}
C {lab_pin.sym} 1280 -60 0 0 {name=l43 lab=ck_p}
C {lab_pin.sym} 1320 -60 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 20 0 0 {name=MNDIB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -10 0 1 {name=l45 lab=nd_ib}
C {lab_pin.sym} 1320 50 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1280 20 0 0 {name=l47 lab=qb}
C {lab_pin.sym} 1320 20 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -220 0 0 {name=MPKIB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -190 0 1 {name=l49 lab=pk_ib}
C {lab_pin.sym} 2170 -250 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 2130 -220 0 0 {name=l51 lab=i}
C {lab_pin.sym} 2170 -220 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -140 0 0 {name=MPKCIB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -110 0 1 {name=l53 lab=ib}
C {lab_pin.sym} 2170 -170 0 1 {name=l54 lab=pk_ib}
C {lab_pin.sym} 2130 -140 0 0 {name=l55 lab=ck_p}
C {lab_pin.sym} 2170 -140 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -60 0 0 {name=MNKCIB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -90 0 1 {name=l57 lab=ib}
C {lab_pin.sym} 2170 -30 0 1 {name=l58 lab=nk_ib}
C {lab_pin.sym} 2130 -60 0 0 {name=l59 lab=ck_n}
C {lab_pin.sym} 2170 -60 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2150 20 0 0 {name=MNKIB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 -10 0 1 {name=l61 lab=nk_ib}
C {lab_pin.sym} 2170 50 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2130 20 0 0 {name=l63 lab=i}
C {lab_pin.sym} 2170 20 0 1 {name=l64 lab=vss}
T {slave latch, data clocked by ck_n, held on ck_p, sized as the master} -400 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 480 0 0 {name=MPDQ L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 510 0 1 {name=l65 lab=pd_q}
C {lab_pin.sym} -380 450 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} -420 480 0 0 {name=l67 lab=ib}
C {lab_pin.sym} -380 480 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -400 560 0 0 {name=MPCQ L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 590 0 1 {name=l69 lab=q}
C {lab_pin.sym} -380 530 0 1 {name=l70 lab=pd_q}
C {lab_pin.sym} -420 560 0 0 {name=l71 lab=ck_p}
C {lab_pin.sym} -380 560 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 640 0 0 {name=MNCQ L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 610 0 1 {name=l73 lab=q}
C {lab_pin.sym} -380 670 0 1 {name=l74 lab=nd_q}
C {lab_pin.sym} -420 640 0 0 {name=l75 lab=ck_n}
C {lab_pin.sym} -380 640 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 720 0 0 {name=MNDQ L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 690 0 1 {name=l77 lab=nd_q}
C {lab_pin.sym} -380 750 0 1 {name=l78 lab=vss}
C {lab_pin.sym} -420 720 0 0 {name=l79 lab=ib}
C {lab_pin.sym} -380 720 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 480 0 0 {name=MPKQ L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 510 0 1 {name=l81 lab=pk_q}
C {lab_pin.sym} 470 450 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 430 480 0 0 {name=l83 lab=qb}
C {lab_pin.sym} 470 480 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 560 0 0 {name=MPKCQ L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 590 0 1 {name=l85 lab=q}
C {lab_pin.sym} 470 530 0 1 {name=l86 lab=pk_q}
C {lab_pin.sym} 430 560 0 0 {name=l87 lab=ck_n}
C {lab_pin.sym} 470 560 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 640 0 0 {name=MNKCQ L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 610 0 1 {name=l89 lab=q}
C {lab_pin.sym} 470 670 0 1 {name=l90 lab=nk_q}
C {lab_pin.sym} 430 640 0 0 {name=l91 lab=ck_p}
C {lab_pin.sym} 470 640 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 720 0 0 {name=MNKQ L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 690 0 1 {name=l93 lab=nk_q}
C {lab_pin.sym} 470 750 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 430 720 0 0 {name=l95 lab=qb}
C {lab_pin.sym} 470 720 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 480 0 0 {name=MPDQB L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 510 0 1 {name=l97 lab=pd_qb}
C {lab_pin.sym} 1320 450 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1280 480 0 0 {name=l99 lab=i}
C {lab_pin.sym} 1320 480 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 560 0 0 {name=MPCQB L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 590 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 1320 530 0 1 {name=l102 lab=pd_qb}
C {lab_pin.sym} 1280 560 0 0 {name=l103 lab=ck_p}
C {lab_pin.sym} 1320 560 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 640 0 0 {name=MNCQB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 610 0 1 {name=l105 lab=qb}
C {lab_pin.sym} 1320 670 0 1 {name=l106 lab=nd_qb}
C {lab_pin.sym} 1280 640 0 0 {name=l107 lab=ck_n}
C {lab_pin.sym} 1320 640 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 720 0 0 {name=MNDQB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l109 lab=nd_qb}
C {lab_pin.sym} 1320 750 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1280 720 0 0 {name=l111 lab=i}
C {lab_pin.sym} 1320 720 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2150 480 0 0 {name=MPKQB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 510 0 1 {name=l113 lab=pk_qb}
C {lab_pin.sym} 2170 450 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 2130 480 0 0 {name=l115 lab=q}
C {lab_pin.sym} 2170 480 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2150 560 0 0 {name=MPKCQB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 590 0 1 {name=l117 lab=qb}
C {lab_pin.sym} 2170 530 0 1 {name=l118 lab=pk_qb}
C {lab_pin.sym} 2130 560 0 0 {name=l119 lab=ck_n}
C {lab_pin.sym} 2170 560 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2150 640 0 0 {name=MNKCQB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 610 0 1 {name=l121 lab=qb}
C {lab_pin.sym} 2170 670 0 1 {name=l122 lab=nk_qb}
C {lab_pin.sym} 2130 640 0 0 {name=l123 lab=ck_p}
C {lab_pin.sym} 2170 640 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2150 720 0 0 {name=MNKQB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 690 0 1 {name=l125 lab=nk_qb}
C {lab_pin.sym} 2170 750 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 2130 720 0 0 {name=l127 lab=q}
C {lab_pin.sym} 2170 720 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -1200 0 0 {name=MNBRK1I L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -1230 0 1 {name=l129 lab=ib}
C {lab_pin.sym} 3120 -1170 0 1 {name=l130 lab=brk_i}
C {lab_pin.sym} 3080 -1200 0 0 {name=l131 lab=i}
C {lab_pin.sym} 3120 -1200 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -1100 0 0 {name=MNBRK2I L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -1130 0 1 {name=l133 lab=brk_i}
C {lab_pin.sym} 3120 -1070 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 3080 -1100 0 0 {name=l135 lab=ib}
C {lab_pin.sym} 3120 -1100 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -1200 0 0 {name=MNDUM1I L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -1230 0 1 {name=l137 lab=i}
C {lab_pin.sym} 3920 -1170 0 1 {name=l138 lab=dum_i}
C {lab_pin.sym} 3880 -1200 0 0 {name=l139 lab=ib}
C {lab_pin.sym} 3920 -1200 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -1100 0 0 {name=MNDUM2I L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -1130 0 1 {name=l141 lab=dum_i}
C {lab_pin.sym} 3920 -1070 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 3880 -1100 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 3920 -1100 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -1100 0 0 {name=MNDUM3I L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -1130 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 4720 -1070 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 4680 -1100 0 0 {name=l147 lab=i}
C {lab_pin.sym} 4720 -1100 0 1 {name=l148 lab=vss}
T {start-up: pulls ib down while i and ib are both high} 3140 -1260 0 0 0.2 0.2 {}
T {without it the symmetric divider can hold i = ib from power-up} 3140 -1235 0 0 0.2 0.2 {}
T {dummy of the breaker, so i and ib carry the same load} 3940 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -800 0 0 {name=MNBRK1Q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -830 0 1 {name=l149 lab=qb}
C {lab_pin.sym} 3120 -770 0 1 {name=l150 lab=brk_q}
C {lab_pin.sym} 3080 -800 0 0 {name=l151 lab=q}
C {lab_pin.sym} 3120 -800 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -700 0 0 {name=MNBRK2Q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -730 0 1 {name=l153 lab=brk_q}
C {lab_pin.sym} 3120 -670 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 3080 -700 0 0 {name=l155 lab=qb}
C {lab_pin.sym} 3120 -700 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -800 0 0 {name=MNDUM1Q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -830 0 1 {name=l157 lab=q}
C {lab_pin.sym} 3920 -770 0 1 {name=l158 lab=dum_q}
C {lab_pin.sym} 3880 -800 0 0 {name=l159 lab=qb}
C {lab_pin.sym} 3920 -800 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -700 0 0 {name=MNDUM2Q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -730 0 1 {name=l161 lab=dum_q}
C {lab_pin.sym} 3920 -670 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 3880 -700 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 3920 -700 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -700 0 0 {name=MNDUM3Q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -730 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 4720 -670 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 4680 -700 0 0 {name=l167 lab=q}
C {lab_pin.sym} 4720 -700 0 1 {name=l168 lab=vss}
T {p0: leading phase i on the upper nand input, trailing phase qb on the lower} -400 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1320 0 0 {name=MPA0 L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1350 0 1 {name=l169 lab=na0}
C {lab_pin.sym} -380 1290 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} -420 1320 0 0 {name=l171 lab=i}
C {lab_pin.sym} -380 1320 0 1 {name=l172 lab=vdd}
T {weak pull-up sets most of the overlap (ss_cold crossing 0.68 vdd at 3 um)} -360 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 1320 0 0 {name=MPB0 L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1350 0 1 {name=l173 lab=na0}
C {lab_pin.sym} 470 1290 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 430 1320 0 0 {name=l175 lab=qb}
C {lab_pin.sym} 470 1320 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 1440 0 0 {name=MNA0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1410 0 1 {name=l177 lab=na0}
C {lab_pin.sym} -380 1470 0 1 {name=l178 lab=ns0}
C {lab_pin.sym} -420 1440 0 0 {name=l179 lab=i}
C {lab_pin.sym} -380 1440 0 1 {name=l180 lab=vss}
T {leading phase next to the output, so the pulse starts fast} -360 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1520 0 0 {name=MNB0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1490 0 1 {name=l181 lab=ns0}
C {lab_pin.sym} -380 1550 0 1 {name=l182 lab=vss}
C {lab_pin.sym} -420 1520 0 0 {name=l183 lab=qb}
C {lab_pin.sym} -380 1520 0 1 {name=l184 lab=vss}
T {every phase drives one upper and one lower input} -360 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1340 0 0 {name=MP1_0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l185 lab=pa0}
C {lab_pin.sym} 1320 1310 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 1280 1340 0 0 {name=l187 lab=na0}
C {lab_pin.sym} 1320 1340 0 1 {name=l188 lab=vdd}
T {strong p, weak n} 1340 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1460 0 0 {name=MN1_0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1430 0 1 {name=l189 lab=pa0}
C {lab_pin.sym} 1320 1490 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 1280 1460 0 0 {name=l191 lab=na0}
C {lab_pin.sym} 1320 1460 0 1 {name=l192 lab=vss}
T {skewed like every stage, the rise is fast} 1340 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2150 1340 0 0 {name=MP2_0 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 1370 0 1 {name=l193 lab=pb0}
C {lab_pin.sym} 2170 1310 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 2130 1340 0 0 {name=l195 lab=pa0}
C {lab_pin.sym} 2170 1340 0 1 {name=l196 lab=vdd}
T {p/n 1.7, its rising edge lags} 2190 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 1460 0 0 {name=MN2_0 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 1430 0 1 {name=l197 lab=pb0}
C {lab_pin.sym} 2170 1490 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 2130 1460 0 0 {name=l199 lab=pa0}
C {lab_pin.sym} 2170 1460 0 1 {name=l200 lab=vss}
T {strong n pulls the last gate down fast} 2190 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1340 0 0 {name=MP3_0 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1370 0 1 {name=l201 lab=p0}
C {lab_pin.sym} 3020 1310 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 2980 1340 0 0 {name=l203 lab=pb0}
C {lab_pin.sym} 3020 1340 0 1 {name=l204 lab=vdd}
T {fast rise into two 40 um switch gates, about 40 ps at tt} 3040 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1460 0 0 {name=MN3_0 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1430 0 1 {name=l205 lab=p0}
C {lab_pin.sym} 3020 1490 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 2980 1460 0 0 {name=l207 lab=pb0}
C {lab_pin.sym} 3020 1460 0 1 {name=l208 lab=vss}
T {weak n, slow fall, so adjacent pulses cross at 0.85 to 0.96 vdd} 3040 1440 0 0 0.2 0.2 {}
C {capa.sym} 3900 1400 0 0 {name=CW0 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3900 1370 0 0 {name=l209 lab=p0}
C {lab_pin.sym} 3900 1430 0 0 {name=l210 lab=vss}
T {wire load estimate, route to the quad gates} 3940 1390 0 0 0.2 0.2 {}
T {p90: leading phase q on the upper nand input, trailing phase i on the lower, sized as p0} -400 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1770 0 0 {name=MPA90 L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1800 0 1 {name=l211 lab=na90}
C {lab_pin.sym} -380 1740 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} -420 1770 0 0 {name=l213 lab=q}
C {lab_pin.sym} -380 1770 0 1 {name=l214 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 1770 0 0 {name=MPB90 L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1800 0 1 {name=l215 lab=na90}
C {lab_pin.sym} 470 1740 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 430 1770 0 0 {name=l217 lab=i}
C {lab_pin.sym} 470 1770 0 1 {name=l218 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 1890 0 0 {name=MNA90 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1860 0 1 {name=l219 lab=na90}
C {lab_pin.sym} -380 1920 0 1 {name=l220 lab=ns90}
C {lab_pin.sym} -420 1890 0 0 {name=l221 lab=q}
C {lab_pin.sym} -380 1890 0 1 {name=l222 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 1970 0 0 {name=MNB90 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1940 0 1 {name=l223 lab=ns90}
C {lab_pin.sym} -380 2000 0 1 {name=l224 lab=vss}
C {lab_pin.sym} -420 1970 0 0 {name=l225 lab=i}
C {lab_pin.sym} -380 1970 0 1 {name=l226 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1790 0 0 {name=MP1_90 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1820 0 1 {name=l227 lab=pa90}
C {lab_pin.sym} 1320 1760 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 1280 1790 0 0 {name=l229 lab=na90}
C {lab_pin.sym} 1320 1790 0 1 {name=l230 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1910 0 0 {name=MN1_90 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1880 0 1 {name=l231 lab=pa90}
C {lab_pin.sym} 1320 1940 0 1 {name=l232 lab=vss}
C {lab_pin.sym} 1280 1910 0 0 {name=l233 lab=na90}
C {lab_pin.sym} 1320 1910 0 1 {name=l234 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2150 1790 0 0 {name=MP2_90 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 1820 0 1 {name=l235 lab=pb90}
C {lab_pin.sym} 2170 1760 0 1 {name=l236 lab=vdd}
C {lab_pin.sym} 2130 1790 0 0 {name=l237 lab=pa90}
C {lab_pin.sym} 2170 1790 0 1 {name=l238 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2150 1910 0 0 {name=MN2_90 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 1880 0 1 {name=l239 lab=pb90}
C {lab_pin.sym} 2170 1940 0 1 {name=l240 lab=vss}
C {lab_pin.sym} 2130 1910 0 0 {name=l241 lab=pa90}
C {lab_pin.sym} 2170 1910 0 1 {name=l242 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1790 0 0 {name=MP3_90 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1820 0 1 {name=l243 lab=p90}
C {lab_pin.sym} 3020 1760 0 1 {name=l244 lab=vdd}
C {lab_pin.sym} 2980 1790 0 0 {name=l245 lab=pb90}
C {lab_pin.sym} 3020 1790 0 1 {name=l246 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1910 0 0 {name=MN3_90 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1880 0 1 {name=l247 lab=p90}
C {lab_pin.sym} 3020 1940 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 2980 1910 0 0 {name=l249 lab=pb90}
C {lab_pin.sym} 3020 1910 0 1 {name=l250 lab=vss}
C {capa.sym} 3900 1850 0 0 {name=CW90 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3900 1820 0 0 {name=l251 lab=p90}
C {lab_pin.sym} 3900 1880 0 0 {name=l252 lab=vss}
T {p180: leading phase ib on the upper nand input, trailing phase q on the lower, sized as p0} -400 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 2220 0 0 {name=MPA180 L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 2250 0 1 {name=l253 lab=na180}
C {lab_pin.sym} -380 2190 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} -420 2220 0 0 {name=l255 lab=ib}
C {lab_pin.sym} -380 2220 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 2220 0 0 {name=MPB180 L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2250 0 1 {name=l257 lab=na180}
C {lab_pin.sym} 470 2190 0 1 {name=l258 lab=vdd}
C {lab_pin.sym} 430 2220 0 0 {name=l259 lab=q}
C {lab_pin.sym} 470 2220 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 2340 0 0 {name=MNA180 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 2310 0 1 {name=l261 lab=na180}
C {lab_pin.sym} -380 2370 0 1 {name=l262 lab=ns180}
C {lab_pin.sym} -420 2340 0 0 {name=l263 lab=ib}
C {lab_pin.sym} -380 2340 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 2420 0 0 {name=MNB180 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 2390 0 1 {name=l265 lab=ns180}
C {lab_pin.sym} -380 2450 0 1 {name=l266 lab=vss}
C {lab_pin.sym} -420 2420 0 0 {name=l267 lab=q}
C {lab_pin.sym} -380 2420 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2240 0 0 {name=MP1_180 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2270 0 1 {name=l269 lab=pa180}
C {lab_pin.sym} 1320 2210 0 1 {name=l270 lab=vdd}
C {lab_pin.sym} 1280 2240 0 0 {name=l271 lab=na180}
C {lab_pin.sym} 1320 2240 0 1 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2360 0 0 {name=MN1_180 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2330 0 1 {name=l273 lab=pa180}
C {lab_pin.sym} 1320 2390 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 1280 2360 0 0 {name=l275 lab=na180}
C {lab_pin.sym} 1320 2360 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2150 2240 0 0 {name=MP2_180 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 2270 0 1 {name=l277 lab=pb180}
C {lab_pin.sym} 2170 2210 0 1 {name=l278 lab=vdd}
C {lab_pin.sym} 2130 2240 0 0 {name=l279 lab=pa180}
C {lab_pin.sym} 2170 2240 0 1 {name=l280 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2150 2360 0 0 {name=MN2_180 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 2330 0 1 {name=l281 lab=pb180}
C {lab_pin.sym} 2170 2390 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 2130 2360 0 0 {name=l283 lab=pa180}
C {lab_pin.sym} 2170 2360 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2240 0 0 {name=MP3_180 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2270 0 1 {name=l285 lab=p180}
C {lab_pin.sym} 3020 2210 0 1 {name=l286 lab=vdd}
C {lab_pin.sym} 2980 2240 0 0 {name=l287 lab=pb180}
C {lab_pin.sym} 3020 2240 0 1 {name=l288 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2360 0 0 {name=MN3_180 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2330 0 1 {name=l289 lab=p180}
C {lab_pin.sym} 3020 2390 0 1 {name=l290 lab=vss}
C {lab_pin.sym} 2980 2360 0 0 {name=l291 lab=pb180}
C {lab_pin.sym} 3020 2360 0 1 {name=l292 lab=vss}
C {capa.sym} 3900 2300 0 0 {name=CW180 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3900 2270 0 0 {name=l293 lab=p180}
C {lab_pin.sym} 3900 2330 0 0 {name=l294 lab=vss}
T {p270: leading phase qb on the upper nand input, trailing phase ib on the lower, sized as p0} -400 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 2670 0 0 {name=MPA270 L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 2700 0 1 {name=l295 lab=na270}
C {lab_pin.sym} -380 2640 0 1 {name=l296 lab=vdd}
C {lab_pin.sym} -420 2670 0 0 {name=l297 lab=qb}
C {lab_pin.sym} -380 2670 0 1 {name=l298 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 2670 0 0 {name=MPB270 L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 2700 0 1 {name=l299 lab=na270}
C {lab_pin.sym} 470 2640 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 430 2670 0 0 {name=l301 lab=ib}
C {lab_pin.sym} 470 2670 0 1 {name=l302 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 2790 0 0 {name=MNA270 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 2760 0 1 {name=l303 lab=na270}
C {lab_pin.sym} -380 2820 0 1 {name=l304 lab=ns270}
C {lab_pin.sym} -420 2790 0 0 {name=l305 lab=qb}
C {lab_pin.sym} -380 2790 0 1 {name=l306 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 2870 0 0 {name=MNB270 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 2840 0 1 {name=l307 lab=ns270}
C {lab_pin.sym} -380 2900 0 1 {name=l308 lab=vss}
C {lab_pin.sym} -420 2870 0 0 {name=l309 lab=ib}
C {lab_pin.sym} -380 2870 0 1 {name=l310 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2690 0 0 {name=MP1_270 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2720 0 1 {name=l311 lab=pa270}
C {lab_pin.sym} 1320 2660 0 1 {name=l312 lab=vdd}
C {lab_pin.sym} 1280 2690 0 0 {name=l313 lab=na270}
C {lab_pin.sym} 1320 2690 0 1 {name=l314 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2810 0 0 {name=MN1_270 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2780 0 1 {name=l315 lab=pa270}
C {lab_pin.sym} 1320 2840 0 1 {name=l316 lab=vss}
C {lab_pin.sym} 1280 2810 0 0 {name=l317 lab=na270}
C {lab_pin.sym} 1320 2810 0 1 {name=l318 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2150 2690 0 0 {name=MP2_270 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 2720 0 1 {name=l319 lab=pb270}
C {lab_pin.sym} 2170 2660 0 1 {name=l320 lab=vdd}
C {lab_pin.sym} 2130 2690 0 0 {name=l321 lab=pa270}
C {lab_pin.sym} 2170 2690 0 1 {name=l322 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2150 2810 0 0 {name=MN2_270 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 2780 0 1 {name=l323 lab=pb270}
C {lab_pin.sym} 2170 2840 0 1 {name=l324 lab=vss}
C {lab_pin.sym} 2130 2810 0 0 {name=l325 lab=pa270}
C {lab_pin.sym} 2170 2810 0 1 {name=l326 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2690 0 0 {name=MP3_270 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2720 0 1 {name=l327 lab=p270}
C {lab_pin.sym} 3020 2660 0 1 {name=l328 lab=vdd}
C {lab_pin.sym} 2980 2690 0 0 {name=l329 lab=pb270}
C {lab_pin.sym} 3020 2690 0 1 {name=l330 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2810 0 0 {name=MN3_270 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2780 0 1 {name=l331 lab=p270}
C {lab_pin.sym} 3020 2840 0 1 {name=l332 lab=vss}
C {lab_pin.sym} 2980 2810 0 0 {name=l333 lab=pb270}
C {lab_pin.sym} 3020 2810 0 1 {name=l334 lab=vss}
C {capa.sym} 3900 2750 0 0 {name=CW270 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3900 2720 0 0 {name=l335 lab=p270}
C {lab_pin.sym} 3900 2780 0 0 {name=l336 lab=vss}
C {capa.sym} 3100 -400 0 0 {name=CWCKP m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3100 -430 0 0 {name=l337 lab=ck_p}
C {lab_pin.sym} 3100 -370 0 0 {name=l338 lab=vss}
T {wire load estimate, clock spine} 3140 -410 0 0 0.2 0.2 {}
C {capa.sym} 3500 -400 0 0 {name=CWCKN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 -430 0 0 {name=l339 lab=ck_n}
C {lab_pin.sym} 3500 -370 0 0 {name=l340 lab=vss}
C {capa.sym} 3100 100 0 0 {name=CWI m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3100 70 0 0 {name=l341 lab=i}
C {lab_pin.sym} 3100 130 0 0 {name=l342 lab=vss}
T {wire load estimate, phase nets} 3140 90 0 0 0.2 0.2 {}
C {capa.sym} 3500 100 0 0 {name=CWIB m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 70 0 0 {name=l343 lab=ib}
C {lab_pin.sym} 3500 130 0 0 {name=l344 lab=vss}
C {capa.sym} 3900 100 0 0 {name=CWQ m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3900 70 0 0 {name=l345 lab=q}
C {lab_pin.sym} 3900 130 0 0 {name=l346 lab=vss}
C {capa.sym} 4300 100 0 0 {name=CWQB m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4300 70 0 0 {name=l347 lab=qb}
C {lab_pin.sym} 4300 130 0 0 {name=l348 lab=vss}
