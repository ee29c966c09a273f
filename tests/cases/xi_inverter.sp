* Inverters with the gate tied straight to a pad: XI at 2.4 V must be flagged, XLOW at 1.2 V must not
.lib cornerMOSlv.lib mos_tt

.subckt bare_input VDD VSS XI Y
XMN Y XI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP Y XI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends bare_input

Vdd vdd 0 1.2
Vhost host 0 pulse(0 2.4 10n 1n 1n 24n 50n)
Rhost host xi 50
Vlow low 0 pulse(0 1.2 10n 1n 1n 24n 50n)
Rlow low xlow 50
Xflag vdd 0 xi yflag bare_input
Xsafe vdd 0 xlow ysafe bare_input
Cflag yflag 0 5f
Csafe ysafe 0 5f

.tran 0.1n 100n
.end
