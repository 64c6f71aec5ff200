* pa_core in the form of build/pa_core.spice, with one device in each of pa_q1 and pa_q2
.subckt pa_q1 C B E SUB
XQ1 C B E SUB npn13G2v Nx=4 le=5e-6 we=0.12e-6
.ends pa_q1

.subckt pa_q2 C B E SUB
XQ1 C B E SUB npn13G2v Nx=4 le=5e-6 we=0.12e-6
.ends pa_q2

.subckt pa_core RFIN VT VB2 RFOUT VPA GND
XQ1 MID B1 GND GND pa_q1
XQ2 RFOUT VB2 MID GND pa_q2
XCPA GND VPA pa_cpa
.ends pa_core
