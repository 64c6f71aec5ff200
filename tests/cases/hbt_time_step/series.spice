* pa_core in the form of build/pa_core.series.spice, two devices per transistor and the rest cut
.subckt pa_core RFIN VT VB2 RFOUT VPA GND
X0 GND__label1xt61 VT__label4xt12 cap_cmim l=30u w=30u
X135 q1_0_c q1_0_b q1_0_e GND npn13g2v nx=4 le=5e-06
RSq1_0_c mid q1_0_c 0.41
RSq1_0_b b1 q1_0_b 2.41
RSq1_0_e GND q1_0_e 0.33
X136 q1_1_c q1_1_b q1_1_e GND npn13g2v nx=4
+ le=5e-06
RSq1_1_c mid q1_1_c 0.41
RSq1_1_b b1 q1_1_b 4.20
RSq1_1_e GND q1_1_e 0.48
X139 q2_0_c q2_0_b q2_0_e GND npn13g2v nx=4 le=5e-06
RSq2_0_c RFOUT q2_0_c 0.67
RSq2_0_b VB2 q2_0_b 1.89
RSq2_0_e mid q2_0_e 0.18
X140 q2_1_c q2_1_b q2_1_e GND npn13g2v nx=4 le=5e-06 $ last device
RSq2_1_c RFOUT q2_1_c 0.82
RSq2_1_b VB2 q2_1_b 1.74
RSq2_1_e mid q2_1_e 0.18
.ends pa_core
