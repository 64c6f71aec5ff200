Bias generator DC: Q1's rest current and the rail currents at the corner, and Q1's rest current from -40 to 85 C

* The PA core is the load. Q1's current is Q2's collector current (VL1) plus Q2's base current (VIB2),
* since RD is shorted by VL1 and every other branch of the core is open at DC.
VPA vpa 0 {vdd}
VDD33 vdd33 0 {vdd33}
XB vdd33 vpa vt vb2 0 bias_gen
VIB2 vb2 vb2c 0
VL1 vpa rfout 0
RS rfin 0 50
XC rfin vt vb2c rfout vpa 0 pa_core

.control
set num_threads=1
set numdgt=8
op
let iq1 = i(VL1) + i(VIB2)
let iq1_ma = 1000*iq1
let idd33_ma = -1000*i(VDD33)
let ivpa_bias_ma = -1000*(i(VPA) + i(VL1))
let vt_v = v(vt)
let vb1_v = v(xb.vb1)
let vb2_v = v(vb2)
let vbg_v = v(xb.vbg)
echo "iq1_ma = $&iq1_ma"
echo "idd33_ma = $&idd33_ma"
echo "ivpa_bias_ma = $&ivpa_bias_ma"
echo "vt_v = $&vt_v"
echo "vb1_v = $&vb1_v"
echo "vb2_v = $&vb2_v"
echo "vbg_v = $&vbg_v"

dc temp -40 85 1
let iq1 = i(VL1) + i(VIB2)
set wr_singlescale
set wr_vecnames
wrdata dc_temp.txt iq1
.endc
.end
