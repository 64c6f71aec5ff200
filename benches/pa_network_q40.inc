* Power Amplifiers, Table 16.2, last row (3f0 trap at the collector, 2f0 trap at the output)
* Each inductor carries the series resistance of Q = 40 at 2.44 GHz, held constant over frequency.
* The values were chosen for a collector capacitance of 69.7 fF (le 2.5 um devices) and are not re-tuned.

.subckt pa_network_q40 coll supply out
+ l1=4.6e-9 lt=3.28e-9 ct=0.324e-12 l3=0.5e-9 c3=0.945e-12
+ l2=3.74e-9 cb=10e-12 l4=7.52e-9 c4=0.141e-12
+ freq=2.44e9 qind=40

* FEED
L1 supply feed {l1}
R1 feed coll {6.2831853*freq*l1/qind}

* 3F0 TRAP AT THE COLLECTOR
L3 coll trap3 {l3}
R3 trap3 trap3c {6.2831853*freq*l3/qind}
C3 trap3c 0 {c3}

* 2F0 TRAP AT THE COLLECTOR
Lt coll trap2 {lt}
Rt trap2 trap2c {6.2831853*freq*lt/qind}
Ct trap2c 0 {ct}

* SERIES ARM AND DC BLOCK
L2 coll series {l2}
R2 series block {6.2831853*freq*l2/qind}
Cb block out {cb}

* 2F0 TRAP AT THE OUTPUT
L4 out trap4 {l4}
R4 trap4 trap4c {6.2831853*freq*l4/qind}
C4 trap4c 0 {c4}
.ends pa_network_q40
