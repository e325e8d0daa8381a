* Forwarded clock receiver
.subckt clock_receiver padp padn outp outn vdd vss

* Termination legs
* Each pad sees 50 ohm to the tap, as a data pad sees 50 ohm to its mid-rail, so each front end
* trips on its own pad's crossing of the data lanes' level.
* 4 um x 28 um: 50 ohm of rsil, 7.5 mA at the full clock swing
xr1 padp tap vss rsil w=4u l=28u
* 4 um x 28 um: as the CKP leg
xr2 padn tap vss rsil w=4u l=28u

* Tap capacitor
* 80 um square: 9.6 pF to ground, 17 ohm at 1 GHz against the legs' 25 ohm in parallel, and
* 0.4 ns of recovery with the 30 ohm drivers after a park
xc1 tap vss cap_cmim w=80u l=80u

* Tap bias
* The legs carry opposite currents, so the running clock holds the tap at the drivers' own mid-level.
* The bias sets it only while the other die's drivers are off, at about mid-rail.
* 40 kohm each: 15 uA, a negligible pull on the running tap. With both pads parked low the legs
* carry only the upper resistor's 30 uA, and no current flows from one pad to the other.
xr3 vdd tap vss rppd w=0.5u l=77u
xr4 tap vss vss rppd w=0.5u l=77u

* Front ends
* The same cell as the data lanes so that both paths move together with supply and temperature.
xfrontp padp vdd outp vdd vss rx_frontend
xfrontn padn vdd outn vdd vss rx_frontend
.ends clock_receiver
