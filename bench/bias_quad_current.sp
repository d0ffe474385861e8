* bias_quad_current: quad current of one side set by the bias, after a supply ramp

vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})

xdut vdd 0 0 vbn vbp vcm vbuf bias

* Gm tail on vbn, drain where the pair's sources sit
vtail tail 0 dc 0.4
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=400 nf=40
+ ad=58 as=60.9 pd=411.6 ps=432.18 nrd='0.29/400' nrs='0.29/400' sa=0 sb=0 sd=0

* one bleeder on vbp, drain where the Gm drain sits
vbleed bleed 0 dc 1.0
xbleed bleed vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd='0.29/64' nrs='0.29/64' sa=0 sb=0 sd=0

.control
save i(vtail) i(vbleed) v(vbn) v(vbp) v(vcm) v(vbuf)
tran 10n 3u 0 10n
let last = length(time) - 1
let tail_ma = -i(vtail)[last] * 1e3
let bleed_ma = i(vbleed)[last] * 1e3
let quad_ma = tail_ma / 2 - bleed_ma
let vbn_v = v(vbn)[last]
let vbp_v = v(vbp)[last]
let vcm_v = v(vcm)[last]
let vbuf_v = v(vbuf)[last]
echo "quad_ma = $&quad_ma"
echo "tail_ma = $&tail_ma"
echo "bleed_ma = $&bleed_ma"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vcm_v = $&vcm_v"
echo "vbuf_v = $&vbuf_v"
.endc
.end
