rppd array {name} at the typical corner
.lib cornerRES.lib res_typ
.include array.spice
V1 plus 0 dc 10m
X1 plus 0 0 {name}
.control
set num_threads=1
op
let ohm = -10m/i(V1)
print ohm
.endc
.end
