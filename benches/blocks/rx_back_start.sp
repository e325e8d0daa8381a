saulane two lanes' back ends from power-up
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice
.include levels/rx_clock.spice
.include levels/rx_back.spice
.include channel/stripline.spice

.param held=1 clock_start=3n reset_skew=0

* Supply
vdd vdd 0 {vdd}

* Forwarded clock, 30 ohm drivers with 50 ps edges into the clock pair from clock_start on
vsrcp srcp 0 pulse(0 {vdd} {clock_start} 50p 50p 450p 1n)
vsrcn srcn 0 pulse(0 {vdd} {clock_start+0.5n} 50p 50p 450p 1n)
rsrcp srcp txp 30
rsrcn srcn txn 30
xptxp txp vdd 0 pad
xptxn txn vdd 0 pad
rqu1 vdd q1 100
rqd1 q1 0 100
rqu2 vdd q2 100
rqd2 q2 0 100
rfu1 vdd qfar1 100
rfd1 qfar1 0 100
rfu2 vdd qfar2 100
rfd2 qfar2 0 100
xch q1 txp txn q2 qfar1 padp padn qfar2 0 stripline4

* Distribution with lanes 0 and 17, the two far ends, as back ends
xclock padp padn ckpa ckp1 ckp2 ckp3 ckp4 ckp5 ckp6 ckp7 ckp8 ckp9 ckp10 ckp11 ckp12 ckp13 ckp14 ckp15 ckp16 ckpb
+ ckna ckn1 ckn2 ckn3 ckn4 ckn5 ckn6 ckn7 ckn8 ckn9 ckn10 ckn11 ckn12 ckn13 ckn14 ckn15 ckn16 cknb request vdd 0 rx_clock_slice
xloadp1 ckp1 vdd 0 clock_load
xloadn1 ckn1 vdd 0 clock_load
xloadp2 ckp2 vdd 0 clock_load
xloadn2 ckn2 vdd 0 clock_load
xloadp3 ckp3 vdd 0 clock_load
xloadn3 ckn3 vdd 0 clock_load
xloadp4 ckp4 vdd 0 clock_load
xloadn4 ckn4 vdd 0 clock_load
xloadp5 ckp5 vdd 0 clock_load
xloadn5 ckn5 vdd 0 clock_load
xloadp6 ckp6 vdd 0 clock_load
xloadn6 ckn6 vdd 0 clock_load
xloadp7 ckp7 vdd 0 clock_load
xloadn7 ckn7 vdd 0 clock_load
xloadp8 ckp8 vdd 0 clock_load
xloadn8 ckn8 vdd 0 clock_load
xloadp9 ckp9 vdd 0 clock_load
xloadn9 ckn9 vdd 0 clock_load
xloadp10 ckp10 vdd 0 clock_load
xloadn10 ckn10 vdd 0 clock_load
xloadp11 ckp11 vdd 0 clock_load
xloadn11 ckn11 vdd 0 clock_load
xloadp12 ckp12 vdd 0 clock_load
xloadn12 ckn12 vdd 0 clock_load
xloadp13 ckp13 vdd 0 clock_load
xloadn13 ckn13 vdd 0 clock_load
xloadp14 ckp14 vdd 0 clock_load
xloadn14 ckn14 vdd 0 clock_load
xloadp15 ckp15 vdd 0 clock_load
xloadn15 ckn15 vdd 0 clock_load
xloadp16 ckp16 vdd 0 clock_load
xloadn16 ckn16 vdd 0 clock_load

* Lane resets, released at 2 ns and reset_skew later, or held low from the start
vrsta rstagen 0 pwl(0 {held*vdd} 2n {held*vdd} 2.05n 0)
rrsta rstagen rsta 1k
vrstb rstbgen 0 pwl(0 {held*vdd} {2n+reset_skew} {held*vdd} {2.05n+reset_skew} 0)
rrstb rstbgen rstb 1k

* Clock gate request from the slice logic
* It rises at 2.5 ns in every case, after both resets and before the parked clock starts. The slice's
* synchroniser then opens the gate in the CKP leg's low half at the gate, whatever the clock's phase.
vrequest requestgen 0 pwl(0 0 2.5n 0 2.55n {vdd})
rrequest requestgen request 1k

* Two back ends on PRBS-like data from one source
vdata datagen 0 pwl(0 0 3.6n 0 3.65n {vdd} 4.6n {vdd} 4.65n 0 5.1n 0 5.15n {vdd} 6.1n {vdd} 6.15n 0) r=3.65n
rdata datagen din 50
xbacka din ckpa ckna rsta qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 clka vdd 0 rx_back
xbackb din ckpb cknb rstb qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 clkb vdd 0 rx_back

* Opposite divider states at power-up
.ic v(xbacka.xdiv.xdiv1.s)=0 v(xbacka.xdiv.xdiv1.m)=0 v(xbacka.xdiv.xdiv2.s)=0 v(xbacka.xdiv.xdiv2.m)=0
+ v(xbackb.xdiv.xdiv1.s)={vdd} v(xbackb.xdiv.xdiv1.m)={vdd} v(xbackb.xdiv.xdiv2.s)={vdd} v(xbackb.xdiv.xdiv2.m)={vdd}

