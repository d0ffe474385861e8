* Probes of the drawn Gm pair: a kit device beside the bench for each Gm device, its
* terminals driven by the voltages of the real one, so that its operating point (vdsat, gm, id)
* stands for the real device's once the core is an extracted netlist with renumbered fingers.
* Each probe sits between its own sources and ground and loads no node of the mixer.

.param gm_ad = 'int((20+1)/2) * 10 * 0.29'
.param gm_as = 'int((20+2)/2) * 10 * 0.29'
.param gm_pd = '2*int((20+1)/2) * (10 + 0.29)'
.param gm_ps = '2*int((20+2)/2) * (10 + 0.29)'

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
