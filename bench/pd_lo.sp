* pd_lo: supply current in power-down and the wake of the whole mixer with the LO running

.include spice/doubal.spice
.include spice/if_buffer_wells.spice

* -5 dBm LO from 100 ohm differential; the RF source is at zero EMF
.param lo_emf = 0.503
.param f_lo = 423.22e6
.param t_fall = 0.4u
.param t_stop = 2.8u
.csparam t_fall = {t_fall}
.csparam t_stop = {t_stop}

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

vlo_p lo_src_p 0 dc 0 sin(0 {lo_emf/2} {f_lo})
vlo_n lo_src_n 0 dc 0 sin(0 {-lo_emf/2} {f_lo})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

rrf_p rf_p 0 100
rrf_n rf_n 0 100

* pd from a CMOS level, falling in 100 ps after the power-down state has been read
vpd pd_src 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + 100p} 0)
rpd pd_src pd 100

xdut vdd 0 pd rf_p rf_n lo_p lo_n if_p if_n doubal
xwells vdd if_p if_n if_buffer_wells

rload if_p if_n 1k
cload if_p if_n 2p

* IF common mode through a 10 ns low-pass, which takes out the LO ripple of the followers
bcm cm_raw 0 v=(v(if_p) + v(if_n))/2
rcm cm_raw cm 10k
ccm cm 0 1p

.control
set num_threads=1
save i(vsupply) v(vdd) v(pd) v(xdut.lo_gate_p) v(xdut.lo_gate_n) v(cm)
tran 10p $&t_stop 0 20p

* waveforms for bench/pd_wake.py, which reads the wake times after the run
set wr_singlescale
set wr_vecnames
wrdata pd_lo.txt v(vdd) v(pd) v(xdut.lo_gate_p) v(xdut.lo_gate_n) v(cm)

* power-down current over the last 0.3 us before pd falls
let t_from = t_fall - 0.3u
meas tran ipd avg i(vsupply) from=$&t_from to=$&t_fall
let ipd_ua = -ipd*1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
