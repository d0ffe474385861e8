* lo_start: LO limiter start-up into the quad gates

* supply ramp with its source resistance
vsup supply 0 pwl(0 0 1u {vdd})
rsup supply vdd 1
vlim vdd vdd_lim 0

* LO source, -5 dBm from 100 ohm differential (0.503 V peak EMF)
.param lo_emf = 0.503
vlop src_p 0 sin(0 {lo_emf/2} 423.22meg)
vlon src_n 0 sin(0 {-lo_emf/2} 423.22meg)
rlop src_p lo_p 50
rlon src_n lo_n 50

xlim vdd_lim 0 0 lo_p lo_n lo_gate_p lo_gate_n lo_limiter

* quad with about 0.6 mA pulled from each source node, as the Gm pair does at tt
xquad vdd 0 gm_p gm_n lo_gate_p lo_gate_n mix_p mix_n quad
rgmp gm_p 0 1.5k
rgmn gm_n 0 1.5k

.control
save v(supply) v(lo_gate_p) v(lo_gate_n) i(vlim)
let per = 200
let tstep = 1/423.22e6/per
* the run ends 100 LO periods after the 2 us limit, which hold the design figures
tran $&tstep 2.2363u 0 $&tstep

let vfinal = -1
meas tran vfinal find v(supply) at=2.2u
let half = vfinal/2
let high = 0.9*vfinal
let low = 0.1*vfinal

* design figures over the last 100 LO periods
let idd_ma = -1
meas tran idd_avg avg i(vlim) from=2u to=2.2363u
let idd_ma = idd_avg*1e3

let duty_p = -1
let duty_n = -1
meas tran up_p when v(lo_gate_p)=$&half rise=1 td=2u
meas tran down_p when v(lo_gate_p)=$&half fall=1 td=$&up_p
meas tran next_p when v(lo_gate_p)=$&half rise=1 td=$&down_p
let duty_p = (down_p-up_p)/(next_p-up_p)*100
meas tran up_n when v(lo_gate_n)=$&half rise=1 td=2u
meas tran down_n when v(lo_gate_n)=$&half fall=1 td=$&up_n
meas tran next_n when v(lo_gate_n)=$&half rise=1 td=$&down_n
let duty_n = (down_n-up_n)/(next_n-up_n)*100

let diff = v(lo_gate_p)-v(lo_gate_n)
let mid = (v(lo_gate_p)+v(lo_gate_n))/2
let cross_up = -1
let cross_down = -1
meas tran cross_up find mid when diff=0 rise=1 td=2u
meas tran cross_down find mid when diff=0 fall=1 td=2u
let crossing_frac = cross_up/vfinal
if cross_down < cross_up
  let crossing_frac = cross_down/vfinal
end

let rise_ps = -1
let fall_ps = -1
meas tran rise_time trig v(lo_gate_p) val=$&low rise=1 td=2u targ v(lo_gate_p) val=$&high rise=1 td=2u
meas tran fall_time trig v(lo_gate_p) val=$&high fall=1 td=2u targ v(lo_gate_p) val=$&low fall=1 td=2u
let rise_ps = rise_time*1e12
let fall_ps = fall_time*1e12

echo "duty_p = $&duty_p"
echo "duty_n = $&duty_n"
echo "crossing_frac = $&crossing_frac"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "idd_ma = $&idd_ma"

* waveforms for the settle check, bench/lo_settle.py, which signoff runs after the deck
* in this run's folder
linearize v(supply) v(lo_gate_p) v(lo_gate_n)
set wr_singlescale
set wr_vecnames
wrdata lo_start.data v(supply) v(lo_gate_p) v(lo_gate_n)
.endc
.end
