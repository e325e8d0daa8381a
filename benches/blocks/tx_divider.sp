* Divider start-up and clock stop
.include header.spice
.include cells.spice
.include levels/params.spice

* Supply
vdd vdd 0 {vdd}

* 1 GHz clock through 50 ohm with 30 ps edges, stopped low from 10 to 30.5 ns
vclk clks 0 pwl(0 0 0.500n 0 0.530n {vdd} 1.000n {vdd} 1.030n 0 1.500n 0 1.530n {vdd} 2.000n {vdd} 2.030n 0 2.500n 0 2.530n {vdd} 3.000n {vdd} 3.030n 0 3.500n 0 3.530n {vdd} 4.000n {vdd} 4.030n 0 4.500n 0 4.530n {vdd} 5.000n {vdd} 5.030n 0 5.500n 0 5.530n {vdd} 6.000n {vdd} 6.030n 0 6.500n 0 6.530n {vdd} 7.000n {vdd} 7.030n 0 7.500n 0 7.530n {vdd} 8.000n {vdd} 8.030n 0 8.500n 0 8.530n {vdd} 9.000n {vdd} 9.030n 0 9.500n 0 9.530n {vdd} 10.000n {vdd} 10.030n 0 30.500n 0 30.530n {vdd} 31.000n {vdd} 31.030n 0 31.500n 0 31.530n {vdd} 32.000n {vdd} 32.030n 0 32.500n 0 32.530n {vdd} 33.000n {vdd} 33.030n 0 33.500n 0 33.530n {vdd} 34.000n {vdd} 34.030n 0 34.500n 0 34.530n {vdd} 35.000n {vdd} 35.030n 0 35.500n 0 35.530n {vdd} 36.000n {vdd} 36.030n 0)
rclk clks clk 50

* Divider with the slice's loads, mux and latch selects, flop clocks and wire
xdiv clk c500 c500b c250 c250b c125 c125b vdd 0 tx_divider
cl500 c500 0 20f
cl500b c500b 0 20f
cl250 c250 0 35f
cl250b c250b 0 35f
cl125 c125 0 8f
cl125b c125b 0 2f

.tran 10p 37n

.control
set num_threads=1
echo "tx_divider: transient from an unset power-up state"
run
meas tran vsupply avg v(vdd) from=0 to=1n
let half = vsupply / 2

* Periods after start-up
meas tran t500a when v(c500)=half rise=2
meas tran t500b when v(c500)=half rise=3
meas tran t250a when v(c250)=half rise=1
meas tran t250b when v(c250)=half rise=2
let p500 = (t500b - t500a) / 1n
let p250 = (t250b - t250a) / 1n
echo "c500_period_ns = $&p500"
echo "c250_period_ns = $&p250"

* Clock to output delay
meas tran tclk when v(clk)=half fall=4
meas tran tout when v(c500)=half cross=1 td=$&tclk
let delay = (tout - tclk) / 1p
echo "clk_to_c500_ps = $&delay"

* State held through the stop
meas tran v500s find v(c500) at=11n
meas tran v500e find v(c500) at=30n
meas tran v250s find v(c250) at=11n
meas tran v250e find v(c250) at=30n
meas tran v125s find v(c125) at=11n
meas tran v125e find v(c125) at=30n
let drift = max(abs(v500e - v500s), max(abs(v250e - v250s), abs(v125e - v125s))) * 1000
echo "hold_drift_mv = $&drift"
let rail = min(abs(v500e - half), min(abs(v250e - half), abs(v125e - half))) * 1000
echo "held_level_from_midrail_mv = $&rail"

* Toggling resumes on the first edge after the stop
meas tran trestart when v(c500)=half cross=1 td=30.6n
let restart = (trestart - 31n) / 1p
echo "restart_after_first_fall_ps = $&restart"
.endc
.end
