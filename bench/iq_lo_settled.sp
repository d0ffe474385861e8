* iq_lo_settled: clocks, pulses and the image rejection that the LO path and the switches leave, from a settled start

vsup supply 0 {vdd}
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

* The switches carry unequal currents in place of the Gm pair's, so that the I and Q
* currents into the loads follow each channel's switching function at the LO fundamental.
xquad vdd 0 gm_p gm_n p0 p90 p180 p270 mix_ip mix_in mix_qp mix_qn quad_iq
rgm_p gm_p 0 1.3k
rgm_n gm_n 0 1.9k

.param t_settle = 0.1u
.param periods = 10
.csparam t_settle = {t_settle}
.csparam periods = {periods}

.control
set num_threads=1
save v(vdd) v(ck_p) v(ck_n) v(p0) v(p90) v(p180) v(p270) i(vlo_path)
save @m.xquad.xm1.msky130_fd_pr__nfet_01v8[id] @m.xquad.xm2.msky130_fd_pr__nfet_01v8[id]
save @m.xquad.xm3.msky130_fd_pr__nfet_01v8[id] @m.xquad.xm4.msky130_fd_pr__nfet_01v8[id]
save @m.xquad.xm5.msky130_fd_pr__nfet_01v8[id] @m.xquad.xm6.msky130_fd_pr__nfet_01v8[id]
save @m.xquad.xm7.msky130_fd_pr__nfet_01v8[id] @m.xquad.xm8.msky130_fd_pr__nfet_01v8[id]
let per = 200
let f_lo = 423.22e6
let tstep = 1/f_lo/per
let tstop = t_settle + periods/f_lo
tran $&tstep $&tstop $&t_settle $&tstep

let idd_ma = -1
meas tran idd_avg avg i(vlo_path) from=$&t_settle to=$&tstop
let idd_ma = idd_avg*1e3
echo "idd_ma = $&idd_ma"

* design figures over the window, from interpolated crossings at vdd/2
let period_ck = 1/(2*f_lo)
let vfinal = -1
meas tran vfinal avg v(vdd) from=$&t_settle to=$&tstop
let half = vfinal/2
let t_from = t_settle
let duty_ck_p = -1
let duty_ck_n = -1
let both_high_ps = -1
meas tran up_p when v(ck_p)=$&half rise=1 td=$&t_from
meas tran down_p when v(ck_p)=$&half fall=1 td=$&up_p
meas tran next_p when v(ck_p)=$&half rise=1 td=$&down_p
meas tran up_n when v(ck_n)=$&half rise=1 td=$&t_from
meas tran down_n when v(ck_n)=$&half fall=1 td=$&up_n
meas tran next_n when v(ck_n)=$&half rise=1 td=$&down_n
let duty_ck_p = 100*(down_p-up_p)/(next_p-up_p)
let duty_ck_n = 100*(down_n-up_n)/(next_n-up_n)

* both clocks are high from one's rise to the other's fall, where that is positive
let early_p = up_p-period_ck/4
let early_n = up_n-period_ck/4
meas tran fall_n when v(ck_n)=$&half fall=1 td=$&early_p
meas tran fall_p when v(ck_p)=$&half fall=1 td=$&early_n
let both_high_ps = 1e12*(max(fall_n-up_p, 0) + max(fall_p-up_n, 0))
echo "duty_ck_p = $&duty_ck_p"
echo "duty_ck_n = $&duty_ck_n"
echo "both_high_ps = $&both_high_ps"

