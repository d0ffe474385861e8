v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -310 0 0 {name=p7 lab=pd}
C {opin.sym} -600 -280 0 0 {name=p3 lab=vbn}
C {opin.sym} -600 -250 0 0 {name=p6 lab=vbp}
C {opin.sym} -600 -220 0 0 {name=p4 lab=vcm}
C {opin.sym} -600 -160 0 0 {name=p5 lab=vbuf}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
W=3.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=core_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=core_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {unit side of the K = 4 pair, width trimmed for 25 uA at tt} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2
W=14
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=core_p}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=core_n}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=core_rb}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {K = 4, four fingers of MN1} 460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 300 0 0 {name=RB1
W=5.73
L=10.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 270 0 1 {name=l9 lab=core_rb}
C {lab_pin.sym} 420 330 0 1 {name=l10 lab=rb1}
C {lab_pin.sym} 400 300 0 0 {name=l11 lab=vss}
T {RB, five load units in series (650 ohm each), so current tracks RL} 460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 580 300 0 0 {name=RB2
W=5.73
L=10.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 580 270 0 1 {name=l12 lab=rb1}
C {lab_pin.sym} 580 330 0 1 {name=l13 lab=rb2}
C {lab_pin.sym} 560 300 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 740 300 0 0 {name=RB3
W=5.73
L=10.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 740 270 0 1 {name=l15 lab=rb2}
C {lab_pin.sym} 740 330 0 1 {name=l16 lab=rb3}
C {lab_pin.sym} 720 300 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=RB4
W=5.73
L=10.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 270 0 1 {name=l18 lab=rb3}
C {lab_pin.sym} 900 330 0 1 {name=l19 lab=rb4}
C {lab_pin.sym} 880 300 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1060 300 0 0 {name=RB5
W=5.73
L=10.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1060 270 0 1 {name=l21 lab=rb4}
C {lab_pin.sym} 1060 330 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1040 300 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1
W=40
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l25 lab=core_p}
C {lab_pin.sym} 20 -370 0 1 {name=l26 lab=core_n}
C {lab_pin.sym} 20 -400 0 1 {name=l27 lab=vdd}
T {mirror top, wide at L 0.5 to keep |Vgs| low at ss_cold} 60 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP2
W=40
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -430 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l29 lab=core_p}
C {lab_pin.sym} 220 -370 0 1 {name=l30 lab=core_p}
C {lab_pin.sym} 220 -400 0 1 {name=l31 lab=vdd}
T {diode of the mirror} 260 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP3
W=40
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -430 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l33 lab=core_p}
C {lab_pin.sym} 420 -370 0 1 {name=l34 lab=vbn}
C {lab_pin.sym} 420 -400 0 1 {name=l35 lab=vdd}
T {25 uA into the vbn reference} 460 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP4
W=160
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -430 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l37 lab=core_p}
C {lab_pin.sym} 620 -370 0 1 {name=l38 lab=vcm}
C {lab_pin.sym} 620 -400 0 1 {name=l39 lab=vdd}
T {100 uA into the Gm replica, sized to charge the gate caps in time} 660 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MP5
W=160
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -430 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l41 lab=core_p}
C {lab_pin.sym} 820 -370 0 1 {name=l42 lab=vbuf}
C {lab_pin.sym} 820 -400 0 1 {name=l43 lab=vdd}
T {100 uA into the follower replica, as MP4, to refill the follower gates (2 x 5 pF) in a few hundred ns at wake} 860 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MREF
W=5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l44 lab=vbn}
C {lab_pin.sym} 780 0 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 820 30 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l47 lab=vss}
T {vbn reference, 5 uA per um at L 0.5} 860 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MRC
W=20
L=0.25
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l48 lab=vcm}
C {lab_pin.sym} 1180 0 0 0 {name=l49 lab=vcm}
C {lab_pin.sym} 1220 30 0 1 {name=l50 lab=replica_source}
C {lab_pin.sym} 1220 0 0 1 {name=l51 lab=vss}
T {M1 over 10, same current density and body bias} 1260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 300 0 0 {name=RRE
W=1
L=2.55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 270 0 1 {name=l52 lab=replica_source}
C {lab_pin.sym} 1220 330 0 1 {name=l53 lab=replica_tail}
C {lab_pin.sym} 1200 300 0 0 {name=l54 lab=vss}
T {10 x RE, 1 kohm} 1260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 500 0 0 {name=RTL
W=1
L=6.0
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1220 470 0 1 {name=l55 lab=replica_tail}
C {lab_pin.sym} 1220 530 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1200 500 0 0 {name=l57 lab=vss}
T {stands for 0.25 V of tail Vds, scales with the tail Vdsat} 1260 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MRB
W=30
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l58 lab=vbuf}
C {lab_pin.sym} 1580 0 0 0 {name=l59 lab=vbuf}
C {lab_pin.sym} 1620 30 0 1 {name=l60 lab=follower_source}
C {lab_pin.sym} 1620 0 0 1 {name=l61 lab=follower_source}
T {follower over 10, eight fingers at the follower's current density, body on source as in deep n-well} 1660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MSP
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -430 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1980 -400 0 0 {name=l66 lab=pd}
C {lab_pin.sym} 2020 -370 0 1 {name=l67 lab=startup}
C {lab_pin.sym} 2020 -400 0 1 {name=l68 lab=vdd}
T {weak pull-up, about 1 uA, off while pd is high} 2060 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MSN
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 1 {name=l69 lab=startup}
C {lab_pin.sym} 1980 0 0 0 {name=l70 lab=core_n}
C {lab_pin.sym} 2020 30 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l72 lab=vss}
T {pulls the start-up gate low once the core runs} 2060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MST
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 1 {name=l73 lab=core_p}
C {lab_pin.sym} 2380 0 0 0 {name=l74 lab=startup}
C {lab_pin.sym} 2420 30 0 1 {name=l75 lab=kick}
C {lab_pin.sym} 2420 0 0 1 {name=l76 lab=vss}
T {start-up, pulls core_p low from the zero state, off when running} 2460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNB L=0.5 W=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l_MNB_d lab=vbp}
C {lab_pin.sym} 2780 0 0 0 {name=l_MNB_g lab=vbn}
C {lab_pin.sym} 2820 30 0 1 {name=l_MNB_s lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l_MNB_b lab=vss}
T {Gm side current over 16, 62.5 uA at tt, so the bleed tracks the tail} 2860 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=MPD L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 1 {name=l_MPD_d lab=vdd}
C {lab_pin.sym} 2780 -400 0 0 {name=l_MPD_g lab=vbp}
C {lab_pin.sym} 2820 -370 0 1 {name=l_MPD_s lab=vbp}
C {lab_pin.sym} 2820 -400 0 1 {name=l_MPD_b lab=vdd}
T {one bleeder finger, diode of the 16 x bleeder mirror} 2860 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1620 300 0 0 {name=RBUF1
W=2.85
L=8.95
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1620 270 0 1 {name=l_RBUF1_p lab=follower_source}
C {lab_pin.sym} 1620 330 0 1 {name=l_RBUF1_m lab=rbuf1}
C {lab_pin.sym} 1600 300 0 0 {name=l_RBUF1_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1780 300 0 0 {name=RBUF2
W=2.85
L=8.95
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1780 270 0 1 {name=l_RBUF2_p lab=rbuf1}
C {lab_pin.sym} 1780 330 0 1 {name=l_RBUF2_m lab=rbuf2}
C {lab_pin.sym} 1760 300 0 0 {name=l_RBUF2_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1940 300 0 0 {name=RBUF3
W=2.85
L=8.95
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1940 270 0 1 {name=l_RBUF3_p lab=rbuf2}
C {lab_pin.sym} 1940 330 0 1 {name=l_RBUF3_m lab=rbuf3}
C {lab_pin.sym} 1920 300 0 0 {name=l_RBUF3_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 300 0 0 {name=RBUF4
W=2.85
L=8.95
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 270 0 1 {name=l_RBUF4_p lab=rbuf3}
C {lab_pin.sym} 2100 330 0 1 {name=l_RBUF4_m lab=rbuf4}
C {lab_pin.sym} 2080 300 0 0 {name=l_RBUF4_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2260 300 0 0 {name=RBUF5
W=2.85
L=8.95
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2260 270 0 1 {name=l_RBUF5_p lab=rbuf4}
C {lab_pin.sym} 2260 330 0 1 {name=l_RBUF5_m lab=vss}
C {lab_pin.sym} 2240 300 0 0 {name=l_RBUF5_b lab=vss}
T {puts the follower source near 0.55 V at tt with 100 uA, scales with the sink Vdsat; five W 2.85 units, L trimmed for vbuf} 1660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MSS
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 370 0 1 {name=l_MSS_d lab=kick}
C {lab_pin.sym} 2380 400 0 0 {name=l_MSS_g lab=pd_b}
C {lab_pin.sym} 2420 430 0 1 {name=l_MSS_s lab=vss}
C {lab_pin.sym} 2420 400 0 1 {name=l_MSS_b lab=vss}
T {kick switch, twice MST so the kick keeps its strength; open while pd is high} 2460 350 0 0 0.2 0.2 {}
T {Power-down: pd high pulls core_n and vbn to vss and core_p to vdd, so every mirror and the bleeder reference stop} 3200 -50 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=MPI
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3220 -430 0 1 {name=l_MPI_s lab=vdd}
C {lab_pin.sym} 3180 -400 0 0 {name=l_MPI_g lab=pd}
C {lab_pin.sym} 3220 -370 0 1 {name=l_MPI_d lab=pd_b}
C {lab_pin.sym} 3220 -400 0 1 {name=l_MPI_b lab=vdd}
T {inverter for pd_b, drives two small gates only} 3260 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MNI
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3220 -30 0 1 {name=l_MNI_d lab=pd_b}
C {lab_pin.sym} 3180 0 0 0 {name=l_MNI_g lab=pd}
C {lab_pin.sym} 3220 30 0 1 {name=l_MNI_s lab=vss}
C {lab_pin.sym} 3220 0 0 1 {name=l_MNI_b lab=vss}
T {inverter for pd_b} 3260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -400 0 0 {name=MDP
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3620 -430 0 1 {name=l_MDP_s lab=vdd}
C {lab_pin.sym} 3580 -400 0 0 {name=l_MDP_g lab=pd_b}
C {lab_pin.sym} 3620 -370 0 1 {name=l_MDP_d lab=core_p}
C {lab_pin.sym} 3620 -400 0 1 {name=l_MDP_b lab=vdd}
T {pulls core_p to vdd; the core stops with core_n, so W 1 carries only leakage} 3660 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MDN
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3620 -30 0 1 {name=l_MDN_d lab=core_n}
C {lab_pin.sym} 3580 0 0 0 {name=l_MDN_g lab=pd}
C {lab_pin.sym} 3620 30 0 1 {name=l_MDN_s lab=vss}
C {lab_pin.sym} 3620 0 0 1 {name=l_MDN_b lab=vss}
T {holds core_n at vss; turns the core off against the 25 uA of MP1, off-state leakage far under 0.1 % of it at L 0.5} 3660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MDV
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4020 -30 0 1 {name=l_MDV_d lab=vbn}
C {lab_pin.sym} 3980 0 0 0 {name=l_MDV_g lab=pd}
C {lab_pin.sym} 4020 30 0 1 {name=l_MDV_s lab=vss}
C {lab_pin.sym} 4020 0 0 1 {name=l_MDV_b lab=vss}
T {empties the tail and sink gates on vbn within about 10 ns} 4060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=MSD
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4020 370 0 1 {name=l_MSD_d lab=startup}
C {lab_pin.sym} 3980 400 0 0 {name=l_MSD_g lab=pd}
C {lab_pin.sym} 4020 430 0 1 {name=l_MSD_s lab=vss}
C {lab_pin.sym} 4020 400 0 1 {name=l_MSD_b lab=vss}
T {holds the start-up node at vss while pd is high; without it the channel charge of MSP's long gate lifts the node a diode above vdd when pd rises} 4060 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3100 -400 0 0 {name=RREP1
W=1
L=9.65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3100 -430 0 1 {name=l_RREP1_p lab=vdd}
C {lab_pin.sym} 3100 -370 0 1 {name=l_RREP1_m lab=rrep1}
C {lab_pin.sym} 3080 -400 0 0 {name=l_RREP1_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3260 -400 0 0 {name=RREP2
W=1
L=9.65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3260 -430 0 1 {name=l_RREP2_p lab=rrep1}
C {lab_pin.sym} 3260 -370 0 1 {name=l_RREP2_m lab=rrep2}
C {lab_pin.sym} 3240 -400 0 0 {name=l_RREP2_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3420 -400 0 0 {name=RREP3
W=1
L=9.65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3420 -430 0 1 {name=l_RREP3_p lab=rrep2}
C {lab_pin.sym} 3420 -370 0 1 {name=l_RREP3_m lab=rrep3}
C {lab_pin.sym} 3400 -400 0 0 {name=l_RREP3_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3580 -400 0 0 {name=RREP4
W=1
L=9.65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3580 -430 0 1 {name=l_RREP4_p lab=rrep3}
C {lab_pin.sym} 3580 -370 0 1 {name=l_RREP4_m lab=rrep4}
C {lab_pin.sym} 3560 -400 0 0 {name=l_RREP4_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3740 -400 0 0 {name=RREP5
W=1
L=9.65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3740 -430 0 1 {name=l_RREP5_p lab=rrep4}
C {lab_pin.sym} 3740 -370 0 1 {name=l_RREP5_m lab=rrep5}
C {lab_pin.sym} 3720 -400 0 0 {name=l_RREP5_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3900 -400 0 0 {name=RREP6
W=1
L=9.65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3900 -430 0 1 {name=l_RREP6_p lab=rrep5}
C {lab_pin.sym} 3900 -370 0 1 {name=l_RREP6_m lab=rrep6}
C {lab_pin.sym} 3880 -400 0 0 {name=l_RREP6_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4060 -400 0 0 {name=RREP7
W=1
L=9.65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4060 -430 0 1 {name=l_RREP7_p lab=rrep6}
C {lab_pin.sym} 4060 -370 0 1 {name=l_RREP7_m lab=rrep7}
C {lab_pin.sym} 4040 -400 0 0 {name=l_RREP7_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4220 -400 0 0 {name=RREP8
W=1
L=9.65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4220 -430 0 1 {name=l_RREP8_p lab=rrep7}
C {lab_pin.sym} 4220 -370 0 1 {name=l_RREP8_m lab=rrep8}
C {lab_pin.sym} 4200 -400 0 0 {name=l_RREP8_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4380 -400 0 0 {name=RREP9
W=1
L=9.65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4380 -430 0 1 {name=l_RREP9_p lab=rrep8}
C {lab_pin.sym} 4380 -370 0 1 {name=l_RREP9_m lab=rrep9}
C {lab_pin.sym} 4360 -400 0 0 {name=l_RREP9_b lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4540 -400 0 0 {name=RREP10
W=1
L=9.65
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4540 -430 0 1 {name=l_RREP10_p lab=rrep9}
C {lab_pin.sym} 4540 -370 0 1 {name=l_RREP10_m lab=vbp}
C {lab_pin.sym} 4520 -400 0 0 {name=l_RREP10_b lab=vss}
T {takes the diode Vsg over 36 kohm, so the quad keeps 16 Vsg/RREP, near 0.6 mA, and RL drops near 0.55 V; 107 um drawn as 10 units, L trimmed for the 9 extra heads} 3140 -450 0 0 0.2 0.2 {}
