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

.control
set num_threads=1

* take the mid-rail
op
let mid = v(ref)
let half = v(vdd)/2
set dcplot = "$curplot"

* run one PRBS7 period and its lead-in
tran 5p 68n
let mid = {$dcplot}.mid
let half = {$dcplot}.half

* input capacitance from the charge over the 400 mV step
let charge = 0
meas tran charge integ i(vcap) from=0.9n to=1.6n
if charge = 0
  echo "frontend_timing: no charge into the capacitance copy"
  quit 1
end
let cin = -charge/0.4*1e15

* time every edge in the period from its pad crossing of the mid-rail
let edges = 120
let delay = vector(edges)
let start = vector(edges)
let rising = vector(edges)
let count = 0
let failed = 0
let tlast = -1
meas tran tlast when v(pad)=$&mid cross=last
if tlast < 0
  echo "frontend_timing: the pad never crosses the mid-rail"
  quit 1
end
let tnext = 3n
let k = 0
while k < edges
  if tnext > tlast
    break
  end
  let tpad = -1
  let tout = -1
  meas tran tpad when v(pad)=$&mid cross=1 from=$&tnext
  if tpad < 0
    break
  end
  meas tran tout when v(front)=$&half cross=1 from=$&tpad
  if tout < 0
    let failed = failed + 1
    break
  end
  let tlook = tpad - 250p
  meas tran vstart find v(pad) at=$&tlook
  meas tran vafter find v(pad) at=$&tout
  let delay[count] = (tout - tpad)*1e12
  let start[count] = (vstart - mid)*1e3
  let rising[count] = vafter gt mid
  let count = count + 1
  let tnext = tpad + 100p
  let k = k + 1
end
if count < 60
  echo "frontend_timing: only $&count edges timed"
  quit 1
end
if failed > 0
  echo "frontend_timing: an output edge is missing"
  quit 1
end

* class means and level slopes
let nrise = 0
let nfall = 0
let srise = 0
let sfall = 0
let k = 0
while k < count
  if rising[k] gt 0.5
    let nrise = nrise + 1
    let srise = srise + delay[k]
  else
    let nfall = nfall + 1
    let sfall = sfall + delay[k]
  end
  let k = k + 1
end
let rise_ps = srise/nrise
let fall_ps = sfall/nfall
let xrise = 0
let xfall = 0
let k = 0
while k < count
  if rising[k] gt 0.5
    let xrise = xrise + start[k]/nrise
  else
    let xfall = xfall + start[k]/nfall
  end
  let k = k + 1
end
let sxy_rise = 0
let sxx_rise = 0
let sxy_fall = 0
let sxx_fall = 0
let spread_rise = 0
let spread_fall = 0
let k = 0
while k < count
  if rising[k] gt 0.5
    let sxy_rise = sxy_rise + (start[k] - xrise)*(delay[k] - rise_ps)
    let sxx_rise = sxx_rise + (start[k] - xrise)^2
    let spread_rise = max(spread_rise, abs(delay[k] - rise_ps))
  else
    let sxy_fall = sxy_fall + (start[k] - xfall)*(delay[k] - fall_ps)
    let sxx_fall = sxx_fall + (start[k] - xfall)^2
    let spread_fall = max(spread_fall, abs(delay[k] - fall_ps))
  end
  let k = k + 1
end

* A rising edge starts below the mid-rail, so a delay that falls with a higher start is a negative slope
* on both classes when the starting level is taken as its distance from the mid-rail.
let level_rise = -sxy_rise/sxx_rise
let level_fall = sxy_fall/sxx_fall
let level_worst = max(abs(level_rise), abs(level_fall))
let delay_ps = max(rise_ps, fall_ps)
let split_ps = fall_ps - rise_ps
let split_abs_ps = abs(split_ps)
echo "frontend_timing: $&nrise rising and $&nfall falling edges"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "split_ps = $&split_ps"
echo "split_abs_ps = $&split_abs_ps"
echo "spread_rise_ps = $&spread_rise"
echo "spread_fall_ps = $&spread_fall"
echo "level_rise_ps_per_mv = $&level_rise"
echo "level_fall_ps_per_mv = $&level_fall"
echo "level_ps_per_mv = $&level_worst"
echo "input_cap_ff = $&cin"
.endc
.end
