* Probes of the drawn core: a kit device beside the bench for each Gm and quad device, its
* terminals driven by the voltages of the real one, so that its operating point (vdsat, gm, id)
* stands for the real device's once the core is an extracted netlist with renumbered fingers.
* Each probe sits between its own sources and ground and loads no node of the mixer.

.param gm_ad = 'int((20+1)/2) * 10 * 0.29'
.param gm_as = 'int((20+2)/2) * 10 * 0.29'
.param gm_pd = '2*int((20+1)/2) * (10 + 0.29)'
.param gm_ps = '2*int((20+2)/2) * (10 + 0.29)'
.param quad_ad = 'int((8+1)/2) * 5 * 0.29'
.param quad_as = 'int((8+2)/2) * 5 * 0.29'
.param quad_pd = '2*int((8+1)/2) * (5 + 0.29)'
.param quad_ps = '2*int((8+2)/2) * (5 + 0.29)'

* Gm devices M1 (gate_p) and M2 (gate_n), sources at src_p and src_n, bodies on vss
egm_p_d gm_p_d 0 xdut.gm_p xdut.xgm.src_p 1
egm_p_g gm_p_g 0 xdut.gate_p xdut.xgm.src_p 1
egm_p_b gm_p_b 0 0 xdut.xgm.src_p 1
xprobe_gm_p gm_p_d gm_p_g 0 gm_p_b sky130_fd_pr__nfet_01v8 L=0.25 W=200 nf=20
+ ad={gm_ad} as={gm_as} pd={gm_pd} ps={gm_ps} nrd='0.29/200' nrs='0.29/200' sa=0 sb=0 sd=0

egm_n_d gm_n_d 0 xdut.gm_n xdut.xgm.src_n 1
egm_n_g gm_n_g 0 xdut.gate_n xdut.xgm.src_n 1
egm_n_b gm_n_b 0 0 xdut.xgm.src_n 1
xprobe_gm_n gm_n_d gm_n_g 0 gm_n_b sky130_fd_pr__nfet_01v8 L=0.25 W=200 nf=20
+ ad={gm_ad} as={gm_as} pd={gm_pd} ps={gm_ps} nrd='0.29/200' nrs='0.29/200' sa=0 sb=0 sd=0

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
