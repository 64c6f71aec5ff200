* pa_core
.subckt pa_core B1
ÿþ
.ends pa_core
