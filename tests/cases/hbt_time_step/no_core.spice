* a netlist without pa_core
.subckt pa_q1 C B E SUB
XQ1 C B E SUB npn13G2v Nx=4 le=5e-6 we=0.12e-6
.ends pa_q1
