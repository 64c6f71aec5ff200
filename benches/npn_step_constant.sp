One npn13G2v at constant bias: its operating point against a 400 ps transient started from it

* Run in a folder that holds the kit's .spiceinit. tools/hbt_time_step.py rewrites the card line, VB
* and the step for each run of its table.
.lib cornerHBT.lib hbt_wcs
.temp 85

VC c 0 0.2
VB b 0 0.85
X1 c b 0 0 npn13G2v Nx=4 le=5e-6 we=0.12e-6

.control
set num_threads=1
set numdgt=12
let step = 4e-12

op
let npn_dc_ic_ma = -1e3*i(vc)
print npn_dc_ic_ma

* The settled current is read from the table, not from meas, because ngspice shortens the last step to
* land on 400 ps and that point is off by the step's own error.
tran $&step 400p 0 $&step
set wr_singlescale
set wr_vecnames
wrdata npn_step_constant.txt i(vc)
quit
.endc

.end
