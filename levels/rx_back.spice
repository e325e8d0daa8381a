* Lane receive back end
.subckt rx_back din ckp ckn rst q0 q1 q2 q3 q4 q5 q6 q7 clk250 vdd vss

* even and odd samplers
xse din ckp vdd evenp evenn vdd vss sampler
xso din ckn vdd oddp oddn vdd vss sampler

* decision hold
xle evenn evenp even evenb vdd vss sr_latch
xlo oddn oddp odd oddb vdd vss sr_latch

* divider and deserialiser
xdiv ckp rst clk250 vdd vss rx_divider
xdes even odd ckp ckn clk250 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss rx_deserializer

* output buffers for the logic
* The deserialiser's words change 1.6 ns after the clk250 rise, so the logic's rising-edge capture needs no register here.
xq0 q0 p0 vdd vss sg13g2_buf_1
xq1 q1 p1 vdd vss sg13g2_buf_1
xq2 q2 p2 vdd vss sg13g2_buf_1
xq3 q3 p3 vdd vss sg13g2_buf_1
xq4 q4 p4 vdd vss sg13g2_buf_1
xq5 q5 p5 vdd vss sg13g2_buf_1
xq6 q6 p6 vdd vss sg13g2_buf_1
xq7 q7 p7 vdd vss sg13g2_buf_1

* wire loads
cw1 din vss {wire_scale*5f}
cw2 ckp vss {wire_scale*8f}
cw3 ckn vss {wire_scale*8f}

* sampler outputs to the SR latch, at 0.2 fF/um
* The outputs sit 12 um apart on the 41 x 16 um sampler and the latch is 4 um wide, so each runs
* about 6 um across and 5 um up to a latch centred on the sampler.
cw17 evenp vss {wire_scale*2f}
cw18 evenn vss {wire_scale*2f}
cw19 oddp vss {wire_scale*2f}
cw20 oddn vss {wire_scale*2f}

* latch outputs to the deserialiser, about 30 um: the sampler's height and half the 55 um lane pitch
cw4 even vss {wire_scale*6f}
cw5 odd vss {wire_scale*6f}
cw6 evenb vss {wire_scale*1f}
cw7 oddb vss {wire_scale*1f}
cw8 clk250 vss {wire_scale*15f}
cw9 p0 vss {wire_scale*3f}
cw10 p1 vss {wire_scale*3f}
cw11 p2 vss {wire_scale*3f}
cw12 p3 vss {wire_scale*3f}
cw13 p4 vss {wire_scale*3f}
cw14 p5 vss {wire_scale*3f}
cw15 p6 vss {wire_scale*3f}
cw16 p7 vss {wire_scale*3f}
.ends rx_back
