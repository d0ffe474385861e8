* iq_channel: gain, quadrature, image rejection and compression of the I/Q channels, LO pulses from the bench

.include spice/if_buffer_iq_wells.spice

* -40 dBm available from 200 ohm differential is 12.65 mV peak EMF, -18 dBm is 159.2 mV
.param rf_emf = 12.649m
.param rf_large = 159.24m
.csparam rf_large = {rf_large}
.param f_rf = 433.92e6
.csparam f_rf = {f_rf}
.param f_lo = 423.22e6
.csparam f_lo = {f_lo}
.param t_lo = {1/f_lo}
.param edge = 50p

* Each pulse rises 30 ps before its neighbour starts to fall, so that with 50 ps edges the two cross at 0.8 vdd
.param lead = 30p

* two IF periods after the settling time
.param t_settle = 0.1u
.param t_stop = {t_settle + 2/10.7e6}
.csparam t_settle = {t_settle}
.csparam t_stop = {t_stop}

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

vrf_p rf_src_p 0 dc 0 sin(0 {rf_emf/2} {f_rf})
vrf_n rf_src_n 0 dc 0 sin(0 {-rf_emf/2} {f_rf})
rrf_p rf_src_p rf_p 100
rrf_n rf_src_n rf_n 100

* LO pulses, p0 p90 p180 p270 in turn. Each one is written as its low phase, so that all four
* sit high at the operating point: the eight switches are then on together and every load
* carries exactly its mean current, which keeps the start of the transient near its settled state.
vp0 p0_src 0 pulse({vdd} 0 {t_lo/4 + lead} {edge} {edge} {3*t_lo/4 - lead - edge} {t_lo})
vp90 p90_src 0 pulse({vdd} 0 {t_lo/2 + lead} {edge} {edge} {3*t_lo/4 - lead - edge} {t_lo})
vp180 p180_src 0 pulse({vdd} 0 {3*t_lo/4 + lead} {edge} {edge} {3*t_lo/4 - lead - edge} {t_lo})
vp270 p270_src 0 pulse({vdd} 0 {t_lo + lead} {edge} {edge} {3*t_lo/4 - lead - edge} {t_lo})
rp0 p0_src p0 30
rp90 p90_src p90 30
rp180 p180_src p180 30
rp270 p270_src p270 30

xbias vdd 0 0 vbn vbp vcm vbuf bias
xrf rf_p rf_n vcm gate_p gate_n 0 rf_input
xgm vdd 0 gate_p gate_n vbn vbp gm_p gm_n gm_pair
xquad vdd 0 gm_p gm_n p0 p90 p180 p270 ip in qp qn quad_iq
xbufi vdd 0 vbn vbuf ip in ifi_p ifi_n if_buffer_iq
xbufq vdd 0 vbn vbuf qp qn ifq_p ifq_n if_buffer_iq
xwellsi vdd ifi_p ifi_n if_buffer_iq_wells
xwellsq vdd ifq_p ifq_n if_buffer_iq_wells

* IF loads: 1 kohm in parallel with 2 pF, differential
rloadi ifi_p ifi_n 1k
cloadi ifi_p ifi_n 2p
rloadq ifq_p ifq_n 1k
cloadq ifq_p ifq_n 2p

.control
set num_threads=1
save vdd ip in qp qn ifi_p ifi_n ifq_p ifq_n i(vsupply) p0 p90 p180 p270
save @m.xquad.xm1.msky130_fd_pr__nfet_01v8[id] @m.xquad.xm2.msky130_fd_pr__nfet_01v8[id]
save @m.xquad.xm3.msky130_fd_pr__nfet_01v8[id] @m.xquad.xm4.msky130_fd_pr__nfet_01v8[id]
save @m.xquad.xm5.msky130_fd_pr__nfet_01v8[id] @m.xquad.xm6.msky130_fd_pr__nfet_01v8[id]
save @m.xquad.xm7.msky130_fd_pr__nfet_01v8[id] @m.xquad.xm8.msky130_fd_pr__nfet_01v8[id]
save @m.xbufi.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xbufi.xm4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xbufq.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xbufq.xm4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xbufi.xm3.msky130_fd_pr__nfet_01v8[id] @m.xbufi.xm4.msky130_fd_pr__nfet_01v8[id]
save @m.xbufq.xm3.msky130_fd_pr__nfet_01v8[id] @m.xbufq.xm4.msky130_fd_pr__nfet_01v8[id]
save @m.xbufi.xm1.msky130_fd_pr__nfet_01v8[id] @m.xbufi.xm2.msky130_fd_pr__nfet_01v8[id]
save @m.xbufq.xm1.msky130_fd_pr__nfet_01v8[id] @m.xbufq.xm2.msky130_fd_pr__nfet_01v8[id]

tran 10p $&t_stop $&t_settle 25p
linearize
let rf_emf = 2*@vrf_p[sin][1]

