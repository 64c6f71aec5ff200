Diode current at 1 GHz: crossings of 1 % of its peak by ngspice's own meas

V1 in 0 dc 0 sin(0 1.2 1e9)
R1 in a 100
VD a d 0
D1 d 0 diode
C1 d 0 0.1p
.model diode d is=1e-14 cjo=0.2p rs=5

.control
set num_threads=1
tran 1p 6n 1.9n 5p
set wr_singlescale
set wr_vecnames
wrdata diode_pulse.txt i(vd)
meas tran peak max i(vd) from=2n to=6n
let threshold = 0.01*peak
meas tran rise1 when i(vd)=$&threshold rise=1 td=2n
meas tran rise2 when i(vd)=$&threshold rise=2 td=2n
meas tran rise3 when i(vd)=$&threshold rise=3 td=2n
meas tran rise4 when i(vd)=$&threshold rise=4 td=2n
meas tran fall1 when i(vd)=$&threshold fall=1 td=2n
meas tran fall2 when i(vd)=$&threshold fall=2 td=2n
meas tran fall3 when i(vd)=$&threshold fall=3 td=2n
meas tran fall4 when i(vd)=$&threshold fall=4 td=2n
quit
.endc

.end
