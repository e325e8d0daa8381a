* RX forwarded clock path

* Clock spine
* TopMetal1, 2 um wide, 990 um across 18 lanes at a 55 um pitch: 0.018 ohm a square and
* +0.35%/K, about 0.2 fF/um with the crossings below. The driver taps the centre, between lanes 8 and 9,
* so the far leaves see a quarter of the RC of an end-driven spine.
.subckt clock_spine in o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 o17 vdd vss

* Wire, one section a lane
rc8 in s8 0.2475 tc1=3.5e-3
rc9 in s9 0.2475 tc1=3.5e-3
rs7 s8 s7 0.495 tc1=3.5e-3
rs6 s7 s6 0.495 tc1=3.5e-3
rs5 s6 s5 0.495 tc1=3.5e-3
rs4 s5 s4 0.495 tc1=3.5e-3
rs3 s4 s3 0.495 tc1=3.5e-3
rs2 s3 s2 0.495 tc1=3.5e-3
rs1 s2 s1 0.495 tc1=3.5e-3
rs0 s1 s0 0.495 tc1=3.5e-3
rs10 s9 s10 0.495 tc1=3.5e-3
rs11 s10 s11 0.495 tc1=3.5e-3
rs12 s11 s12 0.495 tc1=3.5e-3
rs13 s12 s13 0.495 tc1=3.5e-3
rs14 s13 s14 0.495 tc1=3.5e-3
rs15 s14 s15 0.495 tc1=3.5e-3
rs16 s15 s16 0.495 tc1=3.5e-3
rs17 s16 s17 0.495 tc1=3.5e-3
cs0 s0 vss {wire_scale*11f}
cs1 s1 vss {wire_scale*11f}
cs2 s2 vss {wire_scale*11f}
cs3 s3 vss {wire_scale*11f}
cs4 s4 vss {wire_scale*11f}
cs5 s5 vss {wire_scale*11f}
cs6 s6 vss {wire_scale*11f}
cs7 s7 vss {wire_scale*11f}
cs8 s8 vss {wire_scale*11f}
cs9 s9 vss {wire_scale*11f}
cs10 s10 vss {wire_scale*11f}
cs11 s11 vss {wire_scale*11f}
cs12 s12 vss {wire_scale*11f}
cs13 s13 vss {wire_scale*11f}
cs14 s14 vss {wire_scale*11f}
cs15 s15 vss {wire_scale*11f}
cs16 s16 vss {wire_scale*11f}
cs17 s17 vss {wire_scale*11f}

* Clock leaves
xleaf0 s0 o0 vdd vss delay_inverter
xleaf1 s1 o1 vdd vss delay_inverter
xleaf2 s2 o2 vdd vss delay_inverter
xleaf3 s3 o3 vdd vss delay_inverter
xleaf4 s4 o4 vdd vss delay_inverter
xleaf5 s5 o5 vdd vss delay_inverter
xleaf6 s6 o6 vdd vss delay_inverter
xleaf7 s7 o7 vdd vss delay_inverter
xleaf8 s8 o8 vdd vss delay_inverter
xleaf9 s9 o9 vdd vss delay_inverter
xleaf10 s10 o10 vdd vss delay_inverter
xleaf11 s11 o11 vdd vss delay_inverter
xleaf12 s12 o12 vdd vss delay_inverter
xleaf13 s13 o13 vdd vss delay_inverter
xleaf14 s14 o14 vdd vss delay_inverter
xleaf15 s15 o15 vdd vss delay_inverter
xleaf16 s16 o16 vdd vss delay_inverter
xleaf17 s17 o17 vdd vss delay_inverter
.ends clock_spine

