cap_cmim {unit:g} um unit at 1 MHz
.lib cornerCAP.lib cap_typ
V1 top 0 dc 0 ac 1
X1 top 0 cap_cmim w={unit:g}e-6 l={unit:g}e-6
.control
set num_threads=1
ac lin 1 1e6 1e6
let farad = mag(i(V1))/(2*pi*1e6)
print farad
.endc
.end
