* pd_bias: bias wake after a long power-down and after short pd pulses, with the loads of bias_start

.include spice/if_buffer_wells.spice

vsup supply 0 dc {vdd}
rsup supply vdd 1

* pd from a 100 ps edge through 100 ohm: high from the start, then
* pulses of 20 ns, 200 ns and 2 us, each 2.5 us after the last fall
vpd pd_drive 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.0001u 0
+ 3.5u 0 3.5001u {vdd} 3.52u {vdd} 3.5201u 0
+ 6.0u 0 6.0001u {vdd} 6.2u {vdd} 6.2001u 0
+ 8.7u 0 8.7001u {vdd} 10.7u {vdd} 10.7001u 0)
rpd pd_drive pd 100

* device under test and its loads
xbias vdd 0 pd vbn vbp vcm vbuf bias
xin rf_p rf_n vcm gate_p gate_n 0 rf_input
xgm vdd 0 gate_p gate_n vbn vbp gm_p gm_n gm_pair
* quad gates held on from the supply, no LO
xquad vdd 0 gm_p gm_n vdd vdd mix_p mix_n quad
xbuf vdd 0 pd vbn vbuf mix_p mix_n if_p if_n if_buffer
xwells vdd if_p if_n if_buffer_wells

* Probes of the tail and one bleeder, as in bias_start: kit devices driven with the
* terminal voltages of the drawn ones, loading no node of the bias
etail_d tail_d 0 xgm.tail 0 1
xprobe_tail tail_d vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=400 nf=40
+ ad='20*10*0.29' as='21*10*0.29' pd='2*20*10.29' ps='2*21*10.29' nrd='0.29/400' nrs='0.29/400' sa=0 sb=0 sd=0
ebleed_d bleed_d 0 gm_p vdd 1
ebleed_g bleed_g 0 vbp vdd 1
xprobe_bleed bleed_d bleed_g 0 0 sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=16
+ ad='8*4*0.29' as='9*4*0.29' pd='2*8*4.29' ps='2*9*4.29' nrd='0.29/64' nrs='0.29/64' sa=0 sb=0 sd=0

rrfp rf_p 0 100
rrfn rf_n 0 100
rif if_p if_n 1k
cif if_p if_n 2p

* Power-down state for the operating point: the pulls set core_n, core_p and vbn,
* and the rails that nothing drives start where a long power-down leaves them
.nodeset v(vbp)={vdd} v(vcm)=0 v(vbuf)=0

.csparam t_wake=1u
.csparam t_p20=3.52u
.csparam t_p200=6.2u
.csparam t_p2u=10.7u
.csparam t_end=13.2u

.control
save i(vsup) v(pd) v(vbn) v(vbp) v(vcm) v(vbuf) v(xbias.core_n) v(xbias.core_p) v(xbias.startup)
save @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
save @m.xprobe_tail.msky130_fd_pr__nfet_01v8[id] @m.xbuf.xm3.msky130_fd_pr__nfet_01v8[id] @m.xbuf.xm4.msky130_fd_pr__nfet_01v8[id]
save @m.xprobe_bleed.msky130_fd_pr__pfet_01v8[id]

* state that the operating point lands in with pd high
op
let pd_iref_ua = @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id] * 1e6
let pd_vbn_v = v(vbn)
let pd_vbp_v = v(vbp)
let pd_core_n_v = v(xbias.core_n)
let pd_core_p_v = v(xbias.core_p)
echo "pd_iref_ua = $&pd_iref_ua"
echo "pd_vbn_v = $&pd_vbn_v"
echo "pd_vbp_v = $&pd_vbp_v"
echo "pd_core_n_v = $&pd_core_n_v"
echo "pd_core_p_v = $&pd_core_p_v"

tran 2n $&t_end 0 5n

* supply current with pd high, averaged over the second half of the first microsecond
meas tran ipd avg i(vsup) from=0.5u to=1u
let ipd_ua = -ipd * 1e6
echo "ipd_ua = $&ipd_ua"

let waves = 5
let reference_wave = @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let tail_wave = @m.xprobe_tail.msky130_fd_pr__nfet_01v8[id]
let sink_p_wave = @m.xbuf.xm3.msky130_fd_pr__nfet_01v8[id]
let sink_n_wave = @m.xbuf.xm4.msky130_fd_pr__nfet_01v8[id]
let bleed_wave = @m.xprobe_bleed.msky130_fd_pr__pfet_01v8[id]
let last = length(time) - 1
let iref_end_ua = reference_wave[last] * 1e6

* Each window runs from a falling edge of pd to the next rising one, and its
* final values are those at the window's end. The settling time of a wave is
* the first sample after the last one outside 5 % of final, and a window's
* time is the latest over the five currents.
let starts = vector(4)
let ends = vector(4)
let starts[0] = t_wake
let ends[0] = 3.5u
let starts[1] = t_p20
let ends[1] = 6.0u
let starts[2] = t_p200
let ends[2] = 8.7u
let starts[3] = t_p2u
let ends[3] = t_end
let settled = vector(4)
let window = 0
while window lt 4
  let start = starts[window]
  let stop = ends[window]
  let inside = (time ge start) * (time le stop)
  let stop_index = vecmax((time le stop) * vector(length(time)))
  let latest = start
  let wave = 0
  while wave lt waves
    if wave eq 0
      let x = reference_wave
    end
    if wave eq 1
      let x = tail_wave
    end
    if wave eq 2
      let x = sink_p_wave
    end
    if wave eq 3
      let x = sink_n_wave
    end
    if wave eq 4
      let x = bleed_wave
    end
    let final = x[stop_index]
    let outside = vecmax(time * inside * (abs(x - final) gt 0.05 * abs(final)))
    if outside gt latest
      let latest = vecmin(time + 1 * (time le outside))
    end
    let wave = wave + 1
  end
  * a window that ends in the zero state never settled
  if reference_wave[stop_index] lt 1e-6
    let latest = stop
  end
  let settled[window] = (latest - start) * 1e6
  let window = window + 1
end

let wake_us = settled[0]
let pulse20n_us = settled[1]
let pulse200n_us = settled[2]
let pulse2u_us = settled[3]
echo "wake_us = $&wake_us"
echo "pulse20n_us = $&pulse20n_us"
echo "pulse200n_us = $&pulse200n_us"
echo "pulse2u_us = $&pulse2u_us"
echo "iref_end_ua = $&iref_end_ua"

* peaks over the run, against the 1.95 V of the device models
let vbp_peak_v = vecmax(v(vbp))
let vbuf_peak_v = vecmax(v(vbuf))
let startup_peak_v = vecmax(v(xbias.startup))
echo "vbp_peak_v = $&vbp_peak_v"
echo "vbuf_peak_v = $&vbuf_peak_v"
echo "startup_peak_v = $&startup_peak_v"
.endc
.end
