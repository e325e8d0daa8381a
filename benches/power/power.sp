saulane slice power, one data lane with Valid, Track and the forwarded clock
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice
.include zcal_codes.spice
.include levels/serializer.spice
.include levels/tx_driver.spice
.include levels/tx_lane.spice
.include levels/tx_clock.spice
.include levels/rx_data.spice
.include levels/rx_clock.spice
.include levels/rx_back.spice
.include channel/stripline.spice
.include benches/match/prbs_words.spice

* Mode, 0 for mission data and 1 for idle, and the slice logic's enables in that mode
.param idle=0
.include power_enables_active.spice
vidle idle_flag 0 {idle}
ridle idle_flag 0 1k

* Supplies, one per part
vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd}
vckt vdd_ckt 0 {vdd}
vckr vdd_ckr 0 {vdd}
vvtx vdd_vtx 0 {vdd}
vvrx vdd_vrx 0 {vdd}
vttx vdd_ttx 0 {vdd}
vtrx vdd_trx 0 {vdd}
vbench vdd_bench 0 {vdd}
vterm vterm 0 {vdd/2}

* Quadrature 1 GHz clocks through 50 ohm, 30 ps edges
* Both keep running in idle, because the TX logic's word clock comes from the divider.
vclk0 clk0s 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
rclk0 clk0s clk0 50
vclk90 clk90s 0 pulse(0 {vdd} 0.75n 30p 30p 470p 1n)
rclk90 clk90s clk90 50

* Static controls through 1 kohm
* The Track lane's launch select and the Valid RX enable have no signal in the logic.
vmission mission_s 0 {vdd*tx_train}
rtrain_d mission_s train_d 1k
rtrain_v mission_s train_v 1k
vtrack track_s 0 {vdd}
rtrain_t track_s train_t 1k
ven en_s 0 {vdd*rx_lanes_on}
ren en_s en_d 1k
von on_s 0 {vdd}
ron on_s en_v 1k
ren_t en_s en_t 1k
vpark park_s 0 {vdd*tx_clock_park}
rpark park_s park 1k

* Impedance codes
vpu0 pu0s 0 {vdd*(pucode-2*floor(pucode/2))}
vpu1 pu1s 0 {vdd*(floor(pucode/2)-2*floor(pucode/4))}
vpu2 pu2s 0 {vdd*(floor(pucode/4)-2*floor(pucode/8))}
vpu3 pu3s 0 {vdd*(floor(pucode/8)-2*floor(pucode/16))}
vpu4 pu4s 0 {vdd*floor(pucode/16)}
vpd0 pd0s 0 {vdd*(pdcode-2*floor(pdcode/2))}
vpd1 pd1s 0 {vdd*(floor(pdcode/2)-2*floor(pdcode/4))}
vpd2 pd2s 0 {vdd*(floor(pdcode/4)-2*floor(pdcode/8))}
vpd3 pd3s 0 {vdd*(floor(pdcode/8)-2*floor(pdcode/16))}
vpd4 pd4s 0 {vdd*floor(pdcode/16)}
rpu0 pu0s pu0 1k
rpu1 pu1s pu1 1k
rpu2 pu2s pu2 1k
rpu3 pu3s pu3 1k
rpu4 pu4s pu4 1k
rpd0 pd0s pd0 1k
rpd1 pd1s pd1 1k
rpd2 pd2s pd2 1k
rpd3 pd3s pd3 1k
rpd4 pd4s pd4 1k

* Deskew code 16, units 1 to 16 on
vdeskew on_code 0 {vdd}
rdeskew on_code t_on 1k
vdeskew_off off_code 0 0
rdeskew_off off_code t_off 1k

* Data lane words, PRBS7 from the bench logic on clk250, held in reset and low while quiet
vrst rsts 0 pwl(0 0 1n 0 1.05n {vdd*(1-tx_lanes_quiet)})
rrst rsts rstb 1k
xwords clk250 rstb 0 d0 d1 d2 d3 d4 d5 d6 d7 vdd_bench 0 prbs_words

* Valid words at the level of every bit of the logic's Valid word
vvalid vs 0 {vdd*tx_lane_word_valid}
rvalid vs v_in 200

