* One NMOS with its gate ramped to 2 V: worst pair gate-bulk, 2.0 V at 1 us
.lib cornerMOSlv.lib mos_tt

Vgate g 0 pwl(0 0 1u 2 2u 0)
Vdrain d 0 0.3
Vsource s 0 0.1
Xramp d g s 0 sg13_lv_nmos w=1u l=0.13u ng=1

.tran 10n 2u
.end
