// TX launch mode and lane words
`timescale 1ps/1ps

module tx_launch #(
  parameter int          GUARD_WORDS  = 4,
  parameter int          PRBS_WORDS   = 256,
  parameter int          MARKER_WORDS = 64,
  parameter logic [15:0] MARKER       = 16'hed14
) (
  input  logic              clk,
  input  logic              rst,
  input  logic              mission_req,
  input  logic              long_mode,
  input  logic [15:0][15:0] user_word,
  input  logic              user_valid,
  output logic              train,
  output logic              mission_ack,
  output logic [17:0][15:0] lane_word
);

  localparam logic [15:0] EDGES = 16'h5555;

  typedef enum logic [2:0] {TRAINING, TO_MISSION, PRBS, ALIGN, MISSION, TO_TRAINING} state_t;

  state_t      state;
  logic [1:0]  request_sync;
  logic [9:0]  count;
  logic [16:0][15:0] prbs_word;

  // Bring the request across from the sideband
  always_ff @(posedge clk or posedge rst) begin
    if (rst) request_sync <= '0;
    else     request_sync <= {request_sync[0], mission_req};
  end

  // Step through the launch modes
  // The launch select changes only while every lane sends 1010, whose edges
  // leave with the clock edges in either mode, so the switch is free of runt
  // bits. The guard covers the gearbox and serialiser latency.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      state       <= TRAINING;
      count       <= '0;
      train       <= 1'b1;
      mission_ack <= 1'b0;
    end else begin
      count <= count + 10'd1;
      case (state)
        TRAINING:
          if (request_sync[1]) begin
            state <= TO_MISSION;
            train <= 1'b0;
            count <= '0;
          end
        TO_MISSION:
          if (int'(count) == GUARD_WORDS - 1) begin
            state       <= PRBS;
            mission_ack <= 1'b1;
            count       <= '0;
          end
        PRBS:
          if (int'(count) == PRBS_WORDS - 1) begin
            state <= ALIGN;
            count <= '0;
          end
        ALIGN:
          if (int'(count) == MARKER_WORDS - 1) begin
            state <= MISSION;
            count <= '0;
          end
        MISSION:
          count <= '0;
        TO_TRAINING:
          if (int'(count) == GUARD_WORDS - 1) begin
            state       <= TRAINING;
            train       <= 1'b1;
            mission_ack <= 1'b0;
            count       <= '0;
          end
        default:
          state <= TRAINING;
      endcase

      // Return to training whenever the request drops
      if (!request_sync[1] && state != TRAINING && state != TO_TRAINING) begin
        state <= TO_TRAINING;
        count <= '0;
      end
    end
  end

  // Run a generator on every lane but Track, each on its own seed
  for (genvar lane = 0; lane < 17; lane++) begin : generators
    prbs_gen #(.SEED(15'(lane * 1237 + 101))) prbs (
      .clk       (clk),
      .rst       (rst),
      .long_mode (long_mode),
      .word      (prbs_word[lane])
    );
  end

  // Pick each lane's word
  always_comb begin
    for (int lane = 0; lane < 17; lane++) begin
      case (state)
        PRBS:    lane_word[lane] = prbs_word[lane];
        ALIGN:   lane_word[lane] = MARKER;
        MISSION: lane_word[lane] = (lane == 16) ? {16{user_valid}} : user_word[lane[3:0]];
        default: lane_word[lane] = EDGES;
      endcase
    end
    lane_word[17] = EDGES;
  end

endmodule
