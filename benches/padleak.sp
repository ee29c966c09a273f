HUSK XI pad current with the pad held at 2xVDD
* Current into the XI pin, and into each device on the pad, with EN low and XI held at vhost.
* The floating well's junction to the substrate leaks as well, but the kit has no N-well to
* substrate diode model, so that current is not simulated and is not in these figures.

.include benches/husk_bench.spice

* supplies and pins
Vdd VDD 0 {vdd}
Vload VDDL 0 {vdd}
Ven EN 0 0
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 0
Vxcen XCEN 0 {vdd}

* XI ramped to vhost in 1 us through 50 Ohm and held, XO pad to the board
Vpad SRC 0 pwl(0 0 1u {vhost})
Rsrc SRC HOST 50
Xpad_xi HOST XI VDD 0 pad_xi
Xpad_xo BOARD XO VDD 0 pad_xo
Cboard BOARD 0 1p

Xdut VDD 0 XI XO EN TRIM0 TRIM1 TRIM2 XCEN XC husk_core
Xload XC VDDL 0 xc_load

.option method=gear reltol=1e-4

.control
set num_threads=1

* A failed operating point can leave the host memory or the gate switches in a wrong state,
* so the currents are read at the end of a 30 us transient.
tran 20n 30u
let last = length(time) - 1

* currents into the pin and into each pad device, in nA
* PSP reports a PMOS's terminal currents with the sign of its type, and names the higher of
* its channel terminals the source. XI is the highest node here, so each pad PMOS's current
* into it is -ise (gate currents -ige), while MN1's is its ide.
let pad_current_na = -1e9*i(vpad)[last]
let mn1_na = 1e9*@n.xdut.xtolerant.xmn1.nsg13_lv_nmos[ide]
let mp1_na = -1e9*@n.xdut.xtolerant.xmp1.nsg13_lv_pmos[ise]
let well_xi_na = -1e9*@n.xdut.xtolerant.xwell_xi.nsg13_lv_pmos[ise]
let well_vdd_na = -1e9*@n.xdut.xtolerant.xwell_vdd.nsg13_lv_pmos[ige]
let track_na = -1e9*@n.xdut.xtolerant.xtrack.nsg13_lv_pmos[ise]
let gate_sw_na = -1e9*@n.xdut.xtolerant.xgate_sw.nsg13_lv_pmos[ige]
let esd_na = -1e9*@d.xpad_xi.xesd.diodevss_2kv[id]
let switches_na = well_xi_na + well_vdd_na + track_na + gate_sw_na

echo pad_current_na = $&pad_current_na
echo mn1_na = $&mn1_na
echo mp1_na = $&mp1_na
echo switches_na = $&switches_na
echo well_xi_na = $&well_xi_na
echo well_vdd_na = $&well_vdd_na
echo track_na = $&track_na
echo gate_sw_na = $&gate_sw_na
echo esd_na = $&esd_na
.endc
.end
