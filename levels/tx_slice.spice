* TX slice, one data lane and the forwarded clock
.subckt tx_slice d0 d1 d2 d3 d4 d5 d6 d7 clk0 clk90 train pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txd txckp txckn clk250 clk125 vdd vss

* Buffer the clocks, one buffer per path so every select input sees the same load
* buf_4: keeps the edges near 30 ps into one select or the divider input
xbclkdiv clkdiv clk0 vdd vss sg13g2_buf_4
xbclk0 clk0d clk0 vdd vss sg13g2_buf_4
xbclk90 clk90d clk90 vdd vss sg13g2_buf_4
xbclkp clk90p clk90 vdd vss sg13g2_buf_4
xbclkn clk90n clk90 vdd vss sg13g2_buf_4
cw1 clkdiv vss {wire_scale*6f}
cw2 clk0d vss {wire_scale*6f}
cw3 clk90d vss {wire_scale*6f}
cw4 clk90p vss {wire_scale*6f}
cw5 clk90n vss {wire_scale*6f}

* Divide the clock and buffer the logic clocks
xdiv clkdiv c500 c500b c250 c250b c125 c125b vdd vss tx_divider
* buf_2: a flop clock pin or two and a 10 fF bridge
xbclk250 clk250 c250 vdd vss sg13g2_buf_2
xbclk125 clk125 c125 vdd vss sg13g2_buf_2
cw6 c500 vss {wire_scale*10f}
cw7 c500b vss {wire_scale*10f}
cw8 c250 vss {wire_scale*15f}
cw9 c250b vss {wire_scale*15f}
cw10 c125 vss {wire_scale*4f}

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

* Serialise and drive the data lane
xser q0 q1 q2 q3 q4 q5 q6 q7 c500 c500b c250 c250b clk0d clk90d train serial vdd vss serializer
xdrvd serial pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txd vdd vss tx_driver
xpadd txd vdd vss pad
cw11 serial vss {wire_scale*4f}

* Launch the positive clock leg through a copy of the last data stage held on 90 degrees
xselp vss clk90p vdd selp selpb vdd vss tx_clock_select
xmuxp vdd vss selp selpb ckp vdd vss tx_mux2
* Load the select like the data path's odd latch
xdump vss selp selpb nc_p vdd vss tx_latch
xdrvp ckp pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txckp vdd vss tx_driver
xpadp txckp vdd vss pad
cw12 selp vss {wire_scale*4f}
cw13 selpb vss {wire_scale*4f}
cw14 ckp vss {wire_scale*4f}

* Launch the negative clock leg
xseln vss clk90n vdd seln selnb vdd vss tx_clock_select
xmuxn vss vdd seln selnb ckn vdd vss tx_mux2
* Load the select like the data path's odd latch
xdumn vss seln selnb nc_n vdd vss tx_latch
xdrvn ckn pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txckn vdd vss tx_driver
xpadn txckn vdd vss pad
cw15 seln vss {wire_scale*4f}
cw16 selnb vss {wire_scale*4f}
cw17 ckn vss {wire_scale*4f}

.ends tx_slice
