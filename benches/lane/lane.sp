saulane lane, one data bit and the forwarded clock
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
.include levels/rx_back.spice
.include channel/stripline.spice
.include neighbours.spice

* Supply
vdd vdd 0 {vdd}

* Bench clocks, 1 GHz at 0 and 90 degrees through 50 ohm
vclk0 clk0_src 0 pulse(0 {vdd} 0 30p 30p 470p 1n)
rclk0 clk0_src clk0 50
vclk90 clk90_src 0 pulse(0 {vdd} 250p 30p 30p 470p 1n)
rclk90 clk90_src clk90 50

* Logic reset
* Release at 5.5 ns, after the receive divider's edge at 3.2 to 3.7 ns (4.5 ns at
* slow) and before the first PRBS word is registered near 7 ns. The RX word clock then
* takes the same phase at every corner, and the first PRBS word fills an RX word.
vrst rst_src 0 pwl(0 {vdd} 5.5n {vdd} 5.55n 0)
rrst rst_src rst 1k

* Deskew code, static rails through 1 kohm
rcode0 @CODE0@ code0 1k
rcode1 @CODE1@ code1 1k
rcode2 @CODE2@ code2 1k
rcode3 @CODE3@ code3 1k
rcode4 @CODE4@ code4 1k

* Logic in d_cosim, bridged through kit cells
abridge_in [tclk250 tclk125 rclk250 rst q7 q6 q5 q4 q3 q2 q1 q0 code4 code3 code2 code1 code0]
+ [d_tclk250 d_tclk125 d_rclk250 d_rst d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_code4 d_code3 d_code2 d_code1 d_code0] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
alogic [d_tclk250 d_tclk125 d_rclk250 d_rst d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_tx_word_clk d_tx_word15 d_tx_word14 d_tx_word13 d_tx_word12 d_tx_word11 d_tx_word10 d_tx_word9 d_tx_word8 d_tx_word7 d_tx_word6 d_tx_word5 d_tx_word4 d_tx_word3 d_tx_word2 d_tx_word1 d_tx_word0 d_tx_d7 d_tx_d6 d_tx_d5 d_tx_d4 d_tx_d3 d_tx_d2 d_tx_d1 d_tx_d0
+ d_rx_word_clk d_rx_word15 d_rx_word14 d_rx_word13 d_rx_word12 d_rx_word11 d_rx_word10 d_rx_word9 d_rx_word8 d_rx_word7 d_rx_word6 d_rx_word5 d_rx_word4 d_rx_word3 d_rx_word2 d_rx_word1 d_rx_word0
+ d_unit31 d_unit30 d_unit29 d_unit28 d_unit27 d_unit26 d_unit25 d_unit24 d_unit23 d_unit22 d_unit21 d_unit20 d_unit19 d_unit18 d_unit17 d_unit16 d_unit15 d_unit14 d_unit13 d_unit12 d_unit11 d_unit10 d_unit9 d_unit8 d_unit7 d_unit6 d_unit5 d_unit4 d_unit3 d_unit2 d_unit1] lane_logic
* The VVP path is relative to the run folder, because ngspice lowercases a path with capitals here
.model lane_logic d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=20p
abridge_txd [d_tx_d0 d_tx_d1 d_tx_d2 d_tx_d3 d_tx_d4 d_tx_d5 d_tx_d6 d_tx_d7] [tx_d_src0 tx_d_src1 tx_d_src2 tx_d_src3 tx_d_src4 tx_d_src5 tx_d_src6 tx_d_src7] bridge_out
abridge_words [d_tx_word_clk d_tx_word0 d_tx_word1 d_tx_word2 d_tx_word3 d_tx_word4 d_tx_word5 d_tx_word6 d_tx_word7 d_tx_word8 d_tx_word9 d_tx_word10 d_tx_word11 d_tx_word12 d_tx_word13 d_tx_word14 d_tx_word15 d_rx_word_clk d_rx_word0 d_rx_word1 d_rx_word2 d_rx_word3 d_rx_word4 d_rx_word5 d_rx_word6 d_rx_word7 d_rx_word8 d_rx_word9 d_rx_word10 d_rx_word11 d_rx_word12 d_rx_word13 d_rx_word14 d_rx_word15]
+ [tx_word_clk tx_word0 tx_word1 tx_word2 tx_word3 tx_word4 tx_word5 tx_word6 tx_word7 tx_word8 tx_word9 tx_word10 tx_word11 tx_word12 tx_word13 tx_word14 tx_word15 rx_word_clk rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word8 rx_word9 rx_word10 rx_word11 rx_word12 rx_word13 rx_word14 rx_word15] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)

