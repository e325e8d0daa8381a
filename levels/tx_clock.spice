* TX clock and forwarded clock
.subckt tx_clock clk0 clk90 park pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txckp txckn
+ c500 c500b c250 c250b clk250 clk125 vdd vss

* Buffer the clocks, one buffer per path so every select input sees the same load
* buf_4: keeps the edges near 30 ps into one select or the divider input
xbclkdiv clkdiv clk0 vdd vss sg13g2_buf_4
xbclkp clk90p clk90 vdd vss sg13g2_buf_4
xbclkn clk90n clk90 vdd vss sg13g2_buf_4
cw1 clkdiv vss {wire_scale*6f}
cw2 clk90p vss {wire_scale*6f}
cw3 clk90n vss {wire_scale*6f}

* Divide the clock and buffer the logic clocks
xdiv clkdiv c500 c500b c250 c250b c125 c125b vdd vss tx_divider
* buf_2: a flop clock pin or two and a 10 fF bridge
xbclk250 clk250 c250 vdd vss sg13g2_buf_2
xbclk125 clk125 c125 vdd vss sg13g2_buf_2
cw4 c500 vss {wire_scale*10f}
cw5 c500b vss {wire_scale*10f}
cw6 c250 vss {wire_scale*15f}
cw7 c250b vss {wire_scale*15f}
cw8 c125 vss {wire_scale*4f}

* Invert the park input
* Change park away from the clk90 edges. Each park latch closes on the edge that hands its mux to the
* latch output, so a change just before that edge can leave a short pulse on one leg.
* inv_1: static control, two latch inputs
xinvpark run park vdd vss sg13g2_inv_1
cw9 run vss {wire_scale*4f}

* Launch the positive clock leg through a copy of the last data stage held on 90 degrees
* The park latch stands in for the data path's odd latch on the select. It is open while selp is
* low, so the mux input it drives only moves while the mux passes its other, grounded input.
xselp vss clk90p vdd selp selpb vdd vss tx_clock_select
xlatp run selpb selp runp vdd vss tx_latch
xmuxp runp vss selp selpb ckp vdd vss tx_mux2
xdrvp ckp pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txckp vdd vss tx_driver
xpadp txckp vdd vss pad
cw10 selp vss {wire_scale*4f}
cw11 selpb vss {wire_scale*4f}
cw12 runp vss {wire_scale*2f}
cw13 ckp vss {wire_scale*4f}

* Launch the negative clock leg
* Its park latch is open while seln is high, for the same reason.
xseln vss clk90n vdd seln selnb vdd vss tx_clock_select
xlatn run seln selnb runn vdd vss tx_latch
xmuxn vss runn seln selnb ckn vdd vss tx_mux2
xdrvn ckn pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txckn vdd vss tx_driver
xpadn txckn vdd vss pad
cw14 seln vss {wire_scale*4f}
cw15 selnb vss {wire_scale*4f}
cw16 runn vss {wire_scale*2f}
cw17 ckn vss {wire_scale*4f}

.ends tx_clock
