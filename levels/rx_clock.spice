* RX forwarded clock path

* Clock spines
* TopMetal1, 2 um wide, 990 um across 18 lanes at a 55 um pitch: 0.018 ohm a square and
* +0.35%/K, about 0.2 fF/um with the crossings below. The drivers tap the centre, between lanes 8 and 9,
* so the far leaves see a quarter of the RC of an end-driven spine. The CKP and CKN spines run 10 um
* apart, edge to edge, and both legs are one subcircuit so that their coupling sits between the sections.
.subckt clock_spine_pair inp inn p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 vdd vss

* CKP wire, one section a lane
rpc8 inp sp8 0.2475 tc1=3.5e-3
rpc9 inp sp9 0.2475 tc1=3.5e-3
rps7 sp8 sp7 0.495 tc1=3.5e-3
rps6 sp7 sp6 0.495 tc1=3.5e-3
rps5 sp6 sp5 0.495 tc1=3.5e-3
rps4 sp5 sp4 0.495 tc1=3.5e-3
rps3 sp4 sp3 0.495 tc1=3.5e-3
rps2 sp3 sp2 0.495 tc1=3.5e-3
rps1 sp2 sp1 0.495 tc1=3.5e-3
rps0 sp1 sp0 0.495 tc1=3.5e-3
rps10 sp9 sp10 0.495 tc1=3.5e-3
rps11 sp10 sp11 0.495 tc1=3.5e-3
rps12 sp11 sp12 0.495 tc1=3.5e-3
rps13 sp12 sp13 0.495 tc1=3.5e-3
rps14 sp13 sp14 0.495 tc1=3.5e-3
rps15 sp14 sp15 0.495 tc1=3.5e-3
rps16 sp15 sp16 0.495 tc1=3.5e-3
rps17 sp16 sp17 0.495 tc1=3.5e-3
cps0 sp0 vss {wire_scale*11f}
cps1 sp1 vss {wire_scale*11f}
cps2 sp2 vss {wire_scale*11f}
cps3 sp3 vss {wire_scale*11f}
cps4 sp4 vss {wire_scale*11f}
cps5 sp5 vss {wire_scale*11f}
cps6 sp6 vss {wire_scale*11f}
cps7 sp7 vss {wire_scale*11f}
cps8 sp8 vss {wire_scale*11f}
cps9 sp9 vss {wire_scale*11f}
cps10 sp10 vss {wire_scale*11f}
cps11 sp11 vss {wire_scale*11f}
cps12 sp12 vss {wire_scale*11f}
cps13 sp13 vss {wire_scale*11f}
cps14 sp14 vss {wire_scale*11f}
cps15 sp15 vss {wire_scale*11f}
cps16 sp16 vss {wire_scale*11f}
cps17 sp17 vss {wire_scale*11f}

* CKN wire, one section a lane
rnc8 inn sn8 0.2475 tc1=3.5e-3
rnc9 inn sn9 0.2475 tc1=3.5e-3
rns7 sn8 sn7 0.495 tc1=3.5e-3
rns6 sn7 sn6 0.495 tc1=3.5e-3
rns5 sn6 sn5 0.495 tc1=3.5e-3
rns4 sn5 sn4 0.495 tc1=3.5e-3
rns3 sn4 sn3 0.495 tc1=3.5e-3
rns2 sn3 sn2 0.495 tc1=3.5e-3
rns1 sn2 sn1 0.495 tc1=3.5e-3
rns0 sn1 sn0 0.495 tc1=3.5e-3
rns10 sn9 sn10 0.495 tc1=3.5e-3
rns11 sn10 sn11 0.495 tc1=3.5e-3
rns12 sn11 sn12 0.495 tc1=3.5e-3
rns13 sn12 sn13 0.495 tc1=3.5e-3
rns14 sn13 sn14 0.495 tc1=3.5e-3
rns15 sn14 sn15 0.495 tc1=3.5e-3
rns16 sn15 sn16 0.495 tc1=3.5e-3
rns17 sn16 sn17 0.495 tc1=3.5e-3
cns0 sn0 vss {wire_scale*11f}
cns1 sn1 vss {wire_scale*11f}
cns2 sn2 vss {wire_scale*11f}
cns3 sn3 vss {wire_scale*11f}
cns4 sn4 vss {wire_scale*11f}
cns5 sn5 vss {wire_scale*11f}
cns6 sn6 vss {wire_scale*11f}
cns7 sn7 vss {wire_scale*11f}
cns8 sn8 vss {wire_scale*11f}
cns9 sn9 vss {wire_scale*11f}
cns10 sn10 vss {wire_scale*11f}
cns11 sn11 vss {wire_scale*11f}
cns12 sn12 vss {wire_scale*11f}
cns13 sn13 vss {wire_scale*11f}
cns14 sn14 vss {wire_scale*11f}
cns15 sn15 vss {wire_scale*11f}
cns16 sn16 vss {wire_scale*11f}
cns17 sn17 vss {wire_scale*11f}

