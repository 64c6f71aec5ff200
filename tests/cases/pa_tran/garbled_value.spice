* core.spice with a garbled value on the base resistor of Q1.0
.subckt pa_core RFIN VT VB2 RFOUT VPA GND
X0 GND VT cap_cmim l=30u w=30u
R1 VPA RFOUT 1k
X135 q1_0_c q1_0_b q1_0_e GND npn13g2v nx=4 le=5e-06
RSq1_0_c mid q1_0_c 0.41
RSq1_0_b RFIN q1_0_b 2.4x1
RSq1_0_e GND q1_0_e 0.33
X136 q1_1_c q1_1_b q1_1_e GND npn13g2v nx=2
+ le=2.5u
RSq1_1_c MID q1_1_c 410m
RSq1_1_b VT q1_1_b 4.2
RSq1_1_e VPA q1_1_e 0.48
X139 q2_0_c q2_0_b q2_0_e GND npn13g2v nx=4 le=5e-06 $ cascode
RSq2_0_c RFOUT q2_0_c 0.67
RSq2_0_b VB2 q2_0_b 1.89
RSq2_0_e mid q2_0_e 0.18
.ends pa_core
