HUSK oscillation after a disturbance that lifts XI above VDD
* EN and XCEN high, trim code 4, a cosine motional current at the regulated amplitude of code 4
* (161 uA at tt, the osc bench's energy balance, extracted). At 3.1 us a current doublet into the XI pin lifts XI at least
* 0.5 V above VDD for 2 ns (kick_above_vdd_mv) and takes the charge back. The figure is the
* time from the kick until every later period of XC is within 1% of the crystal's.

.include benches/husk_bench.spice

* supplies and pins
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ven EN 0 {vdd}
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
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

* motional current, switched on after the operating point as in the XCEN-low bench
Barm PXI PXO I=160u*cos(6.28318531*4e6*time)*u(time-1e-12)

* The kick starts where XI crosses its mean and is sized from VDD. It is 1.6 times what the
* 21 pF on PXI needs for VDD + 0.1 V in 1 ns, because the tolerant input clamps XI near VDD
* once the keeper is armed.
Ikick 0 PXI pwl(0 0 3.1u 0 3.1001u {(vdd+0.1)*33m} 3.1009u {(vdd+0.1)*33m} 3.101u 0
+ 3.103u 0 3.1031u {-(vdd+0.1)*33m} 3.1039u {-(vdd+0.1)*33m} 3.104u 0)

.control
set num_threads=1
option method=trap
tran 0.83n 18u 0 0.83n
meas tran xi_kick_max max v(xi) from=3.09u to=3.11u
let kick_above_vdd_mv = 1000*(xi_kick_max - v(vdd)[0])
echo kick_above_vdd_mv = $&kick_above_vdd_mv

* XC rising edges after the kick, and the last period that is off by more than 1%
let vmid = 0.5*v(vdd)[0]
let t_kick = 3.1e-6
let period = 250n
meas tran t_previous when v(xc)=vmid rise=1 from=3.1u
let t_settled = t_previous
let count = 2
while count le 24
  meas tran t_edge when v(xc)=vmid rise=$&count from=3.1u
  if abs(t_edge - t_previous - period) gt 0.01*period
    let t_settled = t_edge
  end
  let t_previous = t_edge
  let count = count + 1
end
let release_us = 1e6*(t_settled - t_kick)
echo release_us = $&release_us
.endc
.end
