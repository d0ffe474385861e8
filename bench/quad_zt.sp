* quad_zt: switched transimpedance of the quad with its LO gates held

vsup vdd 0 {vdd}

* lo_p high and lo_n low, so M1 steers in_p to out_p and M3 in_n to out_n
xdut vdd 0 in_p in_n vdd 0 out_p out_n quad

* Gm drain currents, 0.6 mA a side, with a differential part swept by idiff
isink_p in_p 0 dc 0.6m
isink_n in_n 0 dc 0.6m
idiff in_p in_n dc 0

.control
dc idiff -100u 100u 200u
let vdiff = v(out_p) - v(out_n)
let zt_ohm = (vdiff[0] - vdiff[1]) / 200u
let vout_cm = (v(out_p)[0] + v(out_n)[0]) / 2
let vsource = v(in_p)[1]
echo "zt_ohm = $&zt_ohm"
echo "vout_cm = $&vout_cm"
echo "vsource = $&vsource"
.endc
.end
