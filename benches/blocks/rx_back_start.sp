saulane two lanes' back ends from power-up
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice
.include levels/rx_clock.spice
.include levels/rx_back.spice
.include channel/stripline.spice

.param held=1

* Supply
vdd vdd 0 {vdd}

* Forwarded clock, parked low for 3 ns, then 30 ohm drivers with 50 ps edges into the clock pair
vsrcp srcp 0 pwl(0 0 3n 0 3.05n {vdd} 3.5n {vdd} 3.55n 0 4n 0 4.05n {vdd}) r=3.05n
vsrcn srcn 0 pwl(0 0 3n 0 3.5n 0 3.55n {vdd} 4n {vdd} 4.05n 0 4.5n 0 4.55n {vdd}) r=3.55n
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
+ ckna ckn1 ckn2 ckn3 ckn4 ckn5 ckn6 ckn7 ckn8 ckn9 ckn10 ckn11 ckn12 ckn13 ckn14 ckn15 ckn16 cknb vdd 0 rx_clock_slice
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

* Common reset, released at 2 ns while the clock is parked, or held low from the start
vrst rstgen 0 pwl(0 {held*vdd} 2n {held*vdd} 2.05n 0)
rrst rstgen rst 1k

* Two back ends on PRBS-like data from one source
vdata datagen 0 pwl(0 0 3.6n 0 3.65n {vdd} 4.6n {vdd} 4.65n 0 5.1n 0 5.15n {vdd} 6.1n {vdd} 6.15n 0) r=3.65n
rdata datagen din 50
xbacka din ckpa ckna rst qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 clka vdd 0 rx_back
xbackb din ckpb cknb rst qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 clkb vdd 0 rx_back

* Opposite divider states at power-up
.ic v(xbacka.xdiv.xdiv1.s)=0 v(xbacka.xdiv.xdiv1.m)=0 v(xbacka.xdiv.xdiv2.s)=0 v(xbacka.xdiv.xdiv2.m)=0
+ v(xbackb.xdiv.xdiv1.s)={vdd} v(xbackb.xdiv.xdiv1.m)={vdd} v(xbackb.xdiv.xdiv2.s)={vdd} v(xbackb.xdiv.xdiv2.m)={vdd}

.control
set num_threads=1
set start_failures = 0
foreach state 1 0
  let failures = $start_failures
  alterparam held = $state
  reset
  * Stop just after the words are read at 15 ns. With a 20 ps step the edges moved up to 5 ps.
  tran 2p 15.1n 0 10p
  echo "rx_back_start: reset held $state simulated"

  * the word clocks' rises after the clock has started, lane 17 against lane 0
  let ta = -1
  let tb = -1
  meas tran ta when v(clka)=0.6 rise=1 from=8n
  meas tran tb when v(clkb)=0.6 rise=1 from=8n
  if (ta < 0) | (tb < 0)
    echo "rx_back_start: no clk250 rise after 8 ns"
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
    meas tran va find v(qa$bit) at=15n
    meas tran vb find v(qb$bit) at=15n
    if abs(va - vb) > 0.6
      let differ = differ + 1
    end
  end
  * keep the figures as variables, since each run starts a new plot
  if $state = 1
    set word_clock_apart_ps = $&apart_ps
    set word_bits_apart = $&differ
  else
    set unreset_word_clock_apart_ps = $&apart_ps
    set unreset_word_bits_apart = $&differ
  end
  set start_failures = $&failures
end
echo "word_clock_apart_ps = $word_clock_apart_ps"
echo "word_bits_apart = $word_bits_apart"
echo "unreset_word_clock_apart_ps = $unreset_word_clock_apart_ps"
echo "unreset_word_bits_apart = $unreset_word_bits_apart"
echo "start_failures = $start_failures"
.endc
.end
