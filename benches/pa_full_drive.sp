PA core at full drive: RMS currents of RT, the snubber's RS and RD on the extraction with terminal resistors

* Run by hand in a folder that holds the kit's .spiceinit, pa_core.spice (build/pa_core.series.spice) and
* pa_network.inc, so it loads its own models and temperature. The lines below are the ws corner. For typ
* and bs, the model sections, .temp, VPA, VT and VB2 take the values of doc/pa_sp.md.
.lib cornerHBT.lib hbt_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.include pa_core.spice
.include pa_network.inc
.temp 85

* SUPPLY AND THE REST BIAS THAT pa_sp FOUND
VPA vpa 0 1.9
VT vt 0 0.737486
VB2 vb2 0 1.35333

* DRIVE, +8 dBm available from 50 ohm
VRF source 0 dc 0 sin(0 1.58866 2.44e9)
RS source board 50
XIN board rfin pa_input
XPA rfin vt vb2 coll vpa 0 pa_core
XNET coll vpa out pa_network
RL out 0 50

.control
set num_threads=1
tran 1.02p 122.95n 118.85n 1.02p
linearize v(xpa.b1) v(vt) v(xpa.sn) v(coll) v(vpa) v(out)

* The drawn values of RT, RS and RD at the typical corner (akelay.primitives.rppd_array). irt is positive
* from B1 into VT, so Q1's DC base current, which VT supplies, gives a negative irt_dc.
let irt = (v(xpa.b1) - v(vt)) / 49.98
let irs = v(xpa.sn) / 99.96
let ird = (v(coll) - v(vpa)) / 10004
meas tran vb1_dc avg v(xpa.b1) from=118.852n to=122.95n
meas tran vt_dc avg v(vt) from=118.852n to=122.95n
meas tran irt_dc avg irt from=118.852n to=122.95n
meas tran irt_rms rms irt from=118.852n to=122.95n
meas tran irs_rms rms irs from=118.852n to=122.95n
meas tran ird_rms rms ird from=118.852n to=122.95n
meas tran vout_rms rms v(out) from=118.852n to=122.95n
quit
.endc

.end
