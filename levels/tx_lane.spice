* TX lane
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 clk0 clk90 c500 c500b c250 c250b train
+ pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad vdd vss

* Buffer the lane's own clocks
* buf_4: keeps the edges near 30 ps into one select input
xbclk0 clk0d clk0 vdd vss sg13g2_buf_4
xbclk90 clk90d clk90 vdd vss sg13g2_buf_4
cw1 clk0d vss {wire_scale*6f}
cw2 clk90d vss {wire_scale*6f}

* Retime the input word on the falling clk250 edge, half a word after the logic moves it
* dfrbpq_1: the smallest kit flop, each drives one latch or mux input
xff0 q0 c250b d0 vdd vdd vss sg13g2_dfrbpq_1
xff1 q1 c250b d1 vdd vdd vss sg13g2_dfrbpq_1
xff2 q2 c250b d2 vdd vdd vss sg13g2_dfrbpq_1
xff3 q3 c250b d3 vdd vdd vss sg13g2_dfrbpq_1
xff4 q4 c250b d4 vdd vdd vss sg13g2_dfrbpq_1
xff5 q5 c250b d5 vdd vdd vss sg13g2_dfrbpq_1
xff6 q6 c250b d6 vdd vdd vss sg13g2_dfrbpq_1
xff7 q7 c250b d7 vdd vdd vss sg13g2_dfrbpq_1

* Serialise and drive
xser q0 q1 q2 q3 q4 q5 q6 q7 c500 c500b c250 c250b clk0d clk90d train serial vdd vss serializer
xdrv serial pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad vdd vss tx_driver
xpad pad vdd vss pad
cw3 serial vss {wire_scale*4f}

.ends tx_lane
