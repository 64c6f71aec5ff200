* a subcircuit that reaches itself through another
.subckt first A B
X1 A B second
.ends first

.subckt second A B
R1 A B 1k
X2 A B first
.ends second
