* iq_conv: gain, quadrature and image rejection of both channels, and compression at -18 dBm

.include spice/doubal_iq.spice
.include spice/if_buffer_iq_wells.spice
.include bench/gm_probes.spice

* -40 dBm available from 200 ohm differential is 12.65 mV peak EMF, -18 dBm is 159.2 mV;
* -5 dBm from 100 ohm is 0.503 V
.param rf_emf = 12.649m
.param rf_large = 159.24m
.param lo_emf = 0.503
.param f_rf = 433.92e6
.param f_lo2 = 846.44e6
.param f_if = 10.7e6

* One transient holds both levels: the -40 dBm window, one IF period after the step to -18 dBm,
* then the -18 dBm window. The step falls on a whole number of IF periods.
.param t_settle = 0.2u
.param periods_small = 2
.param periods_large = 2
.param t_step = {t_settle + periods_small/f_if}
.csparam f_if = {f_if}
.csparam t_settle = {t_settle}
.csparam t_step = {t_step}
.csparam periods_small = {periods_small}
.csparam periods_large = {periods_large}
.csparam rf_emf = {rf_emf}
.csparam rf_large = {rf_large}

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

brf_p rf_src_p 0 v = {rf_emf/2}*sin(2*pi*{f_rf}*time)*(time < {t_step} ? 1 : {rf_large/rf_emf})
brf_n rf_src_n 0 v = -v(rf_src_p)
rrf_p rf_src_p rf_p 100
rrf_n rf_src_n rf_n 100

vlo_p lo_src_p 0 dc 0 sin(0 {lo_emf/2} {f_lo2})
vlo_n lo_src_n 0 dc 0 sin(0 {-lo_emf/2} {f_lo2})
rlo_p lo_src_p lo2_p 50
rlo_n lo_src_n lo2_n 50

xdut vdd 0 rf_p rf_n lo2_p lo2_n ifi_p ifi_n ifq_p ifq_n doubal_iq
xwells_i vdd ifi_p ifi_n if_buffer_iq_wells
xwells_q vdd ifq_p ifq_n if_buffer_iq_wells

* IF loads: 1 kohm in parallel with 2 pF, differential, on each channel
rload_i ifi_p ifi_n 1k
cload_i ifi_p ifi_n 2p
rload_q ifq_p ifq_n 1k
cload_q ifq_p ifq_n 2p

* The operating point holds the four pulses high: with every switch on, each load carries its mean
* current, so the follower coupling caps start charged as they run. Without it, the operating point
* has every pulse low, and the follower gates then take about a microsecond to recover through vbuf.
.ic v(xdut.p0)={vdd} v(xdut.p90)={vdd} v(xdut.p180)={vdd} v(xdut.p270)={vdd}

.control
set num_threads=1
save vdd ifi_p ifi_n ifq_p ifq_n i(vsupply) xdut.gm_p xdut.gm_n xdut.xgm.src_p xdut.xgm.src_n
save xdut.p0 xdut.p90 xdut.p180 xdut.p270 xdut.mix_ip xdut.mix_in
save @m.xprobe_gm_p.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_gm_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xquad.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xquad.xm2.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xquad.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xquad.xm4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xquad.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xquad.xm6.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xquad.xm7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xquad.xm8.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbuf_i.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbuf_i.xm4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbuf_q.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbuf_q.xm4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xbuf_i.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbuf_i.xm2.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbuf_q.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbuf_q.xm2.msky130_fd_pr__nfet_01v8[id]

* 4000 points an IF period, so that each window is a whole number of samples
let points_if = 4000
let dt = 1/(f_if*points_if)
let t_stop = t_step + (1 + periods_large)/f_if
tran $&dt $&t_stop $&t_settle 25p
linearize
let n_small = periods_small*points_if
let start_large = (1 + periods_small)*points_if
let n_large = periods_large*points_if
let last_small = n_small - 1
let last_large = start_large + n_large - 1

* Lock-in of each channel over each window. A straight line is fitted with the tone, because the
* follower coupling caps still drift; over whole periods the line is orthogonal to the cosine alone.
* a + jb is the phasor of A cos(wt + phi), a = A cos(phi), b = A sin(phi).
let t_window = dt*vector(n_small)
let cosine = cos(2*pi*f_if*t_window)
let sine = sin(2*pi*f_if*t_window)
let t_centred = t_window - mean(t_window)
let det = mean(sine*sine)*mean(t_centred*t_centred) - mean(sine*t_centred)^2
let wave = v(ifi_p)[0,last_small] - v(ifi_n)[0,last_small]
let phasor_i = 2*mean(wave*cosine) + j((mean(wave*t_centred)*mean(sine*t_centred) - mean(wave*sine)*mean(t_centred*t_centred))/det)
let wave = v(ifq_p)[0,last_small] - v(ifq_n)[0,last_small]
let phasor_q = 2*mean(wave*cosine) + j((mean(wave*t_centred)*mean(sine*t_centred) - mean(wave*sine)*mean(t_centred*t_centred))/det)

let gain_i_db = 20*log10(mag(phasor_i)/rf_emf)
let gain_q_db = 20*log10(mag(phasor_q)/rf_emf)
let gain_mismatch_db = abs(gain_i_db - gain_q_db)
echo "gain_i_db = $&gain_i_db"
echo "gain_q_db = $&gain_q_db"
echo "gain_mismatch_db = $&gain_mismatch_db"

