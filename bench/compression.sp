* compression: conversion gain at -40 dBm and at -18 dBm available, one deck

.include spice/doubal.spice
.include bench/core_probes.spice

* EMF of -40 and -18 dBm available from 200 ohm differential
.param rf_small = 12.649m
.param rf_large = 159.24m
.param lo_emf = 0.503
.param f_rf = 433.92e6
.param f_lo = 423.22e6
.csparam rf_small = {rf_small}
.csparam rf_large = {rf_large}
.csparam supply_level = {vdd}

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

vrf_p rf_src_p 0 dc 0 sin(0 {rf_small/2} {f_rf})
vrf_n rf_src_n 0 dc 0 sin(0 {-rf_small/2} {f_rf})
rrf_p rf_src_p rf_p 100
rrf_n rf_src_n rf_n 100

vlo_p lo_src_p 0 dc 0 sin(0 {lo_emf/2} {f_lo})
vlo_n lo_src_n 0 dc 0 sin(0 {-lo_emf/2} {f_lo})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n doubal

rload if_p if_n 1k
cload if_p if_n 2p

.control
set num_threads=1
save if_p if_n xdut.gm_p xdut.gm_n xdut.xgm.src_p xdut.xgm.src_n xdut.lo_gate_p xdut.lo_gate_n
save @m.xprobe_gm_p.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_gm_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xprobe_quad_1.msky130_fd_pr__nfet_01v8[id] @m.xprobe_quad_2.msky130_fd_pr__nfet_01v8[id]
save @m.xprobe_quad_3.msky130_fd_pr__nfet_01v8[id] @m.xprobe_quad_4.msky130_fd_pr__nfet_01v8[id]

let gains = vector(2)
let margins = vector(2)
let quad_least = vector(2)
let emf = vector(2)
let emf[0] = rf_small
let emf[1] = rf_large
let level = 0
while level < 2
  let half = emf[level]/2
  alter @vrf_p[sin] = [ 0 $&half 433.92e6 ]
  alter @vrf_n[sin] = [ 0 -$&half 433.92e6 ]

  * same window as conv: the follower coupling settles from the operating point first
  tran 10p 1.5738u 1.2u
  linearize
  let t_window = time - time[0]
  let omega_if = 2*pi*10.7e6
  let v_if = v(if_p) - v(if_n)
  let in_phase = 2*mean(v_if*cos(omega_if*t_window))
  let quadrature = 2*mean(v_if*sin(omega_if*t_window))
  let gains[level] = 20*log10(sqrt(in_phase^2 + quadrature^2)/emf[level])

  let margin_p = vecmin(v(xdut.gm_p) - v(xdut.xgm.src_p) - @m.xprobe_gm_p.msky130_fd_pr__nfet_01v8[vdsat])
  let margin_n = vecmin(v(xdut.gm_n) - v(xdut.xgm.src_n) - @m.xprobe_gm_n.msky130_fd_pr__nfet_01v8[vdsat])
  let margins[level] = margin_p
  if margin_n < margin_p
    let margins[level] = margin_n
  end

  * quad current away from the LO crossings, as in conv
  let switched = abs(v(xdut.lo_gate_p) - v(xdut.lo_gate_n)) gt 0.9*supply_level
  let quad_p = vecmin(@m.xprobe_quad_1.msky130_fd_pr__nfet_01v8[id] + @m.xprobe_quad_2.msky130_fd_pr__nfet_01v8[id] + (1 - switched))
  let quad_n = vecmin(@m.xprobe_quad_3.msky130_fd_pr__nfet_01v8[id] + @m.xprobe_quad_4.msky130_fd_pr__nfet_01v8[id] + (1 - switched))
  let quad_least[level] = 1000*quad_p
  if quad_n < quad_p
    let quad_least[level] = 1000*quad_n
  end
  let level = level + 1
end

let gain_small_db = gains[0]
let gain_large_db = gains[1]
let compression_db = gains[0] - gains[1]
let gm_drain_margin_v = margins[1]
let quad_least_ma = quad_least[1]
echo "gain_small_db = $&gain_small_db"
echo "gain_large_db = $&gain_large_db"
echo "compression_db = $&compression_db"
echo "gm_drain_margin_v = $&gm_drain_margin_v"
echo "quad_least_ma = $&quad_least_ma"
.endc
.end
