* Front end's delay, split and level slope over the pad's edges
.control
set num_threads=1
run
echo "frontend_timing: transient done"

* read the supply and the undriven pad's mid-rail
let vdd_seen = -1
let mid = -1
meas tran vdd_seen avg v(vdd) from=0.5n to=1n
meas tran mid avg v(ref) from=0.5n to=1n
if vdd_seen < 0.5
  echo "frontend_timing: no supply on vdd"
  quit 1
end
if mid < 0.1
  echo "frontend_timing: no mid-rail on ref"
  quit 1
end
let half = vdd_seen/2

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
  let tlook = tpad - 250p
  meas tran vstart find v(pad) at=$&tlook
  let up = vstart lt mid
  if up
    meas tran tout when v(front)=$&half rise=1 from=$&tpad
  else
    meas tran tout when v(front)=$&half fall=1 from=$&tpad
  end
  if (tout < 0) | (tout - tpad > 400p)
    echo "frontend_timing: no output edge within 400 ps of the pad edge at $&tpad s"
    let failed = failed + 1
    break
  end
  let delay[count] = (tout - tpad)*1e12
  let start[count] = (vstart - mid)*1e3
  let rising[count] = up
  let count = count + 1
  let tnext = tpad + 100p
  let k = k + 1
end
if count < min_edges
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
if (nrise < 3) | (nfall < 3)
  echo "frontend_timing: too few edges of one direction, $&nrise rising and $&nfall falling"
  quit 1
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

if (sxx_rise = 0) | (sxx_fall = 0)
  echo "frontend_timing: every edge of one direction starts at one level"
  quit 1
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
