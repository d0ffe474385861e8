* iq_servo_step: duty servo of lo_limiter_2x, kicked on its integrating node

vsup supply 0 {vdd}
rsup supply vdd 1
vlim vdd vdd_lim 0

* 2 f_LO source, -5 dBm from 100 ohm differential (0.503 V peak EMF)
.param lo_emf = 0.503
.param flo2 = 846.44meg
vlop src_p 0 sin(0 {lo_emf/2} {flo2})
vlon src_n 0 sin(0 {-lo_emf/2} {flo2})
rlop src_p lo_p 50
rlon src_n lo_n 50

xlim vdd_lim 0 lo_p lo_n ck_p ck_n lo_limiter_2x

* divider clock load, two inverters on each output: about the 42 fF that each lo_quadrature clock input presents
xlpn1 load_p1 ck_p 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xlpp1 load_p1 ck_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xlpn2 load_p2 ck_p 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xlpp2 load_p2 ck_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xlnn1 load_n1 ck_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xlnp1 load_n1 ck_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
xlnn2 load_n2 ck_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xlnp2 load_n2 ck_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
cload_p1 load_p1 0 10f
cload_p2 load_p2 0 10f
cload_n1 load_n1 0 10f
cload_n2 load_n2 0 10f

* kick: 0.4 pC into the integrating node of the ck_p servo, 500 periods in
.param period = {1/flo2}
ikick 0 xlim.int_p pulse(0 100u {500*period} 0.2n 0.2n 3.8n)

.control
save v(supply) v(ck_p) v(ck_n) v(xlim.int_p)
let per = 100
let period = 1/846.44e6
let tstep = period/per
let kick_period = 500
let tstop = 1100*period
tran $&tstep $&tstop 0 $&tstep

let vfinal = -1
meas tran vfinal find v(supply) at=$&tstop
let half = vfinal/2

* duty after settling, over 8 periods near the end
let tfig = tstop-10.5*period
let duty_p = -1
let duty_n = -1
let high_p = 0
let high_n = 0
let k = 1
while k le 8
  meas tran up_p when v(ck_p)=$&half rise=$&k td=$&tfig
  meas tran down_p when v(ck_p)=$&half fall=1 td=$&up_p
  meas tran up_n when v(ck_n)=$&half rise=1 td=$&up_p
  meas tran down_n when v(ck_n)=$&half fall=1 td=$&up_n
  let high_p = high_p+down_p-up_p
  let high_n = high_n+down_n-up_n
  let k = k+1
end
meas tran first_p when v(ck_p)=$&half rise=1 td=$&tfig
meas tran last_p when v(ck_p)=$&half rise=9 td=$&tfig
let cycle = (last_p-first_p)/8
let duty_p = high_p/8/cycle*100
let duty_n = high_n/8/cycle*100
echo "duty_p = $&duty_p"
echo "duty_n = $&duty_n"

* integrating node, one mean a period so that the 2 f_LO ripple drops out
linearize v(xlim.int_p)
let wave = v(xlim.int_p)
let periods = floor((length(wave)-1)/per)
let level = vector(periods)
let k = 0
while k < periods
  let first = k*per
  let final = first+per-1
  let level[k] = mean(wave[first,final])
  let k = k+1
end
let before = mean(level[kick_period-20,kick_period-1])
let settled = mean(level[periods-20,periods-1])

* peak of the kick, then the excursions past the settled level. An overshoot
* is a swing more than 1 % of the step past that level, counted on alternate
* sides. The settling time runs from the kick to the end of the last period
* more than 2 % of the step away, and tau from the peak to 1/e of it.
let peak_at = kick_period
let peak = 0
let k = kick_period
while k < kick_period+20
  if abs(level[k]-settled) > abs(peak)
    let peak = level[k]-settled
    let peak_at = k
  end
  let k = k+1
end
let servo_step_mv = peak*1e3
let servo_overshoot_pct = 0
let servo_overshoots = 0
let side = 1
let last_out = peak_at
let tau_at = -1
let k = peak_at
while k < periods
  let error = (level[k]-settled)/peak
  if (tau_at < 0) and (error < 0.3679)
    let tau_at = k
  end
  if -error*100 > servo_overshoot_pct
    let servo_overshoot_pct = -error*100
  end
  if (side > 0) and (error < -0.01)
    let servo_overshoots = servo_overshoots+1
    let side = -1
  end
  if (side < 0) and (error > 0.01)
    let servo_overshoots = servo_overshoots+1
    let side = 1
  end
  if abs(error) > 0.02
    let last_out = k+1
  end
  let k = k+1
end
let servo_settle_ns = (last_out-kick_period)*period*1e9
let servo_tau_ns = (tau_at-peak_at)*period*1e9
let servo_drift_mv = (settled-before)*1e3

echo "servo_step_mv = $&servo_step_mv"
echo "servo_overshoot_pct = $&servo_overshoot_pct"
echo "servo_overshoots = $&servo_overshoots"
echo "servo_settle_ns = $&servo_settle_ns"
echo "servo_tau_ns = $&servo_tau_ns"
echo "servo_drift_mv = $&servo_drift_mv"
.endc
.end