.control
set num_threads=1
set start_failures = 0

* parked: the other die parks its clock for 3 ns, and the resets release and the request rises before
* it starts, so the gate opens on the synchroniser's edge after the clock's start
* unreset: as parked, with the resets held low, to show that the divider states differ without them
* running: the other die's clock runs from the start, lane 17's reset releases 50 ps after lane 0's,
* and the gate opens on the synchroniser's edge after the request
foreach case parked unreset running
  let failures = $start_failures
  strcmp other "$case" "parked"
  if $other = 0
    alterparam held = 1
    alterparam clock_start = 3e-9
    alterparam reset_skew = 0
    set stop = 15.1n
    set read = 15n
  end
  strcmp other "$case" "unreset"
  if $other = 0
    alterparam held = 0
    alterparam clock_start = 3e-9
    alterparam reset_skew = 0
    set stop = 15.1n
    set read = 15n
  end
  strcmp other "$case" "running"
  if $other = 0
    alterparam held = 1
    alterparam clock_start = 0
    alterparam reset_skew = 50e-12
    set stop = 15.1n
    set read = 15n
  end
  reset
  * Stop just after the words are read. With a 20 ps step the edges moved up to 5 ps.
  tran 2p $stop 0 10p
  echo "rx_back_start: case $case simulated"

  * the word clocks' rises after the clock has started, lane 17 against lane 0
  let ta = -1
  let tb = -1
  meas tran ta when v(clka)=0.6 rise=1 from=8n
  meas tran tb when v(clkb)=0.6 rise=1 from=8n
  if (ta < 0) | (tb < 0)
    echo "rx_back_start: no clk250 rise after 8 ns in case $case"
    let failures = failures + 1
    let ta = 0
    let tb = 0
  end
  let apart = tb - ta
  if apart > 2n
    let apart = apart - 4n
  end
  if apart < -2n
    let apart = apart + 4n
  end
  let apart_ps = apart / 1p

  * every word bit of the two lanes at the same instant
  let differ = 0
  foreach bit 0 1 2 3 4 5 6 7
    let va = -1
    let vb = -1
    meas tran va find v(qa$bit) at=$read
    meas tran vb find v(qb$bit) at=$read
    if (va < -0.5) | (vb < -0.5)
      echo "rx_back_start: word bit $bit not read in case $case"
      let failures = failures + 1
    end
    if abs(va - vb) > 0.6
      let differ = differ + 1
    end
  end

  * keep the figures as variables, since each run starts a new plot
  set {$case}_word_clock_apart_ps = $&apart_ps
  set {$case}_word_bits_apart = $&differ

  * where the gate opened against the CKP leg at the gate's input
  strcmp other "$case" "running"
  if $other = 0
    let open = -1
    let ckp_fall = -1
    let ckp_rise = -1
    meas tran open when v(xclock.en)=0.6 rise=1
    if open < 0
      echo "rx_back_start: the clock gate never opened"
      let failures = failures + 1
      let open = 0
    end
    meas tran ckp_rise when v(xclock.xbufferp.line4)=0.6 rise=1 from=$&open
    meas tran ckp_fall when v(xclock.xbufferp.line4)=0.6 fall=last to=$&open
    if (ckp_fall < 0) | (ckp_rise < 0)
      echo "rx_back_start: no CKP edge at the gate around its opening"
      let failures = failures + 1
      let ckp_fall = open
      let ckp_rise = open
    end
    let after_fall_ps = (open - ckp_fall) / 1p
    let before_rise_ps = (ckp_rise - open) / 1p
    set gate_after_ckp_fall_ps = $&after_fall_ps
    set gate_before_ckp_rise_ps = $&before_rise_ps
  end
  set start_failures = $&failures
end

* the row takes the worse of the two reset cases
let cases_run = $?parked_word_bits_apart + $?running_word_bits_apart
let cases_run = cases_run + $?parked_word_clock_apart_ps + $?running_word_clock_apart_ps
if cases_run < 4
  echo "rx_back_start: a reset case left no figures, so the row has none"
else
  let parked_bits = $parked_word_bits_apart
  let running_bits = $running_word_bits_apart
  let parked_apart = $parked_word_clock_apart_ps
  let running_apart = $running_word_clock_apart_ps
  let worst_bits = parked_bits
  if running_bits > parked_bits
    let worst_bits = running_bits
  end
  let worst_apart = parked_apart
  if abs(running_apart) > abs(parked_apart)
    let worst_apart = running_apart
  end
  echo "word_clock_apart_ps = $&worst_apart"
  echo "word_bits_apart = $&worst_bits"
end
echo "parked_word_clock_apart_ps = $parked_word_clock_apart_ps"
echo "parked_word_bits_apart = $parked_word_bits_apart"
echo "running_word_clock_apart_ps = $running_word_clock_apart_ps"
echo "running_word_bits_apart = $running_word_bits_apart"
echo "gate_after_ckp_fall_ps = $gate_after_ckp_fall_ps"
echo "gate_before_ckp_rise_ps = $gate_before_ckp_rise_ps"
echo "unreset_word_clock_apart_ps = $unreset_word_clock_apart_ps"
echo "unreset_word_bits_apart = $unreset_word_bits_apart"
echo "start_failures = $start_failures"
.endc
.end
