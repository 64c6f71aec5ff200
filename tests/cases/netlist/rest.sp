pa_core at rest
.lib cornerHBT.lib hbt_typ
.lib cornerCAP.lib cap_typ
.include pa_core.spice
VPA vpa 0 2.0
VB2 vb2 0 1.4
VB1 b1 0 0.78
XPA b1 vb2 vpa vpa 0 pa_core
.control
set num_threads=1
op
let supply = i(vpa)
echo "supply=$&supply"
.endc
.end
