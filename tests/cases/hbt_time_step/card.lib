* three subcircuits in the layout of the kit's sg13g2_hbt_mod.lib, values cut short
.subckt npn13G2 c b e bn
.param Nx=1
Qnpn13G2 c b e s1 t npn13G2_NX_vbic m=1
.model npn13G2_NX_vbic npn
+ level = 9
+ qco = 1.00E-18
+ gamm = 2.25E-14
+ rth = '1*selft*3.26E+03*(4/Nx)**0.9'
.ends npn13G2

.subckt npn13G2v c b e bn
.param Nx=1 le=2.50e-6
Qnpn13G2v c b e s1 t npn13G2v_NX_vbic m=1
.model npn13G2v_NX_vbic npn
+ level = 9
+ qco = 1.00E-18
+ vo = 2.40
+ gamm = 3.30E-12
+ rth = 'selft*1.55E+03*(2.5/El)**1*(4/Nx)**0.88'
.ends npn13G2v

.subckt npn13G2v_5t c b e bn t
.param Nx=1 le=2.50e-6
Qnpn13G2v c b e s1 t npn13G2v_NX_vbic m=1
.model npn13G2v_NX_vbic npn
+ level = 9
+ qco = 1.00E-18
+ vo = 2.40
+ gamm = 3.30E-12
+ rth = 'selft*1.55E+03*(2.5/El)**1*(4/Nx)**0.88'
.ends npn13G2v_5t
