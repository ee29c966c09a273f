* HUSK bench models: crystal, pads, host clock and XC load

* 4.000 MHz fundamental crystal, motional arm plus shunt capacitance
* im0 seeds the motional current: the source circulates through Lm in the operating point and
* is removed 1 ps into the run, which leaves Lm carrying im0. Vm reads the motional current.
.subckt crystal XA XB rm=35 cm=5f c0=3p fs=4e6 im0=0
Lm XA m1 {1/(39.4784176*fs*fs*cm)}
Bseed XA m1 I={im0}*(1-u(time-1e-12))
Cm m1 m2 {cm}
Vm m2 m3 0
Rm m3 XB {rm}
C0 XA XB {c0}
.ends crystal

* crystal with its motional arm removed, for small-signal runs
.subckt crystal_static XA XB c0=3p
C0 XA XB {c0}
.ends crystal_static

* XI pad: bond wire and package, kit bondpad, VSS-side ESD diode only since XI rises to 2xVDD
.subckt pad_xi PIN PAD VDD VSS
Cpkg PIN VSS 1p
Lbond PIN PAD 2n
Xbondpad PAD bondpad
Xesd VDD PAD VSS diodevss_2kv
.ends pad_xi

* XO pad: bond wire and package, kit bondpad, ESD diodes to both rails
.subckt pad_xo PIN PAD VDD VSS
Cpkg PIN VSS 1p
Lbond PIN PAD 2n
Xbondpad PAD bondpad
Xesd_vdd VDD PAD VSS diodevdd_2kv
Xesd_vss VDD PAD VSS diodevss_2kv
.ends pad_xo

* host clock: 20 MHz, 1 ns edges, through 50 Ohm
.subckt host_clock OUT VSS vhigh=1.2 period=50n delay=0
Vclk src VSS pulse(0 {vhigh} {delay} 1n 1n {period/2-1n} {period})
Rsrc src OUT 50
.ends host_clock

* next stage on XC
.subckt xc_load XC VDD VSS
Xbuf out XC VDD VSS sg13g2_buf_4
Cwire XC VSS 20f
Cout out VSS 5f
.ends xc_load
