* Doubal I/Q top level: one Gm pair into eight switches driven by four 25 % LO pulses

.subckt doubal_iq vdd vss rf_p rf_n lo2_p lo2_n ifi_p ifi_n ifq_p ifq_n
* bias is shared with doubal; the variant has no power-down of its own yet, so pd stays low
xbias vdd vss vss vbn vbp vcm vbuf bias
xrf rf_p rf_n vcm gate_p gate_n vss rf_input
xgm vdd vss gate_p gate_n vbn vbp gm_p gm_n gm_pair
xlo vdd vss lo2_p lo2_n ck_p ck_n lo_limiter_2x
xquadrature vdd vss ck_p ck_n p0 p90 p180 p270 lo_quadrature
xquad vdd vss gm_p gm_n p0 p90 p180 p270 mix_ip mix_in mix_qp mix_qn quad_iq
xbuf_i vdd vss vbn vbuf mix_ip mix_in ifi_p ifi_n if_buffer_iq
xbuf_q vdd vss vbn vbuf mix_qp mix_qn ifq_p ifq_n if_buffer_iq
.ends doubal_iq
