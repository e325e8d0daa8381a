* RX front end
.subckt rx_frontend in en out vdd vss

* Enable inverter
* 0.5 um: static, drives the head switches and the idle clamp
xm1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 1 um: as the NMOS
xm2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Input and feedback resistors
* 3 kohm: with the feedback resistor sets a gain of about 2.2, and is light on the 50 ohm pad
xr1 in gate vss rppd w=0.5u l=5.6u
* 10.4 kohm: 3.5 times the input resistor, which the finite inverter gain brings down to about 2.2
xr2 amp gate vss rppd w=0.5u l=20u

* Feedback inverter with power-down
* 16 um: twice the PMOS width, so the head switch costs little swing
xm3 head enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
* 8 um: twice the NMOS width
xm4 foot en vss vss sg13_lv_nmos w=8u l=0.13u ng=4
* 8 um: twice the NMOS, which puts the trip point within 10 mV of mid-rail
xm5 amp gate head vdd sg13_lv_pmos w=8u l=0.13u ng=4
* 4 um: about 90 uA at the trip point, for 1.8 GHz of closed-loop bandwidth
xm6 amp gate foot vss sg13_lv_nmos w=4u l=0.13u ng=4
* 0.5 um: parks the amplifier output low in idle so the output inverter draws no current
xm7 amp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Output inverter
* 1 um: restores the edges into the first deskew buffer
xm8 out amp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 2 um: trip point matched to the NMOS
xm9 out amp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Threshold trim at the summing node
* The pad threshold is the feedback inverter's trip point. It moves by about 30 mV when NMOS and PMOS are
* skewed apart, which parted rise from fall by some 50 ps at sf and fs. A current into the summing node
* moves the threshold by that current times the input resistor, and the loop below sets it from a replica.
* 43 kohm of rppd: a fixed 14 uA sink, so the trim can move the threshold both ways
xr3 gate vss vss rppd w=0.5u l=83u
* 4 um x 1 um: a source of some tens of uA under the loop, long for a high output resistance
xm10 gate trim vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* Threshold replica
* A quarter-size copy of the input resistor, feedback inverter and trim, with the output inverter at full
* size. The feedback inverter's fingers are as wide as the replica's so that narrow-width shifts match.
* 24.7 and 23.2 kohm: the divider's 12 kohm source resistance is the input resistor, four times 3 kohm,
* and it sits 15 mV under mid-rail, near the centre of the pad's swing
xr4 repup repgate vss rppd w=0.5u l=47.44u
xr5 repgate repdown vss rppd w=0.5u l=44.56u
* 4 um PMOS and 2 um NMOS: a few hundred ohm each against 24 kohm, so the switches add about 1 mV
xm11 repup enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xm12 repdown en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 41.6 kohm: four times the feedback resistor
xr6 repamp repgate vss rppd w=0.5u l=80u
* 172 kohm: four times the sink
xr7 repgate vss vss rppd w=0.5u l=332u
* 1 um x 1 um: a quarter of the trim source
xm13 repgate trim vdd vdd sg13_lv_pmos w=1u l=1u ng=1
* 4 um, 2 um, 1 um, 2 um: head, PMOS, NMOS and foot at a quarter
xm14 rephead enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xm15 repamp repgate rephead vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm16 repamp repgate repfoot vss sg13_lv_nmos w=1u l=0.13u ng=1
xm17 repfoot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 1 um and 2 um: the output inverter at full size, because its trip point is part of the threshold
xm18 repout repamp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm19 repout repamp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Mid-rail reference
* 200 squares of rppd each: 52 kohm, 12 uA from the supply
xr8 vdd ref vss rppd w=0.5u l=100u
xr9 ref refbottom vss rppd w=0.5u l=100u
* 2 um: under 1 mV of reference shift
xm20 refbottom en vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* Trim loop amplifier
* The trim source turns further on while the replica output sits below mid-rail.
* 4 um x 0.5 um: pair, a few mV of offset, divided by the replica's gain at the pad
xm21 mirror repout tail vss sg13_lv_nmos w=4u l=0.5u ng=1
xm22 trim ref tail vss sg13_lv_nmos w=4u l=0.5u ng=1
* 2 um x 0.5 um: mirror load, the diode on the replica side
xm23 mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xm24 trim mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
* 0.5 um x 4 um: tail of a few uA, which also powers the amplifier down
xm25 tail en vss vss sg13_lv_nmos w=0.5u l=4u ng=1
* 1 um: holds the trim sources off in idle
xm26 trim en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 20 um square MIM to the supply: 600 fF, the loop's dominant pole, and it holds the trim sources'
* gate-source voltage when the supply moves
xc1 trim vdd cap_cmim w=20u l=20u
.ends rx_frontend
