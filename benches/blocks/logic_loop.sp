Lane logic loopback through kit flops
.include header.spice
.include cells.spice
.include levels/params.spice
.include stdcell.spice

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Bench clocks, 40 ps edges through 100 ohm
* The word clock lags by 60 ps, as it would behind a divider flop.
vclk250 clk250_source 0 pulse(0 {vdd} 1n 40p 40p 1.96n 4n)
rclk250 clk250_source clk250 100
vclk125 clk125_source 0 pulse(0 {vdd} 1.06n 40p 40p 3.96n 8n)
rclk125 clk125_source clk125 100
cw1 clk250 vss {wire_scale*8f}
cw2 clk125 vss {wire_scale*4f}

* Bench resets, logic active high and flops active low
* Release the logic between two word clocks so that the RX words land on
* the TX word boundary with a slip of 0.
vrst rst_source 0 pwl(0 {vdd} 16n {vdd} 16.04n 0)
rrst rst_source rst 1k
vrstb rstb_source 0 pwl(0 0 0.5n 0 0.54n {vdd})
rrstb rstb_source rst_b 1k

* RX clock through its own buffer
xrxbuf rx_clk250 clk250 vdd vss sg13g2_buf_2
cw3 rx_clk250 vss {wire_scale*8f}

* Logic inputs, MSB first
abridge_in [clk250 clk125 rx_clk250 rst rx_q7 rx_q6 rx_q5 rx_q4 rx_q3 rx_q2 rx_q1 rx_q0]
+ [d_tx_clk250 d_tx_clk125 d_rx_clk250 d_rst d_rx_q7 d_rx_q6 d_rx_q5 d_rx_q4 d_rx_q3 d_rx_q2 d_rx_q1 d_rx_q0] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* Lane logic in Icarus
alogic [d_tx_clk250 d_tx_clk125 d_rx_clk250 d_rst d_rx_q7 d_rx_q6 d_rx_q5 d_rx_q4 d_rx_q3 d_rx_q2 d_rx_q1 d_rx_q0]
+ [d_tx_word_clk d_tx_word15 d_tx_word14 d_tx_word13 d_tx_word12 d_tx_word11 d_tx_word10 d_tx_word9 d_tx_word8 d_tx_word7 d_tx_word6 d_tx_word5 d_tx_word4 d_tx_word3 d_tx_word2 d_tx_word1 d_tx_word0 d_tx_d7 d_tx_d6 d_tx_d5 d_tx_d4 d_tx_d3 d_tx_d2 d_tx_d1 d_tx_d0
+ d_rx_word_clk d_rx_word15 d_rx_word14 d_rx_word13 d_rx_word12 d_rx_word11 d_rx_word10 d_rx_word9 d_rx_word8 d_rx_word7 d_rx_word6 d_rx_word5 d_rx_word4 d_rx_word3 d_rx_word2 d_rx_word1 d_rx_word0] lane_logic
.model lane_logic d_cosim simulation="ivlng" sim_args=["lane_logic.vvp"] delay=20p

* Logic outputs to analog nodes
abridge_txd [d_tx_d0 d_tx_d1 d_tx_d2 d_tx_d3 d_tx_d4 d_tx_d5 d_tx_d6 d_tx_d7] [tx_d_source0 tx_d_source1 tx_d_source2 tx_d_source3 tx_d_source4 tx_d_source5 tx_d_source6 tx_d_source7] bridge_out
abridge_words [d_tx_word_clk d_tx_word0 d_tx_word1 d_tx_word2 d_tx_word3 d_tx_word4 d_tx_word5 d_tx_word6 d_tx_word7 d_tx_word8 d_tx_word9 d_tx_word10 d_tx_word11 d_tx_word12 d_tx_word13 d_tx_word14 d_tx_word15 d_rx_word_clk d_rx_word0 d_rx_word1 d_rx_word2 d_rx_word3 d_rx_word4 d_rx_word5 d_rx_word6 d_rx_word7 d_rx_word8 d_rx_word9 d_rx_word10 d_rx_word11 d_rx_word12 d_rx_word13 d_rx_word14 d_rx_word15]
+ [tx_word_clk tx_word0 tx_word1 tx_word2 tx_word3 tx_word4 tx_word5 tx_word6 tx_word7 tx_word8 tx_word9 tx_word10 tx_word11 tx_word12 tx_word13 tx_word14 tx_word15 rx_word_clk rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word8 rx_word9 rx_word10 rx_word11 rx_word12 rx_word13 rx_word14 rx_word15] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)