* Lock-in over two IF periods. The fit takes a straight line out along with the tone, since the
* coupling caps still drift from the start; the line is orthogonal to the cosine but not to the sine.
let t_window = time - time[0]
let omega_if = 2*pi*10.7e6
let cosine = cos(omega_if*t_window)
let sine = sin(omega_if*t_window)
let t_centred = t_window - mean(t_window)
let s11 = mean(sine*sine)
let s12 = mean(sine*t_centred)
let s22 = mean(t_centred*t_centred)
let det = s11*s22 - s12^2

* I and Q phasors, a = A cos(phi) and b = A sin(phi) of A cos(omega t + phi)
let v_i = v(ifi_p) - v(ifi_n)
let v_q = v(ifq_p) - v(ifq_n)
let a_i = 2*mean(v_i*cosine)
let b_i = (mean(v_i*t_centred)*s12 - mean(v_i*sine)*s22)/det
let a_q = 2*mean(v_q*cosine)
let b_q = (mean(v_q*t_centred)*s12 - mean(v_q*sine)*s22)/det
let gain_i_db = 20*log10(sqrt(a_i^2 + b_i^2)/rf_emf)
let gain_q_db = 20*log10(sqrt(a_q^2 + b_q^2)/rf_emf)
let gain_mismatch_db = abs(gain_i_db - gain_q_db)
echo "gain_i_db = $&gain_i_db"
echo "gain_q_db = $&gain_q_db"
echo "gain_mismatch_db = $&gain_mismatch_db"

* With the RF above the LO, Q leads I by 90 degrees; a positive error is Q leading by more.
let phase_q_deg = 180/pi*ph((a_q + j(b_q))/(a_i + j(b_i)))
let phase_error_deg = phase_q_deg - 90
echo "phase_error_deg = $&phase_error_deg"

* wanted sideband I - jQ, image I + jQ
let wanted = sqrt((a_i + b_q)^2 + (b_i - a_q)^2)
let image = sqrt((a_i - b_q)^2 + (b_i + a_q)^2)
let image_rejection_db = 20*log10(wanted/image)
echo "image_rejection_db = $&image_rejection_db"

let power_mw = 1000*mean(v(vdd)*(-i(vsupply)))
echo "power_mw = $&power_mw"

* IF pole of the load nodes, from the phase of their differential impedance at 10.7 MHz
let i_load = @m.xquad.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xquad.xm7.msky130_fd_pr__nfet_01v8[id] - @m.xquad.xm3.msky130_fd_pr__nfet_01v8[id] - @m.xquad.xm5.msky130_fd_pr__nfet_01v8[id]
let v_load = v(ip) - v(in)
let v_phasor = 2*mean(v_load*cosine) + j((mean(v_load*t_centred)*s12 - mean(v_load*sine)*s22)/det)
let i_phasor = 2*mean(i_load*cosine) + j((mean(i_load*t_centred)*s12 - mean(i_load*sine)*s22)/det)
let z_load = v_phasor/i_phasor
let if_pole_mhz = 10.7/tan(pi - ph(z_load))
echo "if_pole_mhz = $&if_pole_mhz"

* mean drop and 2 f_LO common-mode ripple of the I loads
let load_drop_v = mean(v(vdd) - v(ip))
echo "load_drop_v = $&load_drop_v"
let v_common = (v(ip) + v(in))/2
let load_ripple_mv = 2000*sqrt(mean(v_common*cos(4*pi*f_lo*t_window))^2 + mean(v_common*sin(4*pi*f_lo*t_window))^2)
echo "load_ripple_mv = $&load_ripple_mv"

* level at which p0 and p90 cross at the switch gates, the peak of the lower of the two
let crossing_frac = vecmax((v(p0) + v(p90) - abs(v(p0) - v(p90)))/2)/mean(v(vdd))
echo "crossing_frac = $&crossing_frac"

* Least current of each side's four switches, away from the pulse crossings, where node charge moves
let switched = (v(p0) + v(p90) + v(p180) + v(p270)) lt 1.1*mean(v(vdd))
let side_p = @m.xquad.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xquad.xm2.msky130_fd_pr__nfet_01v8[id] + @m.xquad.xm3.msky130_fd_pr__nfet_01v8[id] + @m.xquad.xm4.msky130_fd_pr__nfet_01v8[id] + (1 - switched)
let side_n = @m.xquad.xm5.msky130_fd_pr__nfet_01v8[id] + @m.xquad.xm6.msky130_fd_pr__nfet_01v8[id] + @m.xquad.xm7.msky130_fd_pr__nfet_01v8[id] + @m.xquad.xm8.msky130_fd_pr__nfet_01v8[id] + (1 - switched)
let switch_least_ma = 1000*min(vecmin(side_p), vecmin(side_n))
echo "switch_least_ma = $&switch_least_ma"

