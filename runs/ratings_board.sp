HUSK XI with a host behind 5 nH of board trace
* A 2xVDD host with 0.2 ns edges through its source resistance (rsource, swept with --at) and
* 5 nH of trace into the XI pad, EN low, the recv_edge bench otherwise.

.include benches/husk_bench.spice

.param rsource=150

* supplies and pins
Vdd VDD 0 {vdd}
Vload VDDL 0 {vdd}
Ven EN 0 0
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 0
Vxcen XCEN 0 {vdd}

* host clock, source resistance, trace and XI pad
Vclk SRC 0 pulse(0 {vhost} 5n 0.2n 0.2n 24.8n 50n)
Rsrc SRC TRACE {rsource}
Ltrace TRACE HOST 5n
Xpad_xi HOST XI VDD 0 pad_xi
Xpad_xo BOARD XO VDD 0 pad_xo
Cboard BOARD 0 1p

Xdut VDD 0 XI XO EN TRIM0 TRIM1 TRIM2 XCEN XC husk_core
Xload XC VDDL 0 xc_load

.option method=gear

.control
set num_threads=1

* the ring lasts about a nanosecond, so the step is held to 20 ps
tran 0.02n 400n 0 0.02n
meas tran host_high max v(src)
meas tran pin_top max v(host)
meas tran pin_bottom min v(host)
meas tran xi_top max v(xi)
meas tran xi_bottom min v(xi)
let vmid = 0.5*v(vdd)[0]
meas tran rise2 when v(xc)=vmid rise=2
meas tran rise7 when v(xc)=vmid rise=7
let high = v(xc) gt vmid
meas tran high_time integ high from=rise2 to=rise7
let duty_pct = 100*high_time/(rise7-rise2)
let host_high_v = host_high
let pin_top_v = pin_top
let pin_bottom_v = pin_bottom
let xi_top_v = xi_top
let xi_bottom_v = xi_bottom
echo host_high_v = $&host_high_v
echo pin_top_v = $&pin_top_v
echo pin_bottom_v = $&pin_bottom_v
echo xi_top_v = $&xi_top_v
echo xi_bottom_v = $&xi_bottom_v
echo duty_pct = $&duty_pct
write ratings_board.raw
.endc
.end
