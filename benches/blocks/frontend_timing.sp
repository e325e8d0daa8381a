Front end delay, split and level sensitivity on PRBS7
.include header.spice
.include cells.spice
.include levels/params.spice
.include channel/stripline.spice

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
venable en 0 {vdd}

* PRBS7 launch
* A rail-to-rail pattern from a 30 ohm source with 50 ps edges, the TX driver's impedance and edge,
* through the 25 mm line with quiet neighbours into a terminated pad.
* Written by benches/lane/pwl_prbs vprbs launch 1 130 500 50 2000 (seed 1, 130 bits, 500 ps, 50 ps edges, 2 ns start)
vprbs launch 0 pwl(0 0
+ 4500p {0} 4550p {vdd}
+ 5500p {vdd} 5550p {0}
+ 7500p {0} 7550p {vdd}
+ 8000p {vdd} 8050p {0}
+ 8500p {0} 8550p {vdd}
+ 9000p {vdd} 9050p {0}
+ 10500p {0} 10550p {vdd}
+ 12500p {vdd} 12550p {0}
+ 13500p {0} 13550p {vdd}
+ 14000p {vdd} 14050p {0}
+ 15500p {0} 15550p {vdd}
+ 16000p {vdd} 16050p {0}
+ 16500p {0} 16550p {vdd}
+ 17500p {vdd} 17550p {0}
+ 18500p {0} 18550p {vdd}
+ 20000p {vdd} 20050p {0}
+ 20500p {0} 20550p {vdd}
+ 21000p {vdd} 21050p {0}
+ 21500p {0} 21550p {vdd}
+ 22000p {vdd} 22050p {0}
+ 23000p {0} 23050p {vdd}
+ 25500p {vdd} 25550p {0}
+ 26000p {0} 26050p {vdd}
+ 26500p {vdd} 26550p {0}
+ 28500p {0} 28550p {vdd}
+ 30000p {vdd} 30050p {0}
+ 31500p {0} 31550p {vdd}
+ 32000p {vdd} 32050p {0}
+ 33000p {0} 33050p {vdd}
+ 33500p {vdd} 33550p {0}
+ 34500p {0} 34550p {vdd}
+ 35500p {vdd} 35550p {0}
+ 36000p {0} 36050p {vdd}
+ 37000p {vdd} 37050p {0}
+ 37500p {0} 37550p {vdd}
+ 38000p {vdd} 38050p {0}
+ 38500p {0} 38550p {vdd}
+ 39500p {vdd} 39550p {0}
+ 40000p {0} 40050p {vdd}
+ 42000p {vdd} 42050p {0}
+ 42500p {0} 42550p {vdd}
+ 43500p {vdd} 43550p {0}
+ 45000p {0} 45050p {vdd}
+ 46000p {vdd} 46050p {0}
+ 46500p {0} 46550p {vdd}
+ 47000p {vdd} 47050p {0}
+ 48000p {0} 48050p {vdd}
+ 48500p {vdd} 48550p {0}
+ 49000p {0} 49050p {vdd}
+ 50500p {vdd} 50550p {0}
+ 51000p {0} 51050p {vdd}
+ 52500p {vdd} 52550p {0}
+ 53500p {0} 53550p {vdd}
+ 54500p {vdd} 54550p {0}
+ 55500p {0} 55550p {vdd}
+ 56000p {vdd} 56050p {0}
+ 56500p {0} 56550p {vdd}
+ 57000p {vdd} 57050p {0}
+ 57500p {0} 57550p {vdd}
+ 58000p {vdd} 58050p {0}
+ 58500p {0} 58550p {vdd}
+ 62000p {vdd} 62050p {0}
+ 65000p {0} 65050p {vdd}
+ 65500p {vdd} 65550p {0})
rsource launch near 30
xpadnear near vdd vss pad

* Quiet neighbours, held low by their drivers and terminated like the lane
rquiet1 near1 vss 30
rquiet2 near2 vss 30
xterm1 far1 en vdd vss rx_termination
xterm2 far2 en vdd vss rx_termination
xline near1 near near2 far1 pad far2 vss stripline3

* Pad, termination and front end into the first deskew stage at code 16
xpad pad vdd vss pad
xterm pad en vdd vss rx_termination
xfront pad en front vdd vss rx_frontend
cwire front vss {wire_scale*3f}
xstage front line1 vdd vdd vdd vdd vss vss vss vss vdd vss deskew_stage

* Mid-rail reference
* An undriven pad and termination give the level each pad crossing is timed from.
xpadref ref vdd vss pad
xtermref ref en vdd vss rx_termination

* Input capacitance
* A second front end driven 200 mV either side of mid-rail in 100 ps, read by the charge it takes.
* At the trip point alone the input inverter's gain puts about 117 fF of Miller capacitance on the
* pad (AC at 1 GHz, typical), but a pad edge passes through it, so the charge over the swing is the figure.
vcap capin 0 pwl(0 {vdd/2-0.2} 1n {vdd/2-0.2} 1.1n {vdd/2+0.2})
xfrontcap capin en capout vdd vss rx_frontend
xstagecap capout capline vdd vdd vdd vdd vss vss vss vss vdd vss deskew_stage

.tran 5p 68n
.csparam min_edges=60
.include benches/blocks/frontend_timing_meas.spice
.end
