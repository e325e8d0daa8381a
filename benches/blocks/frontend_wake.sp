RX front end and termination waking under PRBS7
.include header.spice
.include cells.spice
.include levels/params.spice

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Lane enable
* Low through the operating point, which stands for a long idle, then on at 2 ns.
ven en 0 pwl(0 0 2n 0 2.1n {vdd})

* Pad, termination and front end
xpad pad vdd vss pad
xterm pad en vdd vss rx_termination
xfront pad en front vdd vss rx_frontend

* First deskew input inverter and its wire
xload1 load front vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xload2 load front vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=1
cwire front vss 3f

* Twin front ends for the trip point
* Two copies on fixed inputs 10 mV apart wake with the lane. Their amplifier outputs move with the trip
* point, and the pair gives the gain that refers the movement to the input.
vtwinlow twinlowsource 0 {vdd/2}
rtwinlow twinlowsource twinlow 25
xtwinlow twinlow en twinlowout vdd vss rx_frontend
ctwinlow twinlowout vss 3f
vtwinhigh twinhighsource 0 {vdd/2+0.01}
rtwinhigh twinhighsource twinhigh 25
xtwinhigh twinhigh en twinhighout vdd vss rx_frontend
ctwinhigh twinhighout vss 3f

* PRBS7 pad source
* 30 ohm and 672 mV around mid-rail as in rx_front_pad.sp. Three periods of 127 bits start with the
* enable, so every edge of the first two periods has its steady-state twin in the third.
vref ref 0 {vdd/2}
rtop prbs pad 53.6
rbottom ref pad 68.2
* Written by benches/lane/pwl_prbs vprbs prbs 1 381 500 50 2000 (seed 1, 381 bits, 500 ps, 50 ps edges, 2 ns start)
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
+ 65500p {vdd} 65550p {0}
+ 68000p {0} 68050p {vdd}
+ 69000p {vdd} 69050p {0}
+ 71000p {0} 71050p {vdd}
+ 71500p {vdd} 71550p {0}
+ 72000p {0} 72050p {vdd}
+ 72500p {vdd} 72550p {0}
+ 74000p {0} 74050p {vdd}
+ 76000p {vdd} 76050p {0}
+ 77000p {0} 77050p {vdd}
+ 77500p {vdd} 77550p {0}
+ 79000p {0} 79050p {vdd}
+ 79500p {vdd} 79550p {0}
+ 80000p {0} 80050p {vdd}
+ 81000p {vdd} 81050p {0}
+ 82000p {0} 82050p {vdd}
+ 83500p {vdd} 83550p {0}
+ 84000p {0} 84050p {vdd}
+ 84500p {vdd} 84550p {0}
+ 85000p {0} 85050p {vdd}
+ 85500p {vdd} 85550p {0}
+ 86500p {0} 86550p {vdd}
+ 89000p {vdd} 89050p {0}
+ 89500p {0} 89550p {vdd}
+ 90000p {vdd} 90050p {0}
+ 92000p {0} 92050p {vdd}
+ 93500p {vdd} 93550p {0}
+ 95000p {0} 95050p {vdd}
+ 95500p {vdd} 95550p {0}
+ 96500p {0} 96550p {vdd}
+ 97000p {vdd} 97050p {0}
+ 98000p {0} 98050p {vdd}
+ 99000p {vdd} 99050p {0}
+ 99500p {0} 99550p {vdd}
+ 100500p {vdd} 100550p {0}
+ 101000p {0} 101050p {vdd}
+ 101500p {vdd} 101550p {0}
+ 102000p {0} 102050p {vdd}
+ 103000p {vdd} 103050p {0}
+ 103500p {0} 103550p {vdd}
+ 105500p {vdd} 105550p {0}
+ 106000p {0} 106050p {vdd}
+ 107000p {vdd} 107050p {0}
+ 108500p {0} 108550p {vdd}
+ 109500p {vdd} 109550p {0}
+ 110000p {0} 110050p {vdd}
+ 110500p {vdd} 110550p {0}
+ 111500p {0} 111550p {vdd}
+ 112000p {vdd} 112050p {0}
+ 112500p {0} 112550p {vdd}
+ 114000p {vdd} 114050p {0}
+ 114500p {0} 114550p {vdd}
+ 116000p {vdd} 116050p {0}
+ 117000p {0} 117050p {vdd}
+ 118000p {vdd} 118050p {0}
+ 119000p {0} 119050p {vdd}
+ 119500p {vdd} 119550p {0}
+ 120000p {0} 120050p {vdd}
+ 120500p {vdd} 120550p {0}
+ 121000p {0} 121050p {vdd}
+ 121500p {vdd} 121550p {0}
+ 122000p {0} 122050p {vdd}
+ 125500p {vdd} 125550p {0}
+ 128500p {0} 128550p {vdd}
+ 129000p {vdd} 129050p {0}
+ 131500p {0} 131550p {vdd}
+ 132500p {vdd} 132550p {0}
+ 134500p {0} 134550p {vdd}
+ 135000p {vdd} 135050p {0}
+ 135500p {0} 135550p {vdd}
+ 136000p {vdd} 136050p {0}
+ 137500p {0} 137550p {vdd}
+ 139500p {vdd} 139550p {0}
+ 140500p {0} 140550p {vdd}
+ 141000p {vdd} 141050p {0}
+ 142500p {0} 142550p {vdd}
+ 143000p {vdd} 143050p {0}
+ 143500p {0} 143550p {vdd}
+ 144500p {vdd} 144550p {0}
+ 145500p {0} 145550p {vdd}
+ 147000p {vdd} 147050p {0}
+ 147500p {0} 147550p {vdd}
+ 148000p {vdd} 148050p {0}
+ 148500p {0} 148550p {vdd}
+ 149000p {vdd} 149050p {0}
+ 150000p {0} 150050p {vdd}
+ 152500p {vdd} 152550p {0}
+ 153000p {0} 153050p {vdd}
+ 153500p {vdd} 153550p {0}
+ 155500p {0} 155550p {vdd}
+ 157000p {vdd} 157050p {0}
+ 158500p {0} 158550p {vdd}
+ 159000p {vdd} 159050p {0}
+ 160000p {0} 160050p {vdd}
+ 160500p {vdd} 160550p {0}
+ 161500p {0} 161550p {vdd}
+ 162500p {vdd} 162550p {0}
+ 163000p {0} 163050p {vdd}
+ 164000p {vdd} 164050p {0}
+ 164500p {0} 164550p {vdd}
+ 165000p {vdd} 165050p {0}
+ 165500p {0} 165550p {vdd}
+ 166500p {vdd} 166550p {0}
+ 167000p {0} 167050p {vdd}
+ 169000p {vdd} 169050p {0}
+ 169500p {0} 169550p {vdd}
+ 170500p {vdd} 170550p {0}
+ 172000p {0} 172050p {vdd}
+ 173000p {vdd} 173050p {0}
+ 173500p {0} 173550p {vdd}
+ 174000p {vdd} 174050p {0}
+ 175000p {0} 175050p {vdd}
+ 175500p {vdd} 175550p {0}
+ 176000p {0} 176050p {vdd}
+ 177500p {vdd} 177550p {0}
+ 178000p {0} 178050p {vdd}
+ 179500p {vdd} 179550p {0}
+ 180500p {0} 180550p {vdd}
+ 181500p {vdd} 181550p {0}
+ 182500p {0} 182550p {vdd}
+ 183000p {vdd} 183050p {0}
+ 183500p {0} 183550p {vdd}
+ 184000p {vdd} 184050p {0}
+ 184500p {0} 184550p {vdd}
+ 185000p {vdd} 185050p {0}
+ 185500p {0} 185550p {vdd}
+ 189000p {vdd} 189050p {0}
+ 192000p {0} 192050p {vdd})

