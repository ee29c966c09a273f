* Two devices of unequal stress, A listed first: A worst gate-drain 1.4 V, B worst gate-source 1.1 V
.lib cornerMOSlv.lib mos_tt

.subckt pair_cell da sa ba gb db sb bb w=1u
* A peaks at 1 us, B at 1.5 us
XA da 0 sa ba sg13_lv_nmos w={w} l=0.13u ng=1 ; gate held at ground
XB db gb sb bb
+ sg13_lv_pmos w={2*w} l=0.13u
+ ng=1
.ends pair_cell

Vda da 0 pwl(0 0 1u 1.4 2u 0)
Vsa sa 0 0.2
Vba ba 0 0.1
Vgb gb 0 pwl(0 1.2 1.5u 0.1 2u 1.2)
Vdb db 0 0.9
Vsb sb 0 1.2
Vbb bb 0 1.15
Xcell da sa ba gb db sb bb pair_cell w=1u

.tran 10n 2u
.end
