* lo_limiter_crossing: limiter into the quad gates, supply already up
.include build/layout/quad.spice

vsup vdd 0 {vdd}
vlim vdd vdd_lim 0

* LO source, -5 dBm from 100 ohm differential (0.503 V peak EMF)
.param lo_emf = 0.503
vlop src_p 0 sin(0 {lo_emf/2} 423.22meg)
vlon src_n 0 sin(0 {-lo_emf/2} 423.22meg)
rlop src_p lo_p 50
rlon src_n lo_n 50

xlim vdd_lim 0 0 lo_p lo_n lo_gate_p lo_gate_n lo_limiter

* Gate load: the drawn quad from its merged extraction, which signoff keeps
* because this configuration does not list quad. Its sources pull about 0.6 mA
* a side as the Gm pair does at tt, as in lo_start.
xquad vdd 0 gm_p gm_n lo_gate_p lo_gate_n mix_p mix_n quad
rgmp gm_p 0 1.5k
rgmn gm_n 0 1.5k

.control
save v(vdd) v(lo_gate_p) v(lo_gate_n) i(vlim)
let per = 200
let tstep = 1/423.22e6/per
* 20 LO periods to settle the coupling caps and the latch, then 8 to measure
let tstart = 20/423.22e6
let tstop = 28/423.22e6
tran $&tstep $&tstop 0 $&tstep

let vfinal = v(vdd)[0]
let half = vfinal/2
let high = 0.9*vfinal
let low = 0.1*vfinal

* lowest crossing of the two gates over the measured periods
let diff = v(lo_gate_p)-v(lo_gate_n)
let mid = (v(lo_gate_p)+v(lo_gate_n))/2
let crossing_frac = -1
let least = 10
let k = 1
while k le 7
  let cross = -1
  meas tran cross find mid when diff=0 rise=$&k td=$&tstart
  if cross lt least
    let least = cross
  end
  let cross = -1
  meas tran cross find mid when diff=0 fall=$&k td=$&tstart
  if cross lt least
    let least = cross
  end
  let k = k+1
end
let crossing_frac = least/vfinal

let duty_p = -1
let duty_n = -1
meas tran up_p when v(lo_gate_p)=$&half rise=1 td=$&tstart
meas tran down_p when v(lo_gate_p)=$&half fall=1 td=$&up_p
meas tran next_p when v(lo_gate_p)=$&half rise=1 td=$&down_p
let duty_p = (down_p-up_p)/(next_p-up_p)*100
meas tran up_n when v(lo_gate_n)=$&half rise=1 td=$&tstart
meas tran down_n when v(lo_gate_n)=$&half fall=1 td=$&up_n
meas tran next_n when v(lo_gate_n)=$&half rise=1 td=$&down_n
let duty_n = (down_n-up_n)/(next_n-up_n)*100

let rise_ps = -1
let fall_ps = -1
meas tran rise_time trig v(lo_gate_p) val=$&low rise=1 td=$&tstart targ v(lo_gate_p) val=$&high rise=1 td=$&tstart
meas tran fall_time trig v(lo_gate_p) val=$&high fall=1 td=$&tstart targ v(lo_gate_p) val=$&low fall=1 td=$&tstart
let rise_ps = rise_time*1e12
let fall_ps = fall_time*1e12

let idd_ma = -1
meas tran idd_avg avg i(vlim) from=$&tstart to=$&tstop
let idd_ma = idd_avg*1e3

echo "crossing_frac = $&crossing_frac"
echo "duty_p = $&duty_p"
echo "duty_n = $&duty_n"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "idd_ma = $&idd_ma"
.endc
.end
