* lo_quadrature_pulses: divide-by-2 and 25 % pulses into the quad gates, from a supply ramp

* A ramp of 1 us runs the start-up to just past 2 us. A short ramp (2 ns) runs 30 ns, for mismatch.
.param tramp = 1u
.csparam tramp = {tramp}
.param f_lo = 423.22e6
.csparam f_lo = {f_lo}
.param t_ck = {0.5/f_lo}
.param edge = 40p
* ck_skew delays ck_n against ck_p, as a duty error of the limiter would
.param ck_skew = 0

* supply ramp, with the cell alone drawing through vcell
vsup supply 0 pwl(0 0 {tramp} {vdd})
rsup supply vdd 1
vcell vdd vdd_cell 0

* 2 f_LO clocks, 50 % at vdd/2, each through its own kit inverter pair as the limiter's last stages
vck_p ck_src_p 0 pulse(0 {vdd} 0 {edge} {edge} {t_ck/2-edge} {t_ck})
vck_n ck_src_n 0 pulse(0 {vdd} {t_ck/2+ck_skew} {edge} {edge} {t_ck/2-edge} {t_ck})
rck_p ck_src_p ck_in_p 200
rck_n ck_src_n ck_in_n 200
xbuf_p1 ck_mid_p ck_in_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xbuf_n1 ck_mid_p ck_in_p 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.7 nf=1 ad=0.49 as=0.49 pd=3.98 ps=3.98 nrd=0.17 nrs=0.17 sa=0 sb=0 sd=0
xbuf_p2 ck_drv_p ck_mid_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0
xbuf_n2 ck_drv_p ck_mid_p 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
xbuf_p3 ck_mid_n ck_in_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xbuf_n3 ck_mid_n ck_in_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.7 nf=1 ad=0.49 as=0.49 pd=3.98 ps=3.98 nrd=0.17 nrs=0.17 sa=0 sb=0 sd=0
xbuf_p4 ck_drv_n ck_mid_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0
xbuf_n4 ck_drv_n ck_mid_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0
vin_p ck_drv_p ck_p 0
vin_n ck_drv_n ck_n 0

xdut vdd_cell 0 ck_p ck_n p0 p90 p180 p270 lo_quadrature

* quad gate load: eight 40 um switches wired as in the I/Q quad, their channels held
* near 1.1 V (0.61 vdd) through 300 ohm
esw sw 0 supply 0 0.611
rgm_p sw gm_p 300
rgm_n sw gm_n 300
rip sw ip 300
rin sw in 300
rqp sw qp 300
rqn sw qn 300
xsw1 ip p0 gm_p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
xsw2 qp p90 gm_p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
xsw3 in p180 gm_p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
xsw4 qn p270 gm_p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
xsw5 in p0 gm_n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
xsw6 qn p90 gm_n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
xsw7 ip p180 gm_n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
xsw8 qp p270 gm_n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0

.control
set num_threads=1
save v(supply) v(vdd) p0 p90 p180 p270 ck_p ck_n i(vcell) i(vin_p) i(vin_n)

let t_lo = 1/f_lo
let per = 200
if tramp < 1e-7
  let per = 400
  let periods = ceil((tramp+30e-9)/t_lo)
else
  let periods = ceil(2e-6/t_lo)+4
end
let tstep = t_lo/per
let tstop = periods*t_lo
tran $&tstep $&tstop 0 $&tstep

* figures over the last four LO periods
let window = tstop - 4*t_lo
let vfinal = -1
meas tran vfinal avg v(vdd) from=$&window to=$&tstop
let half = vfinal/2

