* the five-port pa_core of the first layout, before VT was a pin
.subckt pa_core B1 VB2 RFOUT VPA GND
XQ1 mid B1 GND GND pa_q1
XQ2 RFOUT VB2 mid GND pa_q2
.ends pa_core
