HUSK XI rating with the fastest and slowest host edges, overshoot and undershoot
* The recv_edge bench's two runs with the host's high level at vhost + overshoot and its low
* level at undershoot below VSS, swept with --at. Each run is written to its own raw file.

.include benches/husk_bench.spice

.param overshoot=0 undershoot=0

* supplies and pins
Vdd VDD 0 {vdd}
Vload VDDL 0 {vdd}
Ven EN 0 0
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 0
Vxcen XCEN 0 {vdd}

* host clock through 50 Ohm and the XI pad, XO pad to the board
Vclk SRC 0 pulse({-undershoot} {vhost+overshoot} 5n 0.3n 0.3n 24.7n 50n)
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
meas tran host_high max v(src)
meas tran host_low min v(src)
meas tran xi_top_fast max v(xi)
meas tran xi_bottom_fast min v(xi)
let vmid = 0.5*v(vdd)[0]
meas tran rise2 when v(xc)=vmid rise=2
meas tran rise7 when v(xc)=vmid rise=7
let high = v(xc) gt vmid
meas tran high_time integ high from=rise2 to=rise7
let duty_fast_pct = 100*high_time/(rise7-rise2)
let host_high_v = host_high
let host_low_v = host_low
echo host_high_v = $&host_high_v
echo host_low_v = $&host_low_v
echo duty_fast_pct = $&duty_fast_pct
write ratings_edge_fast.raw

* 5 ns edges
alter @vclk[pulse] = [ $&host_low $&host_high 5n 5n 5n 20n 50n ]
tran 0.1n 400n
meas tran xi_top_slow max v(xi)
meas tran xi_bottom_slow min v(xi)
let vmid = 0.5*v(vdd)[0]
meas tran rise2 when v(xc)=vmid rise=2
meas tran rise7 when v(xc)=vmid rise=7
let high = v(xc) gt vmid
meas tran high_time integ high from=rise2 to=rise7
let duty_slow_pct = 100*high_time/(rise7-rise2)
echo duty_slow_pct = $&duty_slow_pct

* XI's extremes over both runs
let xi_top_v = tran1.xi_top_fast
if xi_top_slow gt xi_top_v
  let xi_top_v = xi_top_slow
end
let xi_bottom_v = tran1.xi_bottom_fast
if xi_bottom_slow lt xi_bottom_v
  let xi_bottom_v = xi_bottom_slow
end
echo xi_top_v = $&xi_top_v
echo xi_bottom_v = $&xi_bottom_v
write ratings_edge_slow.raw
.endc
.end