* TX data into the launch flops through 200 ohm
rtxd0 tx_d_source0 tx_d0 200
rtxd1 tx_d_source1 tx_d1 200
rtxd2 tx_d_source2 tx_d2 200
rtxd3 tx_d_source3 tx_d3 200
rtxd4 tx_d_source4 tx_d4 200
rtxd5 tx_d_source5 tx_d5 200
rtxd6 tx_d_source6 tx_d6 200
rtxd7 tx_d_source7 tx_d7 200
xlaunch0 launch0 clk250 tx_d0 rst_b vdd vss sg13g2_dfrbpq_1
xlaunch1 launch1 clk250 tx_d1 rst_b vdd vss sg13g2_dfrbpq_1
xlaunch2 launch2 clk250 tx_d2 rst_b vdd vss sg13g2_dfrbpq_1
xlaunch3 launch3 clk250 tx_d3 rst_b vdd vss sg13g2_dfrbpq_1
xlaunch4 launch4 clk250 tx_d4 rst_b vdd vss sg13g2_dfrbpq_1
xlaunch5 launch5 clk250 tx_d5 rst_b vdd vss sg13g2_dfrbpq_1
xlaunch6 launch6 clk250 tx_d6 rst_b vdd vss sg13g2_dfrbpq_1
xlaunch7 launch7 clk250 tx_d7 rst_b vdd vss sg13g2_dfrbpq_1

* Loopback, one flop stage on the RX clock
xloop0 rx_q0 rx_clk250 launch0 rst_b vdd vss sg13g2_dfrbpq_1
xloop1 rx_q1 rx_clk250 launch1 rst_b vdd vss sg13g2_dfrbpq_1
xloop2 rx_q2 rx_clk250 launch2 rst_b vdd vss sg13g2_dfrbpq_1
xloop3 rx_q3 rx_clk250 launch3 rst_b vdd vss sg13g2_dfrbpq_1
xloop4 rx_q4 rx_clk250 launch4 rst_b vdd vss sg13g2_dfrbpq_1
xloop5 rx_q5 rx_clk250 launch5 rst_b vdd vss sg13g2_dfrbpq_1
xloop6 rx_q6 rx_clk250 launch6 rst_b vdd vss sg13g2_dfrbpq_1
xloop7 rx_q7 rx_clk250 launch7 rst_b vdd vss sg13g2_dfrbpq_1
cwl0 launch0 vss {wire_scale*2f}
cwl1 launch1 vss {wire_scale*2f}
cwl2 launch2 vss {wire_scale*2f}
cwl3 launch3 vss {wire_scale*2f}
cwl4 launch4 vss {wire_scale*2f}
cwl5 launch5 vss {wire_scale*2f}
cwl6 launch6 vss {wire_scale*2f}
cwl7 launch7 vss {wire_scale*2f}

.tran 10p 190n

.control
set num_threads=1

* Link the model from the project tree
* sim_args is resolved in the run folder, so the model built by make logic
* is found on the source path and linked there before the run.
foreach dir $sourcepath
  shell sh -c "test -f $dir/build/logic/lane_logic.vvp -a ! -e lane_logic.vvp && ln -s $dir/build/logic/lane_logic.vvp lane_logic.vvp; true"
end

run

* Check the run reached the end
let stop_time = time[length(time) - 1]
echo "sim_end = $&stop_time"

* Write the words for the bit compare
set wr_singlescale
set wr_vecnames
wrdata logic_loop_words.txt v(tx_word_clk) v(tx_word0) v(tx_word1) v(tx_word2) v(tx_word3) v(tx_word4) v(tx_word5) v(tx_word6) v(tx_word7) v(tx_word8) v(tx_word9) v(tx_word10) v(tx_word11) v(tx_word12) v(tx_word13) v(tx_word14) v(tx_word15)
+ v(rx_word_clk) v(rx_word0) v(rx_word1) v(rx_word2) v(rx_word3) v(rx_word4) v(rx_word5) v(rx_word6) v(rx_word7) v(rx_word8) v(rx_word9) v(rx_word10) v(rx_word11) v(rx_word12) v(rx_word13) v(rx_word14) v(rx_word15)

