* gm_pair with RE shorted, as extracted: the pair's sources sit on the tail
.subckt gm_pair vdd vss gate_p gate_n vbn vbp out_p out_n
X0 tail gate_p out_p vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.25
X1 out_p gate_p tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.25
X2 tail gate_n out_n vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.25
X3 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X4 tail tail vss sky130_fd_pr__res_high_po_5p73 l=2.24
X5 out_p vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
.ends
