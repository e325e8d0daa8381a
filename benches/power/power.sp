saulane slice power, one data lane with Valid, Track and the forwarded clock
.include header.spice
.include cells.spice
.include stdcell.spice
.include levels/params.spice
.include levels/serializer.spice
.include levels/tx_driver.spice
.include levels/rx_data.spice
.include levels/rx_clock.spice
.include levels/rx_back.spice
.include channel/stripline.spice

* Mode, 0 for mission data and 1 for idle
.param idle=0
.param active={1-idle}
vidle idle_flag 0 {idle}
ridle idle_flag 0 1k

* Codes nearest 30 ohm at each corner, keyed on the supply
.param pucode={vdd < 1.17 ? 24 : (vdd > 1.23 ? 9 : 16)}
.param pdcode={vdd < 1.17 ? 22 : (vdd > 1.23 ? 9 : 14)}

* Word timing
* The divider starts in a fixed phase, so the words move 100 ps after each clk250 rise at every corner.
.param tword={vdd < 1.17 ? 2.94n : (vdd > 1.23 ? 2.545n : 2.707n)}
.param dhigh={vdd*active}

* Supplies, one per part
vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd}
vckt vdd_ckt 0 {vdd}
vckr vdd_ckr 0 {vdd}
vvtx vdd_vtx 0 {vdd}
vvrx vdd_vrx 0 {vdd}
vttx vdd_ttx 0 {vdd}
vtrx vdd_trx 0 {vdd}
vterm vterm 0 {vdd/2}

* Quadrature 1 GHz clocks through 50 ohm, 30 ps edges
* In idle the 90 degree clock is parked high, which holds txckp high and txckn low.
vclk0 clk0s 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
rclk0 clk0s clk0 50
vclk90 clk90s 0 pulse({vdd*idle} {vdd} 0.75n 30p 30p 470p 1n)
rclk90 clk90s clk90 50

* Static controls through 1 kohm
vmission mission_s 0 0
rtrain_d mission_s train_d 1k
rtrain_v mission_s train_v 1k
vtrack track_s 0 {vdd}
rtrain_t track_s train_t 1k
ven en_s 0 {vdd*active}
ren en_s en_d 1k
von on_s 0 {vdd}
ron on_s en_v 1k
ren_t en_s en_t 1k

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

* Data lane words, PRBS7 (x^7 + x^6 + 1) from bit 24 after the all-ones seed, d0 first, held low in idle
vd0 ds0 0 pwl(0 0 {tword+4e-9} 0 {tword+4e-9+50e-12} {dhigh} {tword+8e-9} {dhigh} {tword+8e-9+50e-12} 0 {tword+12e-9} 0 {tword+12e-9+50e-12} {dhigh} {tword+20e-9} {dhigh} {tword+20e-9+50e-12} 0)
vd1 ds1 0 pwl(0 0 {tword} 0 {tword+50e-12} {dhigh} {tword+20e-9} {dhigh} {tword+20e-9+50e-12} 0)
vd2 ds2 0 pwl(0 0 {tword+4e-9} 0 {tword+4e-9+50e-12} {dhigh} {tword+8e-9} {dhigh} {tword+8e-9+50e-12} 0 {tword+16e-9} 0 {tword+16e-9+50e-12} {dhigh} {tword+20e-9} {dhigh} {tword+20e-9+50e-12} 0)
vd3 ds3 0 pwl(0 0 {tword} 0 {tword+50e-12} {dhigh} {tword+4e-9} {dhigh} {tword+4e-9+50e-12} 0 {tword+8e-9} 0 {tword+8e-9+50e-12} {dhigh})
vd4 ds4 0 pwl(0 0 {tword+8e-9} 0 {tword+8e-9+50e-12} {dhigh} {tword+12e-9} {dhigh} {tword+12e-9+50e-12} 0 {tword+16e-9} 0 {tword+16e-9+50e-12} {dhigh})
vd5 ds5 0 pwl(0 0 {tword+4e-9} 0 {tword+4e-9+50e-12} {dhigh} {tword+8e-9} {dhigh} {tword+8e-9+50e-12} 0 {tword+12e-9} 0 {tword+12e-9+50e-12} {dhigh} {tword+16e-9} {dhigh} {tword+16e-9+50e-12} 0 {tword+20e-9} 0 {tword+20e-9+50e-12} {dhigh})
vd6 ds6 0 pwl(0 0 {tword+16e-9} 0 {tword+16e-9+50e-12} {dhigh} {tword+20e-9} {dhigh} {tword+20e-9+50e-12} 0)
vd7 ds7 0 pwl(0 0 {tword} 0 {tword+50e-12} {dhigh} {tword+4e-9} {dhigh} {tword+4e-9+50e-12} 0 {tword+8e-9} 0 {tword+8e-9+50e-12} {dhigh} {tword+12e-9} {dhigh} {tword+12e-9+50e-12} 0)
rd0 ds0 d0 200
rd1 ds1 d1 200
rd2 ds2 d2 200
rd3 ds3 d3 200
rd4 ds4 d4 200
rd5 ds5 d5 200
rd6 ds6 d6 200
rd7 ds7 d7 200

