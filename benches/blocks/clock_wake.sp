Forwarded clock receiver waking from a park
.include header.spice
.include cells.spice
.include levels/params.spice
.include channel/stripline.spice

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Clock drivers
* Both legs parked low through the operating point, which stands for a long idle, then 1 GHz from
* 3 ns, 30 ohm sources with 50 ps edges.
vckp ckpsrc 0 pwl(0 0 3n 0 3.05n {vdd} 3.5n {vdd} 3.55n 0 4n 0 4.05n {vdd}) r=3.05n
vckn cknsrc 0 pwl(0 0 3.5n 0 3.55n {vdd} 4n {vdd} 4.05n 0 4.5n 0 4.55n {vdd}) r=3.55n
rckp ckpsrc txp 30
rckn cknsrc txn 30
xtxp txp vdd vss pad
xtxn txn vdd vss pad

* Clock pair between two quiet lines
rquiet1 near1 vss 30
rquiet2 near2 vss 30
xquietpad1 far1 vdd vss pad
xquietpad2 far2 vdd vss pad
rfar1 far1 vss 50
rfar2 far2 vss 50
xline near1 txp txn near2 far1 padp padn far2 vss stripline4

* Pads and receiver
xpadp padp vdd vss pad
xpadn padn vdd vss pad
xreceiver padp padn frontp frontn vdd vss clock_receiver
cwp frontp vss {wire_scale*3f}
cwn frontn vss {wire_scale*3f}

* First stage of each leg's buffer
xloadp frontp linep vdd vdd vdd vdd vdd vdd vdd vdd vdd vss deskew_stage
xloadn frontn linen vdd vdd vdd vdd vdd vdd vdd vdd vdd vss deskew_stage

.control
set num_threads=1
tran 5p 40n
let half = v(vdd)[0]/2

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
.end
