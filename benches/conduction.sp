Ideal clipped transconductor into a parallel tank at 2.44 GHz, conduction-angle study

* Needs no PDK models. benches/conduction_post.py rewrites the alpha line for each run.

* ANGLE AND DEVICE
.param alpha = 240
.param imax = 20m
.param gm = 0.2
.param vth = 0.5
.param halfturn = {acos(-1)}
.param half = {alpha*halfturn/360}

* The drive follows alpha so that the peak current stays at imax
.param vdrive = {imax/(gm*(1 - cos(half)))}
.param vbias = {vth - vdrive*cos(half)}

* TANK AND LOAD
* The load is VCC/I1 (Eq. 16.3), so the fundamental swings the collector by VCC. A loaded Q of 25
* leaves the tank R/37.5 at 2f0 and R/66.7 at 3f0, so the second harmonic of the collector voltage is
* the current's H2 less 31.5 dB (-34.5 dBc at 120 degrees, -38.9 dBc at 180).
.param f0 = 2.44e9
.param vcc = 2.0
.param ql = 25
.param ifund = {imax/(2*halfturn)*(2*half - sin(2*half))/(1 - cos(half))}
.param rload = {vcc/ifund}
.param lfeed = {rload/(ql*2*halfturn*f0)}
.param ctank = {ql/(2*halfturn*f0*rload)}

* TRANSIENT
* The tank settles with Q/(pi f0), 8 periods, so 88 periods are left to settle before the 12 that are
* saved. The step is held at T/2000 because the crossings of the pulse are interpolated between points.
.param period = {1/f0}
.param tmax = {period/2000}
.param tstop = {100*period}
.param tstart = {88*period}
.csparam f0 = {f0}
.csparam alpha = {alpha}

VDRIVE drive 0 dc {vbias} sin({vbias} {vdrive} {f0})
BQ sink 0 I = {gm}*max(v(drive) - {vth}, 0)
VQ col sink 0
L1 col vcc {lfeed}
C1 col vcc {ctank}
R1 col load {rload}
VLOAD load vcc 0
VCC vcc 0 {vcc}

.tran {tmax} {tstop} {tstart} {tmax}

.control
set num_threads=1
run
rusage trantime traniter tranpoints
let freq = 0*time + f0
let angle = 0*time + alpha
set wr_singlescale
set wr_vecnames
wrdata conduction.txt i(vq) i(vcc) i(vload) v(col) v(vcc) freq angle
quit
.endc

.end