* Valid words, all high in mission mode and all low in idle
vvalid vs 0 {dhigh}
rvalid vs v_in 200

* Track words, 1010 on every word
vtrack_one ts1 0 {vdd}
rtrack_one ts1 t_one 200
vtrack_zero ts0 0 0
rtrack_zero ts0 t_zero 200

* Forwarded clock TX and divider
* buf_4: edges near 30 ps into one select or the divider input
xbclkdiv clkdiv clk0 vdd_ckt 0 sg13g2_buf_4
xbclkp clk90p clk90 vdd_ckt 0 sg13g2_buf_4
xbclkn clk90n clk90 vdd_ckt 0 sg13g2_buf_4
cw1 clkdiv 0 {wire_scale*6f}
cw2 clk90p 0 {wire_scale*6f}
cw3 clk90n 0 {wire_scale*6f}
xdiv clkdiv c500 c500b c250 c250b c125 c125b vdd_ckt 0 tx_divider
* buf_2: a flop clock pin or two and a 10 fF bridge
xbclk250 clk250 c250 vdd_ckt 0 sg13g2_buf_2
xbclk125 clk125 c125 vdd_ckt 0 sg13g2_buf_2
cw4 c500 0 {wire_scale*10f}
cw5 c500b 0 {wire_scale*10f}
cw6 c250 0 {wire_scale*15f}
cw7 c250b 0 {wire_scale*15f}
cw8 c125 0 {wire_scale*4f}
xselp 0 clk90p vdd_ckt selp selpb vdd_ckt 0 tx_clock_select
xmuxp vdd_ckt 0 selp selpb ckp vdd_ckt 0 tx_mux2
xdump 0 selp selpb nc_p vdd_ckt 0 tx_latch
xdrvp ckp pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txckp vdd_ckt 0 tx_driver
xpadp txckp vdd_ckt 0 pad
cw9 selp 0 {wire_scale*4f}
cw10 selpb 0 {wire_scale*4f}
cw11 ckp 0 {wire_scale*4f}
xseln 0 clk90n vdd_ckt seln selnb vdd_ckt 0 tx_clock_select
xmuxn 0 vdd_ckt seln selnb ckn vdd_ckt 0 tx_mux2
xdumn 0 seln selnb nc_n vdd_ckt 0 tx_latch
xdrvn ckn pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txckn vdd_ckt 0 tx_driver
xpadn txckn vdd_ckt 0 pad
cw12 seln 0 {wire_scale*4f}
cw13 selnb 0 {wire_scale*4f}
cw14 ckn 0 {wire_scale*4f}

* Logic clock loads, a flop clock pin and a bridge
cl250 clk250 0 10f
cl125 clk125 0 10f

