* lo_limiter_2x_duty: 2 f_LO limiter with its duty servo, started from the supply ramp

* supply ramp with its source resistance
vsup supply 0 pwl(0 0 1u {vdd})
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

* divider clock load: each output drives two inverters, about the four clocked
* transistors of a latch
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

.control
save v(supply) v(ck_p) v(ck_n) i(vlim) v(xlim.int_p) v(xlim.int_n)
let per = 100
let period = 1/846.44e6
let tstep = period/per
* 1700 periods (2.01 us), a full microsecond after the ramp for the servo to settle
let tstop = 1700*period
tran $&tstep $&tstop 0 $&tstep

let vfinal = -1
meas tran vfinal find v(supply) at=$&tstop
let half = vfinal/2
let high = 0.9*vfinal
let low = 0.1*vfinal

* design figures over 8 periods near the end
let tfig = tstop-16.5*period
let idd_ma = -1
let tidd = tstop-16*period
meas tran idd_avg avg i(vlim) from=$&tidd to=$&tstop
let idd_ma = idd_avg*1e3

let duty_p = -1
let duty_n = -1
let both_high_ps = -1
let high_p = 0
let high_n = 0
let both = 0
let k = 1
while k le 8
  meas tran up_p when v(ck_p)=$&half rise=$&k td=$&tfig
  meas tran down_p when v(ck_p)=$&half fall=1 td=$&up_p
  meas tran up_n when v(ck_n)=$&half rise=1 td=$&up_p
  meas tran down_n when v(ck_n)=$&half fall=1 td=$&up_n
  * both above vdd/2 around each of the two edges
  let t_early = up_p-period/4
  meas tran down_n0 when v(ck_n)=$&half fall=1 td=$&t_early
  let t_early = up_n-period/4
  meas tran down_p0 when v(ck_p)=$&half fall=1 td=$&t_early
  let high_p = high_p+down_p-up_p
  let high_n = high_n+down_n-up_n
  let both = both+max(down_n0-up_p, 0)+max(down_p0-up_n, 0)
  let k = k+1
end
meas tran first_p when v(ck_p)=$&half rise=1 td=$&tfig
meas tran last_p when v(ck_p)=$&half rise=9 td=$&tfig
let cycle = (last_p-first_p)/8
let duty_p = high_p/8/cycle*100
let duty_n = high_n/8/cycle*100
let both_high_ps = both/8*1e12

let rise_ps = -1
let fall_ps = -1
meas tran rise_time trig v(ck_p) val=$&low rise=1 td=$&tfig targ v(ck_p) val=$&high rise=1 td=$&tfig
meas tran fall_time trig v(ck_p) val=$&high fall=1 td=$&tfig targ v(ck_p) val=$&low fall=1 td=$&tfig
let rise_ps = rise_time*1e12
let fall_ps = fall_time*1e12

* integrator levels, where the servo holds its trim
let int_p_v = -1
let int_n_v = -1
meas tran int_p_v avg v(xlim.int_p) from=$&tfig to=$&tstop
meas tran int_n_v avg v(xlim.int_n) from=$&tfig to=$&tstop

echo "duty_p = $&duty_p"
echo "duty_n = $&duty_n"
echo "both_high_ps = $&both_high_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "idd_ma = $&idd_ma"
echo "int_p_v = $&int_p_v"
echo "int_n_v = $&int_n_v"

* settling, one 2 f_LO period at a time. A period passes when each output
* spends at least a quarter of it above 0.9 vdd and a quarter below 0.1 vdd,
* and is above vdd/2 for 47 to 53 % of it (lo_start allows 45 to 55).
* settle_us is the end of the last period that fails, vdd being the final value.
set levels = ( $&half $&high $&low )
linearize v(ck_p) v(ck_n)
let half = $levels[1]
let high = $levels[2]
let low = $levels[3]
let periods = floor((length(v(ck_p))-1)/per)
let last_bad = 0
let k = 0
while k < periods
  let first = k*per
  let final = first+per-1
  let wave_p = v(ck_p)[first,final]
  let wave_n = v(ck_n)[first,final]
  let on_p = mean(wave_p gt half)
  let on_n = mean(wave_n gt half)
  let full_p = (mean(wave_p gt high) ge 0.25) and (mean(wave_p lt low) ge 0.25)
  let full_n = (mean(wave_n gt high) ge 0.25) and (mean(wave_n lt low) ge 0.25)
  let good = full_p and full_n and (on_p ge 0.47) and (on_p le 0.53) and (on_n ge 0.47) and (on_n le 0.53)
  if good = 0
    let last_bad = k+1
  end
  let k = k+1
end
if k = 0
  let last_bad = 1e6
end
let settle_us = last_bad*per*tstep*1e6
echo "settle_us = $&settle_us"
.endc
.end