* Deskew units into the RX data path through 200 ohm
abridge_units [d_unit1 d_unit2 d_unit3 d_unit4 d_unit5 d_unit6 d_unit7 d_unit8 d_unit9 d_unit10 d_unit11 d_unit12 d_unit13 d_unit14 d_unit15 d_unit16 d_unit17 d_unit18 d_unit19 d_unit20 d_unit21 d_unit22 d_unit23 d_unit24 d_unit25 d_unit26 d_unit27 d_unit28 d_unit29 d_unit30 d_unit31]
+ [unit_src1 unit_src2 unit_src3 unit_src4 unit_src5 unit_src6 unit_src7 unit_src8 unit_src9 unit_src10 unit_src11 unit_src12 unit_src13 unit_src14 unit_src15 unit_src16 unit_src17 unit_src18 unit_src19 unit_src20 unit_src21 unit_src22 unit_src23 unit_src24 unit_src25 unit_src26 unit_src27 unit_src28 unit_src29 unit_src30 unit_src31] bridge_out
runit1 unit_src1 unit1 200
runit2 unit_src2 unit2 200
runit3 unit_src3 unit3 200
runit4 unit_src4 unit4 200
runit5 unit_src5 unit5 200
runit6 unit_src6 unit6 200
runit7 unit_src7 unit7 200
runit8 unit_src8 unit8 200
runit9 unit_src9 unit9 200
runit10 unit_src10 unit10 200
runit11 unit_src11 unit11 200
runit12 unit_src12 unit12 200
runit13 unit_src13 unit13 200
runit14 unit_src14 unit14 200
runit15 unit_src15 unit15 200
runit16 unit_src16 unit16 200
runit17 unit_src17 unit17 200
runit18 unit_src18 unit18 200
runit19 unit_src19 unit19 200
runit20 unit_src20 unit20 200
runit21 unit_src21 unit21 200
runit22 unit_src22 unit22 200
runit23 unit_src23 unit23 200
runit24 unit_src24 unit24 200
runit25 unit_src25 unit25 200
runit26 unit_src26 unit26 200
runit27 unit_src27 unit27 200
runit28 unit_src28 unit28 200
runit29 unit_src29 unit29 200
runit30 unit_src30 unit30 200
runit31 unit_src31 unit31 200

* Logic into the TX launch flops through 200 ohm
rtxd0 tx_d_src0 d0 200
rtxd1 tx_d_src1 d1 200
rtxd2 tx_d_src2 d2 200
rtxd3 tx_d_src3 d3 200
rtxd4 tx_d_src4 d4 200
rtxd5 tx_d_src5 d5 200
rtxd6 tx_d_src6 d6 200
rtxd7 tx_d_src7 d7 200

* TX slice, mission mode
xtx d0 d1 d2 d3 d4 d5 d6 d7 clk0 clk90 0 @PU@ @PD@ txd txckp txckn tclk250 tclk125 vdd 0 tx_slice

* Neighbours, 30 ohm drivers with 50 ps edges, terminated like the lane
rnb1 nb1_src nb1 30
rnb2 nb2_src nb2 30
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

* RX, deskew units from the logic
xrxd rxd vdd unit1 unit2 unit3 unit4 unit5 unit6 unit7 unit8 unit9 unit10 unit11 unit12 unit13 unit14 unit15 unit16 unit17 unit18 unit19 unit20 unit21 unit22 unit23 unit24 unit25 unit26 unit27 unit28 unit29 unit30 unit31
+ sdata vdd 0 rx_data
xrxc rxckp rxckn sckp sckn vdd 0 rx_clock
* Receive divider reset, released before the first forwarded-clock edge reaches the leaves
vrxrst rxrst_src 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
rrxrst rxrst_src rxrst 1k
xrxb sdata sckp sckn rxrst q0 q1 q2 q3 q4 q5 q6 q7 rclk250 vdd 0 rx_back

* Solver
* KLU takes about a tenth off each iteration. Its operating point can leave the
* odd sampler, its latch and the first odd deserialiser stage in other states
* than the default solver's, and the first clock edges overwrite them.
.options klu

.tran 1p @STOP@ 0 7p
.control
set num_threads=1
* XSPICE devices force trtol to 1, and the lane then rejects about one step in
* six, so xtrtol=5. The truncation estimate does not shorten the step across a
* sampler clock edge, so the maximum step sets the edge error: 10 ps left sckp
* 3.04 ps from a 2 ps step run, and 7 ps keeps every edge within 1.55 ps.
set xtrtol=5
save v(tx_word_clk) v(tx_word0) v(tx_word1) v(tx_word2) v(tx_word3) v(tx_word4) v(tx_word5) v(tx_word6) v(tx_word7) v(tx_word8) v(tx_word9) v(tx_word10) v(tx_word11) v(tx_word12) v(tx_word13) v(tx_word14) v(tx_word15)
+ v(rx_word_clk) v(rx_word0) v(rx_word1) v(rx_word2) v(rx_word3) v(rx_word4) v(rx_word5) v(rx_word6) v(rx_word7) v(rx_word8) v(rx_word9) v(rx_word10) v(rx_word11) v(rx_word12) v(rx_word13) v(rx_word14) v(rx_word15)
+ v(rxd) v(txd) v(sdata) v(sckp) v(sckn) v(txckp) v(txckn) v(rxckp) v(rxckn) @MARGIN_NODES@
run
rusage all

* Write the words, the RX pad and the capture nodes
set wr_singlescale
wrdata tx_words.txt v(tx_word_clk) v(tx_word0) v(tx_word1) v(tx_word2) v(tx_word3) v(tx_word4) v(tx_word5) v(tx_word6) v(tx_word7) v(tx_word8) v(tx_word9) v(tx_word10) v(tx_word11) v(tx_word12) v(tx_word13) v(tx_word14) v(tx_word15)
wrdata rx_words.txt v(rx_word_clk) v(rx_word0) v(rx_word1) v(rx_word2) v(rx_word3) v(rx_word4) v(rx_word5) v(rx_word6) v(rx_word7) v(rx_word8) v(rx_word9) v(rx_word10) v(rx_word11) v(rx_word12) v(rx_word13) v(rx_word14) v(rx_word15)
wrdata rx_pad.txt v(rxd)
wrdata sampler_inputs.txt v(sdata) v(sckp) v(sckn) v(txd)
wrdata clock_pads.txt v(txckp) v(txckn) v(rxckp) v(rxckn)
wrdata margins.txt @MARGIN_NODES@
.endc
.end
