// Slice logic
`timescale 1ps/1ps

module slice_logic #(
  parameter int ZCAL_SETTLE  = 4,
  parameter int ZCAL_TIMEOUT = 1024,
  parameter int VOTE_WORDS   = 4,
  parameter int TRAIN_SETTLE = 3,
  parameter int VOTE_LIMIT   = 40,
  parameter int TRACK_VOTES  = 6,
  parameter int PRBS_WORDS   = 256,
  parameter int CHECK_WORDS  = 128
) (
  input  logic              clk,
  input  logic              rst,
  input  logic [17:0][15:0] rx_word,
  output logic [17:0][3:0]  rx_slip,
  output logic [17:0][4:0]  deskew_code,
  output logic              rx_lanes_on,
  input  logic              zcal_comp,
  output logic              zcal_swap,
  output logic              zcal_pulldown,
  output logic [4:0]        pu_code,
  output logic [4:0]        pd_code,
  output logic              sb_req,
  input  logic              sb_ack,
  input  logic              tx_mission_req,
  output logic              tx_mission_ack,
  output logic              tx_train,
  input  logic [15:0][15:0] tx_word,
  input  logic              tx_valid,
  output logic [17:0][15:0] tx_lane_word,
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

  localparam logic [15:0] MARKER = 16'hed14;
  localparam int          TRACK  = 17;

  // Control from the register block
  logic             restart, prbs_long, deskew_override, zcal_override;
  logic [17:0][4:0] deskew_override_code;
  logic [4:0]       pu_override_code, pd_override_code;

  // Sequencer handshakes
  logic       zcal_start, zcal_busy, zcal_done, zcal_failed;
  logic       eye_start, check_start, check_end;
  logic       track_start, track_follow;
  logic       align_start, align_enable;
  logic [4:0] step_timeout;
  logic [3:0] state_code;
  logic [4:0] zcal_pu, zcal_pd;

  // Lane state
  logic [16:0]       eye_done, eye_timeout, limit_hit, check_pass, lane_aligned, lane_marker_gone;
  logic [16:0][4:0]  trained_code, followed_code;
  logic [16:0][15:0] prbs_errors;
  logic [16:0][3:0]  lane_slip;
  logic [4:0]        track_code;
  logic [7:0]        track_offset;

  // Idle is not built, so the lanes stay on
  assign rx_lanes_on = 1'b1;

  // Let the calibration's own time-out fire first, so it reports the failure
  train_seq #(.ZCAL_TIMEOUT(ZCAL_TIMEOUT + 16), .CHECK_WORDS(CHECK_WORDS)) sequencer (
    .clk           (clk),
    .rst           (rst),
    .restart       (restart),
    .zcal_start    (zcal_start),
    .zcal_done     (zcal_done),
    .zcal_failed   (zcal_failed),
    .eye_start     (eye_start),
    .eyes_done     (&eye_done),
    .check_start   (check_start),
    .check_end     (check_end),
    .track_start   (track_start),
    .track_locked  (track_locked),
    .track_follow  (track_follow),
    .align_start   (align_start),
    .align_enable  (align_enable),
    .lanes_aligned (&(lane_aligned | eye_timeout)),
    .marker_gone   (|(lane_marker_gone & lane_aligned)),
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
    .comp     (zcal_comp),
    .swap     (zcal_swap),
    .pulldown_phase (zcal_pulldown),
    .pu_code  (zcal_pu),
    .pd_code  (zcal_pd),
    .busy     (zcal_busy),
    .done     (zcal_done),
    .fail     (zcal_failed)
  );

  assign pu_code = zcal_override ? pu_override_code : zcal_pu;
  assign pd_code = zcal_override ? pd_override_code : zcal_pd;

  // Data and Valid lanes
  for (genvar lane = 0; lane < 17; lane++) begin : lanes
    eye_trainer #(
      .VOTE_WORDS (VOTE_WORDS),
      .SETTLE     (TRAIN_SETTLE),
      .VOTE_LIMIT (VOTE_LIMIT)
    ) trainer (
      .clk         (clk),
      .rst         (rst),
      .start       (eye_start),
      .word        (rx_word[lane]),
      .long_mode   (prbs_long),
      .check_start (check_start),
      .check_end   (check_end),
      .code        (trained_code[lane]),
      .edges_done  (eye_done[lane]),
      .limit_hit   (limit_hit[lane]),
      .check_pass  (check_pass[lane]),
      .timeout     (eye_timeout[lane]),
      .prbs_errors (prbs_errors[lane])
    );

    word_align #(.MARKER(MARKER)) align (
      .clk     (clk),
      .rst     (rst),
      .start   (align_start || eye_start),
      .enable  (align_enable && !eye_timeout[lane]),
      .word    (rx_word[lane]),
      .slip    (lane_slip[lane]),
      .aligned (lane_aligned[lane])
    );

    // Flag a lane that failed training or never found the marker
    assign lane_timeout[lane] = eye_timeout[lane]
                                || (step_timeout[4] && !lane_aligned[lane]);
    assign rx_slip[lane]          = lane_slip[lane];
    assign lane_marker_gone[lane] = rx_word[lane] != MARKER;
  end

  // Track lane
  track_loop #(.LANES(17), .VOTE_BITS(TRACK_VOTES), .SETTLE(TRAIN_SETTLE)) track (
    .clk          (clk),
    .rst          (rst),
    .start        (track_start),
    .freeze       (!rx_lanes_on),
    .follow       (track_follow),
    .word         (rx_word[TRACK]),
    .trained_code (trained_code),
    .track_code   (track_code),
    .locked       (track_locked),
    .offset       (track_offset),
    .lane_code    (followed_code),
    .saturated    (track_saturated)
  );

  assign lane_timeout[TRACK] = step_timeout[3];
  assign rx_slip[TRACK]      = 4'd0;

  // Deskew codes, or the register values while forced
  always_comb begin
    for (int lane = 0; lane < 17; lane++)
      deskew_code[lane] = deskew_override ? deskew_override_code[lane] : followed_code[lane];
    deskew_code[TRACK] = deskew_override ? deskew_override_code[TRACK] : track_code;
  end

  // TX side, driven by the far die's request
  tx_launch #(.PRBS_WORDS(PRBS_WORDS), .MARKER(MARKER)) launch (
    .clk         (clk),
    .rst         (rst),
    .mission_req (tx_mission_req),
    .long_mode   (prbs_long),
    .user_word   (tx_word),
    .user_valid  (tx_valid),
    .train       (tx_train),
    .mission_ack (tx_mission_ack),
    .lane_word   (tx_lane_word)
  );

  regs registers (
    .clk                  (clk),
    .rst                  (rst),
    .reg_addr             (reg_addr),
    .reg_wdata            (reg_wdata),
    .reg_write            (reg_write),
    .reg_rdata            (reg_rdata),
    .restart              (restart),
    .prbs_long            (prbs_long),
    .deskew_override      (deskew_override),
    .zcal_override        (zcal_override),
    .deskew_override_code (deskew_override_code),
    .pu_override_code     (pu_override_code),
    .pd_override_code     (pd_override_code),
    .trained              (trained),
    .zcal_busy            (zcal_busy),
    .zcal_fail            (zcal_fail),
    .track_locked         (track_locked),
    .track_saturated      (track_saturated),
    .sb_req               (sb_req),
    .tx_train             (tx_train),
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
    .prbs_errors          (prbs_errors),
    .rx_slip              (rx_slip)
  );

endmodule
