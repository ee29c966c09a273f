HUSK husk_alc's own supply current with a sine at XP, EN high
* husk_alc and the bias, schematic, husk_alc on a supply of its own. XP is driven through
* 50 Ohm by a 4 MHz sine about XP's mean in oscillation, at the amplitude of the osc bench's
* balance (about 0.17 V peak), and the current is averaged over the last 5 of 20 us.

.include $ROOT/cells/husk_bias.spice
.include $ROOT/cells/husk_alc.spice

.subckt alc_fixture VDD VDDA VSS XP EN PAMP
Xbias VDD VSS PBIAS husk_bias
Xalc VDDA VSS XP PBIAS EN PAMP husk_alc
.ends alc_fixture

Vdd VDD 0 {vdd}
Valc VDDA 0 {vdd}
Ven EN 0 {vdd}
Vsine SRC 0 sin(0.35 0.17 4e6)
Rsrc SRC XP 50
Xdut VDD VDDA 0 XP EN PAMP alc_fixture

.control
set num_threads=1
option method=trap
tran 2.5n 20u 0 2.5n
meas tran alc_supply avg i(valc) from=15u to=20u
meas tran det_v avg v(xdut.xalc.det) from=15u to=20u
let alc_current_ua = -1e6*alc_supply
echo alc_current_ua = $&alc_current_ua
.endc
.end
