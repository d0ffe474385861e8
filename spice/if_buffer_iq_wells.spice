* Follower p-well to deep n-well junctions of if_buffer_iq, for simulation only

* The corner library lacks the two multipliers of the kit's RF junction card (see if_buffer_wells.spice).
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {0.982 * sw_func_pw_dnw_cj}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = 0.96304

* The followers are if_buffer's own device (W 300, L 0.5, ten 30 um fingers), so each well takes the
* drawn well of if_buffer: 34.9 um by 13.2 um. Anodes on the outputs, cathodes on vdd.
.subckt if_buffer_iq_wells vdd out_p out_n
xd1 out_p vdd sky130_fd_pr__model__parasitic__rf_diode_pw2dn area=460.94 perim=96.24
xd2 out_n vdd sky130_fd_pr__model__parasitic__rf_diode_pw2dn area=460.94 perim=96.24
.ends if_buffer_iq_wells
