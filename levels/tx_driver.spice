* 30 ohm segmented driver
.subckt tx_driver in pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 out vdd vss

* Drive the legs with four buffers in parallel
* The legs load drive2 with about 400 um of gate. A single buf_16 rose in 240 ps and fell in 207 ps on
* it, which moved the data edges against the clock crossing by the difference.
* buf_8: lifts the mux output to the four buf_16 inputs at a fanout near 3
xbuf1 drive1 in vdd vss sg13g2_buf_8
* buf_16 x4: about 120 um of drive for the legs, rise and fall within 2 ps of each other
xbuf2 drive2 drive1 vdd vss sg13g2_buf_16
xbuf3 drive2 drive1 vdd vss sg13g2_buf_16
xbuf4 drive2 drive1 vdd vss sg13g2_buf_16
xbuf5 drive2 drive1 vdd vss sg13g2_buf_16
cw1 drive1 vss {wire_scale*6f}
cw2 drive2 vss {wire_scale*20f}

* Keep the main legs on
* 34 units: leaves the 30 ohm code near 16 at typical and 9 to 24 from fast to slow
xmain drive2 vdd vdd out vdd vss tx_driver_leg scale=34

* Add the calibration legs
* Binary weights of the 1.5 kohm unit leg, about 2% of the driver a step
xcal0 drive2 pu0 pd0 out vdd vss tx_driver_leg scale=1
xcal1 drive2 pu1 pd1 out vdd vss tx_driver_leg scale=2
xcal2 drive2 pu2 pd2 out vdd vss tx_driver_leg scale=4
xcal3 drive2 pu3 pd3 out vdd vss tx_driver_leg scale=8
xcal4 drive2 pu4 pd4 out vdd vss tx_driver_leg scale=16
cw3 out vss {wire_scale*30f}

.ends tx_driver
