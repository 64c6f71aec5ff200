* pa_core with series resistors at every npn13G2v terminal, a hand-made stand-in
.subckt pa_core RFIN VT VB2 RFOUT VPA GND
RIN RFIN VT 50
ROUT RFOUT VPA 85
.ends pa_core
