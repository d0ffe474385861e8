* iq_lo_start: start-up of the I/Q LO path into the switch gates, from a supply ramp

* supply ramp with its source resistance
vsup supply 0 pwl(0 0 1u {vdd})
rsup supply vdd 1
vlo_path vdd vdd_lo 0

* 2 f_LO source, -5 dBm from 100 ohm differential (0.503 V peak EMF)
.param lo_emf = 0.503
vlop src_p 0 sin(0 {lo_emf/2} 846.44meg)
vlon src_n 0 sin(0 {-lo_emf/2} 846.44meg)
rlop src_p lo2_p 50
rlon src_n lo2_n 50

xlo vdd_lo 0 lo2_p lo2_n ck_p ck_n lo_limiter_2x
xquadrature vdd_lo 0 ck_p ck_n p0 p90 p180 p270 lo_quadrature

* switches and loads, with about 0.6 mA pulled from each source node as the Gm pair does at tt
xquad vdd 0 gm_p gm_n p0 p90 p180 p270 mix_ip mix_in mix_qp mix_qn quad_iq
rgmp gm_p 0 1.5k
rgmn gm_n 0 1.5k

.control
save v(supply) v(ck_p) v(ck_n) v(p0) v(p90) v(p180) v(p270) i(vlo_path)
let per = 100
let f_lo = 423.22e6
let tstep = 1/f_lo/per
let last = 20
let tstop = 2u + last*per*tstep
* the run ends 20 LO periods after the 2 us limit, which the settling check covers
tran $&tstep $&tstop 0 $&tstep

let vfinal = -1
meas tran vfinal find v(supply) at=2u
let half = vfinal/2
let high = 0.9*vfinal
let low = 0.1*vfinal
set levels = ( $&half $&high $&low $&vfinal )
let idd_ma = -1
meas tran idd_avg avg i(vlo_path) from=2u to=$&tstop
let idd_ma = idd_avg*1e3
echo "idd_ma = $&idd_ma"

linearize v(ck_p) v(ck_n) v(p0) v(p90) v(p180) v(p270)
let half = $levels[1]
let high = $levels[2]
let low = $levels[3]
let vfinal = $levels[4]
let points = length(v(p0))
let periods = floor((points-1)/per)
let angle = 2*pi*vector(per)/per

* settling, one LO period at a time. A period passes when every pulse spends at
* least a tenth of it above 0.9 vdd and half below 0.1 vdd, is above vdd/2 for
* 20 to 40 % of it, and the pulses' centres follow p0, p90, p180, p270 a quarter
* period apart within an eighth. settle_us is the end of the last period that fails.
let last_bad = 0
let k = 0
while k < periods
  let first = k*per
  let final = first+per-1
  let w0 = v(p0)[first,final]
  let w90 = v(p90)[first,final]
  let w180 = v(p180)[first,final]
  let w270 = v(p270)[first,final]
  let on0 = mean(w0 gt half)
  let on90 = mean(w90 gt half)
  let on180 = mean(w180 gt half)
  let on270 = mean(w270 gt half)
  let full = (mean(w0 gt high) ge 0.1) and (mean(w0 lt low) ge 0.5)
  let full = full and (mean(w90 gt high) ge 0.1) and (mean(w90 lt low) ge 0.5)
  let full = full and (mean(w180 gt high) ge 0.1) and (mean(w180 lt low) ge 0.5)
  let full = full and (mean(w270 gt high) ge 0.1) and (mean(w270 lt low) ge 0.5)
  let widths = (on0 ge 0.2) and (on0 le 0.4) and (on90 ge 0.2) and (on90 le 0.4)
  let widths = widths and (on180 ge 0.2) and (on180 le 0.4) and (on270 ge 0.2) and (on270 le 0.4)
  let centre0 = 1e-9 + mean((w0 gt half)*cos(angle)) + j(mean((w0 gt half)*sin(angle)))
  let centre90 = 1e-9 + mean((w90 gt half)*cos(angle)) + j(mean((w90 gt half)*sin(angle)))
  let centre180 = 1e-9 + mean((w180 gt half)*cos(angle)) + j(mean((w180 gt half)*sin(angle)))
  let centre270 = 1e-9 + mean((w270 gt half)*cos(angle)) + j(mean((w270 gt half)*sin(angle)))
  let step1 = ph(centre90/centre0)
  let step2 = ph(centre180/centre90)
  let step3 = ph(centre270/centre180)
  let order = (step1 gt pi/4) and (step1 lt 3*pi/4) and (step2 gt pi/4) and (step2 lt 3*pi/4)
  let order = order and (step3 gt pi/4) and (step3 lt 3*pi/4)
  if (full and widths and order) = 0
    let last_bad = k+1
  end
  let k = k+1
end
if k = 0
  let last_bad = 1e6
end
let settle_us = last_bad*per*tstep*1e6
let order_ok = order
echo "order_ok = $&order_ok"
echo "settle_us = $&settle_us"
.endc
.end