.control
set num_threads=1
op
let supply_now = v(vdd)
set supply_value = $&supply_now
tran 2p 193n
let supply = $supply_value
let half = supply / 2
let failed = 0
let tail_start = 183e-9
let tail_end = 193e-9

* Enable instant
let tenable = -1
meas tran tenable when v(en)=$&half rise=1
if tenable < 0
  echo "frontend_wake: enable never rose"
  quit 1
end

* Delay of every pad edge to the front end output
* The pattern repeats every 64 edges; edge 63 of each period has no twin in the third.
let edges = 191
let period_edges = 64
let pad_times = vector(edges)
let delays = vector(edges)
let edge = 1
while edge <= edges
  let tpad = -1
  let tout = -1
  meas tran tpad when v(pad)=$&half cross=$&edge
  if tpad > 0
    if edge - 2 * floor(edge / 2) = 1
      meas tran tout when v(front)=$&half rise=1 from=$&tpad
    else
      meas tran tout when v(front)=$&half fall=1 from=$&tpad
    end
  end
  if (tpad <= 0) | (tout <= 0)
    let failed = failed + 1
  end
  let pad_times[edge - 1] = tpad
  let delays[edge - 1] = tout - tpad
  let edge = edge + 1
end

* Check the pattern's period against the pad edges
* A slip of one edge would be off by a bit time, so 50 ps leaves room for the pad's own settling.
let index = 0
while index < edges - period_edges
  let step = pad_times[index + period_edges] - pad_times[index]
  if abs(step - 63.5e-9) > 50e-12
    echo "frontend_wake: pad edges do not repeat every 64 edges"
    quit 1
  end
  let index = index + 1