* Coupling between the spines, one capacitor a lane
* 0.86 fF a 55 um section: 162.2 aF um / (10 um + 0.343 um) = 15.7 aF/um, the side-wall and fringe
* rule for TopMetal1 to TopMetal1 in the kit's Magic extraction rules (typical). That 1/s rule ignores
* the metal below, so it is high at this spacing. The legs switch in opposite directions at once,
* so each edge sees the coupling twice.
cc0 sp0 sn0 {wire_scale*0.86f}
cc1 sp1 sn1 {wire_scale*0.86f}
cc2 sp2 sn2 {wire_scale*0.86f}
cc3 sp3 sn3 {wire_scale*0.86f}
cc4 sp4 sn4 {wire_scale*0.86f}
cc5 sp5 sn5 {wire_scale*0.86f}
cc6 sp6 sn6 {wire_scale*0.86f}
cc7 sp7 sn7 {wire_scale*0.86f}
cc8 sp8 sn8 {wire_scale*0.86f}
cc9 sp9 sn9 {wire_scale*0.86f}
cc10 sp10 sn10 {wire_scale*0.86f}
cc11 sp11 sn11 {wire_scale*0.86f}
cc12 sp12 sn12 {wire_scale*0.86f}
cc13 sp13 sn13 {wire_scale*0.86f}
cc14 sp14 sn14 {wire_scale*0.86f}
cc15 sp15 sn15 {wire_scale*0.86f}
cc16 sp16 sn16 {wire_scale*0.86f}
cc17 sp17 sn17 {wire_scale*0.86f}

* CKP leaves
xleafp0 sp0 p0 vdd vss delay_inverter
xleafp1 sp1 p1 vdd vss delay_inverter
xleafp2 sp2 p2 vdd vss delay_inverter
xleafp3 sp3 p3 vdd vss delay_inverter
xleafp4 sp4 p4 vdd vss delay_inverter
xleafp5 sp5 p5 vdd vss delay_inverter
xleafp6 sp6 p6 vdd vss delay_inverter
xleafp7 sp7 p7 vdd vss delay_inverter
xleafp8 sp8 p8 vdd vss delay_inverter
xleafp9 sp9 p9 vdd vss delay_inverter
xleafp10 sp10 p10 vdd vss delay_inverter
xleafp11 sp11 p11 vdd vss delay_inverter
xleafp12 sp12 p12 vdd vss delay_inverter
xleafp13 sp13 p13 vdd vss delay_inverter
xleafp14 sp14 p14 vdd vss delay_inverter
xleafp15 sp15 p15 vdd vss delay_inverter
xleafp16 sp16 p16 vdd vss delay_inverter
xleafp17 sp17 p17 vdd vss delay_inverter

* CKN leaves
xleafn0 sn0 n0 vdd vss delay_inverter
xleafn1 sn1 n1 vdd vss delay_inverter
xleafn2 sn2 n2 vdd vss delay_inverter
xleafn3 sn3 n3 vdd vss delay_inverter
xleafn4 sn4 n4 vdd vss delay_inverter
xleafn5 sn5 n5 vdd vss delay_inverter
xleafn6 sn6 n6 vdd vss delay_inverter
xleafn7 sn7 n7 vdd vss delay_inverter
xleafn8 sn8 n8 vdd vss delay_inverter
xleafn9 sn9 n9 vdd vss delay_inverter
xleafn10 sn10 n10 vdd vss delay_inverter
xleafn11 sn11 n11 vdd vss delay_inverter
xleafn12 sn12 n12 vdd vss delay_inverter
xleafn13 sn13 n13 vdd vss delay_inverter
xleafn14 sn14 n14 vdd vss delay_inverter
xleafn15 sn15 n15 vdd vss delay_inverter
xleafn16 sn16 n16 vdd vss delay_inverter
xleafn17 sn17 n17 vdd vss delay_inverter
.ends clock_spine_pair

* Whole distribution, every leaf out
.subckt rx_clock_slice padp padn ckp0 ckp1 ckp2 ckp3 ckp4 ckp5 ckp6 ckp7 ckp8 ckp9 ckp10 ckp11 ckp12 ckp13 ckp14 ckp15 ckp16 ckp17
+ ckn0 ckn1 ckn2 ckn3 ckn4 ckn5 ckn6 ckn7 ckn8 ckn9 ckn10 ckn11 ckn12 ckn13 ckn14 ckn15 ckn16 ckn17 request vdd vss

* Pads
xpadp padp vdd vss pad
xpadn padn vdd vss pad

* Receiver
xreceiver padp padn frontp frontn vdd vss clock_receiver
cw1 frontp vss {wire_scale*3f}
cw2 frontn vss {wire_scale*3f}

* Clock gate synchroniser
* The slice logic's request is asynchronous to the forwarded clock. The synchroniser raises en only
* inside the CKP leg's low half at the gate and drops it as soon as the request falls.
xsync request frontp frontn en vdd vss clock_gate_sync

* Leg buffers
* Both buffers share the gate's enable. With en low every clock pin of the slice is held low.
xbufferp frontp en spinep vdd vss clock_buffer
xbuffern frontn en spinen vdd vss clock_buffer

* Spines
xspines spinep spinen ckp0 ckp1 ckp2 ckp3 ckp4 ckp5 ckp6 ckp7 ckp8 ckp9 ckp10 ckp11 ckp12 ckp13 ckp14 ckp15 ckp16 ckp17
+ ckn0 ckn1 ckn2 ckn3 ckn4 ckn5 ckn6 ckn7 ckn8 ckn9 ckn10 ckn11 ckn12 ckn13 ckn14 ckn15 ckn16 ckn17 vdd vss clock_spine_pair
.ends rx_clock_slice

* One lane at the far end
* Lane 0 is the simulated lane, and the other 17 lanes' clock pins are load cells.
* The Track lane sits next to the tap, on lane 9. The clock gate is held open.
.subckt rx_clock padp padn ckp ckn vdd vss
xslice padp padn ckp ckp1 ckp2 ckp3 ckp4 ckp5 ckp6 ckp7 ckp8 ckp9 ckp10 ckp11 ckp12 ckp13 ckp14 ckp15 ckp16 ckp17
+ ckn ckn1 ckn2 ckn3 ckn4 ckn5 ckn6 ckn7 ckn8 ckn9 ckn10 ckn11 ckn12 ckn13 ckn14 ckn15 ckn16 ckn17 vdd vdd vss rx_clock_slice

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
