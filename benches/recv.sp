HUSK receive mode with a 20 MHz host clock on XI
* XC duty with 0 to 2xVDD and 0 to VDD clocks, receive supply current and XO's highest level,
* then EN raised for 1 us during the 2xVDD clock. Each run is written to its own raw file for
* the stress extractor in benches/stress_margin.py.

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

.control
set num_threads=1

* 2xVDD clock, EN low
tran 0.5n 720n
let vdd_now = v(vdd)[0]
meas tran vhost_top max v(xhost.src)
let vmid = 0.5*vdd_now
meas tran rise5 when v(xc)=vmid rise=5
meas tran rise15 when v(xc)=vmid rise=15
let high = v(xc) gt vmid
meas tran high_time integ high from=rise5 to=rise15
meas tran idd avg i(vdd) from=rise5 to=rise15
meas tran xo_2x max v(xo) from=rise5 to=rise15
let duty_2x_pct = 100*high_time/(rise15-rise5)
let supply_ua = -1e6*idd
echo duty_2x_pct = $&duty_2x_pct
echo supply_ua = $&supply_ua
write recv_2x.raw

* VDD clock, EN low
* alter keeps the loaded circuit, which saves a model load per run. The vector repeats the
* host_clock pulse with a new level.
alter @v.xhost.vclk[pulse] = [ 0 $&vdd_now 0 1n 1n 24n 50n ]
tran 0.5n 720n
let vmid = 0.5*v(vdd)[0]
meas tran rise5 when v(xc)=vmid rise=5
meas tran rise15 when v(xc)=vmid rise=15
let high = v(xc) gt vmid
meas tran high_time integ high from=rise5 to=rise15
meas tran xo_1x max v(xo) from=rise5 to=rise15
let duty_1x_pct = 100*high_time/(rise15-rise5)
let xo_max_mv = 1000*xo_1x
if tran1.xo_2x gt xo_1x
  let xo_max_mv = 1000*tran1.xo_2x
end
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
