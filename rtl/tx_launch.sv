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
  input  logic              quiet,
  input  logic              token,
  input  logic              preamble,
  output logic              train,
  output logic              mission_ack,
  output logic [17:0][15:0] lane_word
);

  localparam logic [15:0] EDGES = 16'h5555;
  localparam int          VALID = 16;
  localparam int          TRACK = 17;

  typedef enum logic [2:0] {TRAINING, TO_MISSION, PRBS, ALIGN, MISSION, TO_TRAINING} state_t;

  localparam int STREAMS     = 4;
  localparam int COUNT_WIDTH = $clog2(((PRBS_WORDS > MARKER_WORDS) ? PRBS_WORDS : MARKER_WORDS) + 1);

  state_t                      state;
  logic [1:0]                  request_sync;
  logic [COUNT_WIDTH-1:0]      count;
  logic [STREAMS-1:0][15:0]    prbs_word, shared_word;
  logic [15:0]                 prbs_first;
  logic [STREAMS-2:0][15:0]    prbs_late;
  logic                        user_time;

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
      count <= count + 1'b1;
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

  // Run one generator and delay its words by one to three word clocks
  // Lane n takes the stream n mod 4 words late, so that neighbouring lanes
  // differ at every bit.
  prbs_gen #(.SEED(15'd101)) prbs (
    .clk       (clk),
    .rst       (rst),
    .long_mode (long_mode),
    .word      (prbs_first)
  );

  always_ff @(posedge clk or posedge rst) begin
    if (rst) prbs_late <= '0;
    else     prbs_late <= prbs_word[STREAMS-2:0];
  end

  assign prbs_word = {prbs_late, prbs_first};

  // Pick the word that lanes of one stream share outside mission mode
  // The lanes are held low in idle and send 1010 under the token and the
  // preamble, which gives the RX front ends a balanced input while they settle.
  always_comb begin
    for (int index = 0; index < STREAMS; index++) begin
      if (quiet)                   shared_word[index] = 16'h0000;
      else if (token || preamble)  shared_word[index] = EDGES;
      else if (state == PRBS)      shared_word[index] = prbs_word[index];
      else if (state == ALIGN)     shared_word[index] = MARKER;
      else                         shared_word[index] = EDGES;
    end
  end

  // Give each data lane the user's word in mission mode, otherwise its stream's word
  assign user_time = state == MISSION && !quiet && !token && !preamble;

  always_comb begin
    for (int lane = 0; lane < 16; lane++)
      lane_word[lane] = user_time ? user_word[lane] : shared_word[lane % STREAMS];
    if (user_time)     lane_word[VALID] = {16{user_valid}};
    else if (token)    lane_word[VALID] = 16'hffff;
    else if (preamble) lane_word[VALID] = 16'h0000;
    else               lane_word[VALID] = shared_word[VALID % STREAMS];
    lane_word[TRACK] = EDGES;
  end

endmodule
