* gm_geff: effective transconductance of the degenerated pair at the RF

vsup vdd 0 {vdd}

xdut vdd 0 gate_p gate_n vbn vbp out_p out_n gm_pair

* Gate common mode from a copy of the bias cell's vcm replica: M1 over 10 at
* 100 uA, 10 x RE and the tail stand-in, so that it tracks the corners as in
* the mixer (about 1.2 V at tt)
iref_cm vdd vcm dc 100u
xreplica vcm vcm replica_src 0 sky130_fd_pr__nfet_01v8 L=0.25 W=20 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xre_replica replica_src replica_tail 0 sky130_fd_pr__res_high_po W=1 L=2.55
xtail_replica replica_tail 0 0 sky130_fd_pr__res_high_po W=1 L=6.0

* 1 V differential ac on the gates
vgate_p gate_p vcm dc 0 ac 0.5
vgate_n gate_n vcm dc 0 ac 0.5 180

* drains held where the quad sources sit
vdrain_p out_p 0 dc 1.0
vdrain_n out_n 0 dc 1.0

* tail mirror, 25 uA into a W 5 L 0.5 diode
iref_n vdd vbn dc 25u
xdiode_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bleeder gate from a 1/16 replica of one bleeder carrying 25 uA
iref_p vbp 0 dc 25u
xdiode_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
op
let idrain_ma = -i(vdrain_p) * 1e3
let isupply_ma = -i(vsup) * 1e3
let vcm = v(vcm)
ac lin 1 433.92e6 433.92e6
let geff_ms = mag(i(vdrain_n) - i(vdrain_p)) * 1e3
echo "geff_ms = $&geff_ms"
echo "idrain_ma = $&op1.idrain_ma"
echo "isupply_ma = $&op1.isupply_ma"
echo "vcm = $&op1.vcm"
.endc
.end
