* temperature and load sweeps written as the bias decks write them
V1 vdd33 0 3.3
R1 vdd33 0 1k tc1=2e-3
Vref ref 0 1.4
Rout ref vb2 5
Iload vb2 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp -40 85 1
let iq1 = -i(V1)
wrdata dc_temp.txt iq1
dc Iload 0 -2m -0.1m
let gate = v(vb2) + 0.75
wrdata load_sink.txt vb2 gate vdd33
dc Iload 0 15m 0.1m
let gate = v(vb2) + 0.75
wrdata load_source.txt vb2 gate vdd33
.endc
.end
