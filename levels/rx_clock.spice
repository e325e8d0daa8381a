* RX forwarded clock path
.subckt rx_clock padp padn ckp ckn vdd vss

* Pads
xpadp padp vdd vss pad
xpadn padn vdd vss pad

* Receiver
xreceiver padp padn frontp frontn vdd vss clock_receiver
cw1 frontp vss {wire_scale*3f}
cw2 frontn vss {wire_scale*3f}

* Leg buffers
xbufferp frontp ckp vdd vss clock_buffer
xbuffern frontn ckn vdd vss clock_buffer
.ends rx_clock
