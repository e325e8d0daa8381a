Deskew line delay against code
.include header.spice
.include cells.spice
.include levels/params.spice
.include levels/rx_data.spice

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Input edges
* The source stands in for the front end's output inverter.
vin src 0 pulse(0 {vdd} 0.5n 40p 40p 960p 2n)
rin src in 1k

* Line
xline in line4 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd vss deskew_line

* Spine driver copy, sampler drive and its load
* 30 fF: two sampler data inputs and their wire, by charge
xtaper line4 taper vdd vss data_taper
xdelay taper dout vdd vss delay_inverter
cload dout vss 30f

* Unit enables
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0
vt8 t8 0 0
vt9 t9 0 0
vt10 t10 0 0
vt11 t11 0 0
vt12 t12 0 0
vt13 t13 0 0
vt14 t14 0 0
vt15 t15 0 0
vt16 t16 0 0
vt17 t17 0 0
vt18 t18 0 0
vt19 t19 0 0
vt20 t20 0 0
vt21 t21 0 0
vt22 t22 0 0
vt23 t23 0 0
vt24 t24 0 0
vt25 t25 0 0
vt26 t26 0 0
vt27 t27 0 0
vt28 t28 0 0
vt29 t29 0 0
vt30 t30 0 0
vt31 t31 0 0

.control
set num_threads=1
op
let supply_now = v(vdd)
set supply_value = $&supply_now
setplot const
let supply = $supply_value
let half = supply / 2
let rise = vector(32)
let fall = vector(32)
let failed = 0

* Sweep the code, measuring the third period so the floating unit plates have settled
let code = 0
while code <= 31
  let unit = 1
  while unit <= 31
    if unit <= code
      alter vt{$&unit} dc = $&supply
    else
      alter vt{$&unit} dc = 0
    end
    let unit = unit + 1
  end
  * Allow 5 ps steps, since without a maximum ngspice steps at most 2 ps, the print step.
  * Every delay stays within 0.5 ps of the 2 ps run at under half the CPU.
  tran 2p 8.5n 0 5p
  let trise = -1
  let tfall = -1
  meas tran trise trig v(in) val=$&half rise=3 targ v(dout) val=$&half rise=3
  meas tran tfall trig v(in) val=$&half fall=3 targ v(dout) val=$&half fall=3
  if (trise < 0) | (tfall < 0) | (trise > 2e-9) | (tfall > 2e-9)
    let failed = failed + 1
  end
  let rise[code] = trise
  let fall[code] = tfall
  echo "code $&code: rise $&trise fall $&tfall"
  destroy all
  let code = code + 1
end

* Report the worst step and the full range
setplot const
let step = 0
let index = 1
while index <= 31
  let steprise = abs(rise[index] - rise[index - 1])
  let stepfall = abs(fall[index] - fall[index - 1])
  if steprise > step
    let step = steprise
  end
  if stepfall > step
    let step = stepfall
  end
  let index = index + 1
end
let range_rise = rise[31] - rise[0]
let range_fall = fall[31] - fall[0]
let range = range_rise
if range_fall < range
  let range = range_fall
end
let step_max_ps = step * 1e12
let range_ps = range * 1e12
let delay_mid_ps = (rise[16] + fall[16]) * 0.5e12
echo "step_max_ps = $&step_max_ps"
echo "range_ps = $&range_ps"
echo "delay_mid_ps = $&delay_mid_ps"
echo "failed_measures = $&failed"
.endc
.end
