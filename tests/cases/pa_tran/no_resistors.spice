* core.spice without its terminal resistors
.subckt pa_core RFIN VT VB2 RFOUT VPA GND
X0 GND VT cap_cmim l=30u w=30u
R1 VPA RFOUT 1k
X135 q1_0_c q1_0_b q1_0_e GND npn13g2v nx=4 le=5e-06
X136 q1_1_c q1_1_b q1_1_e GND npn13g2v nx=2
+ le=2.5u
X139 q2_0_c q2_0_b q2_0_e GND npn13g2v nx=4 le=5e-06 $ cascode
.ends pa_core
