Half-wave rectifier at 1 GHz: the mean, RMS and harmonics of v(out) by ngspice itself

V1 in 0 dc 0.2 sin(0.2 1 1e9)
R1 in mid 200
D1 mid out diode
R2 out 0 300
C1 out 0 0.2p
.model diode d is=1e-14 cjo=0.1p

.control
set num_threads=1
set numdgt=15
tran 0.5p 5n 1.9n 0.5p
set wr_singlescale
set wr_vecnames
wrdata rectifier.txt v(out) i(v1)
meas tran out_rms rms v(out) from=3n to=5n
set fourgridsize=4096
fourier 1e9 v(out)
quit
.endc

.end
