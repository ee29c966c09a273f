HUSK host clock arriving while EN is high
* EN high from the start, so the host memory is clear, then a 20 MHz clock of 0 to 2xVDD with
* 0.3 ns edges, and again with 1 ns edges. A third case sends two bursts of ten cycles with
* 1 ns edges, 6 us apart, longer than the memory's release. Each case runs with XCEN high and
* again from the start with XCEN low, each run is written to its own raw file for the stress
* extractor, and XP's peak is printed, since husk_alc's margin follows it.

.include benches/husk_bench.spice

* supplies and pins
Vdd VDD 0 {vdd}
Vload VDDL 0 {vdd}
Ven EN 0 {vdd}
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 0
Vxcen XCEN 0 dc {vdd}

* host clock, gated by a window for the bursts, through 50 Ohm and the XI pad
Vclk CLK 0 pulse(0 {vhost} 100n 0.3n 0.3n 24.7n 50n)
Vwindow WINDOW 0 pwl(0 1 1 1)
Bhost SRC 0 V=v(CLK)*v(WINDOW)
Rsrc SRC HOST 50
Xpad_xi HOST XI VDD 0 pad_xi
Xpad_xo BOARD XO VDD 0 pad_xo
Cboard BOARD 0 1p

Xdut VDD 0 XI XO EN TRIM0 TRIM1 TRIM2 XCEN XC husk_core
Xload XC VDDL 0 xc_load

.option method=gear

.control
set num_threads=1

* 0.3 ns edges
tran 0.1n 400n
let vdd_now = v(vdd)[0]
meas tran vhost_top max v(clk)
meas tran xp_peak_fast_v max v(xdut.xp)
write host_fast.raw

* XCEN is switched between runs rather than within one, so the XCEN-low cases need no wait for
* the host memory's release
alter @vxcen[dc] = 0
tran 0.1n 400n
meas tran xp_peak_fast_xcenlow_v max v(xdut.xp)
write host_fast_xcenlow.raw

* 1 ns edges
alter @vxcen[dc] = $&tran1.vdd_now
alter @vclk[pulse] = [ 0 $&tran1.vhost_top 100n 1n 1n 24n 50n ]
tran 0.1n 400n
meas tran xp_peak_1ns_v max v(xdut.xp)
write host_1ns.raw

alter @vxcen[dc] = 0
tran 0.1n 400n
meas tran xp_peak_1ns_xcenlow_v max v(xdut.xp)
write host_1ns_xcenlow.raw

* two bursts of ten cycles, 6 us apart
alter @vxcen[dc] = $&tran1.vdd_now
alter @vwindow[pwl] = [ 0 1 590n 1 591n 0 6590n 0 6591n 1 ]
tran 0.2n 7100n
meas tran xp_peak_burst_v max v(xdut.xp)
write host_burst.raw

alter @vxcen[dc] = 0
tran 0.2n 7100n
meas tran xp_peak_burst_xcenlow_v max v(xdut.xp)
write host_burst_xcenlow.raw
.endc
.end
