Front end trip-point spread over 16 instances
.include header.spice
.include cells.spice
.include levels/params.spice

* The mismatch libraries draw each device instance apart, so every copy below is its own sample.
* The header must hold the mismatch sections, or the spread is zero and the deck fails.

* one pad, termination and front end driven through 50 ohm
.subckt frontend_probe drivegen pad front en vdd vss
rdrive drivegen pad 50
xpad pad vdd vss pad
xterm pad en vdd vss rx_termination
xfront pad en front vdd vss rx_frontend
xload1 load front vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xload2 load front vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1
cwire front vss 3f
.ends frontend_probe

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
venable en 0 {vdd}

* shared ramp, 320 mV up and down in 80 ns each, 80 mV either side of mid-rail at the pads
vdrive drivegen 0 pwl(0 {vdd/2-0.16} 2n {vdd/2-0.16} 82n {vdd/2+0.16} 162n {vdd/2-0.16})

* sixteen copies
x1 drivegen pad1 front1 en vdd vss frontend_probe
x2 drivegen pad2 front2 en vdd vss frontend_probe
x3 drivegen pad3 front3 en vdd vss frontend_probe
x4 drivegen pad4 front4 en vdd vss frontend_probe
x5 drivegen pad5 front5 en vdd vss frontend_probe
x6 drivegen pad6 front6 en vdd vss frontend_probe
x7 drivegen pad7 front7 en vdd vss frontend_probe
x8 drivegen pad8 front8 en vdd vss frontend_probe
x9 drivegen pad9 front9 en vdd vss frontend_probe
x10 drivegen pad10 front10 en vdd vss frontend_probe
x11 drivegen pad11 front11 en vdd vss frontend_probe
x12 drivegen pad12 front12 en vdd vss frontend_probe
x13 drivegen pad13 front13 en vdd vss frontend_probe
x14 drivegen pad14 front14 en vdd vss frontend_probe
x15 drivegen pad15 front15 en vdd vss frontend_probe
x16 drivegen pad16 front16 en vdd vss frontend_probe

.options klu

.control
set num_threads=1
let mids = vector(16)*0

* take every mid-rail with the drives lifted
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  alter r.x{$k}.rdrive = 1e12
end
op
let supply = v(vdd)
let half = supply/2
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let mids[$k - 1] = v(pad$k)
  alter r.x{$k}.rdrive = 50
end
set undriven = "$curplot"
echo "frontend_sigma: undriven pads measured"

* ramp every pad through its trip point both ways
* The pad ramps 2 mV a ns, so a 100 ps step moves it 0.2 mV, and the crossings are interpolated
tran 100p 164n
echo "frontend_sigma: ramp done"
let half = {$undriven}.half
let mids = {$undriven}.mids
let count = 16
let offsets = vector(16)*0

* trip point of each copy against its own mid-rail
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let trise = -1
  let tfall = -1
  meas tran trise when v(front$k)=$&half rise=1 from=2n
  meas tran tfall when v(front$k)=$&half fall=1 from=82n
  if trise < 0
    echo "frontend_sigma: copy $k never rose through mid-rail"
    quit 1
  end
  if tfall < 0
    echo "frontend_sigma: copy $k never fell through mid-rail"
    quit 1
  end
  meas tran vrise find v(pad$k) at=trise
  meas tran vfall find v(pad$k) at=tfall
  let offsets[$k - 1] = ((vrise + vfall)/2 - mids[$k - 1])*1000
  let offset_k = offsets[$k - 1]
  echo "frontend_sigma: copy $k offset $&offset_k mV"
end

* spread over the copies
let offset_mean = mean(offsets)
let offset_sigma = sqrt(mean((offsets - offset_mean)^2)*count/(count - 1))
let offset_worst = vecmax(abs(offsets))
if offset_sigma < 0.01
  echo "frontend_sigma: copies agree within 0.01 mV, so the header holds no mismatch"
  quit 1
end
echo "frontend_offset_sigma_mv = $&offset_sigma"
echo "frontend_offset_mean_mv = $&offset_mean"
echo "frontend_offset_worst_mv = $&offset_worst"
.endc
.end
