* Data path cell against clock leaf, delays and their difference
.control
set num_threads=1
run
echo "delay_match: transient done"

* Read the supply
let vdd_seen = -1
meas tran vdd_seen avg v(vdd) from=1n to=2n
if vdd_seen < 0.5
  echo "delay_match: no supply on vdd"
  quit 1
end
let half = vdd_seen/2

* Time each cell from its input crossing to the output crossing that follows, after 5 ns
let t_data_in_rise = -1
let t_data_out_rise = -1
let t_data_in_fall = -1
let t_data_out_fall = -1
let t_clock_in_rise = -1
let t_clock_out_rise = -1
meas tran t_data_in_rise when v(data_in)=$&half rise=1 from=5n
meas tran t_data_in_fall when v(data_in)=$&half fall=1 from=5n
meas tran t_clock_in_rise when v(clock_in)=$&half rise=1 from=5n
if t_data_in_rise < 0 | t_data_in_fall < 0 | t_clock_in_rise < 0
  echo "delay_match: an input edge is missing after 5 ns"
  quit 1
end
meas tran t_data_out_rise when v(data_out)=$&half rise=1 from=$&t_data_in_rise
meas tran t_data_out_fall when v(data_out)=$&half fall=1 from=$&t_data_in_fall
meas tran t_clock_out_rise when v(clock_out)=$&half rise=1 from=$&t_clock_in_rise
if t_data_out_rise < 0 | t_data_out_fall < 0 | t_clock_out_rise < 0
  echo "delay_match: an output edge is missing"
  quit 1
end
let data_rise = (t_data_out_rise - t_data_in_rise)*1e12
let data_fall = (t_data_out_fall - t_data_in_fall)*1e12
let clock_rise = (t_clock_out_rise - t_clock_in_rise)*1e12
if data_rise > 300 | data_fall > 300 | clock_rise > 300
  echo "delay_match: a cell delay over 300 ps, not the edge that the input launched"
  quit 1
end
echo "data_rise_ps = $&data_rise"
echo "data_fall_ps = $&data_fall"
echo "clock_rise_ps = $&clock_rise"

* Both data edges against the clock's rising edge, which fires the samplers
* Keep the larger magnitude: the signed worse edge flips sign between samples, and its mean and
* sigma then describe two humps rather than either edge.
let rise_difference = data_rise - clock_rise
let fall_difference = data_fall - clock_rise
let delay_difference = abs(rise_difference)
if abs(fall_difference) > abs(rise_difference)
  let delay_difference = abs(fall_difference)
end
echo "rise_difference_ps = $&rise_difference"
echo "fall_difference_ps = $&fall_difference"
echo "delay_difference_ps = $&delay_difference"
.endc
