* Forwarded clock receiver
.subckt clock_receiver padp padn outp outn vdd vss

* Differential termination
* 4 um x 56 um: 100 ohm, about 1 mA per um of width at the full clock swing
xr1 padp padn vss rsil w=4u l=56u

* Front ends
* The same cell as the data lanes so that both paths move together with supply and temperature.
xfrontp padp vdd outp vdd vss rx_frontend
xfrontn padn vdd outn vdd vss rx_frontend
.ends clock_receiver