* pulse widths at vdd/2, and the level at which each pulse's fall crosses the next one's rise
let width_p0_ps = -1
let cross_p0_p90 = -1
meas tran rise_p0 when v(p0)=$&half rise=1 td=$&t_from
meas tran fall_p0 when v(p0)=$&half fall=1 td=$&rise_p0
let width_p0_ps = 1e12*(fall_p0-rise_p0)
let before_fall = fall_p0-100p
meas tran meet_p0 when v(p0)=v(p90) cross=1 td=$&before_fall
meas tran level_p0 find v(p0) at=$&meet_p0
let cross_p0_p90 = level_p0/vfinal
let width_p90_ps = -1
let cross_p90_p180 = -1
meas tran rise_p90 when v(p90)=$&half rise=1 td=$&t_from
meas tran fall_p90 when v(p90)=$&half fall=1 td=$&rise_p90
let width_p90_ps = 1e12*(fall_p90-rise_p90)
let before_fall = fall_p90-100p
meas tran meet_p90 when v(p90)=v(p180) cross=1 td=$&before_fall
meas tran level_p90 find v(p90) at=$&meet_p90
let cross_p90_p180 = level_p90/vfinal
let width_p180_ps = -1
let cross_p180_p270 = -1
meas tran rise_p180 when v(p180)=$&half rise=1 td=$&t_from
meas tran fall_p180 when v(p180)=$&half fall=1 td=$&rise_p180
let width_p180_ps = 1e12*(fall_p180-rise_p180)
let before_fall = fall_p180-100p
meas tran meet_p180 when v(p180)=v(p270) cross=1 td=$&before_fall
meas tran level_p180 find v(p180) at=$&meet_p180
let cross_p180_p270 = level_p180/vfinal
let width_p270_ps = -1
let cross_p270_p0 = -1
meas tran rise_p270 when v(p270)=$&half rise=1 td=$&t_from
meas tran fall_p270 when v(p270)=$&half fall=1 td=$&rise_p270
let width_p270_ps = 1e12*(fall_p270-rise_p270)
let before_fall = fall_p270-100p
meas tran meet_p270 when v(p270)=v(p0) cross=1 td=$&before_fall
meas tran level_p270 find v(p270) at=$&meet_p270
let cross_p270_p0 = level_p270/vfinal
let crossing_least = min(min(cross_p0_p90, cross_p90_p180), min(cross_p180_p270, cross_p270_p0))
echo "width_p0_ps = $&width_p0_ps"
echo "width_p90_ps = $&width_p90_ps"
echo "width_p180_ps = $&width_p180_ps"
echo "width_p270_ps = $&width_p270_ps"
echo "cross_p0_p90 = $&cross_p0_p90"
echo "cross_p90_p180 = $&cross_p90_p180"
echo "cross_p180_p270 = $&cross_p180_p270"
echo "cross_p270_p0 = $&cross_p270_p0"
echo "crossing_least = $&crossing_least"

linearize
let last = periods*per - 1

* currents into ip less in, and into qp less qn, from the switches of both sides
let current_i = @m.xquad.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xquad.xm7.msky130_fd_pr__nfet_01v8[id] - @m.xquad.xm3.msky130_fd_pr__nfet_01v8[id] - @m.xquad.xm5.msky130_fd_pr__nfet_01v8[id]
let current_q = @m.xquad.xm2.msky130_fd_pr__nfet_01v8[id] + @m.xquad.xm8.msky130_fd_pr__nfet_01v8[id] - @m.xquad.xm4.msky130_fd_pr__nfet_01v8[id] - @m.xquad.xm6.msky130_fd_pr__nfet_01v8[id]
let theta = 2*pi*vector(periods*per)/per
let wave = current_i[0,last]
let phasor_i = mean(wave*cos(theta)) - j(mean(wave*sin(theta)))
let wave = current_q[0,last]
let phasor_q = mean(wave*cos(theta)) - j(mean(wave*sin(theta)))

* Q's switching function lags I's by 90 degrees at the LO, which turns into Q leading I at the IF
let ratio = phasor_q/phasor_i
let iq_gain_db = 20*log10(mag(ratio))
let iq_phase_deg = 180*ph(ratio)/pi
let phase_error_deg = abs(iq_phase_deg + 90)
let image_rejection_db = 20*log10(mag(1 + j(ratio))/mag(1 - j(ratio)))
echo "iq_gain_db = $&iq_gain_db"
echo "iq_phase_deg = $&iq_phase_deg"
echo "phase_error_deg = $&phase_error_deg"
echo "image_rejection_db = $&image_rejection_db"
.endc
.end
