* probe copies of a small cell, one of them drawn at the wrong width
.subckt pair out gate vss
XM1 out gate vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=200 nf=20 ad=1 as=1
+ pd=1 ps=1
.ends
xprobe_good d g 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=200 nf=20
xprobe_wide d g 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=240
+ nf=20
