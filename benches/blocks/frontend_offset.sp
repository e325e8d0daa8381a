Front end trip point against the termination mid-rail
.include header.spice
.include cells.spice
.include levels/params.spice

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
venable en 0 {vdd}

* pad, termination and front end
xpad pad vdd vss pad
xterm pad en vdd vss rx_termination
xfront pad en front vdd vss rx_frontend

* first deskew input inverter and its wire
xload1 load front vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xload2 load front vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1
cwire front vss 3f

* drive through 50 ohm
* 320 mV up and down in 80 ns each at the source, 80 mV either side of mid-rail at the terminated pad
vdrive drivegen 0 pwl(0 {vdd/2-0.16} 2n {vdd/2-0.16} 82n {vdd/2+0.16} 162n {vdd/2-0.16})
rdrive drivegen pad 50

.control
set num_threads=1

* take the mid-rail with the drive lifted
alter rdrive = 1e12
op
let mid = v(pad)
let supply = v(vdd)
let half = supply/2
let mid_error_mv = (mid - half)*1000
set undriven = "$curplot"
echo "frontend_offset: undriven pad at $&mid V"

* ramp the pad through the trip point both ways
* The pad moves 0.04 mV in a 20 ps step and the crossings are interpolated. They came within 1 ps
* of a 10 ps step's at typical and slow, where 50 ps steps put a rising one 2.9 ps off.
alter rdrive = 50
tran 20p 164n
echo "frontend_offset: ramp done"
let half = {$undriven}.half
let mid = {$undriven}.mid
let mid_error_mv = {$undriven}.mid_error_mv

* guard every measure against a stale value
let trise = -1
let tfall = -1
meas tran trise when v(front)=$&half rise=1 from=2n
meas tran tfall when v(front)=$&half fall=1 from=82n
if trise < 0
  echo "frontend_offset: front end output never rose through mid-rail"
  quit 1
end
if tfall < 0
  echo "frontend_offset: front end output never fell through mid-rail"
  quit 1
end
meas tran vrise find v(pad) at=trise
meas tran vfall find v(pad) at=tfall
let trip = (vrise + vfall)/2

* gain of the feedback stage, 10 mV either side of the trip point on the rising ramp
let tlow = -1
let thigh = -1
let vlow = trip - 0.01
let vhigh = trip + 0.01
meas tran tlow when v(pad)=$&vlow rise=1 from=2n to=82n
meas tran thigh when v(pad)=$&vhigh rise=1 from=2n to=82n
if tlow < 0
  echo "frontend_offset: pad ramp starts within 10 mV of the trip point"
  quit 1
end
if thigh < 0
  echo "frontend_offset: pad ramp ends within 10 mV of the trip point"
  quit 1
end
meas tran amplow find v(xfront.amp) at=tlow
meas tran amphigh find v(xfront.amp) at=thigh
let gain = abs(amphigh - amplow)/0.02

* offset against the undriven mid-rail
let offset = (trip - mid)*1000
let offset_up = (vrise - mid)*1000
let offset_down = (vfall - mid)*1000
let trip_error = (trip - half)*1000
echo "frontend_offset_mv = $&offset"
echo "frontend_offset_up_mv = $&offset_up"
echo "frontend_offset_down_mv = $&offset_down"
echo "frontend_trip_error_mv = $&trip_error"
echo "termination_mid_error_mv = $&mid_error_mv"
echo "frontend_gain = $&gain"
.endc
.end
