RX data path with PRBS7 at the pad
.include header.spice
.include cells.spice
.include levels/params.spice
.include levels/rx_data.spice

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vdata vdd vdd_data 0

* PRBS7 pad source
* A rail-to-rail pattern behind a resistive divider gives a 30 ohm source of 672 mV around mid-rail,
* which leaves about 420 mV at the terminated pad, the swing after 5 dB of channel loss.
vref ref 0 {vdd/2}
rtop prbs pad 53.6
rbottom ref pad 68.2
* Written by benches/lane/pwl_prbs vprbs prbs 1 130 500 50 2000 (seed 1, 130 bits, 500 ps, 50 ps edges, 2 ns start)
vprbs prbs 0 pwl(0 0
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

* Data path at code 16
* Units t1 to t16 on, t17 to t31 off
xdata pad en on on on on on on on on on on on on on on on on
+ off off off off off off off off off off off off off off off dout vdd_data vss rx_data
ven en 0 {vdd}
von on 0 {vdd}
voff off 0 0

* Sampler load
* 30 fF: two sampler data inputs and their wire, by charge
cdout dout vss 30f

.control
set num_threads=1
op
let supply_now = v(vdd)
set supply_value = $&supply_now
tran 2p 70n
setplot const
let supply = $supply_value
let half = supply / 2
setplot tran1

* Pad swing and data path current
let pad_high = -1
let pad_low = -1
let idata = -1
meas tran pad_high max v(pad) from=4n to=66n
meas tran pad_low min v(pad) from=4n to=66n
meas tran idata avg i(vdata) from=4n to=66n


* Delay of edge pairs 3 to 32, counted from the quiet start
* Skip the first two pairs, because the floating plates of the off units start from the operating point.
* Under a node that starts high, the first fall drives them far below ground and comes up to 26 ps late.
let edges = 30
let rises = vector(edges)
let falls = vector(edges)
let failed = 0
if (pad_high < 0) | (pad_low < 0) | (idata <= 0)
  let failed = 1
end
let edge = 3
while edge <= edges + 2
  let trise = -1
  let tfall = -1
  meas tran trise trig v(pad) val=$&half rise=$&edge targ v(dout) val=$&half rise=$&edge
  meas tran tfall trig v(pad) val=$&half fall=$&edge targ v(dout) val=$&half fall=$&edge
  if (trise <= 0) | (tfall <= 0)
    let failed = failed + 1
  end
  let rises[edge - 3] = trise
  let falls[edge - 3] = tfall
  let edge = edge + 1
end
let delay_mean = (mean(rises) + mean(falls)) / 2
let rise_spread = vecmax(rises) - vecmin(rises)
let fall_spread = vecmax(falls) - vecmin(falls)
let duty_error = mean(falls) - mean(rises)

* Compare each bit at its centre, the output taken one mean delay later
let bits = 125
let errors = 0
let one_low = supply
let zero_high = 0
let bit = 0
while bit < bits
  let tpad = 2.275e-9 + bit * 500e-12
  let tout = tpad + delay_mean
  let vpad = -10
  let vout = -10
  meas tran vpad find v(pad) at=$&tpad
  meas tran vout find v(dout) at=$&tout
  if (vpad < -5) | (vout < -5)
    let failed = failed + 1
  end
  if vpad > half
    if vout < half
      let errors = errors + 1
    end
    if vout < one_low
      let one_low = vout
    end
  else
    if vout > half
      let errors = errors + 1
    end
    if vout > zero_high
      let zero_high = vout
    end
  end
  let bit = bit + 1
end

* Report
let pad_swing_mv = (pad_high - pad_low) * 1e3
let delay_mean_ps = delay_mean * 1e12
let rise_spread_ps = rise_spread * 1e12
let fall_spread_ps = fall_spread * 1e12
let fall_minus_rise_ps = duty_error * 1e12
let dout_one_min_v = one_low
let dout_zero_max_v = zero_high
let data_current_ma = idata * 1e3
echo "pad_swing_mv = $&pad_swing_mv"
echo "delay_mean_ps = $&delay_mean_ps"
echo "rise_spread_ps = $&rise_spread_ps"
echo "fall_spread_ps = $&fall_spread_ps"
echo "fall_minus_rise_ps = $&fall_minus_rise_ps"
echo "dout_one_min_v = $&dout_one_min_v"
echo "dout_zero_max_v = $&dout_zero_max_v"
echo "bits_compared = $&bits"
echo "bit_errors = $&errors"
echo "data_current_ma = $&data_current_ma"
echo "failed_measures = $&failed"
.endc
.end
