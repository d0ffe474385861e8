* two_tone: third-order intercept of the whole mixer from two equal RF tones 200 kHz apart

.include spice/doubal.spice
.include spice/if_buffer_wells.spice

* Level of each tone, available from 200 ohm differential; the make target overrides it
.param tone_dbm = -30
.param tone_emf = {sqrt(8*200*1m*pow(10,tone_dbm/10))}
.param lo_emf = 0.503
.param f_low = 433.82e6
.param f_high = 434.02e6
.param f_lo = 423.22e6

* reltol is ten times tighter than the default, to keep Newton error far under the IM3 bins
.option reltol=1e-4

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* two tones in series on each side of the 200 ohm source
vrf_p1 rf_src_p rf_mid_p dc 0 sin(0 {tone_emf/2} {f_low})
vrf_p2 rf_mid_p 0 dc 0 sin(0 {tone_emf/2} {f_high})
vrf_n1 rf_src_n rf_mid_n dc 0 sin(0 {-tone_emf/2} {f_low})
vrf_n2 rf_mid_n 0 dc 0 sin(0 {-tone_emf/2} {f_high})
rrf_p rf_src_p rf_p 100
rrf_n rf_src_n rf_n 100

vlo_p lo_src_p 0 dc 0 sin(0 {lo_emf/2} {f_lo})
vlo_n lo_src_n 0 dc 0 sin(0 {-lo_emf/2} {f_lo})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

xdut vdd 0 0 rf_p rf_n lo_p lo_n if_p if_n doubal
xwells vdd if_p if_n if_buffer_wells

rload if_p if_n 1k
cload if_p if_n 2p

.control
set num_threads=1
save if_p if_n

* same settling as conv, then 5 us, which is 200 kHz bins
tran 10p 6.2u 1.2u 10p
linearize

* drop the closing point, so that every sum covers whole periods once
let last = length(time) - 2
let t_window = time[0,$&last] - time[0]
let v_if = v(if_p)[0,$&last] - v(if_n)[0,$&last]
let window = length(t_window)*(time[1] - time[0])
let window_us = 1e6*window

* bins: IF tones, IM3, IM5, and two bins that hold only 13th-order products
compose bins values 10.6e6 10.8e6 10.4e6 11.0e6 10.2e6 11.2e6 9.4e6 12.0e6
let levels = vector(8)
let cycle_error = 0
let bin = 0
while bin < 8
  let cycles = bins[bin]*window
  let miss = abs(cycles - floor(cycles + 0.5))
  if miss > cycle_error
    let cycle_error = miss
  end
  let omega = 2*pi*bins[bin]
  let in_phase = 2*mean(v_if*cos(omega*t_window))
  let quadrature = 2*mean(v_if*sin(omega*t_window))
  let levels[bin] = 20*log10(sqrt(in_phase^2 + quadrature^2))
  let bin = bin + 1
end
echo "window_us = $&window_us"
echo "window_cycle_error = $&cycle_error"

let tone_emf = 2*@vrf_p1[sin][1]
let tone_dbm = 10*log10(tone_emf^2/(8*200)/1m)
let fund_dbv = (levels[0] + levels[1])/2
let im3_dbv = levels[2]
if levels[3] > levels[2]
  let im3_dbv = levels[3]
end
let im5_dbv = levels[4]
if levels[5] > levels[4]
  let im5_dbv = levels[5]
end
let floor_dbv = levels[6]
if levels[7] > levels[6]
  let floor_dbv = levels[7]
end
let gain_db = fund_dbv - 20*log10(tone_emf)
let fund_low_dbv = levels[0]
let fund_high_dbv = levels[1]
let im3_low_dbv = levels[2]
let im3_high_dbv = levels[3]
let iip3_dbm = tone_dbm + (fund_dbv - im3_dbv)/2
let im3_above_floor_db = im3_dbv - floor_dbv

* a window that is not whole periods leaks the tones into the IM3 bins, so nothing is printed then
if cycle_error < 1e-6
  echo "tone_dbm = $&tone_dbm"
  echo "gain_db = $&gain_db"
  echo "fund_low_dbv = $&fund_low_dbv"
  echo "fund_high_dbv = $&fund_high_dbv"
  echo "im3_low_dbv = $&im3_low_dbv"
  echo "im3_high_dbv = $&im3_high_dbv"
  echo "fund_dbv = $&fund_dbv"
  echo "im3_dbv = $&im3_dbv"
  echo "im5_dbv = $&im5_dbv"
  echo "floor_dbv = $&floor_dbv"
  echo "im3_above_floor_db = $&im3_above_floor_db"
  echo "iip3_dbm = $&iip3_dbm"
else
  echo "the Fourier window does not hold whole periods of every bin"
end
.endc
.end
