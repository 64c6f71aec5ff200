Bias generator VB2 load: VB2 and the buffer's gate against a load from 2 mA sunk to the full-drive current sourced

* ILOAD draws its current out of VB2, so a positive value is sourced by the buffer. The sweep ends at
* 15 mA, the design current of the buffer until pa_tran gives Q2's full-drive base current. Both sweeps
* start at no load, where the operating point of the extracted netlist converges.
VPA vpa 0 {vdd}
VDD33 vdd33 0 {vdd33}
XB vdd33 vpa vt vb2 0 bias_gen
VL1 vpa rfout 0
RS rfin 0 50
XC rfin vt vb2 rfout vpa 0 pa_core
ILOAD vb2 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc ILOAD 0 -2m -0.05m
let vb2 = v(vb2)
let gate = v(xb.ng)
let vdd33 = v(vdd33)
wrdata load_sink.txt vb2 gate vdd33
dc ILOAD 0 15m 0.05m
let vb2 = v(vb2)
let gate = v(xb.ng)
let vdd33 = v(vdd33)
wrdata load_source.txt vb2 gate vdd33
.endc
.end
