* coupling as Magic extracts it flat: top plate first, a resistor of the 0.69 um unit
X0 in gate sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X1 bias gate vss sky130_fd_pr__res_high_po_0p69 l=30
C0 in gate 35.8378f
C1 gate vss 9.76805f
