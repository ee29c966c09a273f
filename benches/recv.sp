HUSK receive mode with a 20 MHz host clock on XI
* XC duty with 0 to 2xVDD and 0 to VDD clocks, receive supply current and XO's highest level,
* then EN raised for 1 us during the 2xVDD clock. Each run is written to its own raw file for
* the stress extractor in benches/stress_margin.py.
* Each host run lasts hold, 8 us by default, because husk_alc's REP moves for several
* microseconds once EN is low, and the receive state is judged late in the run as well as on
* the first edges.

.include benches/husk_bench.spice

* supplies and pins
Vdd VDD 0 {vdd}
Vload VDDL 0 {vdd}
Ven EN 0 0
Vtrim0 TRIM0 0 0
Vtrim1 TRIM1 0 0
Vtrim2 TRIM2 0 0
Vxcen XCEN 0 {vdd}

* host clock through the XI pad, XO pad to the board, no crystal or load capacitors
Xhost HOST 0 host_clock vhigh={vhost}
Xpad_xi HOST XI VDD 0 pad_xi
Xpad_xo BOARD XO VDD 0 pad_xo
Cboard BOARD 0 1p

* XC's next stage has its own supply, so supply_ua is the macro's current alone
Xdut VDD 0 XI XO EN TRIM0 TRIM1 TRIM2 XCEN XC husk_core
Xload XC VDDL 0 xc_load

.option method=gear

.param hold=8u
.csparam hold_time={hold}

.control
set num_threads=1

* 2xVDD clock, EN low
* XC's duty over ten host cycles after the first edges and over the last ten cycles, and the
* one further from 50% is printed. Supply current is read over the last ten cycles.
tran 0.5n $&hold_time
let vdd_now = v(vdd)[0]
let late_from = hold_time - 560n
meas tran vhost_top max v(xhost.src)
let vmid = 0.5*vdd_now
let high = v(xc) gt vmid
meas tran rise5 when v(xc)=vmid rise=5
meas tran rise15 when v(xc)=vmid rise=15
meas tran late_start when v(xc)=vmid rise=1 td=$&late_from
meas tran late_stop when v(xc)=vmid rise=11 td=$&late_from
meas tran high_early integ high from=rise5 to=rise15
meas tran high_late integ high from=late_start to=late_stop
meas tran idd avg i(vdd) from=late_start to=late_stop
meas tran xo_2x max v(xo) from=rise5 to=late_stop
let duty_2x_early_pct = 100*high_early/(rise15-rise5)
let duty_2x_late_pct = 100*high_late/(late_stop-late_start)
let duty_2x_pct = duty_2x_early_pct
if abs(duty_2x_late_pct - 50) gt abs(duty_2x_early_pct - 50)
  let duty_2x_pct = duty_2x_late_pct
end
let supply_ua = -1e6*idd
echo duty_2x_early_pct = $&duty_2x_early_pct
echo duty_2x_late_pct = $&duty_2x_late_pct
echo duty_2x_pct = $&duty_2x_pct
echo supply_ua = $&supply_ua
write recv_2x.raw

* VDD clock, EN low
* alter keeps the loaded circuit, which saves a model load per run. The vector repeats the
* host_clock pulse with a new level.
alter @v.xhost.vclk[pulse] = [ 0 $&vdd_now 0 1n 1n 24n 50n ]
tran 0.5n $&hold_time
let vmid = 0.5*v(vdd)[0]
let high = v(xc) gt vmid
meas tran rise5 when v(xc)=vmid rise=5
meas tran rise15 when v(xc)=vmid rise=15
meas tran late_start when v(xc)=vmid rise=1 td=$&tran1.late_from
meas tran late_stop when v(xc)=vmid rise=11 td=$&tran1.late_from
meas tran high_early integ high from=rise5 to=rise15
meas tran high_late integ high from=late_start to=late_stop
meas tran xo_1x max v(xo) from=rise5 to=late_stop
let duty_1x_early_pct = 100*high_early/(rise15-rise5)
let duty_1x_late_pct = 100*high_late/(late_stop-late_start)
let duty_1x_pct = duty_1x_early_pct
if abs(duty_1x_late_pct - 50) gt abs(duty_1x_early_pct - 50)
  let duty_1x_pct = duty_1x_late_pct
end
let xo_max_mv = 1000*xo_1x
if tran1.xo_2x gt xo_1x
  let xo_max_mv = 1000*tran1.xo_2x
end
echo duty_1x_early_pct = $&duty_1x_early_pct
echo duty_1x_late_pct = $&duty_1x_late_pct
echo duty_1x_pct = $&duty_1x_pct
echo xo_max_mv = $&xo_max_mv
write recv_1x.raw

* 2xVDD clock, EN high from 150 ns to 1.15 us
alter @v.xhost.vclk[pulse] = [ 0 $&tran1.vhost_top 0 1n 1n 24n 50n ]
alter @ven[pwl] = [ 0 0 150n 0 151n $&tran1.vdd_now 1150n $&tran1.vdd_now 1151n 0 ]
tran 0.5n 1300n
write recv_mode.raw
.endc
.end
