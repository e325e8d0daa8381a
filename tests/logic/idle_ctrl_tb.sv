// Idle controller unit test
`timescale 1ps/1ps

module idle_ctrl_tb;

  int passed = 0;
  int failed = 0;

  localparam int IDLE_WORDS    = 4;
  localparam int PARK_DELAY    = 8;
  localparam int PREAMBLE      = 4;
  localparam int MISSION_WORDS = 20;
  localparam int LATENCY       = 4;   // RX word clocks from a word sent to the word seen

  logic        rst = 1'b1;
  logic        tx_clk = 1'b0;
  logic        clk = 1'b0;
  logic        tx_mission_req = 1'b0;
  logic        tx_mission_ack = 1'b0;
  logic        tx_valid = 1'b0;
  logic        trained = 1'b0;
  logic [15:0] valid_word = '0;

  logic        tx_ready, tx_clock_park, tx_lanes_quiet, tx_token, tx_preamble;
  logic        rx_lanes_on, rx_valid, rx_idle, rx_waking;
  logic [7:0]  idle_entries;

  idle_ctrl #(
    .IDLE_WORDS    (IDLE_WORDS),
    .PARK_DELAY    (PARK_DELAY),
    .PREAMBLE      (PREAMBLE),
    .MISSION_WORDS (MISSION_WORDS)
  ) dut (.*);

  // Valid lane as the forwarded clock carries it
  // Only words sent while the clock runs reach the RX, and the RX word clock
  // ticks only then, so a parked clock freezes the RX with its pipeline full.
  logic [15:0] stream[$];
  bit          first_mission[$];
  logic [15:0] corrupt = '0;
  int          tx_clocks = 0;
  int          rx_clocks = 0;
  bit          rx_tick;
  int          valid_while_off = 0;

  // Record of the last run of word clocks
  int park_rise_clock, lanes_off_clock, lanes_on_clock, ready_fall_clock, ready_rise_clock;
  int token_clock, first_valid_clock, rx_stop_clock;
  bit park_seen, mission_seen;

  // The launch sends PRBS and the marker for MISSION_WORDS after its acknowledge
  function automatic bit in_mission();
    return dut.tx_mission && int'(dut.mission_count) >= MISSION_WORDS;
  endfunction

  function automatic logic [15:0] valid_sent();
    if (tx_token)                      return 16'hffff;
    if (tx_lanes_quiet || tx_preamble) return 16'h0000;
    if (!in_mission())                 return 16'h5555;
    return {16{tx_valid && tx_ready}};
  endfunction

  task automatic word_clock();
    logic [15:0] sent;
    bit          was_park, was_ready, was_lanes_on;
    sent         = valid_sent() ^ corrupt;
    corrupt      = '0;
    rx_tick      = !tx_clock_park;
    was_park     = tx_clock_park;
    was_ready    = tx_ready;
    was_lanes_on = rx_lanes_on;
    if (rx_tick) begin
      stream.push_back(sent);
      first_mission.push_back(in_mission() && !mission_seen);
      if (in_mission()) mission_seen = 1'b1;
      if (stream.size() > LATENCY) begin
        valid_word = stream[stream.size() - 1 - LATENCY];
        if (first_mission[stream.size() - 1 - LATENCY]) trained = 1'b1;
      end
      if (tx_token && token_clock < 0) token_clock = tx_clocks;
    end
    #500;
    if (rx_tick && rx_valid && first_valid_clock < 0) first_valid_clock = tx_clocks;
    if (rx_tick && rx_valid && !rx_lanes_on) valid_while_off++;
    if (!rx_tick && rx_stop_clock < 0) rx_stop_clock = tx_clocks;
    #500;
    tx_clk = 1'b1;
    clk    = rx_tick;
    #1000;
    tx_clk = 1'b0;
    clk    = 1'b0;
    #2000;
    tx_clocks++;
    if (rx_tick) rx_clocks++;
    if (tx_clock_park && !was_park && park_rise_clock < 0) park_rise_clock = tx_clocks;
    if (!tx_ready && was_ready && ready_fall_clock < 0)    ready_fall_clock = tx_clocks;
    if (tx_ready && !was_ready && ready_rise_clock < 0)    ready_rise_clock = tx_clocks;
    if (!rx_lanes_on && was_lanes_on && lanes_off_clock < 0) lanes_off_clock = tx_clocks;
    if (rx_lanes_on && !was_lanes_on && lanes_on_clock < 0)  lanes_on_clock = tx_clocks;
  endtask

  task automatic clear_marks();
    park_rise_clock   = -1;
    lanes_off_clock   = -1;
    lanes_on_clock    = -1;
    ready_fall_clock  = -1;
    ready_rise_clock  = -1;
    token_clock       = -1;
    first_valid_clock = -1;
    rx_stop_clock     = -1;
  endtask

  task automatic words(input int count);
    repeat (count) word_clock();
  endtask

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else    failed++;
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // Bring the TX into mission mode as tx_launch does after its acknowledge
  task automatic enter_mission();
    tx_mission_req = 1'b1;
    words(3);
    tx_mission_ack = 1'b1;
    words(MISSION_WORDS + 1);
  endtask

  // Send low Valid words, then hold Valid high until the TX is ready again
  task automatic idle_for(input int low_words, input int idle_words);
    clear_marks();
    tx_valid = 1'b0;
    words(low_words + idle_words);
    tx_valid = 1'b1;
    for (int k = 0; k < 60 && !tx_ready; k++) word_clock();
  endtask

  initial begin
    int start, accepted, seen, entries, wake_lanes_on;
    bit ok, lanes_off_before_stop, released;

    clear_marks();
    words(2);
    rst = 1'b0;
    words(2);

    // No idle and no ready before mission mode
    tx_valid = 1'b0;
    words(40);
    report("idle_not_before_mission", !tx_ready && !tx_clock_park && !tx_lanes_quiet && rx_lanes_on,
           $sformatf("(ready %0d, park %0d, quiet %0d, lanes on %0d)", tx_ready, tx_clock_park, tx_lanes_quiet,
                     rx_lanes_on));

    // Ready from the second mission word
    tx_valid = 1'b1;
    tx_mission_req = 1'b1;
    words(3);
    tx_mission_ack = 1'b1;
    clear_marks();
    start = tx_clocks;
    words(MISSION_WORDS + 4);
    report("ready_after_mission", ready_rise_clock - start == MISSION_WORDS + 1,
           $sformatf("(ready %0d word clocks after the acknowledge, %0d expected)", ready_rise_clock - start,
                     MISSION_WORDS + 1));
    words(LATENCY + 2);
    report("rx_trained", trained && rx_lanes_on && rx_valid, $sformatf("(trained %0d, valid %0d)", trained, rx_valid));

    // Three low words are not idle
    clear_marks();
    tx_valid = 1'b0;
    words(IDLE_WORDS - 1);
    tx_valid = 1'b1;
    words(20);
    report("three_low_words_stay_active", ready_fall_clock < 0 && lanes_off_clock < 0 && idle_entries == 0,
           $sformatf("(ready fell %0d, lanes off %0d, idle entries %0d)", ready_fall_clock, lanes_off_clock,
                     idle_entries));

    // Four low words enter idle; ready drops after the fourth, park after eight more
    clear_marks();
    start = tx_clocks;
    tx_valid = 1'b0;
    words(40);
    report("ready_low_after_fourth_word", ready_fall_clock - start == IDLE_WORDS,
           $sformatf("(ready low from word clock %0d, %0d expected)", ready_fall_clock - start, IDLE_WORDS));
    report("park_after_eight", park_rise_clock - start == IDLE_WORDS + PARK_DELAY,
           $sformatf("(park from word clock %0d, %0d expected)", park_rise_clock - start, IDLE_WORDS + PARK_DELAY));
    lanes_off_before_stop = lanes_off_clock > 0 && lanes_off_clock <= rx_stop_clock;
    report("rx_lanes_off_before_clock_stops", lanes_off_before_stop && idle_entries == 1 && rx_idle,
           $sformatf("(lanes off at word clock %0d, RX clock stopped at %0d, entries %0d)", lanes_off_clock - start,
                     rx_stop_clock - start, idle_entries));
    report("rx_clock_stopped", !rx_tick && tx_clock_park && tx_lanes_quiet,
           $sformatf("(RX ticking %0d, park %0d)", rx_tick, tx_clock_park));

    // Wake from the parked clock: one word of clock, then the token
    clear_marks();
    start = tx_clocks;
    accepted = 0;
    valid_while_off = 0;
    tx_valid = 1'b1;
    for (int k = 0; k < 40; k++) begin
      if (tx_ready) accepted++;
      word_clock();
    end
    report("wake_from_park", ready_rise_clock - start == 3 + PREAMBLE && token_clock == start + 2 && !tx_clock_park,
           $sformatf("(token at %0d, ready at %0d, %0d expected)", token_clock - start, ready_rise_clock - start,
                     3 + PREAMBLE));
    report("rx_wake", lanes_on_clock > 0 && first_valid_clock - start == 3 + PREAMBLE + LATENCY
                      && valid_while_off == 0                      && idle_entries == 1 && rx_lanes_on,
           $sformatf("(lanes on at %0d, first valid word at %0d, %0d expected, entries %0d)",
                     lanes_on_clock - start, first_valid_clock - start, 3 + PREAMBLE + LATENCY, idle_entries));
    report("words_taken_only_when_ready", accepted == 40 - (3 + PREAMBLE),
           $sformatf("(%0d of 40 words taken)", accepted));
    wake_lanes_on = lanes_on_clock - start;

    // Wake before the clock parks: the token still goes out and the clock never stops
    clear_marks();
    start = tx_clocks;
    tx_valid = 1'b0;
    words(IDLE_WORDS + 3);
    tx_valid = 1'b1;
    words(30);
    report("token_before_park", token_clock - start == IDLE_WORDS + 4 && park_rise_clock < 0 && rx_stop_clock < 0
                                && idle_entries == 2 && rx_lanes_on && rx_valid,
           $sformatf("(token at %0d, park %0d, RX stopped %0d, entries %0d)", token_clock - start, park_rise_clock,
                     rx_stop_clock, idle_entries));

    // The preamble's low words never send the RX back to idle
    entries = idle_entries;
    idle_for(IDLE_WORDS, 20);
    words(40);
    report("preamble_not_counted", idle_entries == entries + 1 && rx_lanes_on && !rx_idle && !rx_waking,
           $sformatf("(entries %0d, %0d expected)", idle_entries, entries + 1));

    // A token with three bits lost still wakes the RX; a word of eight ones does not
    clear_marks();
    tx_valid = 1'b0;
    words(IDLE_WORDS + PARK_DELAY + 4);
    tx_valid = 1'b1;
    corrupt = 16'h0007;
    words(1);
    while (!tx_token) word_clock();
    corrupt = 16'h0007;
    words(30);
    ok = rx_lanes_on && rx_valid;
    report("token_by_majority", ok, $sformatf("(lanes on %0d, valid %0d)", rx_lanes_on, rx_valid));

    force dut.valid_word = 16'h0f0f;
    clear_marks();
    words(IDLE_WORDS + 2);
    ok = !rx_valid;
    release dut.valid_word;
    report("tie_is_not_low", lanes_off_clock < 0 && rx_lanes_on && ok,
           $sformatf("(lanes off at %0d, valid on a tie %0d)", lanes_off_clock, !ok));
    words(4);

    // A retraining request releases the park and the lanes
    tx_valid = 1'b0;
    words(IDLE_WORDS + PARK_DELAY + 4);
    ok = tx_clock_park && !rx_lanes_on;
    tx_mission_req = 1'b0;
    words(4);
    released = !tx_clock_park && !tx_ready && !tx_lanes_quiet;
    tx_mission_ack = 1'b0;
    trained = 1'b0;
    words(LATENCY + 2);
    report("retrain_releases_idle", ok && released && rx_lanes_on && !rx_idle,
           $sformatf("(parked before %0d, released %0d, lanes on %0d)", ok, released, rx_lanes_on));

    // Mission again, then idle once more
    mission_seen = 1'b0;
    enter_mission();
    words(LATENCY + 2);
    idle_for(IDLE_WORDS, 30);
    words(30);
    seen = idle_entries;
    report("idle_after_retraining", seen == entries + 4 && rx_valid && rx_lanes_on,
           $sformatf("(entries %0d, %0d expected, valid %0d)", seen, entries + 4, rx_valid));

    // A word read high on the clock word is not a token
    // Every bit of the clock word is inverted on its way, so the RX reads it as
    // high. Taken, it would turn the lanes on a word early.
    entries = idle_entries;
    tx_valid = 1'b0;
    words(IDLE_WORDS + PARK_DELAY + 4);
    clear_marks();
    start = tx_clocks;
    valid_while_off = 0;
    tx_valid = 1'b1;
    word_clock();
    ok = dut.tx_state == dut.TX_CLOCK_WORD && !tx_clock_park && tx_lanes_quiet && !tx_token && !tx_ready;
    corrupt = 16'hffff;
    words(39);
    report("clock_word_not_a_token", ok && lanes_on_clock - start == wake_lanes_on && token_clock == start + 2
                                     && first_valid_clock - start == 3 + PREAMBLE + LATENCY && valid_while_off == 0
                                     && idle_entries == entries + 1 && rx_lanes_on && rx_valid,
           $sformatf("(clock word %0d, lanes on at %0d, %0d expected, first valid word at %0d, entries %0d)", ok,
                     lanes_on_clock - start, wake_lanes_on, first_valid_clock - start, idle_entries - entries));

    // Low words in the clock word, token and preamble never count towards idle
    // Valid drops again right after the request, and three more low words follow
    // once the TX is ready, so counting any earlier word would enter idle.
    entries = idle_entries;
    tx_valid = 1'b0;
    words(IDLE_WORDS + PARK_DELAY + 4);
    clear_marks();
    start = tx_clocks;
    tx_valid = 1'b1;
    word_clock();
    tx_valid = 1'b0;
    while (!tx_ready && tx_clocks < start + 40) word_clock();
    ready_fall_clock = -1;
    lanes_off_clock = -1;
    words(IDLE_WORDS - 1);
    tx_valid = 1'b1;
    words(LATENCY + 4);
    report("clock_word_not_counted", ready_rise_clock - start == 3 + PREAMBLE && ready_fall_clock < 0
                                     && lanes_off_clock < 0 && idle_entries == entries + 1 && rx_lanes_on && rx_valid,
           $sformatf("(ready at %0d, ready fell %0d, lanes off %0d, entries %0d)", ready_rise_clock - start,
                     ready_fall_clock, lanes_off_clock, idle_entries - entries));

    // A request on the last hold word sends the clock word without a park
    entries = idle_entries;
    clear_marks();
    start = tx_clocks;
    tx_valid = 1'b0;
    words(IDLE_WORDS + PARK_DELAY - 1);
    tx_valid = 1'b1;
    words(30);
    report("token_on_last_hold_word", token_clock - start == IDLE_WORDS + PARK_DELAY + 1 && park_rise_clock < 0
                                      && rx_stop_clock < 0 && idle_entries == entries + 1 && rx_lanes_on && rx_valid
                                      && ready_rise_clock - token_clock == 1 + PREAMBLE,
           $sformatf("(token at %0d, %0d expected, park %0d, RX stopped %0d, ready %0d after the token, entries %0d)",
                     token_clock - start, IDLE_WORDS + PARK_DELAY + 1, park_rise_clock, rx_stop_clock,
                     ready_rise_clock - token_clock, idle_entries - entries));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "idle controller tests failed");
    $finish;
  end

endmodule
