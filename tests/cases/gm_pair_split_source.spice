* gm_pair whose gate_p fingers end on two different source nets
.subckt gm_pair vdd vss gate_p gate_n vbn vbp out_p out_n
X0 src_p gate_p out_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.25
X1 out_p gate_p src_q vss sky130_fd_pr__nfet_01v8 w=10 l=0.25
X2 src_n gate_n out_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.25
.ends
