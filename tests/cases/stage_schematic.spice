* small stage for the finger merge: a two-finger pair device, a tail, two series load units
.subckt stage vdd vss in out
XM1 out in mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 mid vdd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
XR1 top vdd vss sky130_fd_pr__res_high_po W=5.73 L=6.66 mult=1 m=1
XR2 out top vss sky130_fd_pr__res_high_po W=5.73 L=6.66 mult=1 m=1
.ends
