L pad of 50 ohm in series and 100 ohm to ground between two ports
V1 in 0 dc 0 ac 1 portnum 1 z0 50
R1 in out 50
R2 out 0 100
V2 out 0 dc 0 ac 1 portnum 2 z0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 11 0.2e9 28e9
wrdata pad.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