* Track words, 1010 on every word and low in idle, so its pad is still while its RX is off
* The logic keeps sending 1010 on Track in idle, but the deck holds it low by its own mode (track_idle_power).
vtrack_one ts1 0 {vdd*(1-idle)}
rtrack_one ts1 t_one 200
vtrack_zero ts0 0 0
rtrack_zero ts0 t_zero 200

* Forwarded clock TX and divider
xclock clk0 clk90 park pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txckp txckn
+ c500 c500b c250 c250b clk250 clk125 vdd_ckt 0 tx_clock

* Logic clock load, a bridge
* The bench logic's flops stand for the logic on clk250.
cl125 clk125 0 10f

* Data lane TX
xlane_d d0 d1 d2 d3 d4 d5 d6 d7 clk0 clk90 c500 c500b c250 c250b train_d
+ pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txd vdd_tx 0 tx_lane

* Valid lane TX
xlane_v v_in v_in v_in v_in v_in v_in v_in v_in clk0 clk90 c500 c500b c250 c250b train_v
+ pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txv vdd_vtx 0 tx_lane

* Track lane TX, select held on 90 degrees
xlane_t t_one t_zero t_one t_zero t_one t_zero t_one t_zero clk0 clk90 c500 c500b c250 c250b train_t
+ pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txt vdd_ttx 0 tx_lane

* Channels
* Valid and Track run beside the data lane, so they also stand in as its switching neighbours.
xchd txv txd txt rxv rxd rxt 0 stripline3
xchc ckq1 txckp txckn ckq2 ckq1_far rxckp rxckn ckq2_far 0 stripline4
rq1 ckq1 vterm 50
rq2 ckq1_far vterm 50
rq3 ckq2 vterm 50
rq4 ckq2_far vterm 50

* Forwarded clock RX
* The data lane is on the spine's far leaves (lane 0) and Valid and Track on the leaves beside the tap
* (lanes 8 and 9). The other 15 lanes' clock pins are load cells on the clock supply.
xrxc rxckp rxckn sckp ckp1 ckp2 ckp3 ckp4 ckp5 ckp6 ckp7 sckpv sckpt ckp10 ckp11 ckp12 ckp13 ckp14 ckp15 ckp16 ckp17
+ sckn ckn1 ckn2 ckn3 ckn4 ckn5 ckn6 ckn7 scknv scknt ckn10 ckn11 ckn12 ckn13 ckn14 ckn15 ckn16 ckn17 vdd_ckr vdd_ckr 0 rx_clock_slice
xloadp1 ckp1 vdd_ckr 0 clock_load
xloadn1 ckn1 vdd_ckr 0 clock_load
xloadp2 ckp2 vdd_ckr 0 clock_load
xloadn2 ckn2 vdd_ckr 0 clock_load
xloadp3 ckp3 vdd_ckr 0 clock_load
xloadn3 ckn3 vdd_ckr 0 clock_load
xloadp4 ckp4 vdd_ckr 0 clock_load
xloadn4 ckn4 vdd_ckr 0 clock_load
xloadp5 ckp5 vdd_ckr 0 clock_load
xloadn5 ckn5 vdd_ckr 0 clock_load
xloadp6 ckp6 vdd_ckr 0 clock_load
xloadn6 ckn6 vdd_ckr 0 clock_load
xloadp7 ckp7 vdd_ckr 0 clock_load
xloadn7 ckn7 vdd_ckr 0 clock_load
xloadp10 ckp10 vdd_ckr 0 clock_load
xloadn10 ckn10 vdd_ckr 0 clock_load
xloadp11 ckp11 vdd_ckr 0 clock_load
xloadn11 ckn11 vdd_ckr 0 clock_load
xloadp12 ckp12 vdd_ckr 0 clock_load
xloadn12 ckn12 vdd_ckr 0 clock_load
xloadp13 ckp13 vdd_ckr 0 clock_load
xloadn13 ckn13 vdd_ckr 0 clock_load
xloadp14 ckp14 vdd_ckr 0 clock_load
xloadn14 ckn14 vdd_ckr 0 clock_load
xloadp15 ckp15 vdd_ckr 0 clock_load
xloadn15 ckn15 vdd_ckr 0 clock_load
xloadp16 ckp16 vdd_ckr 0 clock_load
xloadn16 ckn16 vdd_ckr 0 clock_load
xloadp17 ckp17 vdd_ckr 0 clock_load
xloadn17 ckn17 vdd_ckr 0 clock_load

