* HUSK bias start-up after a supply ramp and from the zero-current state
* Measures the time for the bias branch current to settle within 5% of a run started on
.include benches/husk_bench.spice

* run selection, changed between runs in the control section
.param ramp_start=0 pbias_drop=0 ngate_start=0

* supplies and pins
* Every pin follows the supply, and trim code 7 puts the whole DAC on PBIAS.
Vdd VDD 0 pwl(0 {vdd*ramp_start} 10u {vdd})
Vss VSS 0 0
Ven EN 0 pwl(0 {vdd*ramp_start} 10u {vdd})
Vtrim0 TRIM0 0 pwl(0 {vdd*ramp_start} 10u {vdd})
Vtrim1 TRIM1 0 pwl(0 {vdd*ramp_start} 10u {vdd})
Vtrim2 TRIM2 0 pwl(0 {vdd*ramp_start} 10u {vdd})
Vxcen XCEN 0 pwl(0 {vdd*ramp_start} 10u {vdd})

* core with pads, crystal, board loads and the next stage
Xdut VDD VSS XI XO EN TRIM0 TRIM1 TRIM2 XCEN XC husk_core
Xpad_xi PXI XI VDD VSS pad_xi
Xpad_xo PXO XO VDD VSS pad_xo
Xcrystal PXI PXO crystal
Cload_xi PXI 0 20p
Cload_xo PXO 0 20p
Xload XC VDD VSS xc_load

* PAMP, the regulator's copy of PBIAS, starts with it. Left to the solver in the zero-current
* state, the operating point fails at ss with bcs passives on the extracted core.
.ic v(xdut.pbias)={vdd*ramp_start-pbias_drop} v(xdut.pamp)={vdd*ramp_start-pbias_drop} v(xdut.xbias.ngate)={ngate_start}

.control
set num_threads=1

* started on, near the operating point
alterparam ramp_start=1
alterparam pbias_drop=0.45
alterparam ngate_start=0.2
reset
tran 20n 20u
let branch = 1000*v(xdut.xbias.nsrc)
let on_mv = branch[length(time)-1]
let on_drift_mv = vecmax(abs(branch - on_mv)*(time ge 10u))
set reference = "$&on_mv"
set on_drift = "$&on_drift_mv"

* steady supply, loop starting from zero current
* A fast ramp starts the loop through capacitive current, and the NMOS pair's own leakage
* starts it within 5 us at tt and ff_hot. This run at ss_cold is what shows a dead start-up.
alterparam pbias_drop=0
alterparam ngate_start=0
reset
tran 20n 30u
let branch = 1000*v(xdut.xbias.nsrc)
let outside = abs(branch - $reference) gt 0.05*$reference
let zero_last_us = 1e6*vecmax(time*outside)
let zero_offset_mv = 1000*max(v(vdd)[0] - v(xdut.pbias)[0], v(xdut.xbias.ngate)[0])
let zero_end_mv = branch[length(branch)-1]
let zero_gate_mv = 1000*v(xdut.xbias.suon)[length(time)-1]
set zero_last = "$&zero_last_us"
set zero_end = "$&zero_end_mv"
set zero_gate = "$&zero_gate_mv"
set zero_offset = "$&zero_offset_mv"

* supply ramp from zero in 10 us
alterparam ramp_start=0
reset
tran 20n 40u
let branch = 1000*v(xdut.xbias.nsrc)
let outside = abs(branch - $reference) gt 0.05*$reference
let ramp_last_us = 1e6*vecmax(time*outside)
let ramp_end_mv = branch[length(branch)-1]
let ramp_gate_mv = 1000*v(xdut.xbias.suon)[length(time)-1]

* figures, with the run length for a branch that never reaches half its value
let ref_mv = $reference
let zero_us = $zero_last
if $zero_end < 0.5*$reference
  let zero_us = 30
end
let ramp_us = ramp_last_us - 10
if ramp_us < 0
  let ramp_us = 0
end
if ramp_end_mv < 0.5*$reference
  let ramp_us = 40
end
let settle = ramp_us
if zero_us > ramp_us
  let settle = zero_us
end
let gate = ramp_gate_mv
if $zero_gate > ramp_gate_mv
  let gate = $zero_gate
end
let held = 1
if $on_drift > 0.01*$reference
  echo "started-on run still moving by $on_drift mV after 10 us"
  let held = 0
end
if $zero_offset > 20
  echo "zero-current run starts $zero_offset mV away from its initial condition"
  let held = 0
end
if held
  echo "branch_mv = $&ref_mv"
  echo "settle_ramp_us = $&ramp_us"
  echo "settle_zero_us = $&zero_us"
  echo "settle_us = $&settle"
  echo "startup_gate_mv = $&gate"
end
.endc
.end
