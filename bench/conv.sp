* conv: conversion gain and power of the whole mixer, and its compression at -18 dBm

.include spice/doubal.spice
.include bench/gm_probes.spice
.include bench/quad_probes.spice
.include spice/if_buffer_wells.spice

* -40 dBm available from 200 ohm differential is 12.65 mV peak EMF, -18 dBm is 159.2 mV;
* -5 dBm from 100 ohm is 0.503 V
.param rf_emf = 12.649m
.param rf_large = 159.24m
.csparam rf_large = {rf_large}
.param lo_emf = 0.503
.param f_rf = 433.92e6
.csparam f_rf = {f_rf}
.param f_lo = 423.22e6

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

vrf_p rf_src_p 0 dc 0 sin(0 {rf_emf/2} {f_rf})
vrf_n rf_src_n 0 dc 0 sin(0 {-rf_emf/2} {f_rf})
rrf_p rf_src_p rf_p 100
rrf_n rf_src_n rf_n 100

vlo_p lo_src_p 0 dc 0 sin(0 {lo_emf/2} {f_lo})
vlo_n lo_src_n 0 dc 0 sin(0 {-lo_emf/2} {f_lo})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

xdut vdd 0 0 rf_p rf_n lo_p lo_n if_p if_n doubal
xwells vdd if_p if_n if_buffer_wells

* IF load: 1 kohm in parallel with 2 pF, differential
rload if_p if_n 1k
cload if_p if_n 2p

* Both quad gates high at the operating point, so that each load already carries half of
* each Gm side as it does on average once the LO runs; the follower coupling caps (Rb Cc
* = 0.5 us) then start at their running charge, and 0.2 us settles the rest
.ic v(xdut.lo_gate_p)={vdd} v(xdut.lo_gate_n)={vdd}
.param t_settle = 0.2u
.csparam t_settle = {t_settle}
.csparam t_stop = {t_settle + 4/10.7e6}

.control
set num_threads=1
save vdd if_p if_n i(vsupply) xdut.lo_gate_p xdut.lo_gate_n xdut.gm_p xdut.gm_n xdut.xgm.src_p xdut.xgm.src_n
save @m.xprobe_gm_p.msky130_fd_pr__nfet_01v8[gm] @m.xprobe_gm_p.msky130_fd_pr__nfet_01v8[id] @m.xprobe_gm_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xprobe_gm_n.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbuf.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbuf.xm4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xprobe_quad_1.msky130_fd_pr__nfet_01v8[id] @m.xprobe_quad_2.msky130_fd_pr__nfet_01v8[id]
save @m.xprobe_quad_3.msky130_fd_pr__nfet_01v8[id] @m.xprobe_quad_4.msky130_fd_pr__nfet_01v8[id]

tran 10p $&t_stop $&t_settle

* quad gate extremes from the simulator's own time points, ahead of linearize, which
* starts a plot of its own; they are kept as variables for the -18 dBm run
let gate_peak_p_v = vecmax(v(xdut.lo_gate_p))
let gate_peak_n_v = vecmax(v(xdut.lo_gate_n))
let gate_least_p_v = vecmin(v(xdut.lo_gate_p))
let gate_least_n_v = vecmin(v(xdut.lo_gate_n))
set peak_p = "$&gate_peak_p_v"
set peak_n = "$&gate_peak_n_v"
set least_p = "$&gate_least_p_v"
set least_n = "$&gate_least_n_v"
linearize
let t_window = time - time[0]
let omega_if = 2*pi*10.7e6
let v_if = v(if_p) - v(if_n)
let in_phase = 2*mean(v_if*cos(omega_if*t_window))
let quadrature = 2*mean(v_if*sin(omega_if*t_window))
let if_amplitude = sqrt(in_phase^2 + quadrature^2)
let rf_emf = 2*@vrf_p[sin][1]
let gain_db = 20*log10(if_amplitude/rf_emf)
let power_mw = 1000*mean(v(vdd)*(-i(vsupply)))
echo "gain_db = $&gain_db"
echo "power_mw = $&power_mw"
let gm_over_id = mean(@m.xprobe_gm_p.msky130_fd_pr__nfet_01v8[gm]) / mean(@m.xprobe_gm_p.msky130_fd_pr__nfet_01v8[id])
echo "gm_over_id = $&gm_over_id"

* Gm drain margin, quad gate crossing and sink headroom over the window
let gm_vds_p = v(xdut.gm_p) - v(xdut.xgm.src_p)
let gm_vds_n = v(xdut.gm_n) - v(xdut.xgm.src_n)
let gm_drain_margin_v = vecmin(gm_vds_p - @m.xprobe_gm_p.msky130_fd_pr__nfet_01v8[vdsat])
let margin_n = vecmin(gm_vds_n - @m.xprobe_gm_n.msky130_fd_pr__nfet_01v8[vdsat])
if margin_n < gm_drain_margin_v
  let gm_drain_margin_v = margin_n
end
echo "gm_drain_margin_v = $&gm_drain_margin_v"