* Receive divider reset, released before the first forwarded-clock edge reaches the leaves
vrxrst rxrst_src 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
rrxrst rxrst_src rxrst 1k

* Data lane RX, off in idle
xrxd rxd en_d t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on
+ t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off sd vdd_rx 0 rx_data
xrbd sd sckp sckn rxrst od0 od1 od2 od3 od4 od5 od6 od7 oclk_d vdd_rx 0 rx_back

* Valid lane RX, always on
xrxv rxv en_v t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on
+ t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off sv vdd_vrx 0 rx_data
xrbv sv sckpv scknv rxrst ov0 ov1 ov2 ov3 ov4 ov5 ov6 ov7 oclk_v vdd_vrx 0 rx_back

* Track lane RX, off in idle like the data lanes
xrxt rxt en_t t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on
+ t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off st vdd_trx 0 rx_data
xrbt st sckpt scknt rxrst ot0 ot1 ot2 ot3 ot4 ot5 ot6 ot7 oclk_t vdd_trx 0 rx_back

* Logic loads on the RX words, one flop input and wire per bit
cod0 od0 0 5f
cod1 od1 0 5f
cod2 od2 0 5f
cod3 od3 0 5f
cod4 od4 0 5f
cod5 od5 0 5f
cod6 od6 0 5f
cod7 od7 0 5f
cov0 ov0 0 5f
cov1 ov1 0 5f
cov2 ov2 0 5f
cov3 ov3 0 5f
cov4 ov4 0 5f
cov5 ov5 0 5f
cov6 ov6 0 5f
cov7 ov7 0 5f
cot0 ot0 0 5f
cot1 ot1 0 5f
cot2 ot2 0 5f
cot3 ot3 0 5f
cot4 ot4 0 5f
cot5 ot5 0 5f
cot6 ot6 0 5f
cot7 ot7 0 5f
* bridge and logic clock tree estimate
cclk_d oclk_d 0 20f
cclk_v oclk_v 0 20f
cclk_t oclk_t 0 20f

* Divider start state
.ic v(xclock.xdiv.m1x)={vdd} v(xclock.xdiv.s1x)=0 v(xclock.xdiv.m2x)={vdd} v(xclock.xdiv.s2x)=0 v(xclock.xdiv.m3x)={vdd} v(xclock.xdiv.s3x)=0

* Sparse 1.3 factoring
* Under KLU the idle run's transient operating point failed in one CI run (NaN in the RX back ends and
* a timestep too small at a clock pad's diode), while by hand the same deck got past its operating point.
* Stop just after the window's end, the sixth clk250 rise at 22.72 ns at typical, the power rows' one corner
.tran 20p 23n

.control
set num_threads=1
echo "power: transient"
run

* Supply and mode
let vsupply = 0
meas tran vsupply avg v(vdd_tx) from=1n to=2n
let idle_level = -1
meas tran idle_level avg v(idle_flag) from=1n to=2n
let park_level = -1
meas tran park_level avg v(park) from=1n to=2n
if vsupply < 1 | idle_level < 0 | park_level < 0
  echo "power: no supply or mode"
  quit 1
end
let half = vsupply / 2

* Check that the mode and the logic's clock park agree
if (idle_level > 0.5) <> (park_level > half)
  echo "power: the mode and the logic's clock park disagree, mode $&idle_level and park $&park_level V"
  quit 1
end

* Average over three words, from the third to the sixth clk250 rise
let tfrom = -1
meas tran tfrom when v(clk250)=$&half rise=3
let tto = -1
meas tran tto when v(clk250)=$&half rise=6
if tfrom < 0 | tto < 0
  echo "power: fewer than six clk250 rises"
  quit 1
end

