* coupling network for the finger merge: a MIM cap into a gate, biased through a narrow resistor
.subckt coupling in gate bias vss
XC1 in gate sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XR1 gate bias vss sky130_fd_pr__res_high_po W=0.69 L=30 mult=1 m=1
.ends
