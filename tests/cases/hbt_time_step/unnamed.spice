* pa_core whose Q2 device sits on nets that do not say which transistor it belongs to
.subckt pa_core RFIN VT VB2 RFOUT VPA GND
X135 q1_0_c q1_0_b q1_0_e GND npn13g2v nx=4 le=5e-06
X136 RFOUT VB2 mid GND npn13g2v nx=4 le=5e-06
.ends pa_core