* Average each supply
* Start every current at 1 A, which no supply here delivers, so a failed measure shows.
let i_lane_tx = 1
meas tran i_lane_tx avg i(vtx) from=$&tfrom to=$&tto
let i_lane_rx = 1
meas tran i_lane_rx avg i(vrx) from=$&tfrom to=$&tto
let i_clock_tx = 1
meas tran i_clock_tx avg i(vckt) from=$&tfrom to=$&tto
let i_clock_rx = 1
meas tran i_clock_rx avg i(vckr) from=$&tfrom to=$&tto
let i_valid_tx = 1
meas tran i_valid_tx avg i(vvtx) from=$&tfrom to=$&tto
let i_valid_rx = 1
meas tran i_valid_rx avg i(vvrx) from=$&tfrom to=$&tto
let i_track_tx = 1
meas tran i_track_tx avg i(vttx) from=$&tfrom to=$&tto
let i_track_rx = 1
meas tran i_track_rx avg i(vtrx) from=$&tfrom to=$&tto

* Check the measures
let failed = 0
foreach name i_lane_tx i_lane_rx i_clock_tx i_clock_rx i_valid_tx i_valid_rx i_track_tx i_track_rx
  if $name > 0.5
    echo "power: no average for $name"
    let failed = failed + 1
  end
end
if failed > 0
  echo "power: $&failed measures failed"
  quit 1
end

* Convert to milliwatts
let lane_tx = -i_lane_tx * vsupply * 1000
let lane_rx = -i_lane_rx * vsupply * 1000
let clock_tx = -i_clock_tx * vsupply * 1000
let clock_rx = -i_clock_rx * vsupply * 1000
let valid = -(i_valid_tx + i_valid_rx) * vsupply * 1000
let track = -(i_track_tx + i_track_rx) * vsupply * 1000
let lane = lane_tx + lane_rx
let clock = clock_tx + clock_rx
let shared = clock + valid + track
let slice = 16 * lane + shared
echo "power: lane TX $&lane_tx mW, lane RX $&lane_rx mW, clock TX $&clock_tx mW, clock RX $&clock_rx mW"
echo "power: Valid $&valid mW, Track $&track mW"

* Read the data pad's swing and the clock legs' difference in the window
let data_high = -1
meas tran data_high max v(txd) from=$&tfrom to=$&tto
let data_low = -1
meas tran data_low min v(txd) from=$&tfrom to=$&tto
let data_swing = data_high - data_low
let tmid = (tfrom + tto) / 2
let clock_apart = abs(v(txckp) - v(txckn))
let clock_difference = -1
meas tran clock_difference max clock_apart from=$&tmid to=$&tto

* Check for a toggling lane and clock when active, a still lane and parked clock in idle
if idle_level < 0.5
  if data_swing < 0.3 | clock_difference < 0.3
    echo "power: no data or no clock at the TX pads"
    quit 1
  end
  let last_edge = -1
  meas tran last_edge when v(txd)=$&half cross=last
  let edges = 0
  let tnext = tfrom
  while tnext < min(tto, last_edge)
    let tedge = -1
    meas tran tedge when v(txd)=$&half td=$&tnext cross=1
    if tedge < 0 | tedge > tto
      break
    end
    let edges = edges + 1
    let tnext = tedge + 100p
  end
  echo "power: $&edges data edges at the TX pad in the window"
else
  if data_swing > 0.05 | clock_difference < 0 | clock_difference > 0.05
    echo "power: a moving data pad or a clock leg apart from the other in idle"
    quit 1
  end
end

* Report the mode's figures
* One lane at 2 Gb/s, so mW over 2 gives pJ/bit.
if idle_level > 0.5
  let park_mv = clock_difference * 1000
  echo "slice_idle_mw = $&slice"
  echo "clock_idle_mw = $&clock"
  echo "park_difference_mv = $&park_mv"
else
  let energy = (lane + shared / 16) / 2
  echo "lane_mw = $&lane"
  echo "clock_mw = $&clock"
  echo "shared_mw = $&shared"
  echo "slice_active_mw = $&slice"
  echo "energy_pj_per_bit = $&energy"
end
.endc
.end
