* step response of a series RLC at zeta 0.3 and of an RC of 100 ns
Vstim in 0 PWL(0 0 100n 0 101n 1)
R1 in a 18.974
L1 a b 1u
C1 b 0 1n
R2 in c 1k
C2 c 0 100p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 3u 0 0.5n
let stim = v(in)
let rlc = v(b)
let rc = v(c)
wrdata rlc_rc.txt stim rlc rc
.endc
.end
