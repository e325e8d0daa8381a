// Track loop and the lanes' code registers
`timescale 1ps/1ps

module track_loop #(
  parameter int LANES     = 17,
  parameter int VOTE_BITS = 6,
  parameter int SETTLE    = 4,
  parameter int RESUME    = 4
) (
  input  logic                   clk,
  input  logic                   rst,
  input  logic                   start,
  input  logic                   freeze,
  input  logic                   follow,
  input  logic [15:0]            word,
  input  logic                   load,
  input  logic [4:0]             load_lane,
  input  logic [4:0]             load_code,
  output logic [4:0]             track_code,
  output logic                   locked,
  output logic signed [7:0]      offset,
  output logic [LANES-1:0][4:0]  trained_code,
  output logic [LANES-1:0][4:0]  lane_code,
  output logic                   saturated
);

  localparam int VOTE_WIDTH = VOTE_BITS + 2;
  localparam logic signed [VOTE_WIDTH-1:0] STEP_VOTES = VOTE_WIDTH'(1 << VOTE_BITS);
  localparam logic signed [VOTE_WIDTH-1:0] ONE_VOTE   = VOTE_WIDTH'(1);
  localparam logic [4:0] LAST_LANE = 5'(LANES - 1);

  logic                         running;
  logic signed [VOTE_WIDTH-1:0] votes;
  logic [3:0]                   hold;
  logic                         last_up, moved;
  logic                         pinned;
  logic [4:0]                   visit;
  logic [LANES-1:0]             clamped;

  logic signed [VOTE_WIDTH-1:0] word_votes, votes_next;
  logic                         counting, step_up, step_down, at_rail, step_taken;
  logic signed [8:0]            sum;
  logic [4:0]                   visit_code;
  logic                         visit_clamped;

  // Count the even sampler's votes, a 1 being late
  always_comb begin
    word_votes = '0;
    for (int i = 0; i < 16; i += 2)
      word_votes = word[i] ? word_votes + ONE_VOTE : word_votes - ONE_VOTE;
  end

  // Decide a step
  assign counting   = running && !start && !freeze && hold == 4'd0;
  assign votes_next = votes + word_votes;
  assign step_up    = counting && votes_next >= STEP_VOTES;
  assign step_down  = counting && votes_next <= -STEP_VOTES;
  assign at_rail    = (step_up && track_code == 5'd31) || (step_down && track_code == 5'd0);
  assign step_taken = (step_up || step_down) && !at_rail;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      running    <= 1'b0;
      votes      <= '0;
      hold       <= '0;
      track_code <= 5'd16;
      last_up    <= 1'b0;
      moved      <= 1'b0;
      locked     <= 1'b0;
      pinned     <= 1'b0;
    end else if (start) begin
      running    <= 1'b1;
      votes      <= '0;
      hold       <= 4'(SETTLE);
      track_code <= 5'd16;
      moved      <= 1'b0;
      locked     <= 1'b0;
      pinned     <= 1'b0;

    // Drop the votes while the lanes are off and for a few words after
    // A disabled front end gives a constant output, so every vote taken then
    // would be false.
    end else if (freeze) begin
      votes <= '0;
      hold  <= 4'(RESUME);
    end else if (hold != 4'd0) begin
      hold <= hold - 4'd1;

    // Step the Track code, or hold it at the rail
    end else if (step_up || step_down) begin
      votes  <= '0;
      hold   <= 4'(SETTLE);
      pinned <= at_rail;
      if (step_taken) begin
        track_code <= step_up ? track_code + 5'd1 : track_code - 5'd1;
        moved      <= 1'b1;
        last_up    <= step_up;
        if (moved && last_up != step_up) locked <= 1'b1;
      end
    end else if (running) begin
      votes <= votes_next;
    end
  end

  // Pass each step to the lanes once locked
  // The offset is wider than the code, so steps clamped at the output are
  // still counted and come back when the drift reverses.
  always_ff @(posedge clk or posedge rst) begin
    if (rst)
      offset <= '0;
    else if (!follow || !locked)
      offset <= '0;
    else if (step_taken && step_up && offset != 8'sd127)
      offset <= offset + 8'sd1;
    else if (step_taken && step_down && offset != -8'sd127)
      offset <= offset - 8'sd1;
  end

  // Add the offset to one lane's trained code a word clock, clamping only the sum
  assign sum           = $signed({4'd0, trained_code[visit]}) + $signed({offset[7], offset});
  assign visit_clamped = (sum < 9'sd0) || (sum > 9'sd31);
  assign visit_code    = (sum < 9'sd0) ? 5'd0 : ((sum > 9'sd31) ? 5'd31 : sum[4:0]);

  // Keep the code registers
  // Until the lanes follow Track, the trainer's code goes straight to its lane.
  // Afterwards the visit moves only while Track counts votes, so that no code
  // moves while the lanes are off or before Track resumes.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      visit        <= '0;
      trained_code <= {LANES{5'd16}};
      lane_code    <= {LANES{5'd16}};
      clamped      <= '0;
    end else begin
      if (load)
        trained_code[load_lane] <= load_code;
      if (!follow) begin
        clamped <= '0;
        if (load) lane_code[load_lane] <= load_code;
      end else if (counting) begin
        visit            <= (visit == LAST_LANE) ? 5'd0 : visit + 5'd1;
        lane_code[visit] <= visit_code;
        clamped[visit]   <= visit_clamped;
      end
    end
  end

  assign saturated = pinned || (|clamped);

endmodule
