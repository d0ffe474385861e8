* rf_input_gain: input network from the source EMF to the Gm gates at the RF

xdut rf_p rf_n vcm gate_p gate_n 0 rf_input

* 200 ohm differential source, 1 V differential EMF
vsrc_p emf_p 0 dc 0 ac 0.5
vsrc_n emf_n 0 dc 0 ac 0.5 180
rsrc_p emf_p rf_p 100
rsrc_n emf_n rf_n 100

vsup vdd 0 {vdd}

* Gate common mode from a copy of the bias cell's vcm replica (about 1.2 V at
* tt), held quiet at the RF as a voltage source would hold it, so that a
* shorted Rg grounds its gate
iref_cm vdd vcm dc 100u
xreplica vcm vcm replica_src 0 sky130_fd_pr__nfet_01v8 L=0.25 W=20 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xre_replica replica_src replica_tail 0 sky130_fd_pr__res_high_po W=1 L=2.55
xtail_replica replica_tail 0 0 sky130_fd_pr__res_high_po W=1 L=6.0
cvcm vcm 0 1u

* Gm pair replicas: drains held where the quad sources sit, 100 ohm RE, 2 mA tail
xm1 drain_p gate_p src_p 0 sky130_fd_pr__nfet_01v8 L=0.25 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xm2 drain_n gate_n src_n 0 sky130_fd_pr__nfet_01v8 L=0.25 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
re_p src_p tail 100
re_n src_n tail 100
itail tail 0 dc 2m
vdrain_p drain_p 0 dc 1.0
vdrain_n drain_n 0 dc 1.0

.control
op
let vtail = v(tail)
let vcm = v(vcm)
ac lin 1 433.92e6 433.92e6
let gain_db = db(v(gate_p) - v(gate_n))
let phase_deg = cph(v(gate_p) - v(gate_n)) * 180 / pi
echo "gain_db = $&gain_db"
echo "phase_deg = $&phase_deg"
echo "vtail = $&op1.vtail"
echo "vcm = $&op1.vcm"
.endc
.end
