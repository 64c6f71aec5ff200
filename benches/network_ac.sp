Output network alone: collector impedance, efficiency and harmonic rejection at f0, 2f0 and 3f0

* 1 A of AC current drives the collector node beside 69.7 fF of collector capacitance, with VPA
* grounded and the 50 ohm load in place. Rejection is the output voltage at 2f0 and 3f0 against f0
* for the same collector current.
.include pa_network_q40.inc

ICOLL 0 coll dc 0 ac 1
CCOLL coll 0 69.7f
XNET coll 0 out pa_network_q40
RL out 0 50

.control
set num_threads=1
let carrier = 2.44e9
let top = 3*carrier
ac lin 3 $&carrier $&top

let z_real = real(v(coll)[0])
let z_imag = imag(v(coll)[0])
let efficiency_pct = 100*(mag(v(out)[0])^2/50)/z_real
let rejection_2f0_db = db(mag(v(out)[1])/mag(v(out)[0]))
let rejection_3f0_db = db(mag(v(out)[2])/mag(v(out)[0]))
echo "network_z_ohm=$&z_real $&z_imag"
echo "network_efficiency_pct=$&efficiency_pct"
echo "network_rejection_2f0_db=$&rejection_2f0_db"
echo "network_rejection_3f0_db=$&rejection_3f0_db"
quit
.endc

.end
