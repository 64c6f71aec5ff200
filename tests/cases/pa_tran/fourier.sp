Load voltage with harmonics 2 and 3 for the pa_tran Fourier tests
V1 coll 0 sin(0.1 1 2.44e9 0 0 30)
V2 mid coll sin(0 0.1 4.88e9 0 0 -60)
V3 out mid sin(0 0.01 7.32e9 0 0 115)
R1 out 0 50
.control
set num_threads=1
tran 2.04918p 4.09836n 0 2.04918p
fourier 2.44e9 v(coll) v(out)
quit
.endc
.end
