* stage as Magic extracts it flat: one finger a device, the second finger turned round, a dummy
X0 a_10_20# in out vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X1 out in a_10_20# vss sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=9 ps=8 w=5 l=0.15
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15
X3 a_10_20# vdd vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.5
X4 a_30_40# out vss sky130_fd_pr__res_high_po_5p73 l=6.66
X5 vdd a_30_40# vss sky130_fd_pr__res_high_po_5p73 l=6.66
C0 out in 2f
C1 a_10_20# vss 3.5f
C2 a_30_40# a_30_40# 1f