* Data lane TX
* Each lane has its own pair of clock buffers, so they count in the lane.
* buf_4: edges near 30 ps into one select or the divider input
xbclk0_d clk0_d clk0 vdd_tx 0 sg13g2_buf_4
xbclk90_d clk90_d clk90 vdd_tx 0 sg13g2_buf_4
cw15 clk0_d 0 {wire_scale*6f}
cw16 clk90_d 0 {wire_scale*6f}
* dfrbpq_1: the smallest kit flop, each drives one latch or mux input
xff0 q0 c250b d0 vdd_tx vdd_tx 0 sg13g2_dfrbpq_1
xff1 q1 c250b d1 vdd_tx vdd_tx 0 sg13g2_dfrbpq_1
xff2 q2 c250b d2 vdd_tx vdd_tx 0 sg13g2_dfrbpq_1
xff3 q3 c250b d3 vdd_tx vdd_tx 0 sg13g2_dfrbpq_1
xff4 q4 c250b d4 vdd_tx vdd_tx 0 sg13g2_dfrbpq_1
xff5 q5 c250b d5 vdd_tx vdd_tx 0 sg13g2_dfrbpq_1
xff6 q6 c250b d6 vdd_tx vdd_tx 0 sg13g2_dfrbpq_1
xff7 q7 c250b d7 vdd_tx vdd_tx 0 sg13g2_dfrbpq_1
xser_d q0 q1 q2 q3 q4 q5 q6 q7 c500 c500b c250 c250b clk0_d clk90_d train_d serial_d vdd_tx 0 serializer
xdrv_d serial_d pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txd vdd_tx 0 tx_driver
xpad_d txd vdd_tx 0 pad
cw17 serial_d 0 {wire_scale*4f}

* Valid lane TX
* buf_4: edges near 30 ps into one select or the divider input
xbclk0_v clk0_v clk0 vdd_vtx 0 sg13g2_buf_4
xbclk90_v clk90_v clk90 vdd_vtx 0 sg13g2_buf_4
cw18 clk0_v 0 {wire_scale*6f}
cw19 clk90_v 0 {wire_scale*6f}
* dfrbpq_1: the smallest kit flop, each drives one latch or mux input
xffv0 qv0 c250b v_in vdd_vtx vdd_vtx 0 sg13g2_dfrbpq_1
xffv1 qv1 c250b v_in vdd_vtx vdd_vtx 0 sg13g2_dfrbpq_1
xffv2 qv2 c250b v_in vdd_vtx vdd_vtx 0 sg13g2_dfrbpq_1
xffv3 qv3 c250b v_in vdd_vtx vdd_vtx 0 sg13g2_dfrbpq_1
xffv4 qv4 c250b v_in vdd_vtx vdd_vtx 0 sg13g2_dfrbpq_1
xffv5 qv5 c250b v_in vdd_vtx vdd_vtx 0 sg13g2_dfrbpq_1
xffv6 qv6 c250b v_in vdd_vtx vdd_vtx 0 sg13g2_dfrbpq_1
xffv7 qv7 c250b v_in vdd_vtx vdd_vtx 0 sg13g2_dfrbpq_1
xser_v qv0 qv1 qv2 qv3 qv4 qv5 qv6 qv7 c500 c500b c250 c250b clk0_v clk90_v train_v serial_v vdd_vtx 0 serializer
xdrv_v serial_v pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txv vdd_vtx 0 tx_driver
xpad_v txv vdd_vtx 0 pad
cw20 serial_v 0 {wire_scale*4f}

* Track lane TX, select held on 90 degrees
* buf_4: edges near 30 ps into one select or the divider input
xbclk0_t clk0_t clk0 vdd_ttx 0 sg13g2_buf_4
xbclk90_t clk90_t clk90 vdd_ttx 0 sg13g2_buf_4
cw21 clk0_t 0 {wire_scale*6f}
cw22 clk90_t 0 {wire_scale*6f}
* dfrbpq_1: the smallest kit flop, each drives one latch or mux input
xfft0 qt0 c250b t_one vdd_ttx vdd_ttx 0 sg13g2_dfrbpq_1
xfft1 qt1 c250b t_zero vdd_ttx vdd_ttx 0 sg13g2_dfrbpq_1
xfft2 qt2 c250b t_one vdd_ttx vdd_ttx 0 sg13g2_dfrbpq_1
xfft3 qt3 c250b t_zero vdd_ttx vdd_ttx 0 sg13g2_dfrbpq_1
xfft4 qt4 c250b t_one vdd_ttx vdd_ttx 0 sg13g2_dfrbpq_1
xfft5 qt5 c250b t_zero vdd_ttx vdd_ttx 0 sg13g2_dfrbpq_1
xfft6 qt6 c250b t_one vdd_ttx vdd_ttx 0 sg13g2_dfrbpq_1
xfft7 qt7 c250b t_zero vdd_ttx vdd_ttx 0 sg13g2_dfrbpq_1
xser_t qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 c500 c500b c250 c250b clk0_t clk90_t train_t serial_t vdd_ttx 0 serializer
xdrv_t serial_t pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 txt vdd_ttx 0 tx_driver
xpad_t txt vdd_ttx 0 pad
cw23 serial_t 0 {wire_scale*4f}

