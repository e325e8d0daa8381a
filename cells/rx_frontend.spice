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
* 0.85 um: a little under half the PMOS, which levels the rise and fall delays of the data path
xm8 out amp vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1
* 2 um: the output edge into the first deskew buffer
xm9 out amp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Threshold trim at the summing node
* The pad threshold is the feedback inverter's trip point. It moves by about 30 mV when NMOS and PMOS are
* skewed apart, which parted rise from fall by some 50 ps at sf and fs. A current into the summing node
* moves the threshold by that current times the input resistor, and the loop below sets it from a replica.
* 43 kohm of rppd: a fixed 14 uA sink, so the trim can move the threshold both ways
xr3 gate vss vss rppd w=0.5u l=83u
* 4 um x 1 um: a source of some tens of uA under the loop, long for a high output resistance
xm10 gate trim trimsource vdd sg13_lv_pmos w=4u l=1u ng=1

* Threshold replica
* A copy of the summing node, feedback inverter, trim and output inverter, fed from a copy of the
* termination. The loop puts the replica's threshold on the divider's output, so the front end's threshold
* follows the termination's mid-rail, which moves by 18 mV over the corners as its switches skew apart.
* 5.27 kohm each: sixty times the termination leg's rsil, and with the switches a 3 kohm source, as the
* input resistor. They are rppd so that the source keeps the input resistor's value over temperature. At
* 0.5 um the legs gave most of the resistors' 3.8 mV of the threshold's sigma; at 2 um the divider with
* its switches gives 1.1 mV.
xr4 repup repgate vss rppd w=2u l=40.5u
xr5 repgate repdown vss rppd w=2u l=40.5u
* 2.67 um PMOS and 1.12 um NMOS: the termination's switches at sixty times their resistance, about 720
* and 600 ohm. The NMOS is wider than a sixtieth because its single narrow finger is weaker.
xm11 repup enb vdd vdd sg13_lv_pmos w=2.67u l=0.13u ng=1
xm12 repdown en vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1
* 10.4 kohm: the feedback resistor
xr6 repamp repgate vss rppd w=0.5u l=20u
* 43 kohm: the sink
xr7 repgate vss vss rppd w=0.5u l=83u
* 4 um x 1 um: the trim source
xm13 repgate trim reptrimsource vdd sg13_lv_pmos w=4u l=1u ng=1
* 64 um, 32 um, 16 um, 32 um: head, PMOS, NMOS and foot at four times the front end's, in the same
* finger widths. The replica inverter's trip mismatch reaches the pad as the front end's own does, about
* 4.3 mV of sigma at full size and 2.8 mV here, for 238 uA more at typical (316 uA).
xm14 rephead enb vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16
xm15 repamp repgate rephead vdd sg13_lv_pmos w=32u l=0.13u ng=16
xm16 repamp repgate repfoot vss sg13_lv_nmos w=16u l=0.13u ng=16
xm17 repfoot en vss vss sg13_lv_nmos w=32u l=0.13u ng=16
* 3.4 um and 8 um: the output inverter at four times, in the same finger widths, because its trip point is
* part of the threshold and its mismatch reaches the pad divided only by the feedback stage's gain of 2.1
* (1.4 mV of sigma here); it sits at its trip point and draws 79 uA at typical
xm18 repout repamp vss vss sg13_lv_nmos w=3.4u l=0.13u ng=4
xm19 repout repamp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* Mid-rail reference
* 200 squares of rppd each: 52 kohm, 12 uA from the supply
xr8 reftop ref vss rppd w=0.5u l=100u
xr9 ref vss vss rppd w=0.5u l=100u
* 4 um: about 3 mV of reference shift, a fraction of a mV at the pad after the replica's gain. The switch
* sits on the supply side so that the reference falls in idle, which turns the amplifier's right-hand device
* off and keeps its current out of the parked trim node.
xm20 reftop enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* Trim loop amplifier
* The trim source turns further on while the replica output sits below mid-rail.
* 1 um x 0.5 um: pair, a light load on the replica output, whose pole near 200 MHz left no phase margin
* with a 4 um pair at the cold corners; a few mV of offset, divided by the replica's gain at the pad
xm21 mirror repout tail vss sg13_lv_nmos w=1u l=0.5u ng=1
xm22 trim ref tail vss sg13_lv_nmos w=1u l=0.5u ng=1
* 2 um x 0.5 um: mirror load, the diode on the replica side
xm23 mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xm24 trim mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
* 1 um x 0.5 um: tail of 20 to 61 uA, which also powers the amplifier down. The pair runs out of headroom
* at mid-rail, so its gm grows far less than the tail current, and the current sets the slew rate that the
* trim node needs after a wake from a park that is off by up to 160 mV at the skewed corners.
xm25 tail en vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* Trim park in idle
* From a rail the amplifier would slew the trim node far too slowly for the wake preamble, so in idle the
* node is held on a diode near the trim sources' operating point. The diode follows the PMOS but not the
* NMOS against PMOS skew, and the amplifier slews the rest after a wake, up to 160 mV at fs_hot.
* 4 um x 4 um: a trim source at a quarter of its typical 20 uA, the same gate-source voltage
xm26 park park vdd vdd sg13_lv_pmos w=4u l=4u ng=1
* 73 kohm: about 6.4 uA, which parks the trim node 31 mV under its operating point at typical. The park
* misses by +48 mV at sf_hot and -157 mV at fs_hot, and the trim node slews faster at fs_hot, which
* sets the longest wake (22.9 ns).
xr10 park parkfoot vss rppd w=0.5u l=140u
* 0.5 um: the park current's switch
xm27 parkfoot enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* 1 um: joins the trim node to the diode
xm28 trim enb park vss sg13_lv_nmos w=1u l=0.13u ng=1

* Loop capacitor
* 44 um square MIM to the supply: 2.9 pF, the loop's dominant pole, for 50 to 81 degrees of phase margin
* over the eleven corners with the larger tail and the four-times replica inverter. It also holds the trim
* sources' gate-source voltage when the supply moves.
xc1 trim vdd cap_cmim w=44u l=44u

* Trim source switches
* 8 um each: they cut the trim sources' current in idle, where the trim node stays parked, and drop about
* 8 mV at 20 uA, alike in the front end and the replica
xm29 trimsource enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xm30 reptrimsource enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
.ends rx_frontend