end

* Compare the first two periods with the third
let last_bad = -1
let worst_in_preamble = 0
let worst_after_preamble = 0
let preamble_end = tenable + 32e-9
let index = 0
while index < 2 * period_edges
  let phase = index - period_edges * floor(index / period_edges)
  if phase < period_edges - 1
    let error = abs(delays[index] - delays[2 * period_edges + phase])
    if error > 2e-12
      let last_bad = index
    end
    if pad_times[index] < preamble_end
      if error > worst_in_preamble
        let worst_in_preamble = error
      end
    else
      if error > worst_after_preamble
        let worst_after_preamble = error
      end
    end
  end
  let index = index + 1
end
if last_bad < 0
  let edge_settle = pad_times[0] - tenable
else
  let edge_settle = pad_times[last_bad + 1] - tenable
end
let edges_settled = 1
if last_bad >= 2 * period_edges - 12
  let edges_settled = 0
end

* Trip point of the twins against its value over the last 10 ns
let amplow_end = -1
let amphigh_end = -1
meas tran amplow_end avg v(xtwinlow.amp) from=$&tail_start to=$&tail_end
meas tran amphigh_end avg v(xtwinhigh.amp) from=$&tail_start to=$&tail_end
let twin_gain = (amplow_end - amphigh_end) / 0.01
if (amplow_end < 0) | (amphigh_end < 0) | (twin_gain <= 0)
  let failed = failed + 1
  let twin_gain = 1
end
let trip_shift = (v(xtwinlow.amp) - amplow_end) / twin_gain
let trip_error = abs(trip_shift)
let trip_settle = -1
let trip_at_preamble = -10
let trip_late = -1
let tail_high = -1
let tail_low = -1
meas tran trip_settle when trip_error=1e-3 cross=last
meas tran trip_at_preamble find trip_shift at=$&preamble_end
meas tran trip_late max trip_error from=$&preamble_end to=$&tail_start
meas tran tail_high max v(xtwinlow.amp) from=$&tail_start to=$&tail_end
meas tran tail_low min v(xtwinlow.amp) from=$&tail_start to=$&tail_end
if (trip_settle < 0) | (trip_at_preamble < -5) | (trip_late < 0) | (tail_low < 0)
  let failed = failed + 1
end

* The reference holds only if the trip point has stopped moving over the last 10 ns
let trip_settled = 1
if (tail_high - tail_low) / twin_gain > 0.2e-3
  let trip_settled = 0
end

* Steady-state delays over the third period, rises on even edges
let steady_rises = vector(period_edges / 2)
let steady_falls = vector(period_edges / 2 - 1)
let phase = 0
while phase < period_edges - 1
  if phase - 2 * floor(phase / 2) = 0
    let steady_rises[phase / 2] = delays[2 * period_edges + phase]
  else
    let steady_falls[(phase - 1) / 2] = delays[2 * period_edges + phase]
  end
  let phase = phase + 1
end

* Report
let edge_settle_ns = edge_settle * 1e9
let edge_error_preamble_ps = worst_in_preamble * 1e12
let edge_error_after_preamble_ps = worst_after_preamble * 1e12
let trip_settle_ns = (trip_settle - tenable) * 1e9
let trip_shift_preamble_mv = trip_at_preamble * 1e3
let trip_error_after_preamble_mv = trip_late * 1e3
let steady_delay_ps = (mean(steady_rises) + mean(steady_falls)) * 0.5e12
let steady_rise_spread_ps = (vecmax(steady_rises) - vecmin(steady_rises)) * 1e12
let steady_fall_spread_ps = (vecmax(steady_falls) - vecmin(steady_falls)) * 1e12
let twin_gain_value = twin_gain
echo "edge_settle_ns = $&edge_settle_ns"
echo "edges_settled_in_run = $&edges_settled"
echo "edge_error_preamble_ps = $&edge_error_preamble_ps"
echo "edge_error_after_preamble_ps = $&edge_error_after_preamble_ps"
echo "trip_settle_ns = $&trip_settle_ns"
echo "trip_settled_in_run = $&trip_settled"
echo "trip_shift_preamble_mv = $&trip_shift_preamble_mv"
echo "trip_error_after_preamble_mv = $&trip_error_after_preamble_mv"
echo "steady_delay_ps = $&steady_delay_ps"
echo "steady_rise_spread_ps = $&steady_rise_spread_ps"
echo "steady_fall_spread_ps = $&steady_fall_spread_ps"
echo "twin_gain = $&twin_gain_value"
echo "failed_measures = $&failed"
.endc
.end
