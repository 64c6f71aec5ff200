Bias generator start-up: VDD33 ramped from zero in 10 us and in 10 ms, and dipped to 0.1 V with recovery

* Three copies of the bias generator and its PA core, one per supply waveform, run in one transient from a
* zero initial state. The operating point takes each supply's dc value, the transient its waveform.
* Dip: full supply from 10 us, down to 0.1 V from 1 ms in 10 us, held 10 us, back up in 10 us.
VPA vpa 0 {vdd}
VDDA vdd33a 0 dc {vdd33} pwl(0 0 10u {vdd33})
VDDB vdd33b 0 dc {vdd33} pwl(0 0 10m {vdd33})
VDDC vdd33c 0 dc {vdd33} pwl(0 0 10u {vdd33} 1m {vdd33} 1.01m 0.1 1.02m 0.1 1.03m {vdd33})

XBA vdd33a vpa vta vb2a 0 bias_gen
VIB2A vb2a vb2ca 0
VL1A vpa rfouta 0
RSA rfina 0 50
XCA rfina vta vb2ca rfouta vpa 0 pa_core

XBB vdd33b vpa vtb vb2b 0 bias_gen
VIB2B vb2b vb2cb 0
VL1B vpa rfoutb 0
RSB rfinb 0 50
XCB rfinb vtb vb2cb rfoutb vpa 0 pa_core

XBC vdd33c vpa vtc vb2c 0 bias_gen
VIB2C vb2c vb2cc 0
VL1C vpa rfoutc 0
RSC rfinc 0 50
XCC rfinc vtc vb2cc rfoutc vpa 0 pa_core

* Gear integration at reltol 3e-5: with the defaults, and at 1e-4 at the slow-cold crossing, the transient stops
* with a timestep too small in an HBT of the reference or the replica while VDD33 is near 1 V.
.option method=gear reltol=3e-5
* The largest step is 5 us: every edge of the supplies is a breakpoint, and at typ on the extraction the figures
* equal those of a 1 us step while the run takes 2.4 times less time.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let iq1 = i(VL1A) + i(VIB2A)
wrdata start_op.txt iq1

tran 10n 10.1m 0 5u uic
let vdd33 = v(vdd33a)
let iq1 = i(VL1A) + i(VIB2A)
wrdata start_ramp10us.txt vdd33 iq1
let vdd33 = v(vdd33b)
let iq1 = i(VL1B) + i(VIB2B)
wrdata start_ramp10ms.txt vdd33 iq1
let vdd33 = v(vdd33c)
let iq1 = i(VL1C) + i(VIB2C)
wrdata start_dip.txt vdd33 iq1
.endc
.end
