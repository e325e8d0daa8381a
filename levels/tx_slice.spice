* TX slice, one data lane and the forwarded clock
.subckt tx_slice d0 d1 d2 d3 d4 d5 d6 d7 clk0 clk90 train pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txd txckp txckn clk250 clk125 vdd vss

* Clock, never parked
xclock clk0 clk90 vss pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txckp txckn
+ c500 c500b c250 c250b clk250 clk125 vdd vss tx_clock

* Data lane
xlane d0 d1 d2 d3 d4 d5 d6 d7 clk0 clk90 c500 c500b c250 c250b train
+ pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txd vdd vss tx_lane

.ends tx_slice