* Find the first word clock edges after reset
let tx_edge = 0
let rx_edge = 0
meas tran tx_edge when v(tx_word_clk)=0.6 rise=1 td=20n
meas tran rx_edge when v(rx_word_clk)=0.6 rise=1 td=20n
if tx_edge < 20n | rx_edge < 20n
  echo "logic_loop: word clock edges not found"
  quit 1
end
set tx_start = "$&tx_edge"
set rx_start = "$&rx_edge"

* Decode both words on a 10 ps grid
linearize v(tx_word_clk) v(tx_word0) v(tx_word1) v(tx_word2) v(tx_word3) v(tx_word4) v(tx_word5) v(tx_word6) v(tx_word7) v(tx_word8) v(tx_word9) v(tx_word10) v(tx_word11) v(tx_word12) v(tx_word13) v(tx_word14) v(tx_word15)
+ v(rx_word_clk) v(rx_word0) v(rx_word1) v(rx_word2) v(rx_word3) v(rx_word4) v(rx_word5) v(rx_word6) v(rx_word7) v(rx_word8) v(rx_word9) v(rx_word10) v(rx_word11) v(rx_word12) v(rx_word13) v(rx_word14) v(rx_word15)
let tx_value = 1*(v(tx_word0) gt 0.6) + 2*(v(tx_word1) gt 0.6) + 4*(v(tx_word2) gt 0.6) + 8*(v(tx_word3) gt 0.6) + 16*(v(tx_word4) gt 0.6) + 32*(v(tx_word5) gt 0.6) + 64*(v(tx_word6) gt 0.6) + 128*(v(tx_word7) gt 0.6) + 256*(v(tx_word8) gt 0.6) + 512*(v(tx_word9) gt 0.6) + 1024*(v(tx_word10) gt 0.6) + 2048*(v(tx_word11) gt 0.6) + 4096*(v(tx_word12) gt 0.6) + 8192*(v(tx_word13) gt 0.6) + 16384*(v(tx_word14) gt 0.6) + 32768*(v(tx_word15) gt 0.6)
let rx_value = 1*(v(rx_word0) gt 0.6) + 2*(v(rx_word1) gt 0.6) + 4*(v(rx_word2) gt 0.6) + 8*(v(rx_word3) gt 0.6) + 16*(v(rx_word4) gt 0.6) + 32*(v(rx_word5) gt 0.6) + 64*(v(rx_word6) gt 0.6) + 128*(v(rx_word7) gt 0.6) + 256*(v(rx_word8) gt 0.6) + 512*(v(rx_word9) gt 0.6) + 1024*(v(rx_word10) gt 0.6) + 2048*(v(rx_word11) gt 0.6) + 4096*(v(rx_word12) gt 0.6) + 8192*(v(rx_word13) gt 0.6) + 16384*(v(rx_word14) gt 0.6) + 32768*(v(rx_word15) gt 0.6)

* Sample one word per clock
let words = 20
let tx_words = vector(words)
let rx_words = vector(words)
let k = 0
dowhile k < words
  let tx_index = floor(($tx_start + k*8n)/10p + 0.5)
  let rx_index = floor(($rx_start + k*8n)/10p + 0.5)
  let tx_words[k] = tx_value[tx_index]
  let rx_words[k] = rx_value[rx_index]
  let k = k + 1
end

* Find the lag with the most matching words
let best_lag = -1
let best_match = -1
let best_compared = 0
let lag = 0
dowhile lag < 5
  let match = 0
  let k = lag
  dowhile k < words
    if rx_words[k] = tx_words[k - lag]
      let match = match + 1
    end
    let k = k + 1
  end
  if match > best_match
    let best_match = match
    let best_lag = lag
    let best_compared = words - lag
  end
  let lag = lag + 1
end

* Report
let mismatched = best_compared - best_match
let first_tx = tx_words[0]
let first_rx = rx_words[best_lag]
echo "word_lag = $&best_lag"
echo "words_compared = $&best_compared"
echo "words_matched = $&best_match"
echo "words_mismatched = $&mismatched"
echo "first_tx_word = $&first_tx"
echo "first_rx_word = $&first_rx"
.endc

.end
