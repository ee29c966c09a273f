HUSK amplitude regulation at rest and with a deep valley
* Trim code 7, EN and XCEN high. For 10 us nothing drives the crystal's pins, so the
* regulator must leave PAMP at PBIAS. Then a cosine motional current of 400 uA, far above the
* regulated amplitude, takes XI's valley below VREF for 20 us, and PAMP must rise to cut the DAC.

.include benches/husk_bench.spice

* supplies and pins
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ven EN 0 {vdd}
Vtrim0 TRIM0 0 {vdd}
Vtrim1 TRIM1 0 {vdd}
Vtrim2 TRIM2 0 {vdd}
Vxcen XCEN 0 {vdd}

* core, pads and board loads
Xdut VDD VSS XI XO EN TRIM0 TRIM1 TRIM2 XCEN XC husk_core
Xpad_xi PXI XI VDD VSS pad_xi
Xpad_xo PXO XO VDD VSS pad_xo
Xcrystal PXI PXO crystal_static
Cload_xi PXI 0 20p
Cload_xo PXO 0 20p
Xload XC VDD VSS xc_load

Barm PXI PXO I=400u*cos(6.28318531*4e6*time)*u(time-10u)

.control
set num_threads=1
option method=trap
tran 2.5n 30u 0 2.5n
meas tran pamp_rest avg v(xdut.pamp) from=8u to=10u
meas tran pbias_rest avg v(xdut.pbias) from=8u to=10u
meas tran pamp_cut avg v(xdut.pamp) from=28u to=30u
meas tran pbias_cut avg v(xdut.pbias) from=28u to=30u
meas tran supply_rest avg i(vdd) from=8u to=10u
meas tran supply_cut avg i(vdd) from=28u to=30u
meas tran xi_valley min v(xi) from=28u to=30u
let rest_mv = 1000*(pamp_rest - pbias_rest)
let cut_mv = 1000*(pamp_cut - pbias_cut)
let rest_supply_ua = -1e6*supply_rest
let cut_supply_ua = -1e6*supply_cut
echo rest_mv = $&rest_mv
echo cut_mv = $&cut_mv
echo rest_supply_ua = $&rest_supply_ua
echo cut_supply_ua = $&cut_supply_ua
echo xi_valley_v = $&xi_valley
.endc
.end
