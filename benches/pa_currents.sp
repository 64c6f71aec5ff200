PA core terminal currents at full drive, one corner, with a 0 V ammeter at every HBT terminal

* This deck is run by tools/pa_currents.py, which writes pa_core_ammeters.spice and sets the corner,
* the source values and the mode below. It loads its own models and temperature.
.lib cornerHBT.lib hbt_typ
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include pa_core_ammeters.spice
.include pa_network_q40.inc
.temp 27

* reltol is tightened because at the default the DC strap currents at bs moved by up to 1.5 % with the
* step, against 0.1 % at 1e-5. At ws and in Q2 they move with the step at any reltol (doc/pa_currents.md).
.options reltol=1e-5

.param vpa_v = 2.0
.param vb2_v = 1.4
.param vb1_v = 0.8
.param drive_v = 1.58866

* SUPPLY AND BIAS
VPA vpa 0 {vpa_v}
VB2 vb2 0 {vb2_v}
VB1 vb1 0 {vb1_v}

* DRIVE
* drive_v is the open-circuit amplitude, sqrt(8*50*P), so 1.58866 V is +8 dBm available.
VRF source 0 dc 0 sin(0 {drive_v} 2.44e9)
RS source rfin 50
CIN rfin b1 100p
RT b1 vb1 50

* CORE, PORT AMMETERS AND NETWORK
VIB1 b1 b1_pin 0
VIRFOUT coll coll_pin 0
XPA b1_pin vb2 coll_pin vpa 0 pa_core
XNET coll vpa out pa_network_q40
RL out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let bias_sweep = 0
set sweep_source = vb1
let sweep_start = 0.5
let sweep_stop = 1.1
let sweep_step = 0.0002

let carrier = 2.44e9
let periods = 300
let steps_per_period = 400
let kept_periods = 11

* BIAS SWEEP
if bias_sweep = 1
  dc $sweep_source $&sweep_start $&sweep_stop $&sweep_step
  let ic_q1 = i(v.xpa.vq1_0_c) + i(v.xpa.vq1_1_c) + i(v.xpa.vq1_2_c) + i(v.xpa.vq1_3_c)
  let v_mid = v(xpa.mid)
  wrdata bias_sweep.txt ic_q1 v_mid
  echo "pa_currents_sweep_done=1"
  quit
end

* REST POINT
op
let ic_q1_rest = 1e3*(i(v.xpa.vq1_0_c) + i(v.xpa.vq1_1_c) + i(v.xpa.vq1_2_c) + i(v.xpa.vq1_3_c))
let v_mid_rest = v(xpa.mid)
let ipa_rest = -1e3*i(vpa)
echo "pa_currents_ic_q1_rest_ma=$&ic_q1_rest"
echo "pa_currents_mid_rest_v=$&v_mid_rest"
echo "pa_currents_ipa_rest_ma=$&ipa_rest"

* TRANSIENT
* Only the last kept_periods are stored, so the waveform file stays small.
let period = 1/carrier
let step = period/steps_per_period
let stop = periods*period
let start = stop - kept_periods*period
tran $&step $&stop $&start $&step
wrdata currents.txt
+ i(v.xpa.vq1_0_c) i(v.xpa.vq1_0_b) i(v.xpa.vq1_0_e)
+ i(v.xpa.vq1_1_c) i(v.xpa.vq1_1_b) i(v.xpa.vq1_1_e)
+ i(v.xpa.vq1_2_c) i(v.xpa.vq1_2_b) i(v.xpa.vq1_2_e)
+ i(v.xpa.vq1_3_c) i(v.xpa.vq1_3_b) i(v.xpa.vq1_3_e)
+ i(v.xpa.vq2_0_c) i(v.xpa.vq2_0_b) i(v.xpa.vq2_0_e)
+ i(v.xpa.vq2_1_c) i(v.xpa.vq2_1_b) i(v.xpa.vq2_1_e)
+ i(v.xpa.vq2_2_c) i(v.xpa.vq2_2_b) i(v.xpa.vq2_2_e)
+ i(v.xpa.vq2_3_c) i(v.xpa.vq2_3_b) i(v.xpa.vq2_3_e)
+ i(vib1) i(virfout) i(vb2) i(vpa)
echo "pa_currents_tran_done=1"
quit
.endc

.end