* sink headroom and current
let sink_headroom_v = min(vecmin(v(ifi_p) - @m.xbufi.xm3.msky130_fd_pr__nfet_01v8[vdsat]), vecmin(v(ifi_n) - @m.xbufi.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
let headroom = min(vecmin(v(ifq_p) - @m.xbufq.xm3.msky130_fd_pr__nfet_01v8[vdsat]), vecmin(v(ifq_n) - @m.xbufq.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
let sink_headroom_v = min(sink_headroom_v, headroom)
echo "sink_headroom_v = $&sink_headroom_v"
let sink_ma = 1000*mean(@m.xbufi.xm3.msky130_fd_pr__nfet_01v8[id])
echo "sink_ma = $&sink_ma"

* the same window at -18 dBm; vectors of the first run stay in its plot, so the gains go on as variables
set gain_i_small = "$&gain_i_db"
set gain_q_small = "$&gain_q_db"
let half_large = rf_large/2
alter @vrf_p[sin] = [ 0 $&half_large $&f_rf ]
alter @vrf_n[sin] = [ 0 -$&half_large $&f_rf ]
tran 10p $&t_stop $&t_settle 25p
linearize
let rf_large_emf = 2*@vrf_p[sin][1]
let t_window = time - time[0]
let omega_if = 2*pi*10.7e6
let cosine = cos(omega_if*t_window)
let sine = sin(omega_if*t_window)
let t_centred = t_window - mean(t_window)
let s11 = mean(sine*sine)
let s12 = mean(sine*t_centred)
let s22 = mean(t_centred*t_centred)
let det = s11*s22 - s12^2
let v_i = v(ifi_p) - v(ifi_n)
let v_q = v(ifq_p) - v(ifq_n)
let a_i = 2*mean(v_i*cosine)
let b_i = (mean(v_i*t_centred)*s12 - mean(v_i*sine)*s22)/det
let a_q = 2*mean(v_q*cosine)
let b_q = (mean(v_q*t_centred)*s12 - mean(v_q*sine)*s22)/det
let gain_i_large_db = 20*log10(sqrt(a_i^2 + b_i^2)/rf_large_emf)
let gain_q_large_db = 20*log10(sqrt(a_q^2 + b_q^2)/rf_large_emf)
let compression_db = $gain_i_small - gain_i_large_db
let compression_q = $gain_q_small - gain_q_large_db
let compression_db = max(compression_db, compression_q)
echo "gain_i_large_db = $&gain_i_large_db"
echo "gain_q_large_db = $&gain_q_large_db"
echo "compression_db = $&compression_db"

* sinks against the peak IF current of the 1 kohm and 2 pF load, and the least follower current
let load_peak_ma = 1000*sqrt(1e-6 + (omega_if*2p)^2)*max(sqrt(a_i^2 + b_i^2), sqrt(a_q^2 + b_q^2))
echo "load_peak_ma = $&load_peak_ma"
let follower_least_ma = 1000*min(vecmin(@m.xbufi.xm1.msky130_fd_pr__nfet_01v8[id]), vecmin(@m.xbufi.xm2.msky130_fd_pr__nfet_01v8[id]))
let follower_q = 1000*min(vecmin(@m.xbufq.xm1.msky130_fd_pr__nfet_01v8[id]), vecmin(@m.xbufq.xm2.msky130_fd_pr__nfet_01v8[id]))
let follower_least_ma = min(follower_least_ma, follower_q)
echo "follower_least_ma = $&follower_least_ma"
let sink_least_ma = 1000*min(vecmin(@m.xbufi.xm3.msky130_fd_pr__nfet_01v8[id]), vecmin(@m.xbufi.xm4.msky130_fd_pr__nfet_01v8[id]))
let sink_q = 1000*min(vecmin(@m.xbufq.xm3.msky130_fd_pr__nfet_01v8[id]), vecmin(@m.xbufq.xm4.msky130_fd_pr__nfet_01v8[id]))
let sink_least_ma = min(sink_least_ma, sink_q)
echo "sink_least_ma = $&sink_least_ma"
let sink_headroom_large_v = min(vecmin(v(ifi_p) - @m.xbufi.xm3.msky130_fd_pr__nfet_01v8[vdsat]), vecmin(v(ifi_n) - @m.xbufi.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
let headroom = min(vecmin(v(ifq_p) - @m.xbufq.xm3.msky130_fd_pr__nfet_01v8[vdsat]), vecmin(v(ifq_n) - @m.xbufq.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
let sink_headroom_large_v = min(sink_headroom_large_v, headroom)
echo "sink_headroom_large_v = $&sink_headroom_large_v"

* switches with the large tone
let switched = (v(p0) + v(p90) + v(p180) + v(p270)) lt 1.1*mean(v(vdd))
let side_p = @m.xquad.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xquad.xm2.msky130_fd_pr__nfet_01v8[id] + @m.xquad.xm3.msky130_fd_pr__nfet_01v8[id] + @m.xquad.xm4.msky130_fd_pr__nfet_01v8[id] + (1 - switched)
let side_n = @m.xquad.xm5.msky130_fd_pr__nfet_01v8[id] + @m.xquad.xm6.msky130_fd_pr__nfet_01v8[id] + @m.xquad.xm7.msky130_fd_pr__nfet_01v8[id] + @m.xquad.xm8.msky130_fd_pr__nfet_01v8[id] + (1 - switched)
let switch_least_large_ma = 1000*min(vecmin(side_p), vecmin(side_n))
echo "switch_least_large_ma = $&switch_least_large_ma"
.endc
.end
