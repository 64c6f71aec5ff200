* two levels of local subcircuits
.subckt leg IN OUT
R1 IN mid 100
XC1 mid OUT cap_cmim w=5e-6 l=5e-6
.ends leg

.subckt top A B
XL1 A B leg
XL2 B 0 leg
C9 A 0 1p
.ends top
