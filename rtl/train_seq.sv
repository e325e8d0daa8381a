// Training sequencer
`timescale 1ps/1ps

module train_seq #(
  parameter int ZCAL_TIMEOUT  = 1024,
  parameter int ACK_TIMEOUT   = 256,
  parameter int EYE_TIMEOUT   = 12288,
  parameter int TRACK_TIMEOUT = 1024,
  parameter int CHECK_SETTLE  = 16,
  parameter int CHECK_TIMEOUT = 1024,
  parameter int ALIGN_TIMEOUT = 1024
) (
  input  logic       clk,
  input  logic       rst,
  input  logic       restart,
  // impedance calibration
  output logic       zcal_start,
  input  logic       zcal_done,
  input  logic       zcal_failed,
  // eye training and PRBS check
  output logic       eye_start,
  input  logic       eyes_done,
  output logic       check_start,
  input  logic       checks_done,
  // Track
  output logic       track_start,
  input  logic       track_locked,
  output logic       track_follow,
  // word alignment
  output logic       align_start,
  output logic       align_enable,
  input  logic       lanes_aligned,
  input  logic       marker_gone,
  // sideband
  output logic       sb_req,
  input  logic       sb_ack,
  // status
  output logic       trained,
  output logic       zcal_fail,
  output logic [4:0] step_timeout,
  output logic [3:0] state_code
);

  typedef enum logic [3:0] {
    START, ZCAL, TO_TRAINING, EYES, TRACK, REQUEST, SETTLE, CHECK, ALIGN, PREAMBLE, MISSION, STOPPED
  } state_t;

  // Time-out flags, one for each step
  localparam int ZCAL_STEP  = 0;
  localparam int ACK_STEP   = 1;
  localparam int EYE_STEP   = 2;
  localparam int TRACK_STEP = 3;
  localparam int ALIGN_STEP = 4;

  localparam int LONGEST = (EYE_TIMEOUT > ZCAL_TIMEOUT) ? EYE_TIMEOUT : ZCAL_TIMEOUT;
  localparam int COUNT_WIDTH = $clog2(LONGEST + 1);

  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;
  logic [1:0]             ack_sync;
  logic                   ack;

  // Bring the acknowledge across from the sideband
  always_ff @(posedge clk or posedge rst) begin
    if (rst) ack_sync <= '0;
    else     ack_sync <= {ack_sync[0], sb_ack};
  end
  assign ack = ack_sync[1];

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      state        <= START;
      count        <= '0;
      zcal_start   <= 1'b0;
      eye_start    <= 1'b0;
      track_start  <= 1'b0;
      check_start  <= 1'b0;
      align_start  <= 1'b0;
      align_enable <= 1'b0;
      track_follow <= 1'b0;
      sb_req       <= 1'b0;
      trained      <= 1'b0;
      zcal_fail    <= 1'b0;
      step_timeout <= '0;
    end else begin
      count       <= count + 1'b1;
      zcal_start  <= 1'b0;
      eye_start   <= 1'b0;
      track_start <= 1'b0;
      check_start <= 1'b0;
      align_start <= 1'b0;

      case (state)

        // Calibrate the drivers
        START: begin
          state      <= ZCAL;
          zcal_start <= 1'b1;
          count      <= '0;
        end
        ZCAL:
          if (zcal_done || zcal_failed || int'(count) >= ZCAL_TIMEOUT - 1) begin
            zcal_fail <= !zcal_done;
            step_timeout[ZCAL_STEP] <= !zcal_done && !zcal_failed;
            state <= TO_TRAINING;
            count <= '0;
          end

        // Make sure the far TX launches 1010 on the training clock
        TO_TRAINING:
          if (!ack) begin
            state       <= EYES;
            eye_start   <= 1'b1;
            track_start <= 1'b1;
            count       <= '0;
          end else if (int'(count) >= ACK_TIMEOUT - 1) begin
            step_timeout[ACK_STEP] <= 1'b1;
            state <= STOPPED;
          end

        // Hold the launch until every lane has balanced or run out of votes
        // The launch mode is shared by the slice, so no lane may leave
        // training while another still needs the 90 degree launch. The lanes
        // train one after another, so the time-out covers all of them.
        EYES:
          if (eyes_done) begin
            state <= TRACK;
            count <= '0;
          end else if (int'(count) >= EYE_TIMEOUT - 1) begin
            step_timeout[EYE_STEP] <= 1'b1;
            state <= TRACK;
            count <= '0;
          end

        // Wait for Track to find its edge, then let the lanes follow it
        TRACK:
          if (track_locked) begin
            track_follow <= 1'b1;
            state  <= REQUEST;
            sb_req <= 1'b1;
            count  <= '0;
          end else if (int'(count) >= TRACK_TIMEOUT - 1) begin
            step_timeout[TRACK_STEP] <= 1'b1;
            state  <= REQUEST;
            sb_req <= 1'b1;
            count  <= '0;
          end

        // Ask the far TX for the mission launch and PRBS
        REQUEST:
          if (ack) begin
            state <= SETTLE;
            count <= '0;
          end else if (int'(count) >= ACK_TIMEOUT - 1) begin
            step_timeout[ACK_STEP] <= 1'b1;
            state <= STOPPED;
          end

        // Check PRBS on every lane in turn
        SETTLE:
          if (int'(count) >= CHECK_SETTLE - 1) begin
            state       <= CHECK;
            check_start <= 1'b1;
            count       <= '0;
          end
        CHECK:
          if (checks_done || int'(count) >= CHECK_TIMEOUT - 1) begin
            state       <= ALIGN;
            align_start <= 1'b1;
            count       <= '0;
          end

        // Line the words up on the marker
        ALIGN: begin
          align_enable <= 1'b1;
          if (lanes_aligned && align_enable) begin
            state <= PREAMBLE;
          end else if (int'(count) >= ALIGN_TIMEOUT - 1) begin
            step_timeout[ALIGN_STEP] <= 1'b1;
            state        <= MISSION;
            align_enable <= 1'b0;
            trained      <= 1'b1;
          end
        end

        // Declare the link trained with the first word after the marker
        PREAMBLE:
          if (marker_gone || int'(count) >= ALIGN_TIMEOUT - 1) begin
            step_timeout[ALIGN_STEP] <= !marker_gone;
            state        <= MISSION;
            align_enable <= 1'b0;
            trained      <= 1'b1;
          end

        MISSION, STOPPED:
          count <= '0;

        default:
          state <= START;
      endcase

      // Start again from calibration on request
      if (restart) begin
        state        <= START;
        sb_req       <= 1'b0;
        trained      <= 1'b0;
        zcal_fail    <= 1'b0;
        track_follow <= 1'b0;
        align_enable <= 1'b0;
        step_timeout <= '0;
      end
    end
  end

  assign state_code = state;

endmodule
