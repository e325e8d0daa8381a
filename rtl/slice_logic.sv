// Slice logic
`timescale 1ps/1ps

module slice_logic #(
  parameter int ZCAL_SETTLE  = 4,
  parameter int ZCAL_TIMEOUT = 1024,
  parameter int VOTE_WORDS   = 4,
  parameter int TRAIN_SETTLE = 4,
  parameter int VOTE_LIMIT   = 40,
  parameter int TRACK_VOTES  = 6,
  parameter int PRBS_WORDS   = 1024,
  parameter int MARKER_WORDS = 384,
  parameter int SYNC_WORDS   = 8,
  parameter int CHECK_WORDS  = 32,
  parameter int IDLE_WORDS   = 4,
  parameter int PARK_DELAY   = 8,
  parameter int PREAMBLE     = 4,
  parameter int TRACK_RESUME = 9,
  parameter int BACK_RESET   = 4,
  parameter int GATE_DELAY   = 4
) (
  input  logic              clk,
  input  logic              tx_clk,
  input  logic              rst,
  input  logic [17:0][15:0] rx_word,
  output logic [15:0][15:0] rx_data,
  output logic              rx_valid,
  output logic [17:0][3:0]  rx_slip,
  output logic [17:0][4:0]  deskew_code,
  output logic              rx_lanes_on,
  output logic              rx_back_reset,
  output logic              rx_clock_request,
  input  logic              zcal_comp,
  output logic              zcal_swap,
  output logic              zcal_pulldown,
  output logic              zcal_enable,
  output logic [4:0]        pu_code,
  output logic [4:0]        pd_code,
  output logic              sb_req,
  input  logic              sb_ack,
  input  logic              tx_mission_req,
  output logic              tx_mission_ack,
  output logic              tx_train,
  input  logic [15:0][15:0] tx_word,
  input  logic              tx_valid,
  output logic              tx_ready,
  output logic [17:0][15:0] tx_lane_word,
  output logic              tx_clock_park,
  output logic              trained,
  output logic              zcal_fail,
  output logic              track_locked,
  output logic              track_saturated,
  output logic [17:0]       lane_timeout,
  input  logic [7:0]        reg_addr,
  input  logic [15:0]       reg_wdata,
  input  logic              reg_write,
  output logic [15:0]       reg_rdata
);

  localparam logic [15:0] MARKER      = 16'hed14;
  localparam int          LANES       = 17;
  localparam int          TRACK       = 17;
  localparam int          VALID       = 16;
  localparam logic [7:0]  IDLE_STATUS = 8'h0a;

  // The trainer's code reaches its lane through the code register, and its word
  // comes through the visit register, each a word clock late
  localparam int EYE_SETTLE  = TRAIN_SETTLE + 2;
  // Every lane may use its vote limit on both edges, one lane after another
  localparam int EYE_TIMEOUT = LANES * (2 * VOTE_LIMIT * (VOTE_WORDS + EYE_SETTLE) + 2 * EYE_SETTLE + 1) + 256;

  // Control from the register block
  logic             restart, prbs_long, deskew_override, zcal_override;
  logic [17:0][4:0] deskew_override_code;
  logic [4:0]       pu_override_code, pd_override_code, count_lane;

  // Sequencer handshakes
  logic       zcal_start, zcal_busy, zcal_done, zcal_failed;
  logic       eye_start, check_start;
  logic       track_start, track_follow;
  logic       align_start, align_enable;
  logic [4:0] step_timeout;
  logic [3:0] state_code;
  logic [4:0] zcal_pu, zcal_pd;

  // Words, and the lane visited by the trainer or the alignment
  logic [17:0][15:0] rx_held;
  logic              comp_held;
  logic [4:0]        train_lane, align_lane, visit_lane;
  logic [15:0]       visit_word, visit_held;

  // Lane state
  logic              edges_done, checks_done, aligned_all, aligned_all_visited, marker_gone;
  logic              code_load;
  logic [4:0]        load_code;
  logic [16:0]       eye_timeout, limit_hit, check_pass, lane_aligned;
  logic [16:0][4:0]  trained_code, followed_code;
  logic [15:0]       prbs_errors;
  logic [16:0][3:0]  lane_slip;
  logic [4:0]        track_code;
  logic [7:0]        track_offset;

  // Idle and the TX side
  logic              tx_lanes_quiet, tx_token, tx_preamble;
  logic              rx_idle, rx_waking;
  logic [7:0]        idle_entries;
  logic [1:0]        long_sync, train_sync;
  logic [15:0]       regs_rdata, idle_rdata;

  // Register every lane's word and the comparator's decision before any decision
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      rx_held   <= '0;
      comp_held <= 1'b0;
    end else begin
      rx_held   <= rx_word;
      comp_held <= zcal_comp;
    end
  end

  assign rx_data = rx_held[15:0];

  // Visit one lane's word at a time, and hold it a word clock for the decisions
  // The end of the marker is read from the word before the hold, so that
  // trained rises with the first word after the marker.
  assign visit_lane = align_enable ? align_lane : train_lane;
  assign visit_word = rx_held[visit_lane];

  always_ff @(posedge clk or posedge rst) begin
    if (rst) visit_held <= '0;
    else     visit_held <= visit_word;
  end

  // Let the calibration's own time-out fire first, so it reports the failure
  train_seq #(.ZCAL_TIMEOUT(ZCAL_TIMEOUT + 16), .EYE_TIMEOUT(EYE_TIMEOUT)) sequencer (
    .clk           (clk),
    .rst           (rst),
    .restart       (restart),
    .zcal_start    (zcal_start),
    .zcal_done     (zcal_done),
    .zcal_failed   (zcal_failed),
    .eye_start     (eye_start),
    .eyes_done     (edges_done),
    .check_start   (check_start),
    .checks_done   (checks_done),
    .track_start   (track_start),
    .track_locked  (track_locked),
    .track_follow  (track_follow),
    .align_start   (align_start),
    .align_enable  (align_enable),
    .lanes_aligned (aligned_all),
    .marker_gone   (marker_gone),
    .sb_req        (sb_req),
    .sb_ack        (sb_ack),
    .trained       (trained),
    .zcal_fail     (zcal_fail),
    .step_timeout  (step_timeout),
    .state_code    (state_code)
  );

  // Impedance calibration
  zcal_fsm #(.SETTLE(ZCAL_SETTLE), .TIMEOUT(ZCAL_TIMEOUT)) zcal (
    .clk      (clk),
    .rst      (rst),
    .start    (zcal_start),
    .comp     (comp_held),
    .swap     (zcal_swap),
    .pulldown_phase (zcal_pulldown),
    .pu_code  (zcal_pu),
    .pd_code  (zcal_pd),
    .busy     (zcal_busy),
    .done     (zcal_done),
    .fail     (zcal_failed)
  );

  assign zcal_enable = zcal_busy;
  assign pu_code = zcal_override ? pu_override_code : zcal_pu;
  assign pd_code = zcal_override ? pd_override_code : zcal_pd;

  // Eye training and PRBS check, one lane after another
  eye_trainer #(
    .LANES       (LANES),
    .VOTE_WORDS  (VOTE_WORDS),
    .SETTLE      (EYE_SETTLE),
    .VOTE_LIMIT  (VOTE_LIMIT),
    .SYNC_WORDS  (SYNC_WORDS),
    .CHECK_WORDS (CHECK_WORDS)
  ) trainer (
    .clk         (clk),
    .rst         (rst),
    .start       (eye_start),
    .word        (visit_held),
    .lane        (train_lane),
    .load        (code_load),
    .code        (load_code),
    .edges_done  (edges_done),
    .long_mode   (prbs_long),
    .check_start (check_start),
    .count_lane  (count_lane),
    .checks_done (checks_done),
    .limit_hit   (limit_hit),
    .check_pass  (check_pass),
    .timeout     (eye_timeout),
    .prbs_errors (prbs_errors)
  );

  // Word alignment, one lane after another
  word_align #(.MARKER(MARKER), .LANES(LANES), .SETTLE(EYE_SETTLE)) align (
    .clk         (clk),
    .rst         (rst),
    .start       (align_start || eye_start),
    .enable      (align_enable),
    .skip        (eye_timeout),
    .word        (visit_held),
    .live_word   (visit_word),
    .lane        (align_lane),
    .slip        (lane_slip),
    .aligned     (lane_aligned),
    .done        (aligned_all_visited),
    .marker_gone (marker_gone)
  );

  assign aligned_all = aligned_all_visited && &(lane_aligned | eye_timeout);

  // Flag a lane that failed training or never found the marker
  always_comb begin
    for (int lane = 0; lane < LANES; lane++)
      lane_timeout[lane] = eye_timeout[lane] || (step_timeout[4] && !lane_aligned[lane]);
    lane_timeout[TRACK] = step_timeout[3];
    rx_slip = {4'd0, lane_slip};
  end

  // Track lane and the lanes' code registers
  // Resume Track only once words sampled with the lanes back on have passed the pipeline
  track_loop #(.LANES(LANES), .VOTE_BITS(TRACK_VOTES), .SETTLE(TRAIN_SETTLE), .RESUME(TRACK_RESUME)) track (
    .clk          (clk),
    .rst          (rst),
    .start        (track_start),
    .freeze       (!rx_lanes_on),
    .follow       (track_follow),
    .word         (rx_held[TRACK]),
    .load         (code_load),
    .load_lane    (train_lane),
    .load_code    (load_code),
    .track_code   (track_code),
    .locked       (track_locked),
    .offset       (track_offset),
    .trained_code (trained_code),
    .lane_code    (followed_code),
    .saturated    (track_saturated)
  );

  // Deskew codes, or the register values while forced
  always_comb begin
    for (int lane = 0; lane < 17; lane++)
      deskew_code[lane] = deskew_override ? deskew_override_code[lane] : followed_code[lane];
    deskew_code[TRACK] = deskew_override ? deskew_override_code[TRACK] : track_code;
  end

  // RX back-end start, on the TX word clock
  // clk comes from the RX dividers, so it cannot time their own reset. Hold every lane's back end
  // in reset with the RX clock gate closed, release the reset, and only then ask for the gate,
  // which the slice's synchroniser opens on a known edge of the forwarded clock.
  localparam int START_CLOCKS = BACK_RESET + GATE_DELAY;
  logic [$clog2(START_CLOCKS + 1)-1:0] start_count;

  always_ff @(posedge tx_clk or posedge rst) begin
    if (rst) begin
      start_count      <= '0;
      rx_back_reset    <= 1'b1;
      rx_clock_request <= 1'b0;
    end else begin
      if (start_count != START_CLOCKS[$bits(start_count)-1:0]) start_count <= start_count + 1'b1;
      rx_back_reset    <= start_count < BACK_RESET[$bits(start_count)-1:0];
      rx_clock_request <= start_count == START_CLOCKS[$bits(start_count)-1:0];
    end
  end

  // TX side, on the TX word clock, driven by the far die's request
  // tx_clk comes from the PLL divider and keeps running while the forwarded clock,
  // and with it clk, is parked. Every signal between the two passes two flops.
  always_ff @(posedge tx_clk or posedge rst) begin
    if (rst) long_sync <= '0;
    else     long_sync <= {long_sync[0], prbs_long};
  end

  tx_launch #(.PRBS_WORDS(PRBS_WORDS), .MARKER_WORDS(MARKER_WORDS), .MARKER(MARKER)) launch (
    .clk         (tx_clk),
    .rst         (rst),
    .mission_req (tx_mission_req),
    .long_mode   (long_sync[1]),
    .user_word   (tx_word),
    .user_valid  (tx_valid && tx_ready),
    .quiet       (tx_lanes_quiet),
    .token       (tx_token),
    .preamble    (tx_preamble),
    .train       (tx_train),
    .mission_ack (tx_mission_ack),
    .lane_word   (tx_lane_word)
  );

  // Idle entry and wake
  idle_ctrl #(
    .IDLE_WORDS    (IDLE_WORDS),
    .PARK_DELAY    (PARK_DELAY),
    .PREAMBLE      (PREAMBLE),
    .MISSION_WORDS (PRBS_WORDS + MARKER_WORDS)
  ) idle (
    .rst            (rst),
    .tx_clk         (tx_clk),
    .tx_mission_req (tx_mission_req),
    .tx_mission_ack (tx_mission_ack),
    .tx_valid       (tx_valid),
    .tx_ready       (tx_ready),
    .tx_clock_park  (tx_clock_park),
    .tx_lanes_quiet (tx_lanes_quiet),
    .tx_token       (tx_token),
    .tx_preamble    (tx_preamble),
    .clk            (clk),
    .trained        (trained),
    .valid_word     (rx_held[VALID]),
    .rx_lanes_on    (rx_lanes_on),
    .rx_valid       (rx_valid),
    .rx_idle        (rx_idle),
    .rx_waking      (rx_waking),
    .idle_entries   (idle_entries)
  );

  // Bring the launch mode across for the status register
  always_ff @(posedge clk or posedge rst) begin
    if (rst) train_sync <= '0;
    else     train_sync <= {train_sync[0], tx_train};
  end

  regs registers (
    .clk                  (clk),
    .rst                  (rst),
    .reg_addr             (reg_addr),
    .reg_wdata            (reg_wdata),
    .reg_write            (reg_write),
    .reg_rdata            (regs_rdata),
    .restart              (restart),
    .prbs_long            (prbs_long),
    .deskew_override      (deskew_override),
    .zcal_override        (zcal_override),
    .deskew_override_code (deskew_override_code),
    .pu_override_code     (pu_override_code),
    .pd_override_code     (pd_override_code),
    .count_lane           (count_lane),
    .trained              (trained),
    .zcal_busy            (zcal_busy),
    .zcal_fail            (zcal_fail),
    .track_locked         (track_locked),
    .track_saturated      (track_saturated),
    .sb_req               (sb_req),
    .tx_train             (train_sync[1]),
    .step_timeout         (step_timeout),
    .state_code           (state_code),
    .lane_timeout         (lane_timeout),
    .limit_hit            (limit_hit),
    .check_pass           (check_pass),
    .pu_code              (pu_code),
    .pd_code              (pd_code),
    .track_code           (track_code),
    .track_offset         (track_offset),
    .deskew_code          (deskew_code),
    .trained_code         (trained_code),
    .check_lane           (train_lane),
    .prbs_errors          (prbs_errors),
    .rx_slip              (rx_slip)
  );

  // Read the idle status beside the register block, with the same one-clock latency
  always_ff @(posedge clk or posedge rst) begin
    if (rst)                          idle_rdata <= '0;
    else if (reg_addr == IDLE_STATUS) idle_rdata <= {idle_entries, 5'd0, rx_waking, rx_idle, rx_lanes_on};
    else                              idle_rdata <= '0;
  end

  assign reg_rdata = regs_rdata | idle_rdata;

endmodule
