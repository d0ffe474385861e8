* Doubal top level: double-balanced Gilbert-cell downconversion mixer

.subckt doubal vdd vss pd rf_p rf_n lo_p lo_n if_p if_n
xbias vdd vss pd vbn vbp vcm vbuf bias
xrf rf_p rf_n vcm gate_p gate_n vss rf_input
xgm vdd vss gate_p gate_n vbn vbp gm_p gm_n gm_pair
xquad vdd vss gm_p gm_n lo_gate_p lo_gate_n mix_p mix_n quad
xlo vdd vss pd lo_p lo_n lo_gate_p lo_gate_n lo_limiter
xbuf vdd vss pd vbn vbuf mix_p mix_n if_p if_n if_buffer
.ends doubal
