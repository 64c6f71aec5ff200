* a local subcircuit with a parameter
.subckt leg IN OUT r=100
R1 IN OUT r
.ends leg

.subckt top A B
XL1 A B leg
.ends top
