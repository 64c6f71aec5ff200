* The cells of bench pa_tran
* pa_core, extracted by the project
* pa_core
.subckt pa_core RFIN VT VB2 RFOUT VPA GND
RIN RFIN VT 50
ROUT RFOUT VPA 85
.ends pa_core
