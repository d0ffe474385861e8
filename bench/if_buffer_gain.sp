* if_buffer_gain: followers from the load nodes into the IF load at 10.7 MHz
.include spice/if_buffer_wells.spice

vsup vdd 0 {vdd}

xdut vdd 0 0 vbn vbuf in_p in_n out_p out_n if_buffer
xwells vdd out_p out_n if_buffer_wells

* Load nodes: common mode 0.5 V under vdd behind the quad's 900 ohm loads, 1 V differential
vload load 0 dc {vdd - 0.5}
vsig_p load sig_p dc 0 ac 0.5
vsig_n load sig_n dc 0 ac 0.5 180
rl_p sig_p in_p 900
rl_n sig_n in_n 900

* IF load, 1 kohm || 2 pF differential
rload out_p out_n 1k
cload out_p out_n 2p

* Sink mirror, 25 uA into the bias cell's W 5 L 0.5 reference unit
iref_n vdd vbn dc 25u
xdiode_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Gate level from a copy of the bias cell's follower replica: MRB at 12.5 uA,
* body on source, over RBUF (13 units of W 1 L 9.85, here as one resistor)
iref_buf vdd vbuf dc 12.5u
xreplica vbuf vbuf replica_src replica_src sky130_fd_pr__nfet_01v8 L=0.5 W=3.75 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xrbuf replica_src 0 0 sky130_fd_pr__res_high_po W=1 L=142.33

.control
op
let vbuf_v = v(vbuf)
let vout_cm = (v(out_p) + v(out_n)) / 2
let isink_ma = -i(vsup) * 1e3
ac lin 1 10.7e6 10.7e6
let gain = (v(out_p) - v(out_n)) / (v(in_p) - v(in_n))
let gain_db = db(gain)
let phase_deg = cph(gain) * 180 / pi
echo "gain_db = $&gain_db"
echo "phase_deg = $&phase_deg"
echo "vbuf_v = $&op1.vbuf_v"
echo "vout_cm = $&op1.vout_cm"
echo "isupply_ma = $&op1.isink_ma"
.endc
.end
