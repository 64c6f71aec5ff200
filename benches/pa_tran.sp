PA core large-signal bench: one drive level held at one time step

* benches/pa_tran.py writes a copy of this deck for every drive level and time step, into a folder that
* holds signoff's header (models, temperature, vdd, vdd33 and f0 of the corner and row) as header.spice,
* the cells as cells.spice, the off-chip network and the kit's .spiceinit. It sets the four lines under
* LEVEL and adds the terminal nodes of every Q1 and Q2 device to the wrdata line.
.include header.spice
.include cells.spice
.include pa_network.inc

* The KLU solver takes a half to a third of the time of the default one here. Against the default, every
* figure agreed to 1e-6 at typ (low drive and +9.5 dBm at T/200, rated and full drive at T/400) and at
* ws and bs (full drive at T/400).
.option klu

* LEVEL: available power from 50 ohm, steps per period, length of the run and first saved period
.param pavail_dbm = 0
.csparam steps = 200
.csparam periods = 100
.csparam saved = 47
.csparam carrier = {f0}

* SUPPLY AND BIAS
* The bias generator is not in the core yet, so ideal bench sources stand in for it at VT and VB2. Before
* the transient, a fixed number of operating points moves VT until Q1 rests at 5.67 mA and VB2 until MID
* rests at 0.6185 V, as in pa_sp. VT and VB2 then stay at those values under drive.
VPA vpa 0 {vdd}
VT vt 0 0.78
VB2 vb2 0 1.4

* DRIVE: open-circuit amplitude sqrt(8 x 50 ohm x P) for P available, through the input match
VRF source 0 dc 0 sin(0 {sqrt(8 * 50 * 1e-3 * pow(10, pavail_dbm / 10))} {f0})
RS source board 50
XIN board rfin pa_input
XDUT rfin vt vb2 coll vpa 0 pa_core
XNET coll vpa out pa_network
RL out 0 50

.control
set num_threads=1

* BIAS SEARCH
* Q1's collector current is what VPA and VB2 deliver at rest: no DC flows in the snubber, and RD joins
* RFOUT to VPA, which the network's feed inductor holds at the same DC voltage.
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
let rest_vt_v = v(vt)
let rest_vb2_v = v(vb2)
echo "rest_iq1_ma = $&rest_iq1_ma"
echo "rest_mid_v = $&rest_mid_v"
echo "rest_vt_v = $&rest_vt_v"
echo "rest_vb2_v = $&rest_vb2_v"

* TRANSIENT, with the step and the largest step both T/steps. Saving starts a period before the first
* saved period, because the first saved point lies after tstart.
let period = 1 / carrier
let step = period / steps
let stop = periods * period
let start = (saved - 1) * period
tran $&step $&stop $&start $&step
rusage trantime traniter tranpoints
* ngspice's own Fourier analysis of the load voltage over the last period, which pa_tran.py compares with
* its own harmonics of the same period
fourier $&carrier v(out)
set wr_singlescale
set wr_vecnames
wrdata pa_tran.txt v(out) i(vpa) i(vt) i(vb2) v(vt) v(vb2) v(xdut.b1)
quit
.endc

.end
