* bias start-up: bias with the Gm tail and bleeders, the follower sinks and rf_input on a 1 us supply ramp

.include spice/if_buffer_wells.spice

* supply, 0 to vdd in 1 us through 1 ohm
vsup supply 0 dc {vdd} pwl(0 0 1u {vdd})
rsup supply vdd 1

* device under test and its loads
xbias vdd 0 0 vbn vbp vcm vbuf bias
xin rf_p rf_n vcm gate_p gate_n 0 rf_input
xgm vdd 0 gate_p gate_n vbn vbp gm_p gm_n gm_pair
* quad gates held on from the supply, so the Gm current reaches RL as it does between LO edges
xquad vdd 0 gm_p gm_n vdd vdd mix_p mix_n quad
xbuf vdd 0 0 vbn vbuf mix_p mix_n if_p if_n if_buffer
xwells vdd if_p if_n if_buffer_wells

* Probes of the tail and one bleeder: kit devices driven with the terminal voltages of the
* drawn ones, whose extracted fingers have no fixed names. They load no node of the bias.
etail_d tail_d 0 xgm.tail 0 1
xprobe_tail tail_d vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=400 nf=40
+ ad='20*10*0.29' as='21*10*0.29' pd='2*20*10.29' ps='2*21*10.29' nrd='0.29/400' nrs='0.29/400' sa=0 sb=0 sd=0
ebleed_d bleed_d 0 gm_p vdd 1
ebleed_g bleed_g 0 vbp vdd 1
xprobe_bleed bleed_d bleed_g 0 0 sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=16
+ ad='8*4*0.29' as='9*4*0.29' pd='2*8*4.29' ps='2*9*4.29' nrd='0.29/64' nrs='0.29/64' sa=0 sb=0 sd=0

* 200 ohm differential RF source at zero EMF
rrfp rf_p 0 100
rrfn rf_n 0 100

* IF load, 1 kohm || 2 pF differential
rif if_p if_n 1k
cif if_p if_n 2p

* zero-current state of the bias core for the operating point
.nodeset v(xbias.core_p)={vdd} v(xbias.startup)={vdd} v(xbias.core_n)=0 v(xbias.core_rb)=0
.nodeset v(vbn)=0 v(vcm)=0 v(vbuf)=0

.csparam supply_final={vdd}

.control
let iref_op = 0
let iref_dc = 0
let iref_tran = 0
let startup_end = 0
let vbn_op = 0
let vcm_op = 0
let vbuf_op = 0
let ibias_op = 0

save @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmst.msky130_fd_pr__nfet_01v8[id]
save i(vsup) v(supply) v(vbn) v(vcm) v(vbuf) v(if_p) v(if_n)
save @m.xprobe_tail.msky130_fd_pr__nfet_01v8[id] @m.xbuf.xm3.msky130_fd_pr__nfet_01v8[id] @m.xbuf.xm4.msky130_fd_pr__nfet_01v8[id]
save @m.xprobe_bleed.msky130_fd_pr__pfet_01v8[id]

* (b) operating point from the zero state
op
let iref_op = @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let vcm_op = v(vcm)
let vbuf_op = v(vbuf)
let vbn_op = v(vbn)
let ibias_op = -i(vsup) - @m.xprobe_tail.msky130_fd_pr__nfet_01v8[id] - @m.xbuf.xm3.msky130_fd_pr__nfet_01v8[id] - @m.xbuf.xm4.msky130_fd_pr__nfet_01v8[id]

* (c) DC sweep of the supply from 0
let points = 100
let step_v = supply_final / points
dc vsup 0 $&supply_final $&step_v
let iref_sweep = @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let iref_dc = iref_sweep[length(iref_sweep) - 1]

* (a) supply ramp
tran 2n 4u 0 5n
let iref_wave = @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let last = length(time) - 1
let iref_tran = iref_wave[last]
let startup_wave = @m.xbias.xmst.msky130_fd_pr__nfet_01v8[id]
let startup_end = startup_wave[last]

