saulane drift, clock against data at the sampler inputs
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice
.include levels/serializer.spice
.include levels/tx_driver.spice
.include levels/tx_lane.spice
.include levels/tx_clock.spice
.include levels/tx_slice.spice
.include levels/rx_data.spice
.include levels/rx_clock.spice
.include channel/stripline.spice

* Supply and temperature of this point
* These replace the corner's own .temp and vdd, and keep its process.
.temp @TEMP@
.param vdd=@VDD@

* Supply
vdd vdd 0 {vdd}

* Bench clocks, 1 GHz at 0 and 90 degrees through 50 ohm
vclk0 clk0_src 0 pulse(0 {vdd} 0 30p 30p 470p 1n)
rclk0 clk0_src clk0 50
vclk90 clk90_src 0 pulse(0 {vdd} 250p 30p 30p 470p 1n)
rclk90 clk90_src clk90 50

* Word 11001100 through 200 ohm
* Every word is the same, so the launch flops see no data edge and their
* capture time against clk250 cannot move the result at any supply.
vd0 d_src0 0 pwl(0 0 100p 0 150p {vdd})
vd1 d_src1 0 pwl(0 0 100p 0 150p {vdd})
vd2 d_src2 0 0
vd3 d_src3 0 0
vd4 d_src4 0 pwl(0 0 100p 0 150p {vdd})
vd5 d_src5 0 pwl(0 0 100p 0 150p {vdd})
vd6 d_src6 0 0
vd7 d_src7 0 0
rd0 d_src0 d0 200
rd1 d_src1 d1 200
rd2 d_src2 d2 200
rd3 d_src3 d3 200
rd4 d_src4 d4 200
rd5 d_src5 d5 200
rd6 d_src6 d6 200
rd7 d_src7 d7 200

* TX slice, mission mode
* The codes are calibrated once at the corner and held at every point.
* Start with the negative clock leg's park latch holding park, so that the operating point has both legs
* low. With one leg high, the lines' slowest skin branch (57 nH across 11 ohm, 5.5 ns in the loop) held
* about 5 mA, and as it let go the ckp edge moved by 51 ps, still 7 ps at 12 ns. The latch opens on the
* first seln pulse, about 1 ns in, and the clock runs from then on.
.ic v(xtx.xclock.runn)=0
xtx d0 d1 d2 d3 d4 d5 d6 d7 clk0 clk90 0 @PU@ @PD@ txd txckp txckn tclk250 tclk125 vdd 0 tx_slice

* Logic clock loads, a flop clock pin and a bridge
ctclk250 tclk250 0 10f
ctclk125 tclk125 0 10f

* Quiet neighbours, held low by 30 ohm drivers and terminated like the lane
rnb1 nb1 0 30
rnb2 nb2 0 30
xpnb1 nb1 vdd 0 pad
xpnb2 nb2 vdd 0 pad
xpfb1 nb1_far vdd 0 pad
xpfb2 nb2_far vdd 0 pad
rtu1 vdd nb1_far 100
rtd1 nb1_far 0 100
rtu2 vdd nb2_far 100
rtd2 nb2_far 0 100

* Data channel, victim in the middle
xchd nb1 txd nb2 nb1_far rxd nb2_far 0 stripline3

* Clock channel, the pair between two quiet lines
xchc ckq1 txckp txckn ckq2 ckq1_far rxckp rxckn ckq2_far 0 stripline4
rqu1 vdd ckq1 100
rqd1 ckq1 0 100
rqu2 vdd ckq1_far 100
rqd2 ckq1_far 0 100
rqu3 vdd ckq2 100
rqd3 ckq2 0 100
rqu4 vdd ckq2_far 100
rqd4 ckq2_far 0 100

* RX paths at deskew code @CODE@
xrxd rxd vdd @DESKEW@ sdata vdd 0 rx_data
xrxc rxckp rxckn sckp sckn vdd 0 rx_clock

* Samplers and decision latches
xse sdata sckp vdd evenp evenn vdd 0 sampler
xso sdata sckn vdd oddp oddn vdd 0 sampler
xle evenn evenp even evenb vdd 0 sr_latch
xlo oddn oddp odd oddb vdd 0 sr_latch
cw1 sdata 0 {wire_scale*5f}
cw2 sckp 0 {wire_scale*8f}
cw3 sckn 0 {wire_scale*8f}
cw4 even 0 {wire_scale*4f}
cw5 odd 0 {wire_scale*4f}
cw6 evenb 0 {wire_scale*1f}
cw7 oddb 0 {wire_scale*1f}

* Clock pins of the divider and deserialiser
* The rest of the back end is left out because its flops double the run time and
* load neither the data nor the clock legs beyond these input inverters.
* 0.5 um and 1 um: the rx_divider clock inverter on ckp
xmdn divb sckp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xmdp divb sckp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 0.3 um and 0.5 um: the deserialiser's delay chain input on ckp
xmpn despb sckp 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpp despb sckp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* 0.5 um and 1 um: the retiming latch clock inverter on ckn
xmrn retb sckn 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrp retb sckn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 0.3 um and 0.5 um: the deserialiser's delay chain input on ckn
xmnn desnb sckn 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnp desnb sckn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* 2 fF: each inverter's next gate
cdivb divb 0 2f
cdespb despb 0 2f
cretb retb 0 2f
cdesnb desnb 0 2f

