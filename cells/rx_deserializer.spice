* Two-stream 1:4 deserialiser
.subckt rx_deserializer even odd ckp ckn clk250 d0 d1 d2 d3 d4 d5 d6 d7 vdd vss

.subckt flop d ck q vdd vss
* local clock phases
* 0.5 um: four transmission gates, 15 fF
xm1 ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2 ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm3 ckd ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm4 ckd ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* master, open while the clock is low
* 0.5 um gates: 30 ps through the gate into 5 fF
xm5 m ckb d vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm6 m ckd d vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* 0.5 um inverter: drives the slave gate and its own keeper
xm7 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm8 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* minimum keeper: static hold while the clock is stopped
xm9 mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm10 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm11 m ckd mf vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm12 m ckb mf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* slave, open while the clock is high
* same sizes as the master
xm13 s ckd mb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm14 s ckb mb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* 1 um output inverter: the next flop plus 10 fF of wire
xm15 q s vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm16 q s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm17 sf q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm18 sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xm19 s ckb sf vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm20 s ckd sf vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends flop

.subckt latch d ck q vdd vss
* local clock phases
* 0.5 um: two transmission gates
xm1 ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2 ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm3 ckd ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm4 ckd ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* open while the clock is high
* 0.5 um gate: 30 ps through the gate into 5 fF
xm5 m ckd d vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm6 m ckb d vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* 0.5 um then 1 um: the two shift flops plus wire
xm7 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm8 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm9 q mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm10 q mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* minimum keeper closed while the clock is low
xm11 m ckb q vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm12 m ckd q vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends latch

* retime the even stream on the ckn phase
* The even decision moves right after the ckp edge that also steps the divider.
* Pass it on the ckn phase and hold it through the ckp phase, so that it is captured about 500 ps from its edges.
xretime even ckn evenr vdd vss latch

* delayed capture clocks
* Shift and load about 170 ps after the clock legs, because the odd decision reaches the
* deserialiser about 300 ps after its ckn edge and would leave under 200 ps of setup.
* Both delays are gate delays, so they move together over the corners.
* minimum inverters: about 40 ps a stage
xm1 ckp1 ckp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm2 ckp1 ckp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm3 ckp2 ckp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm4 ckp2 ckp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm5 ckp3 ckp2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm6 ckp3 ckp2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* 1 um: nine flop clock inputs and wire, 30 fF
xm7 ckpd ckp3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm8 ckpd ckp3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* same chain on ckn for the load latch
xm9 ckn1 ckn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm10 ckn1 ckn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm11 ckn2 ckn1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm12 ckn2 ckn1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm13 ckn3 ckn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm14 ckn3 ckn2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* 1 um: matched to the ckp chain end
xm15 cknd ckn3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm16 cknd ckn3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* balance the load latch against the nine flops on ckpd
* 3.65 um square: 20 fF of MIM
xccknd cknd vss cap_cmim w=3.65u l=3.65u

* shift both streams
xe1 evenr ckpd e1 vdd vss flop
xe2 e1 ckpd e2 vdd vss flop
xe3 e2 ckpd e3 vdd vss flop
xe4 e3 ckpd e4 vdd vss flop
xo1 odd ckpd o1 vdd vss flop
xo2 o1 ckpd o2 vdd vss flop
xo3 o2 ckpd o3 vdd vss flop
xo4 o3 ckpd o4 vdd vss flop

* load strobe
* Sample clk250 on the shift clock, because the divider output can move as late as the next ckn edge.
* Then pass it on the ckn phase so that the parallel load sits midway between shift edges.
xstrobe clk250 ckpd strobe vdd vss flop
xload strobe cknd load vdd vss latch

* parallel load, earliest bit first
xp0 e4 load d0 vdd vss flop
xp1 o4 load d1 vdd vss flop
xp2 e3 load d2 vdd vss flop
xp3 o3 load d3 vdd vss flop
xp4 e2 load d4 vdd vss flop
xp5 o2 load d5 vdd vss flop
xp6 e1 load d6 vdd vss flop
xp7 o1 load d7 vdd vss flop

* wire loads
cw1 evenr vss {wire_scale*3f}
cw2 load vss {wire_scale*8f}
cw11 strobe vss {wire_scale*2f}
cw12 ckpd vss {wire_scale*8f}
cw13 cknd vss {wire_scale*4f}
cw3 e1 vss {wire_scale*2f}
cw4 e2 vss {wire_scale*2f}
cw5 e3 vss {wire_scale*2f}
cw6 e4 vss {wire_scale*2f}
cw7 o1 vss {wire_scale*2f}
cw8 o2 vss {wire_scale*2f}
cw9 o3 vss {wire_scale*2f}
cw10 o4 vss {wire_scale*2f}
.ends rx_deserializer