* settling: first sample after the last one outside 5 % of the final value
let reference_wave = iref_wave
let tail_wave = @m.xprobe_tail.msky130_fd_pr__nfet_01v8[id]
let sink_wave = @m.xbuf.xm3.msky130_fd_pr__nfet_01v8[id]
let sink_n_wave = @m.xbuf.xm4.msky130_fd_pr__nfet_01v8[id]
let bleed_wave = @m.xprobe_bleed.msky130_fd_pr__pfet_01v8[id]

let final = reference_wave[last]
let latest = vecmax(time * (abs(reference_wave - final) gt 0.05 * abs(final)))
let reference_settled = vecmin(time + 1 * (time le latest))

let final = tail_wave[last]
let latest = vecmax(time * (abs(tail_wave - final) gt 0.05 * abs(final)))
let tail_settled = vecmin(time + 1 * (time le latest))

let final = sink_wave[last]
let latest = vecmax(time * (abs(sink_wave - final) gt 0.05 * abs(final)))
let sink_settled = vecmin(time + 1 * (time le latest))

let final = sink_n_wave[last]
let latest = vecmax(time * (abs(sink_n_wave - final) gt 0.05 * abs(final)))
let sink_n_settled = vecmin(time + 1 * (time le latest))
if sink_n_settled gt sink_settled
  let sink_settled = sink_n_settled
end

let final = bleed_wave[last]
let latest = vecmax(time * (abs(bleed_wave - final) gt 0.05 * abs(final)))
let bleed_settled = vecmin(time + 1 * (time le latest))

let settled = reference_settled
if tail_settled gt settled
  let settled = tail_settled
end
if sink_settled gt settled
  let settled = sink_settled
end
if bleed_settled gt settled
  let settled = bleed_settled
end

let iref_least = iref_op
if iref_dc lt iref_least
  let iref_least = iref_dc
end
if iref_tran lt iref_least
  let iref_least = iref_tran
end

let settle_us = settled * 1e6
let iref_ua = iref_least * 1e6
let iref_tran_ua = iref_tran * 1e6
let iref_op_ua = iref_op * 1e6
let iref_dc_ua = iref_dc * 1e6
let startup_ua = startup_end * 1e6
let tail_ma = tail_wave[last] * 1e3
let sink_ma = sink_wave[last] * 1e3
let bleed_ma = abs(bleed_wave[last]) * 1e3
let ibias_ua = ibias_op * 1e6

* IF common mode within 20 mV of its value at the end; a drift of more than 2 mV
* over the last 0.5 us means that it has not settled in the window, and no figure is printed
let if_cm = (v(if_p) + v(if_n)) / 2
let final = if_cm[last]
meas tran if_cm_before find v(if_p) at=3.5u
meas tran if_cm_before_n find v(if_n) at=3.5u
let drift = abs((if_cm_before + if_cm_before_n) / 2 - final)
let latest = vecmax(time * (abs(if_cm - final) gt 0.02))
let if_cm_settle_us = 1e6 * vecmin(time + 1 * (time le latest))
let if_cm_v = final
echo "settle_us = $&settle_us"
let reference_settle_us = reference_settled * 1e6
let tail_settle_us = tail_settled * 1e6
let sink_settle_us = sink_settled * 1e6
echo "reference_settle_us = $&reference_settle_us"
echo "tail_settle_us = $&tail_settle_us"
echo "sink_settle_us = $&sink_settle_us"
let bleed_settle_us = bleed_settled * 1e6
echo "bleed_settle_us = $&bleed_settle_us"
echo "iref_ua = $&iref_ua"
echo "iref_tran_ua = $&iref_tran_ua"
echo "iref_op_ua = $&iref_op_ua"
echo "iref_dc_ua = $&iref_dc_ua"
echo "startup_ua = $&startup_ua"
echo "tail_ma = $&tail_ma"
echo "sink_ma = $&sink_ma"
echo "bleed_ma = $&bleed_ma"
echo "bias_ua = $&ibias_ua"
echo "vbn_v = $&vbn_op"
echo "vcm_v = $&vcm_op"
echo "vbuf_v = $&vbuf_op"
echo "if_cm_v = $&if_cm_v"
if drift lt 2m
  echo "if_cm_settle_us = $&if_cm_settle_us"
else
  echo "if_cm_settle: not settled within the window, drift $&drift V over its last 0.5 us"
end
.endc
.end