* least quad current with the gates more than 0.9 vdd apart, since node charge moves at the crossings
let switched = abs(v(xdut.lo_gate_p) - v(xdut.lo_gate_n)) gt 0.9*mean(v(vdd))
let quad_p = @m.xprobe_quad_1.msky130_fd_pr__nfet_01v8[id] + @m.xprobe_quad_2.msky130_fd_pr__nfet_01v8[id] + (1 - switched)
let quad_n = @m.xprobe_quad_3.msky130_fd_pr__nfet_01v8[id] + @m.xprobe_quad_4.msky130_fd_pr__nfet_01v8[id] + (1 - switched)
let quad_least_ma = 1000*vecmin(quad_p)
if vecmin(quad_n) < vecmin(quad_p)
  let quad_least_ma = 1000*vecmin(quad_n)
end
echo "quad_least_ma = $&quad_least_ma"
meas tran t_cross_a when v(xdut.lo_gate_p)=v(xdut.lo_gate_n) cross=1
meas tran t_cross_b when v(xdut.lo_gate_p)=v(xdut.lo_gate_n) cross=2
meas tran v_cross_a find v(xdut.lo_gate_p) at=t_cross_a
meas tran v_cross_b find v(xdut.lo_gate_p) at=t_cross_b
let crossing_frac = v_cross_a/mean(v(vdd))
if v_cross_b < v_cross_a
  let crossing_frac = v_cross_b/mean(v(vdd))
end
echo "crossing_frac = $&crossing_frac"
let sink_headroom_v = vecmin(v(if_p) - @m.xdut.xbuf.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_n = vecmin(v(if_n) - @m.xdut.xbuf.xm4.msky130_fd_pr__nfet_01v8[vdsat])
if headroom_n < sink_headroom_v
  let sink_headroom_v = headroom_n
end
echo "sink_headroom_v = $&sink_headroom_v"

* the same window again at -18 dBm; vectors of the first run stay in its plot, so the gain is kept as a variable
set gain_small = "$&gain_db"
let half_large = rf_large/2
alter @vrf_p[sin] = [ 0 $&half_large $&f_rf ]
alter @vrf_n[sin] = [ 0 -$&half_large $&f_rf ]
tran 10p $&t_stop $&t_settle
let gate_peak_p_v = vecmax(v(xdut.lo_gate_p))
let gate_peak_n_v = vecmax(v(xdut.lo_gate_n))
let gate_least_p_v = vecmin(v(xdut.lo_gate_p))
let gate_least_n_v = vecmin(v(xdut.lo_gate_n))
if $peak_p gt gate_peak_p_v
  let gate_peak_p_v = $peak_p
end
if $peak_n gt gate_peak_n_v
  let gate_peak_n_v = $peak_n
end
if $least_p lt gate_least_p_v
  let gate_least_p_v = $least_p
end
if $least_n lt gate_least_n_v
  let gate_least_n_v = $least_n
end
let gate_peak_v = gate_peak_p_v
if gate_peak_n_v gt gate_peak_v
  let gate_peak_v = gate_peak_n_v
end
echo "gate_peak_p_v = $&gate_peak_p_v"
echo "gate_peak_n_v = $&gate_peak_n_v"
echo "gate_least_p_v = $&gate_least_p_v"
echo "gate_least_n_v = $&gate_least_n_v"
echo "gate_peak_v = $&gate_peak_v"
linearize
let t_window = time - time[0]
let omega_if = 2*pi*10.7e6
let v_if = v(if_p) - v(if_n)
let in_phase = 2*mean(v_if*cos(omega_if*t_window))
let quadrature = 2*mean(v_if*sin(omega_if*t_window))
let rf_large_emf = 2*@vrf_p[sin][1]
let gain_large_db = 20*log10(sqrt(in_phase^2 + quadrature^2)/rf_large_emf)
let compression_db = $gain_small - gain_large_db
echo "gain_large_db = $&gain_large_db"
echo "compression_db = $&compression_db"

let gm_drain_margin_large_v = vecmin(v(xdut.gm_p) - v(xdut.xgm.src_p) - @m.xprobe_gm_p.msky130_fd_pr__nfet_01v8[vdsat])
let margin_n = vecmin(v(xdut.gm_n) - v(xdut.xgm.src_n) - @m.xprobe_gm_n.msky130_fd_pr__nfet_01v8[vdsat])
if margin_n < gm_drain_margin_large_v
  let gm_drain_margin_large_v = margin_n
end
echo "gm_drain_margin_large_v = $&gm_drain_margin_large_v"

let switched = abs(v(xdut.lo_gate_p) - v(xdut.lo_gate_n)) gt 0.9*mean(v(vdd))
let quad_p = vecmin(@m.xprobe_quad_1.msky130_fd_pr__nfet_01v8[id] + @m.xprobe_quad_2.msky130_fd_pr__nfet_01v8[id] + (1 - switched))
let quad_n = vecmin(@m.xprobe_quad_3.msky130_fd_pr__nfet_01v8[id] + @m.xprobe_quad_4.msky130_fd_pr__nfet_01v8[id] + (1 - switched))
let quad_least_large_ma = 1000*quad_p
if quad_n < quad_p
  let quad_least_large_ma = 1000*quad_n
end
echo "quad_least_large_ma = $&quad_least_large_ma"
.endc
.end
