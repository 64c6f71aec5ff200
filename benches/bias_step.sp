Bias generator steps: current steps at VT, VB1 and the replica's collector, and VB2's load steps

* Each case is its own transient from the operating point, with one step source armed by alter.
* Every step source draws its current through an ammeter, whose current is the stim column.
* Steps at VT and VB2 are 300 uA. The step at VB1 is 30 uA and the one at the replica's collector 5 uA,
* because those nodes carry tens of microamps. vb2_full steps VB2's load from idle to 15 mA, the buffer's
* design current until pa_tran gives Q2's full-drive base current.
VPA vpa 0 {vdd}
VDD33 vdd33 0 {vdd33}
XB vdd33 vpa vt vb2 0 bias_gen
VL1 vpa rfout 0
RS rfin 0 50
XC rfin vt vb2 rfout vpa 0 pa_core

VMVT vt svt 0
ISVT svt 0 dc 0 pulse(0 0 0.5u 1n 1n 1 2)
VMVB1 xb.vb1 svb1 0
ISVB1 svb1 0 dc 0 pulse(0 0 0.5u 1n 1n 1 2)
VMRC xb.rc src 0
ISRC src 0 dc 0 pulse(0 0 0.5u 1n 1n 1 2)
VMVB2 vb2 svb2 0
ISVB2 svb2 0 dc 0 pulse(0 0 0.5u 1n 1n 1 2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter @ISVT[pulse] = [ 0 300u 0.5u 1n 1n 1 2 ]
tran 0.5n 2u
let stim = i(VMVT)
let vt = v(vt)
let vb1 = v(xb.vb1)
wrdata step_vt.txt stim vt vb1
alter @ISVT[pulse] = [ 0 0 0.5u 1n 1n 1 2 ]

alter @ISVB1[pulse] = [ 0 30u 0.5u 1n 1n 1 2 ]
tran 0.5n 2u
let stim = i(VMVB1)
let vt = v(vt)
let vb1 = v(xb.vb1)
wrdata step_vb1.txt stim vt vb1
alter @ISVB1[pulse] = [ 0 0 0.5u 1n 1n 1 2 ]

alter @ISRC[pulse] = [ 0 5u 0.5u 1n 1n 1 2 ]
tran 0.5n 2u
let stim = i(VMRC)
let vt = v(vt)
let vb1 = v(xb.vb1)
wrdata step_rc.txt stim vt vb1
alter @ISRC[pulse] = [ 0 0 0.5u 1n 1n 1 2 ]

alter @ISVB2[pulse] = [ 0 300u 0.5u 1n 1n 1 2 ]
tran 0.5n 2u
let stim = i(VMVB2)
let vb2 = v(vb2)
wrdata step_vb2.txt stim vb2

alter @ISVB2[pulse] = [ 0 15m 0.5u 1n 1n 1 2 ]
tran 0.5n 2u
let stim = i(VMVB2)
let vb2 = v(vb2)
wrdata step_vb2_full.txt stim vb2
.endc
.end