* Channels
* Valid and Track run beside the data lane, so they also stand in as its switching neighbours.
xchd txv txd txt rxv rxd rxt 0 stripline3
xchc txckp txckn ckq rxckp rxckn ckq_far 0 stripline3
rq1 ckq vterm 50
rq2 ckq_far vterm 50

* Forwarded clock RX
xrxc rxckp rxckn sckp sckn vdd_ckr 0 rx_clock

* Data lane RX, off in idle
xrxd rxd en_d t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on
+ t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off sd vdd_rx 0 rx_data
xrbd sd sckp sckn od0 od1 od2 od3 od4 od5 od6 od7 oclk_d vdd_rx 0 rx_back

* Valid lane RX, always on
xrxv rxv en_v t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on
+ t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off sv vdd_vrx 0 rx_data
xrbv sv sckp sckn ov0 ov1 ov2 ov3 ov4 ov5 ov6 ov7 oclk_v vdd_vrx 0 rx_back

* Track lane RX, off in idle like the data lanes
xrxt rxt en_t t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on t_on
+ t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off t_off st vdd_trx 0 rx_data
xrbt st sckp sckn ot0 ot1 ot2 ot3 ot4 ot5 ot6 ot7 oclk_t vdd_trx 0 rx_back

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
.ic v(xdiv.m1x)={vdd} v(xdiv.s1x)=0 v(xdiv.m2x)={vdd} v(xdiv.s2x)=0 v(xdiv.m3x)={vdd} v(xdiv.s3x)=0

* Average from 12 to 24 ns, three words of the pad bits 32 to 55 with 13 transitions and 12 ones
.tran 20p 24n

.control
set num_threads=1
echo "power: transient"
run

* Supply and mode
let vsupply = 0
meas tran vsupply avg v(vdd_tx) from=1n to=2n
let idle_level = -1
meas tran idle_level avg v(idle_flag) from=1n to=2n
if vsupply < 1 | idle_level < 0
  echo "power: no supply or mode"
  quit 1
end

* Average each supply
* Start every current at 1 A, which no supply here delivers, so a failed measure shows.
let i_lane_tx = 1
meas tran i_lane_tx avg i(vtx) from=12n to=24n
let i_lane_rx = 1
meas tran i_lane_rx avg i(vrx) from=12n to=24n
let i_clock_tx = 1
meas tran i_clock_tx avg i(vckt) from=12n to=24n
let i_clock_rx = 1
meas tran i_clock_rx avg i(vckr) from=12n to=24n
let i_valid_tx = 1
meas tran i_valid_tx avg i(vvtx) from=12n to=24n
let i_valid_rx = 1
meas tran i_valid_rx avg i(vvrx) from=12n to=24n
let i_track_tx = 1
meas tran i_track_tx avg i(vttx) from=12n to=24n
let i_track_rx = 1
meas tran i_track_rx avg i(vtrx) from=12n to=24n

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

* Check that the data lane toggles, eight pad edges at least in the window
if idle_level < 0.5
  let half = vsupply / 2
  let tedge = -1
  meas tran tedge when v(txd)=$&half td=12n cross=8
  if tedge < 12n | tedge > 24n
    echo "power: no data edges at the TX pad"
    quit 1
  end
end

* Report the mode's figures
* One lane at 2 Gb/s, so mW over 2 gives pJ/bit.
if idle_level > 0.5
  echo "slice_idle_mw = $&slice"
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
