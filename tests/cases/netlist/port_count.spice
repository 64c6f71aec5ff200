* a call with one node short
.subckt leg IN OUT
R1 IN OUT 100
.ends leg

.subckt top A B
XL1 A leg
.ends top