* Factor with KLU. At slow and -40 C the default solver spent two thirds of the run
* factoring the 6,600 equations of the channel ladders, and KLU cuts that run to a third.
.options klu
.tran 1p 24.1n 0 10p

.control
set num_threads=1
save v(vdd) v(txd) v(txckp) v(txckn) v(sdata) v(sckp)
echo "drift: @VDD@ V, @TEMP@ C, deskew code @CODE@"
run

* Reference level
let vsupply = -1
meas tran vsupply avg v(vdd) from=1n to=2n
let half = vsupply / 2
let failed = 0
if vsupply < 0
  let failed = 1
end

* Time every data edge at the sampler to the next ckp rise
* Look for the rise from 250 ps before the edge, so that a data edge which
* passes the clock at code 31 reads as a small negative delay, not a whole period.
* Stop looking 1.9 ns before the end, which leaves room for the next edge and its clock.
let most = 40
let delays = vector(most) * 0
let rising = vector(most) * 0
let times = vector(most) * 0
let count = 0
let tnext = 2n
let tlast = 24.1n - 1.9n
while (count < most) & (tnext < tlast)
  let tedge = -1
  meas tran tedge when v(sdata)=half td=$&tnext cross=1
  if tedge < 0
    let failed = 1
    break
  end
  let vafter = -1
  let tafter = tedge + 20p
  meas tran vafter find v(sdata) at=$&tafter
  let tclock = -1
  let tlook = tedge - 250p
  meas tran tclock when v(sckp)=half td=$&tlook rise=1
  if (tclock < 0) | (vafter < 0)
    let failed = 1
    break
  end
  let delays[count] = tclock - tedge
  let times[count] = tedge
  if vafter > half
    let rising[count] = 1
  end
  let edge_ns = tedge / 1n
  let edge_ps = delays[count] / 1p
  if vafter > half
    echo "drift: edge $&count rises at $&edge_ns ns, $&edge_ps ps"
  else
    echo "drift: edge $&count falls at $&edge_ns ns, $&edge_ps ps"
  end
  let tnext = tedge + 100p
  let count = count + 1
end

* Average the last five edges, and the five before them for the settling check
* The data line sits high until the serialiser's first word at about 6.7 ns, and the same skin
* branch then moves its mean at the RX pad for another 20 ns. At slow and -40 C that still moves
* rises and falls by about 8 ps at 18 ns, in opposite directions, so the outer edges of the window
* weigh half and both kinds are centred on the same time. Falls move a little more than rises,
* which left 0.5 ps in the average at 1.20 V against a 40 ns run.
let last = count - 1
let first = count - 5
let earlier = 0
let window = 0
let rise_sum = 0
let fall_sum = 0
let spread_min = 1
let spread_max = -1
if (count < 6) | (last < 0)
  let failed = 1
else
  if times[first - 1] < 12n
    let failed = 1
  end
  let index = 0
  while index < 5
    let weight = 1
    if (index = 0) | (index = 4)
      let weight = 0.5
    end
    let later = delays[first + index]
    let before = delays[first - 1 + index]
    let window = window + weight * later / 4
    let earlier = earlier + weight * before / 4
    if rising[first + index] > 0
      let rise_sum = rise_sum + weight * later / 2
    else
      let fall_sum = fall_sum + weight * later / 2
    end
    if later < spread_min
      let spread_min = later
    end
    if later > spread_max
      let spread_max = later
    end
    let index = index + 1
  end
end
let settling_ps = (window - earlier) / 1p
if abs(settling_ps) > 1
  let failed = 1
end

* Time every data edge at the TX pad to the next clock crossing
let launch_sum = 0
let launches = 0
let tnext = 13.9n
while launches < 4
  let tedge = -1
  meas tran tedge when v(txd)=half td=$&tnext cross=1
  if tedge < 0
    let failed = 1
    break
  end
  let tclock = -1
  meas tran tclock when v(txckp)=half td=$&tedge cross=1
  if tclock < 0
    let failed = 1
    break
  end
  let launch_sum = launch_sum + tclock - tedge
  let launches = launches + 1
  let tnext = tedge + 100p
end

* Report
if failed > 0
  echo "drift: a measurement failed, $&count edges at the sampler, window moved $&settling_ps ps"
else
  let delay_ps = window / 1p
  let delay_rise_ps = rise_sum / 1p
  let delay_fall_ps = fall_sum / 1p
  let delay_spread_ps = (spread_max - spread_min) / 1p
  let launch_ps = launch_sum / launches / 1p
  let window_ns = times[first] / 1n
  echo "delay_ps = $&delay_ps"
  echo "delay_rise_ps = $&delay_rise_ps"
  echo "delay_fall_ps = $&delay_fall_ps"
  echo "delay_spread_ps = $&delay_spread_ps"
  echo "settling_ps = $&settling_ps"
  echo "window_ns = $&window_ns"
  echo "launch_ps = $&launch_ps"
  echo "edges = 5"
end
echo "failed_measures = $&failed"
.endc
.end
