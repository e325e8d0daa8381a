// Idle entry and wake
`timescale 1ps/1ps

module idle_ctrl #(
  parameter int IDLE_WORDS    = 4,
  parameter int PARK_DELAY    = 8,
  parameter int PREAMBLE      = 4,
  parameter int MISSION_WORDS = 320
) (
  input  logic        rst,

  // TX half, on the TX word clock
  input  logic        tx_clk,
  input  logic        tx_mission_req,
  input  logic        tx_mission_ack,
  input  logic        tx_valid,
  output logic        tx_ready,
  output logic        tx_clock_park,
  output logic        tx_lanes_quiet,
  output logic        tx_token,
  output logic        tx_preamble,

  // RX half, on the RX word clock
  input  logic        clk,
  input  logic        trained,
  input  logic [15:0] valid_word,
  output logic        rx_lanes_on,
  output logic        rx_valid,
  output logic        rx_idle,
  output logic        rx_waking,
  output logic [7:0]  idle_entries
);

  localparam int COUNT_WIDTH = $clog2(MISSION_WORDS + 2);

  typedef enum logic [2:0] {TX_ACTIVE, TX_HOLD, TX_PARKED, TX_CLOCK_WORD, TX_TOKEN, TX_PREAMBLE} tx_state_t;
  typedef enum logic [1:0] {RX_ACTIVE, RX_IDLE, RX_WAKE} rx_state_t;

  tx_state_t              tx_state;
  logic [2:0]             request_sync;
  logic [COUNT_WIDTH-1:0] mission_count;
  logic [3:0]             tx_count;
  logic                   tx_mission, mission_ready, low_word;

  rx_state_t  rx_state;
  logic [3:0] rx_count;
  logic [4:0] valid_ones;
  logic       valid_high, valid_low;

  // Follow the launch into mission mode
  // tx_launch sends PRBS and then the marker after its acknowledge, and leaves
  // mission mode one word clock after the synchronised request drops. The RX
  // declares itself trained on the first mission word, so words are taken and
  // low Valid words counted from the second one.
  always_ff @(posedge tx_clk or posedge rst) begin
    if (rst) begin
      request_sync  <= '0;
      mission_count <= '0;
    end else begin
      request_sync <= {request_sync[1:0], tx_mission_req};
      if (!tx_mission_ack)
        mission_count <= '0;
      else if (int'(mission_count) <= MISSION_WORDS)
        mission_count <= mission_count + 1'b1;
    end
  end

  assign tx_mission    = tx_mission_ack && request_sync[2];
  assign mission_ready = tx_mission && int'(mission_count) > MISSION_WORDS;
  assign low_word      = mission_ready && !tx_valid;

  // Step the TX through idle and wake
  always_ff @(posedge tx_clk or posedge rst) begin
    if (rst) begin
      tx_state <= TX_ACTIVE;
      tx_count <= '0;
    end else if (!mission_ready) begin
      tx_state <= TX_ACTIVE;
      tx_count <= '0;
    end else begin
      case (tx_state)
        TX_ACTIVE:
          if (!low_word) begin
            tx_count <= '0;
          end else if (int'(tx_count) == IDLE_WORDS - 1) begin
            tx_state <= TX_HOLD;
            tx_count <= '0;
          end else begin
            tx_count <= tx_count + 4'd1;
          end

        // Keep the clock until the RX has seen the last low word and turned its lanes off
        // A request on the last hold word still goes through the clock word, because the
        // RX skips the word after the hold whether or not the clock parked.
        TX_HOLD:
          if (int'(tx_count) == PARK_DELAY - 1) begin
            if (tx_valid) tx_state <= TX_CLOCK_WORD;
            else          tx_state <= TX_PARKED;
            tx_count <= '0;
          end else if (tx_valid) begin
            tx_state <= TX_TOKEN;
            tx_count <= '0;
          end else begin
            tx_count <= tx_count + 4'd1;
          end

        TX_PARKED:
          if (tx_valid) tx_state <= TX_CLOCK_WORD;

        // Run the clock for one word with the lanes still quiet before the token
        // The clock termination's centre tap has followed the parked legs, and the first
        // edges after the restart move until it recovers.
        TX_CLOCK_WORD:
          tx_state <= TX_TOKEN;

        TX_TOKEN: begin
          tx_state <= TX_PREAMBLE;
          tx_count <= '0;
        end

        TX_PREAMBLE:
          if (int'(tx_count) == PREAMBLE - 1) begin
            tx_state <= TX_ACTIVE;
            tx_count <= '0;
          end else begin
            tx_count <= tx_count + 4'd1;
          end

        default:
          tx_state <= TX_ACTIVE;
      endcase
    end
  end

  assign tx_ready       = mission_ready && tx_state == TX_ACTIVE;
  assign tx_clock_park  = tx_state == TX_PARKED;
  assign tx_lanes_quiet = tx_state == TX_HOLD || tx_state == TX_PARKED || tx_state == TX_CLOCK_WORD;
  assign tx_token       = tx_state == TX_TOKEN;
  assign tx_preamble    = tx_state == TX_PREAMBLE;

  // Read Valid by majority, so that a bit lost at the clock restart does not hide the token
  always_comb begin
    valid_ones = '0;
    for (int i = 0; i < 16; i++)
      valid_ones = valid_ones + 5'(valid_word[i]);
  end

  assign valid_high = valid_ones > 5'd8;
  assign valid_low  = valid_ones < 5'd8;

  // Step the RX through idle and wake
  // The count is cleared on entering and on leaving idle, and Valid is not
  // read during the preamble, so preamble words never count towards idle.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      rx_state     <= RX_ACTIVE;
      rx_count     <= '0;
      rx_lanes_on  <= 1'b1;
      idle_entries <= '0;
    end else if (!trained) begin
      rx_state    <= RX_ACTIVE;
      rx_count    <= '0;
      rx_lanes_on <= 1'b1;
    end else begin
      case (rx_state)
        RX_ACTIVE:
          if (!valid_low) begin
            rx_count <= '0;
          end else if (int'(rx_count) == IDLE_WORDS - 1) begin
            rx_state    <= RX_IDLE;
            rx_count    <= '0;
            rx_lanes_on <= 1'b0;
            if (idle_entries != 8'hff) idle_entries <= idle_entries + 8'd1;
          end else begin
            rx_count <= rx_count + 4'd1;
          end

        // Skip the TX's clock word, whose bits come from the first edges after a restart
        // The RX reads each word sent with the clock running once, so in idle the clock
        // word follows the PARK_DELAY hold words whether the clock parked or not.
        RX_IDLE:
          if (valid_high && int'(rx_count) != PARK_DELAY) begin
            rx_state    <= RX_WAKE;
            rx_count    <= '0;
            rx_lanes_on <= 1'b1;
          end else if (int'(rx_count) <= PARK_DELAY) begin
            rx_count <= rx_count + 4'd1;
          end

        RX_WAKE:
          if (int'(rx_count) == PREAMBLE - 1) begin
            rx_state <= RX_ACTIVE;
            rx_count <= '0;
          end else begin
            rx_count <= rx_count + 4'd1;
          end

        default:
          rx_state <= RX_ACTIVE;
      endcase
    end
  end

  assign rx_valid  = trained && rx_state == RX_ACTIVE && valid_high;
  assign rx_idle   = rx_state == RX_IDLE;
  assign rx_waking = rx_state == RX_WAKE;

endmodule
