* Clock gate synchroniser
.subckt clock_gate_sync request clockp clockn enable vdd vss

* Tap on the CKP front end
* 0.3 um and 0.65 um: 0.95 um of gate on the front end's output, beside the first deskew stage's 6.4 um
xtap1n tap1 clockp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtap1p tap1 clockp vdd vdd sg13_lv_pmos w=0.65u l=0.13u ng=1

* Delay to the CKP low half at the gate
* The deskew replica takes 1.15 to 2 half periods from the front end to the gate's input, so the flops
* are clocked on the front end's rise and the opening is held back into the low half at the gate that
* follows it. Gate delays of inverters track the replica over the corners.
* 0.5 um x 0.2 um and 1 um x 0.2 um: the three stages put the opening 247 ps after the gate's CKP fall
* at typical, the middle of its 494 ps low half. At 0.3 um long it came 144 ps before the next rise.
xdelay1n tap2 tap1 vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1
xdelay1p tap2 tap1 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1
xdelay2n tap3 tap2 vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1
xdelay2p tap3 tap2 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1
xdelay3n tap4 tap3 vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1
xdelay3p tap4 tap3 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1

* Flop clocks
* 1 um and 2.2 um: sharp edges into both flops' pass gates and keepers
xclockbn clockb tap4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xclockbp clockb tap4 vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1
xclockn clock clockb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xclockp clock clockb vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1

* First flop, master
* Both flops take the request as an active-low reset, so a falling request clears them at once.
* 0.5 um: pass gate, on while the clock is low
xpass1n vdd clockb master1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpass1p vdd clock master1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* 0.6 um and 0.5 um: NAND2 with the request, 0.6 um for the series pair
xnand1an master1b master1 nand1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand1bn nand1 request vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand1ap master1b master1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand1bp master1b request vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* 0.3 um: keeper, on while the clock is high, weak against the pass gate
xkeep1an master1 master1b keep1n vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkeep1bn keep1n clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkeep1ap master1 master1b keep1p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkeep1bp keep1p clockb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* First flop, slave
* 0.5 um: pass gate, on while the clock is high
xpass2n master1b clock slave1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpass2p master1b clockb slave1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* 0.5 um and 1 um: output inverter
xout1n sync1 slave1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xout1p sync1 slave1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 0.3 um: keeper, a NAND2 with the request, on while the clock is low
xhold1an slave1 sync1 hold1n vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xhold1bn hold1n request hold1m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xhold1cn hold1m clockb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xhold1ap hold1p sync1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xhold1bp hold1p request vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xhold1cp slave1 clock hold1p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* Second flop, master
* Same sizes as the first flop
xpass3n sync1 clockb master2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpass3p sync1 clock master2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand2an master2b master2 nand2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand2bn nand2 request vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand2ap master2b master2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnand2bp master2b request vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xkeep2an master2 master2b keep2n vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkeep2bn keep2n clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkeep2ap master2 master2b keep2p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xkeep2bp keep2p clockb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* Second flop, slave
xpass4n master2b clock slave2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpass4p master2b clockb slave2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xout2n sync2 slave2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xout2p sync2 slave2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xhold2an slave2 sync2 hold2n vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xhold2bn hold2n request hold2m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xhold2cn hold2m clockb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xhold2ap hold2p sync2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xhold2bp hold2p request vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xhold2cp slave2 clock hold2p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* Enable driver
* The request gates the output as well, so the gate closes one NAND2 after the request falls.
* 1 um: NAND2 of the second flop and the request
xgate1n gated sync2 gate1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xgate2n gate1 request vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xgate1p gated sync2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgate2p gated request vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 2 um and 4.4 um: both leg buffers' enable devices, 18 um of gate, in about 40 ps
xdriven enable gated vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdrivep enable gated vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1

* CKN front-end dummy
* The tap and its first delay stage again, so that the CKN front end carries the same load
xdummy1n dummy1 clockn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdummy1p dummy1 clockn vdd vdd sg13_lv_pmos w=0.65u l=0.13u ng=1
xdummy2n dummy2 dummy1 vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1
xdummy2p dummy2 dummy1 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1

* Wire loads
cw1 tap1 vss {wire_scale*1f}
cw2 clock vss {wire_scale*2f}
cw3 clockb vss {wire_scale*2f}
cw4 enable vss {wire_scale*5f}
cw5 dummy1 vss {wire_scale*1f}

* Start open
* A deck that ties the request high from the start then sees its first clock edge as it did without
* the synchroniser. The state is held only for the operating point, so a low request clears both flops
* at the start and the enable stays low throughout. A .nodeset let ff_hot and sf_cold come up closed.
.ic v(master1)={vdd} v(slave1)=0 v(master2)={vdd} v(slave2)=0
.ends clock_gate_sync
