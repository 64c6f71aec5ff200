* pa_core, extracted by hand
.subckt pa_core B1 VB2 RFOUT VPA GND
X0 GND__1 VPA__1 cap_cmim l=29u w=29u
X36 RFOUT VB2 mid GND npn13g2v nx=4 le=5e-06
X37 RFOUT VB2 mid GND npn13g2v nx=4 le=5e-06
X32 mid B1 GND GND npn13g2v nx=4 le=5e-06
X38 RFOUT VB2 mid GND npn13g2v nx=4 le=5e-06
X39 RFOUT VB2 mid GND npn13g2v nx=4 le=5e-06
Rw1 VPA VPA__1 0.0111
Rw28 GND GND__1 0.0286
Cw0 B1 GND 5.24e-14
.ends pa_core
