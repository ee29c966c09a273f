* HUSK terminal stress while oscillating with XC gated off (EN high, XCEN low)
.include benches/husk_bench.spice

* supplies and pins
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ven EN 0 {vdd}
Vtrim0 TRIM0 0 {vdd}
Vtrim1 TRIM1 0 {vdd}
Vtrim2 TRIM2 0 {vdd}
Vxcen XCEN 0 0

* core, pads and board loads
Xdut VDD VSS XI XO EN TRIM0 TRIM1 TRIM2 XCEN XC husk_core
Xpad_xi PXI XI VDD VSS pad_xi
Xpad_xo PXO XO VDD VSS pad_xo
Xcrystal PXI PXO crystal_static
Cload_xi PXI 0 20p
Cload_xo PXO 0 20p
Xload XC VDD VSS xc_load

* motional current held at 275 uA, just above the highest regulated amplitude that the model
* finds at any code and corner (269 uA at ss_cold, code 7, schematic); a cosine switched on
* after the operating point, so the pads start at their mean as in the steady state
Barm PXI PXO I=275u*cos(6.28318531*4.0007e6*time)*u(time-1e-12)

.control
option method=trap
tran 0.83n 8u 0 0.83n
write xcenlow.raw
meas tran sqin_max max v(xdut.xsquarer.sqin) from=4u to=8u
meas tran xc_max max v(xc) from=4u to=8u
let sqin_mv = sqin_max * 1000
let xc_mv = xc_max * 1000
echo "sqin_max_mv = $&sqin_mv"
echo "xc_max_mv = $&xc_mv"
.endc
.end
