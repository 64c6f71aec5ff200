PA core drive sweep: the search for the drive levels that give +9.5 and +10 dBm of output

* benches/pa_tran.py runs this deck once for each corner, carrier and sample, in a folder that holds
* header.spice, cells.spice and the off-chip network, and interpolates the drives that it needs from the
* output at each step. The drive rises in steps of step_db every step_periods periods, at T/steps. The
* steps are not settled, so the levels found here are run again, settled, at the rule's time steps.
* The run goes on half a period past the last step, so that the last step's window lies inside it.
.include header.spice
.include cells.spice
.include pa_network.inc

* The KLU solver takes a half to a third of the time of the default one here. Against the default, every
* figure agreed to 1e-6 at typ (low drive and +9.5 dBm at T/200, rated and full drive at T/400) and at
* ws and bs (full drive at T/400).
.option klu

* SWEEP
.param first_dbm = -18
.param step_db = 1
.param step_periods = 6
.param levels = 20
.csparam steps = 100
.csparam carrier = {f0}
.csparam sweep_periods = {step_periods * levels}

* SUPPLY AND BIAS, as in benches/pa_tran.sp
VPA vpa 0 {vdd}
VT vt 0 0.78
VB2 vb2 0 1.4

* DRIVE: each step's open-circuit amplitude is sqrt(8 x 50 ohm x P) for P available; the amplitude
* changes where the sine crosses zero
BRF source 0 V = sqrt(8 * 50 * 1e-3 * pow(10, (first_dbm + step_db * floor(time * f0 / step_periods + 1e-9)) / 10)) * sin(2 * pi * f0 * time)
RS source board 50
XIN board rfin pa_input
XDUT rfin vt vb2 coll vpa 0 pa_core
XNET coll vpa out pa_network
RL out 0 50

.control
set num_threads=1

* BIAS SEARCH, as in benches/pa_tran.sp
set vt_set = 0.78
set vb2_set = 1.4
repeat 30
  alter VT dc = $vt_set
  alter VB2 dc = $vb2_set
  op
  let iq1 = -(i(VPA) + i(VB2))
  let vt_next = $vt_set + 0.026 * ln(5.67e-3 / iq1)
  let vb2_next = $vb2_set + 0.618526 - v(xdut.mid)
  set vt_set = "$&vt_next"
  set vb2_set = "$&vb2_next"
end
alter VT dc = $vt_set
alter VB2 dc = $vb2_set
op
let rest_iq1_ma = -1e3 * (i(VPA) + i(VB2))
let rest_mid_v = v(xdut.mid)
echo "rest_iq1_ma = $&rest_iq1_ma"
echo "rest_mid_v = $&rest_mid_v"

let period = 1 / carrier
let step = period / steps
let stop = (sweep_periods + 0.5) * period
tran $&step $&stop 0 $&step
set wr_singlescale
set wr_vecnames
wrdata pa_tran_sweep.txt v(out)
quit
.endc

.end
