PA core at 2.44 GHz for the time-step study: 80 periods, the last 10 measured

* Run in a folder that holds the kit's .spiceinit, pa_core.spice (build/pa_core.series.spice) and
* pa_network.inc. The lines below are typ at rated drive (0 dBm available) and T/200.
* tools/hbt_time_step.py rewrites the model sections, .temp, VPA, VT, VB2, the drive amplitude, the
* steps per period and the wrdata line for each run.
.lib cornerHBT.lib hbt_typ
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include pa_core.spice
.include pa_network.inc
.temp 27

* SUPPLY AND REST BIAS
VPA vpa 0 2.0
VT vt 0 0.78356
VB2 vb2 0 1.40025

* DRIVE, open-circuit amplitude sqrt(8 x 50 ohm x P) for P available
VRF source 0 dc 0 sin(0 0.632456 2.44e9)
RS source board 50
XIN board rfin pa_input
XPA rfin vt vb2 coll vpa 0 pa_core
XNET coll vpa out pa_network
RL out 0 50

.control
set num_threads=1
set numdgt=15
let period = 1/2.44e9
let steps = 200
let step = period/steps
let stop = 80*period

* Saving starts a period early, because the first saved point lies after tstart.
let start = 69*period
tran $&step $&stop $&start $&step
rusage trantime traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata pa_time_step.txt v(out) i(vpa) i(vb2) v(xpa.q1_0_c) v(xpa.q1_0_b) v(xpa.q1_0_e)
quit
.endc

.end