let t0 = -1
let t90 = -1
let t180 = -1
let t270 = -1
let t0_next = -1
meas tran t0 when v(p0)=$&half rise=1 td=$&window
meas tran t90 when v(p90)=$&half rise=1 td=$&t0
meas tran t180 when v(p180)=$&half rise=1 td=$&t90
meas tran t270 when v(p270)=$&half rise=1 td=$&t180
meas tran t0_next when v(p0)=$&half rise=1 td=$&t270
let gap01 = (t90-t0)/t_lo
let gap12 = (t180-t90)/t_lo
let gap23 = (t270-t180)/t_lo
let gap30 = (t0_next-t270)/t_lo
let order_ok = (gap01 gt 0.15) and (gap01 lt 0.35) and (gap12 gt 0.15) and (gap12 lt 0.35)
let order_ok = order_ok and (gap23 gt 0.15) and (gap23 lt 0.35) and (gap30 gt 0.15) and (gap30 lt 0.35)

let f0 = -1
let f90 = -1
let f180 = -1
let f270 = -1
meas tran f0 when v(p0)=$&half fall=1 td=$&t0
meas tran f90 when v(p90)=$&half fall=1 td=$&t90
meas tran f180 when v(p180)=$&half fall=1 td=$&t180
meas tran f270 when v(p270)=$&half fall=1 td=$&t270
let width_p0_ps = (f0-t0)*1e12
let width_p90_ps = (f90-t90)*1e12
let width_p180_ps = (f180-t180)*1e12
let width_p270_ps = (f270-t270)*1e12

* crossing of each falling pulse with the next rising one, searched from just before the rise
let d01 = v(p0)-v(p90)
let d12 = v(p90)-v(p180)
let d23 = v(p180)-v(p270)
let d30 = v(p270)-v(p0)
let c01 = -1
let c12 = -1
let c23 = -1
let c30 = -1
let from01 = t90-0.1*t_lo
let from12 = t180-0.1*t_lo
let from23 = t270-0.1*t_lo
let from30 = t0_next-0.1*t_lo
meas tran c01 find v(p0) when d01=0 fall=1 td=$&from01
meas tran c12 find v(p90) when d12=0 fall=1 td=$&from12
meas tran c23 find v(p180) when d23=0 fall=1 td=$&from23
meas tran c30 find v(p270) when d30=0 fall=1 td=$&from30
let cross_01 = c01/vfinal
let cross_12 = c12/vfinal
let cross_23 = c23/vfinal
let cross_30 = c30/vfinal

let idd_ma = -1
meas tran idd_avg avg i(vcell) from=$&window to=$&tstop
let idd_ma = idd_avg*1e3
let power_mw = idd_ma*vfinal

echo "width_p0_ps = $&width_p0_ps"
echo "width_p90_ps = $&width_p90_ps"
echo "width_p180_ps = $&width_p180_ps"
echo "width_p270_ps = $&width_p270_ps"
echo "cross_01 = $&cross_01"
echo "cross_12 = $&cross_12"
echo "cross_23 = $&cross_23"
echo "cross_30 = $&cross_30"
echo "order_ok = $&order_ok"
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"

set levels = ( $&half $&vfinal $&window $&per $&periods $&f_lo $&tstep )
linearize v(p0) v(p90) v(p180) v(p270) i(vin_p) i(vin_n)
let half = $levels[1]
let vfinal = $levels[2]
let window = $levels[3]
let per = $levels[4]
let periods = $levels[5]
let f_lo = $levels[6]
let tstep = $levels[7]
let omega = 2*pi*f_lo
let high = 0.9*vfinal
let low = 0.1*vfinal

* I and Q fundamentals at f_LO over the window
let first = (periods-4)*per
let final = periods*per-1
let wave_i = v(p0)[first,final]-v(p180)[first,final]
let wave_q = v(p90)[first,final]-v(p270)[first,final]
let cosine = cos(omega*time[first,final])
let sine = sin(omega*time[first,final])
let a_i = 2*mean(wave_i*cosine)
let b_i = 2*mean(wave_i*sine)
let a_q = 2*mean(wave_q*cosine)
let b_q = 2*mean(wave_q*sine)
let mag_i = sqrt(a_i^2+b_i^2)
let mag_q = sqrt(a_q^2+b_q^2)
* I leads Q by 90 degrees: cos and sin of the difference from the product I conj(Q)
let cos_diff = (a_i*a_q+b_i*b_q)/(mag_i*mag_q)
let sin_diff = (a_i*b_q-b_i*a_q)/(mag_i*mag_q)
let gain = mag_i/mag_q
let iq_gain_db = 20*log10(gain)
let iq_phase_deg = -atan(cos_diff/sin_diff)*180/pi
* Q leading I, a swapped sideband, reads as an error near 180 degrees
if sin_diff < 0
  let iq_phase_deg = iq_phase_deg+180
  if cos_diff > 0
    let iq_phase_deg = iq_phase_deg-360
  end
