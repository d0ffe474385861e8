* lo_loop: loop gain of the self-biased first limiter stage
* Middlebrook's double injection at the o1_p end of the feedback resistor RFp.
* Inside res_high_po the path from terminal to terminal is a plain resistance
* (its parasitic caps hang on the terminals), so a series test voltage v is
* replaced by its Norton form, a current v/R from o1_p into g1_p. The cell
* stays untouched and keeps its DC operating point.

vsup vdd 0 {vdd}

* LO source held at zero, its 50 ohm still loading each input
rlop lo_p 0 50
rlon lo_n 0 50

xlim vdd 0 0 lo_p lo_n lo_gate_p lo_gate_n lo_limiter
xquad vdd 0 gm_p gm_n lo_gate_p lo_gate_n mix_p mix_n quad
rgmp gm_p 0 1k
rgmn gm_n 0 1k

* injections, one at a time
ivolt xlim.o1_p xlim.g1_p dc 0 ac 1
icurr 0 xlim.o1_p dc 0 ac 0

.control
op

* voltage injection: v_forward = v(o1_p) + rfeed x 1 A, v_return = v(o1_p)
ac dec 40 10k 10g

* RFp from the same run: at 10 kHz the 1 A returns from g1_p through RFp alone, because CCp is
* near 30 Mohm there. The drawn cell's resistor is another kit model with other inner names.
let rfeed = real(v(xlim.g1_p)[0] - v(xlim.o1_p)[0])
let tv = -v(xlim.o1_p)/(v(xlim.o1_p)+rfeed)

* current injection: i_forward into the resistor, the rest returns through the inverter
alter @ivolt[acmag] = 0
alter @icurr[acmag] = 1
ac dec 40 10k 10g
let iforward = (v(xlim.o1_p)-v(xlim.g1_p))/ac1.rfeed
let ti = (1-iforward)/iforward

let loop = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)

let ugf = -1
let phase_at_ugf = -1e3
meas ac ugf when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_phase when loop_mag=1 fall=1
let phase_margin_deg = 180+phase_at_ugf
let ugf_mhz = ugf/1e6
let loop_gain_db = db(loop_mag[0])

echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&loop_gain_db"
let rfeed_kohm = ac1.rfeed/1000
echo "rfeed_kohm = $&rfeed_kohm"
.endc
.end
