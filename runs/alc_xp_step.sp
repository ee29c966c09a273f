HUSK husk_alc with XP stepped from VSS to VDD + 0.1 V, EN high
* husk_alc and the bias alone, schematic, with XP driven through 50 Ohm by a 20 MHz clock of
* 0 to VDD + 0.1 V with the recv_host deck's edges (0.3 ns, then 1 ns). It bounds husk_alc's own
* stress for any XP within the tolerant input's promise, whatever the input does to XP.

.include $ROOT/cells/husk_bias.spice
.include $ROOT/cells/husk_alc.spice

.subckt alc_fixture VDD VSS XP EN PAMP
Xbias VDD VSS PBIAS husk_bias
Xalc VDD VSS XP PBIAS EN PAMP husk_alc
.ends alc_fixture

Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vstep SRC 0 pulse(0 {vdd+0.1} 100n 0.3n 0.3n 24.7n 50n)
Rsrc SRC XP 50
Xdut VDD 0 XP EN PAMP alc_fixture

.option method=gear

.control
set num_threads=1

* 0.3 ns edges
tran 0.1n 400n
meas tran xp_top_v max v(xp)
meas tran g_top_v max v(xdut.xalc.g)
write alc_xp_fast.raw

* 1 ns edges
alter @vstep[pulse] = [ 0 $&xp_top_v 100n 1n 1n 24n 50n ]
tran 0.1n 400n
write alc_xp_1ns.raw
.endc
.end
