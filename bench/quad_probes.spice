* Probes of the drawn quad, as bench/gm_probes.spice does for the Gm pair

.param quad_ad = 'int((8+1)/2) * 5 * 0.29'
.param quad_as = 'int((8+2)/2) * 5 * 0.29'
.param quad_pd = '2*int((8+1)/2) * (5 + 0.29)'
.param quad_ps = '2*int((8+2)/2) * (5 + 0.29)'

* Quad devices: M1 and M2 take the gm_p side, M3 and M4 the gm_n side
equad_1_d quad_1_d 0 xdut.mix_p xdut.gm_p 1
equad_1_g quad_1_g 0 xdut.lo_gate_p xdut.gm_p 1
equad_2_d quad_2_d 0 xdut.mix_n xdut.gm_p 1
equad_2_g quad_2_g 0 xdut.lo_gate_n xdut.gm_p 1
equad_p_b quad_p_b 0 0 xdut.gm_p 1
xprobe_quad_1 quad_1_d quad_1_g 0 quad_p_b sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8
+ ad={quad_ad} as={quad_as} pd={quad_pd} ps={quad_ps} nrd='0.29/40' nrs='0.29/40' sa=0 sb=0 sd=0
xprobe_quad_2 quad_2_d quad_2_g 0 quad_p_b sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8
+ ad={quad_ad} as={quad_as} pd={quad_pd} ps={quad_ps} nrd='0.29/40' nrs='0.29/40' sa=0 sb=0 sd=0

equad_3_d quad_3_d 0 xdut.mix_n xdut.gm_n 1
equad_3_g quad_3_g 0 xdut.lo_gate_p xdut.gm_n 1
equad_4_d quad_4_d 0 xdut.mix_p xdut.gm_n 1
equad_4_g quad_4_g 0 xdut.lo_gate_n xdut.gm_n 1
equad_n_b quad_n_b 0 0 xdut.gm_n 1
xprobe_quad_3 quad_3_d quad_3_g 0 quad_n_b sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8
+ ad={quad_ad} as={quad_as} pd={quad_pd} ps={quad_ps} nrd='0.29/40' nrs='0.29/40' sa=0 sb=0 sd=0
xprobe_quad_4 quad_4_d quad_4_g 0 quad_n_b sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8
+ ad={quad_ad} as={quad_as} pd={quad_pd} ps={quad_ps} nrd='0.29/40' nrs='0.29/40' sa=0 sb=0 sd=0
