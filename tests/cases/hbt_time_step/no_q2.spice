* pa_core with Q1 alone
.subckt pa_core RFIN VT VB2 RFOUT VPA GND
X135 q1_0_c q1_0_b q1_0_e GND npn13g2v nx=4 le=5e-06
.ends pa_core