* With the RF above the LO, Q leads I by 90 degrees. The wanted sideband is I - jQ, the image I + jQ.
let iq_phase_deg = 180*ph(phasor_q/phasor_i)/pi
let phase_error_deg = abs(iq_phase_deg - 90)
let image_rejection_db = 20*log10(mag(phasor_i - j(phasor_q))/mag(phasor_i + j(phasor_q)))
echo "iq_phase_deg = $&iq_phase_deg"
echo "phase_error_deg = $&phase_error_deg"
echo "image_rejection_db = $&image_rejection_db"

let supply_power = v(vdd)*(-i(vsupply))
let power_mw = 1000*mean(supply_power[0,last_small])
echo "power_mw = $&power_mw"

* the -18 dBm window
let t_window = dt*vector(n_large)
let cosine = cos(2*pi*f_if*t_window)
let sine = sin(2*pi*f_if*t_window)
let t_centred = t_window - mean(t_window)
let det = mean(sine*sine)*mean(t_centred*t_centred) - mean(sine*t_centred)^2
let wave = v(ifi_p)[start_large,last_large] - v(ifi_n)[start_large,last_large]
let large_i = 2*mean(wave*cosine) + j((mean(wave*t_centred)*mean(sine*t_centred) - mean(wave*sine)*mean(t_centred*t_centred))/det)
let wave = v(ifq_p)[start_large,last_large] - v(ifq_n)[start_large,last_large]
let large_q = 2*mean(wave*cosine) + j((mean(wave*t_centred)*mean(sine*t_centred) - mean(wave*sine)*mean(t_centred*t_centred))/det)
let gain_large_i_db = 20*log10(mag(large_i)/rf_large)
let gain_large_q_db = 20*log10(mag(large_q)/rf_large)
let compression_db = max(gain_i_db - gain_large_i_db, gain_q_db - gain_large_q_db)
echo "gain_large_i_db = $&gain_large_i_db"
echo "gain_large_q_db = $&gain_large_q_db"
echo "compression_db = $&compression_db"

* Gm drain margin over each window, pulse crossings included
let margin = min(v(xdut.gm_p) - v(xdut.xgm.src_p) - @m.xprobe_gm_p.msky130_fd_pr__nfet_01v8[vdsat], v(xdut.gm_n) - v(xdut.xgm.src_n) - @m.xprobe_gm_n.msky130_fd_pr__nfet_01v8[vdsat])
let gm_drain_margin_v = vecmin(margin[0,last_small])
let gm_drain_margin_large_v = vecmin(margin[start_large,last_large])
echo "gm_drain_margin_v = $&gm_drain_margin_v"
echo "gm_drain_margin_large_v = $&gm_drain_margin_large_v"

* least current of each side's four switches, away from the pulse crossings, where node charge moves
let switched = (v(xdut.p0) + v(xdut.p90) + v(xdut.p180) + v(xdut.p270)) lt 1.1*mean(v(vdd))
let side_p = @m.xdut.xquad.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xquad.xm2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xquad.xm3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xquad.xm4.msky130_fd_pr__nfet_01v8[id]
let side_n = @m.xdut.xquad.xm5.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xquad.xm6.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xquad.xm7.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xquad.xm8.msky130_fd_pr__nfet_01v8[id]
let side_least = min(side_p, side_n) + (1 - switched)
let switch_least_ma = 1000*vecmin(side_least[0,last_small])
let switch_least_large_ma = 1000*vecmin(side_least[start_large,last_large])
echo "switch_least_ma = $&switch_least_ma"
echo "switch_least_large_ma = $&switch_least_large_ma"

* buffers under the -18 dBm tone: sink headroom, least follower current and the load's peak current
let headroom = min(min(v(ifi_p) - @m.xdut.xbuf_i.xm3.msky130_fd_pr__nfet_01v8[vdsat], v(ifi_n) - @m.xdut.xbuf_i.xm4.msky130_fd_pr__nfet_01v8[vdsat]), min(v(ifq_p) - @m.xdut.xbuf_q.xm3.msky130_fd_pr__nfet_01v8[vdsat], v(ifq_n) - @m.xdut.xbuf_q.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
let sink_headroom_v = vecmin(headroom[0,last_small])
let sink_headroom_large_v = vecmin(headroom[start_large,last_large])
echo "sink_headroom_v = $&sink_headroom_v"
echo "sink_headroom_large_v = $&sink_headroom_large_v"
let follower = min(min(@m.xdut.xbuf_i.xm1.msky130_fd_pr__nfet_01v8[id], @m.xdut.xbuf_i.xm2.msky130_fd_pr__nfet_01v8[id]), min(@m.xdut.xbuf_q.xm1.msky130_fd_pr__nfet_01v8[id], @m.xdut.xbuf_q.xm2.msky130_fd_pr__nfet_01v8[id]))
let follower_least_large_ma = 1000*vecmin(follower[start_large,last_large])
let load_peak_large_ma = 1000*mag(1e-3 + j(2*pi*f_if*2p))*max(mag(large_i), mag(large_q))
echo "follower_least_large_ma = $&follower_least_large_ma"
echo "load_peak_large_ma = $&load_peak_large_ma"

.endc
.end
