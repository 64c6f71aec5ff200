R12 timing: 60-period transient of pa_core at 2.44 GHz, typical corner, 0 dBm drive

* This deck is run by tools/r12_timing.py, not by signoff, so it loads its own models and temperature.
.lib cornerHBT.lib hbt_typ
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include pa_core.spice
.include pa_network_q40.inc
.temp 27

* SUPPLY AND BIAS
VPA vpa 0 2.0
VB2 vb2 0 1.4
VB1 vb1 0 0.80

* DRIVE
* The bias is resistive, as in Power Amplifiers, Section 16.8. RT terminates B1 to VB1 and an ideal DC block passes the drive.
VRF source 0 dc 0 sin(0 0.63246 2.44e9)      ; 0 dBm available
RS source rfin 50
CIN rfin b1 100p
RT b1 vb1 50

* CORE AND NETWORK
XPA b1 vb2 coll vpa 0 pa_core
XNET coll vpa out pa_network_q40
RL out 0 50

.control
set num_threads=1

* TRANSIENT
let carrier = 2.44e9
let periods = 60
let steps_per_period = 50
let period = 1/carrier
let step = period/steps_per_period
let stop = periods*period
let late = stop - 10*period
let early = stop - 20*period

* REST POINT, no drive
op
let iq_ma = -1e3*i(vpa)
echo "r12_iq_ma=$&iq_ma"

* The date lines bracket the transient, so its wall time excludes loading and measurement.
shell date +r12_tran_start=%s.%N
tran $&step $&stop 0 $&step
shell date +r12_tran_end=%s.%N
rusage trantime traniter tranpoints accept rejected equations

* FUNDAMENTAL AND SUPPLY CURRENT
let vcos = v(out)*cos(2*pi*carrier*time)
let vsin = v(out)*sin(2*pi*carrier*time)
meas tran cos_late integ vcos from=$&late to=$&stop
meas tran sin_late integ vsin from=$&late to=$&stop
meas tran ipa_late avg i(vpa) from=$&late to=$&stop
meas tran cos_early integ vcos from=$&early to=$&late
meas tran sin_early integ vsin from=$&early to=$&late
meas tran ipa_early avg i(vpa) from=$&early to=$&late

let window = 10*period
let pout_late = ((2*cos_late/window)^2 + (2*sin_late/window)^2)/(2*50)
let pout_early = ((2*cos_early/window)^2 + (2*sin_early/window)^2)/(2*50)
let pout_late_dbm = db(pout_late/1e-3)/2
let pout_early_dbm = db(pout_early/1e-3)/2
let ipa_late_ma = -1e3*ipa_late
let ipa_early_ma = -1e3*ipa_early
echo "r12_pout_dbm_last=$&pout_late_dbm"
echo "r12_pout_dbm_previous=$&pout_early_dbm"
echo "r12_ipa_ma_last=$&ipa_late_ma"
echo "r12_ipa_ma_previous=$&ipa_early_ma"

* FOURIER OF THE LAST PERIOD, a second calculation of the fundamental
fourier $&carrier v(out)
quit
.endc

.end