* Whole distribution, every leaf out
.subckt rx_clock_slice padp padn ckp0 ckp1 ckp2 ckp3 ckp4 ckp5 ckp6 ckp7 ckp8 ckp9 ckp10 ckp11 ckp12 ckp13 ckp14 ckp15 ckp16 ckp17
+ ckn0 ckn1 ckn2 ckn3 ckn4 ckn5 ckn6 ckn7 ckn8 ckn9 ckn10 ckn11 ckn12 ckn13 ckn14 ckn15 ckn16 ckn17 vdd vss

* Pads
xpadp padp vdd vss pad
xpadn padn vdd vss pad

* Receiver
xreceiver padp padn frontp frontn vdd vss clock_receiver
cw1 frontp vss {wire_scale*3f}
cw2 frontn vss {wire_scale*3f}

* Leg buffers and spines
xbufferp frontp spinep vdd vss clock_buffer
xbuffern frontn spinen vdd vss clock_buffer
xspinep spinep ckp0 ckp1 ckp2 ckp3 ckp4 ckp5 ckp6 ckp7 ckp8 ckp9 ckp10 ckp11 ckp12 ckp13 ckp14 ckp15 ckp16 ckp17 vdd vss clock_spine
xspinen spinen ckn0 ckn1 ckn2 ckn3 ckn4 ckn5 ckn6 ckn7 ckn8 ckn9 ckn10 ckn11 ckn12 ckn13 ckn14 ckn15 ckn16 ckn17 vdd vss clock_spine
.ends rx_clock_slice

* One lane at the far end
* Lane 0 is the simulated lane, and the other 17 lanes' clock pins are load cells.
* The Track lane sits next to the tap, on lane 9.
.subckt rx_clock padp padn ckp ckn vdd vss
xslice padp padn ckp ckp1 ckp2 ckp3 ckp4 ckp5 ckp6 ckp7 ckp8 ckp9 ckp10 ckp11 ckp12 ckp13 ckp14 ckp15 ckp16 ckp17
+ ckn ckn1 ckn2 ckn3 ckn4 ckn5 ckn6 ckn7 ckn8 ckn9 ckn10 ckn11 ckn12 ckn13 ckn14 ckn15 ckn16 ckn17 vdd vss rx_clock_slice

* Other lanes' clock pins
xloadp1 ckp1 vdd vss clock_load
xloadn1 ckn1 vdd vss clock_load
xloadp2 ckp2 vdd vss clock_load
xloadn2 ckn2 vdd vss clock_load
xloadp3 ckp3 vdd vss clock_load
xloadn3 ckn3 vdd vss clock_load
xloadp4 ckp4 vdd vss clock_load
xloadn4 ckn4 vdd vss clock_load
xloadp5 ckp5 vdd vss clock_load
xloadn5 ckn5 vdd vss clock_load
xloadp6 ckp6 vdd vss clock_load
xloadn6 ckn6 vdd vss clock_load
xloadp7 ckp7 vdd vss clock_load
xloadn7 ckn7 vdd vss clock_load
xloadp8 ckp8 vdd vss clock_load
xloadn8 ckn8 vdd vss clock_load
xloadp9 ckp9 vdd vss clock_load
xloadn9 ckn9 vdd vss clock_load
xloadp10 ckp10 vdd vss clock_load
xloadn10 ckn10 vdd vss clock_load
xloadp11 ckp11 vdd vss clock_load
xloadn11 ckn11 vdd vss clock_load
xloadp12 ckp12 vdd vss clock_load
xloadn12 ckn12 vdd vss clock_load
xloadp13 ckp13 vdd vss clock_load
xloadn13 ckn13 vdd vss clock_load
xloadp14 ckp14 vdd vss clock_load
xloadn14 ckn14 vdd vss clock_load
xloadp15 ckp15 vdd vss clock_load
xloadn15 ckn15 vdd vss clock_load
xloadp16 ckp16 vdd vss clock_load
xloadn16 ckn16 vdd vss clock_load
xloadp17 ckp17 vdd vss clock_load
xloadn17 ckn17 vdd vss clock_load
.ends rx_clock
