HUSK XI rating in receive mode with a 20 MHz host clock, overshoot and undershoot
* The recv bench's 2xVDD run (1 ns edges, EN low) with the host's high level at vhost +
* overshoot and its low level at undershoot below VSS, swept with --at.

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

* host_clock's source with both levels moved, through the XI pad
Vclk SRC 0 pulse({-undershoot} {vhost+overshoot} 0 1n 1n 24n 50n)
Rsrc SRC HOST 50
Xpad_xi HOST XI VDD 0 pad_xi
Xpad_xo BOARD XO VDD 0 pad_xo
Cboard BOARD 0 1p

Xdut VDD 0 XI XO EN TRIM0 TRIM1 TRIM2 XCEN XC husk_core
Xload XC VDDL 0 xc_load

.option method=gear

.control
set num_threads=1

tran 0.5n 720n
meas tran host_high max v(src)
meas tran host_low min v(src)
meas tran xi_top max v(xi)
meas tran xi_bottom min v(xi)
let vmid = 0.5*v(vdd)[0]
meas tran rise5 when v(xc)=vmid rise=5
meas tran rise15 when v(xc)=vmid rise=15
let high = v(xc) gt vmid
meas tran high_time integ high from=rise5 to=rise15
let duty_2x_pct = 100*high_time/(rise15-rise5)
let host_high_v = host_high
let host_low_v = host_low
let xi_top_v = xi_top
let xi_bottom_v = xi_bottom
echo host_high_v = $&host_high_v
echo host_low_v = $&host_low_v
echo xi_top_v = $&xi_top_v
echo xi_bottom_v = $&xi_bottom_v
echo duty_2x_pct = $&duty_2x_pct
write ratings_recv.raw
.endc
.end
