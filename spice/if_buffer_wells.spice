* Follower p-well to deep n-well junctions of if_buffer, for simulation only

* The corner library lacks the two multipliers of the kit's RF junction card.
* 0.982 times its p-well factor gives the kit's own tt, ss and ff area values;
* the perimeter one only scales a branch of 1e-18 um2 and keeps its tt value.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {0.982 * sw_func_pw_dnw_cj}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = 0.96304

* Anodes on the follower outputs (each well is tied to its source), cathodes on vdd.
* Magic extracts no such device, so spice/doubal.spice and the compared cell leave them out.
.subckt if_buffer_wells vdd out_p out_n
xd1 out_p vdd sky130_fd_pr__model__parasitic__rf_diode_pw2dn area=460.94 perim=96.24
xd2 out_n vdd sky130_fd_pr__model__parasitic__rf_diode_pw2dn area=460.94 perim=96.24
.ends if_buffer_wells
