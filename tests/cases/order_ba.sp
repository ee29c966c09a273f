* Two devices of unequal stress, B listed first: A worst gate-drain 1.4 V, B worst gate-source 1.1 V
.lib cornerMOSlv.lib mos_tt

.subckt pair_cell da sa ba gb db sb bb w=1u
* B peaks at 1.5 us, A at 1 us
XB db gb sb bb
+ sg13_lv_pmos w={2*w} l=0.13u
+ ng=1
XA da 0 sa ba sg13_lv_nmos w={w} l=0.13u ng=1 ; gate held at ground
.ends pair_cell

Vbb bb 0 1.15
Vsb sb 0 1.2
Vdb db 0 0.9
Vgb gb 0 pwl(0 1.2 1.5u 0.1 2u 1.2)
Vba ba 0 0.1
Vsa sa 0 0.2
Vda da 0 pwl(0 0 1u 1.4 2u 0)
Xcell da sa ba gb db sb bb pair_cell w=1u

.tran 10n 2u
.end