end
* rejection from the gain ratio and the phase error
let error_rad = iq_phase_deg*pi/180
let wanted = 1+gain^2+2*gain*cos(error_rad)
let image = 1+gain^2-2*gain*cos(error_rad)
if image < 1e-12
  let image = 1e-12
end
let image_rejection_db = 10*log10(wanted/image)

* clock input capacitance from the charge each clock delivers in one 2 f_LO period
let ck_final = first+per/2-1
let ck_i_p = i(vin_p)[first,ck_final]
let ck_i_n = i(vin_n)[first,ck_final]
let charge_p = mean(ck_i_p*(ck_i_p gt 0))*length(ck_i_p)*tstep
let charge_n = mean(ck_i_n*(ck_i_n gt 0))*length(ck_i_n)*tstep
let ck_p_cap_ff = charge_p/vfinal*1e15
let ck_n_cap_ff = charge_n/vfinal*1e15

echo "iq_gain_db = $&iq_gain_db"
echo "iq_phase_deg = $&iq_phase_deg"
echo "image_rejection_db = $&image_rejection_db"
echo "ck_p_cap_ff = $&ck_p_cap_ff"
echo "ck_n_cap_ff = $&ck_n_cap_ff"

* settling, one LO period at a time. A period passes when every pulse spends at least
* 15 % of it above 0.9 vdd and half of it below 0.1 vdd, and each pulse's fundamental
* lags the one before it by 45 to 135 degrees. settle_us is the end of the last period
* that fails, vdd being the final value.
let cosine = cos(omega*time)
let sine = sin(omega*time)
let last_bad = 0
let k = 0
while k < periods
  let first = k*per
  let final = first+per-1
  let c = cosine[first,final]
  let s = sine[first,final]
  let w0 = v(p0)[first,final]
  let w1 = v(p90)[first,final]
  let w2 = v(p180)[first,final]
  let w3 = v(p270)[first,final]
  let full = (mean(w0 gt high) ge 0.15) and (mean(w0 lt low) ge 0.5)
  let full = full and (mean(w1 gt high) ge 0.15) and (mean(w1 lt low) ge 0.5)
  let full = full and (mean(w2 gt high) ge 0.15) and (mean(w2 lt low) ge 0.5)
  let full = full and (mean(w3 gt high) ge 0.15) and (mean(w3 lt low) ge 0.5)
  let h0 = w0 gt half
  let h1 = w1 gt half
  let h2 = w2 gt half
  let h3 = w3 gt half
  let x0 = mean(h0*c)
  let y0 = mean(h0*s)
  let x1 = mean(h1*c)
  let y1 = mean(h1*s)
  let x2 = mean(h2*c)
  let y2 = mean(h2*s)
  let x3 = mean(h3*c)
  let y3 = mean(h3*s)
  let r0 = sqrt(x0^2+y0^2)+1e-12
  let r1 = sqrt(x1^2+y1^2)+1e-12
  let r2 = sqrt(x2^2+y2^2)+1e-12
  let r3 = sqrt(x3^2+y3^2)+1e-12
  let lag01 = (x0*y1-y0*x1)/(r0*r1)
  let lag12 = (x1*y2-y1*x2)/(r1*r2)
  let lag23 = (x2*y3-y2*x3)/(r2*r3)
  let lag30 = (x3*y0-y3*x0)/(r3*r0)
  let ordered = (lag01 gt 0.7) and (lag12 gt 0.7) and (lag23 gt 0.7) and (lag30 gt 0.7)
  if (full and ordered) = 0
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
