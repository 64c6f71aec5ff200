One npn13G2v in saturation under a 2.44 GHz base drive: mean terminal currents against the time step

* The collector sits on an ideal 0.2 V and the base on an ideal 0.74 V plus 0.3 V of sine, at the
* ws corner. The same device at 0.6 V of collector voltage is run for comparison.
.lib cornerHBT.lib hbt_wcs
.temp 85
.options reltol=1e-5

VCC c 0 0.2
VB b 0 dc 0.74 sin(0.74 0.3 2.44e9)
X1 c b 0 0 npn13G2v Nx=4 le=5e-6 we=0.12e-6

.control
set num_threads=1
let period = 1/2.44e9
let stop = 40*period
let start = stop - 10*period

foreach collector 0.2 0.6
  alter VCC dc = $collector
  foreach steps 400 1600 6400
    let step = period/$steps
    tran $&step $&stop $&start $&step
    meas tran ic avg i(vcc) from=$&start to=$&stop
    meas tran ib avg i(vb) from=$&start to=$&stop
    let ic_ma = -1e3*ic
    let ib_ma = -1e3*ib
    echo "npn_step vc=$collector steps=$steps ic_ma=$&ic_ma ib_ma=$&ib_ma"
  end
end
quit
.endc

.end
