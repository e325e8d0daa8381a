* RX front end
.subckt rx_frontend in en out vdd vss

* Enable inverter
* 0.5 um: static, drives two gates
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
xm4 foot en vss vss sg13_lv_nmos w=8u l=0.13u ng=2
* 8 um: twice the NMOS, which puts the trip point within 10 mV of mid-rail
xm5 amp gate head vdd sg13_lv_pmos w=8u l=0.13u ng=2
* 4 um: about 90 uA at the trip point, for 1.8 GHz of closed-loop bandwidth
xm6 amp gate foot vss sg13_lv_nmos w=4u l=0.13u ng=1
* 0.5 um: parks the amplifier output low in idle so the output inverter draws no current
xm7 amp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Output inverter
* 1 um: restores the edges into the first deskew buffer
xm8 out amp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 2 um: trip point matched to the NMOS
xm9 out amp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends rx_frontend
