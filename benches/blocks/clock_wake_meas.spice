* Clock receiver's tap and edges after a restart from a park at 3 ns
.control
set num_threads=1
run
echo "clock_wake: transient done"
let vdd_seen = -1
meas tran vdd_seen avg v(vdd) from=0.5n to=1n
if vdd_seen < 0.5
  echo "clock_wake: no supply on vdd"
  quit 1
end
let half = vdd_seen/2

* running level of the tap over the last 10 ns
let tap_run = -1
meas tran tap_run avg v(xreceiver.tap) from=30n to=40n
meas tran tap_park find v(xreceiver.tap) at=2.9n
if tap_run < 0
  echo "clock_wake: no running tap level"
  quit 1
end

* tap settling within 2 mV of its running level, read back from the end
let tap = v(xreceiver.tap)
let error = abs(tap - tap_run)
let settle = 3n
let k = length(time) - 1
while k > 0
  if error[k] gt 2m
    let settle = time[k]
    break
  end
  let k = k - 1
end
let tap_settle_ns = (settle - 3n)*1e9

* each leg's rising output edges against the same edge 1 ns apart at the end
let worst_first_word = 0
let worst_after_word = 0
let failed = 0
let leg = 0
while leg < 2
  let tend = -1
  if leg = 0
    meas tran tend when v(frontp)=$&half rise=32
  else
    meas tran tend when v(frontn)=$&half rise=32
  end
  if tend < 0
    let failed = failed + 1
    break
  end
  let n = 1
  while n <= 24
    let tedge = -1
    if leg = 0
      meas tran tedge when v(frontp)=$&half rise=$&n
    else
      meas tran tedge when v(frontn)=$&half rise=$&n
    end
    if tedge < 0
      let failed = failed + 1
      break
    end
    let shift = abs(tedge - (tend - (32 - n)*1n))*1e12
    if tedge < 11n
      let worst_first_word = max(worst_first_word, shift)
    else
      let worst_after_word = max(worst_after_word, shift)
    end
    let n = n + 1
  end
  let leg = leg + 1
end
if failed > 0
  echo "clock_wake: $&failed leg edges missing"
  quit 1
end
let tap_park_mv = tap_park*1e3
let tap_run_mv = tap_run*1e3
echo "tap_park_mv = $&tap_park_mv"
echo "tap_run_mv = $&tap_run_mv"
echo "tap_settle_ns = $&tap_settle_ns"
echo "edge_error_first_word_ps = $&worst_first_word"
echo "edge_error_after_word_ps = $&worst_after_word"
.endc
