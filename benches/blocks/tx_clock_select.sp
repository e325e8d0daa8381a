* Clock select skew and delay
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice

* Supply
vdd vdd 0 {vdd}

* Quadrature 1 GHz clocks through 50 ohm, 30 ps edges, buffered as in the slice
vclk0 clk0s 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
rclk0 clk0s clk0 50
vclk90 clk90s 0 pulse(0 {vdd} 0.75n 30p 30p 470p 1n)
rclk90 clk90s clk90 50
xb0 c0 clk0 vdd 0 sg13g2_buf_4
xb90 c90 clk90 vdd 0 sg13g2_buf_4

* Mission and training copies
vlow trainlo 0 0
vhigh trainhi 0 {vdd}
xmission c0 c90 trainlo y0 yb0 vdd 0 tx_clock_select
xtrain c0 c90 trainhi y90 yb90 vdd 0 tx_clock_select

* Loads as in the last serialiser stage
xm0 vdd 0 y0 yb0 out0 vdd 0 tx_mux2
xl0 vdd y0 yb0 lat0 vdd 0 tx_latch
xm90 vdd 0 y90 yb90 out90 vdd 0 tx_mux2
xl90 vdd y90 yb90 lat90 vdd 0 tx_latch
cw1 y0 0 {wire_scale*4f}
cw2 yb0 0 {wire_scale*4f}
cw3 y90 0 {wire_scale*4f}
cw4 yb90 0 {wire_scale*4f}

.tran 2p 4n

.control
set num_threads=1
echo "tx_clock_select: transient"
run
meas tran vsupply avg v(vdd) from=0 to=1n
let half = vsupply / 2

* Time the second cycle
meas tran tclk when v(clk0)=half rise=2
meas tran tclk90 when v(clk90)=half rise=2
meas tran trise when v(y0)=half rise=1 td=$&tclk
meas tran tfallb when v(yb0)=half fall=1 td=$&tclk
meas tran tfall when v(y0)=half fall=1 td=$&trise
meas tran triseb when v(yb0)=half rise=1 td=$&trise
meas tran t90 when v(y90)=half rise=1 td=$&tclk90
let skew_rise = (tfallb - trise) / 1p
let skew_fall = (triseb - tfall) / 1p
let delay0 = (trise - tclk) / 1p
let delay90 = (t90 - tclk90) / 1p
echo "select_skew_rise_ps = $&skew_rise"
echo "select_skew_fall_ps = $&skew_fall"
echo "delay_clk0_ps = $&delay0"
echo "delay_clk90_ps = $&delay90"
.endc
.end
