* 8:1 serialiser
.subckt serializer i0 i1 i2 i3 i4 i5 i6 i7 c500 c500b c250 c250b clk0 clk90 train out vdd vss

* Merge to four at 250 MHz
xl4 i4 c250 c250b l4 vdd vss tx_latch
xm04 i0 l4 c250 c250b p04 vdd vss tx_mux2
xl6 i6 c250 c250b l6 vdd vss tx_latch
xm26 i2 l6 c250 c250b p26 vdd vss tx_mux2
xl5 i5 c250 c250b l5 vdd vss tx_latch
xm15 i1 l5 c250 c250b p15 vdd vss tx_mux2
xl7 i7 c250 c250b l7 vdd vss tx_latch
xm37 i3 l7 c250 c250b p37 vdd vss tx_mux2
cw1 l4 vss {wire_scale*2f}
cw2 l6 vss {wire_scale*2f}
cw3 l5 vss {wire_scale*2f}
cw4 l7 vss {wire_scale*2f}
cw5 p04 vss {wire_scale*4f}
cw6 p26 vss {wire_scale*4f}
cw7 p15 vss {wire_scale*4f}
cw8 p37 vss {wire_scale*4f}

* Merge to two at 500 MHz
xl26 p26 c500 c500b q26 vdd vss tx_latch
xmeven p04 q26 c500 c500b even vdd vss tx_mux2
xl37 p37 c500 c500b q37 vdd vss tx_latch
xmodd p15 q37 c500 c500b odd vdd vss tx_mux2
cw9 q26 vss {wire_scale*2f}
cw10 q37 vss {wire_scale*2f}
cw11 even vss {wire_scale*4f}
cw12 odd vss {wire_scale*4f}

* Merge to one at 1 GHz
xsel clk0 clk90 train sel selb vdd vss tx_clock_select
xlodd odd sel selb oddl vdd vss tx_latch
xmlast even oddl sel selb out vdd vss tx_mux2
cw13 sel vss {wire_scale*4f}
cw14 selb vss {wire_scale*4f}
cw15 oddl vss {wire_scale*2f}

.ends serializer
