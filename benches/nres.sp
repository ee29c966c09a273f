* HUSK negative resistance between the crystal pins at 4 MHz, trim code 0, motional arm removed
.include benches/husk_bench.spice

* supplies and pins
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ven EN 0 {vdd}
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 0
Vxcen XCEN 0 {vdd}

* core, pads, shunt capacitance and board loads
Xdut VDD VSS XI XO EN TRIM0 TRIM1 TRIM2 XCEN XC husk_core
Xpad_xi PXI XI VDD VSS pad_xi
Xpad_xo PXO XO VDD VSS pad_xo
Xcrystal PXI PXO crystal_static
Cload_xi PXI 0 20p
Cload_xo PXO 0 20p
Xload XC VDD VSS xc_load

* 1 A test current into PXI, out of PXO
Itest PXO PXI dc 0 ac 1

.control
op
print v(xi) v(xo) v(xdut.xp) v(xdut.xamp.vrail) v(xdut.pbias) v(xdut.xsquarer.vref) v(xdut.xsquarer.sqin) v(xdut.xsquarer.ndo) v(xc) i(vdd)
ac lin 41 3.9e6 4.1e6
write nres.raw v(pxi) v(pxo)
.endc
.end
