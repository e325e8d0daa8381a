saulane lane, one data bit and the forwarded clock
.include lane_header.spice
.include lane_cells.spice
.include stdcell.spice
.include levels/params.spice
.include levels/serializer.spice
.include levels/tx_driver.spice
.include levels/tx_slice.spice
.include levels/rx_data.spice
.include levels/rx_clock.spice
.include levels/rx_back.spice
.include channel/stripline.spice
.include neighbours.spice

* Supply
vdd vdd 0 {vdd}

* Bench clocks, 1 GHz at 0 and 90 degrees through 50 ohm
vclk0 clk0_src 0 pulse(0 {vdd} 0 30p 30p 470p 1n)
rclk0 clk0_src clk0 50
vclk90 clk90_src 0 pulse(0 {vdd} 250p 30p 30p 470p 1n)
rclk90 clk90_src clk90 50

* Logic reset
vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rrst rst_src rst 1k

* Logic in d_cosim, bridged through kit cells
@LOGIC@

* TX slice, mission mode
xtx d0 d1 d2 d3 d4 d5 d6 d7 clk0 clk90 0 @PU@ @PD@ txd txckp txckn tclk250 tclk125 vdd 0 tx_slice

* Neighbours, 30 ohm drivers with 50 ps edges, terminated like the lane
rnb1 nb1_src nb1 30
rnb2 nb2_src nb2 30
xpnb1 nb1 vdd 0 pad
xpnb2 nb2 vdd 0 pad
xpfb1 nb1_far vdd 0 pad
xpfb2 nb2_far vdd 0 pad
rtu1 vdd nb1_far 100
rtd1 nb1_far 0 100
rtu2 vdd nb2_far 100
rtd2 nb2_far 0 100

* Data channel, victim in the middle
xchd nb1 txd nb2 nb1_far rxd nb2_far 0 stripline3

* Clock channel, the pair on adjacent lines, the third line quiet
xchc txckp txckn ckq rxckp rxckn ckq_far 0 stripline3
rqu1 vdd ckq 100
rqd1 ckq 0 100
rqu2 vdd ckq_far 100
rqd2 ckq_far 0 100

* RX, codes set by hand
xrxd rxd vdd @DESKEW@ sdata vdd 0 rx_data
xrxc rxckp rxckn sckp sckn vdd 0 rx_clock
xrxb sdata sckp sckn q0 q1 q2 q3 q4 q5 q6 q7 rclk250 vdd 0 rx_back

.tran 1p @STOP@ 0 10p
.control
set num_threads=1
save @SAVE@
run
@WRITE@
.endc
.end
