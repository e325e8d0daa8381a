// Slice logic with its gearboxes
`timescale 1ps/1ps

module slice_top (
  input  logic              rx_clk250,
  input  logic              tx_clk250,
  input  logic              tx_clk,
  input  logic              rst,
  input  logic [17:0][7:0]  rx_byte,
  output logic [17:0][7:0]  tx_byte,
  output logic              rx_clk,
  output logic [15:0][15:0] rx_word,
  output logic              rx_valid,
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

  localparam int VALID = 16;
  localparam int TRACK = 17;

  logic [17:0]       word_clock;
  logic              rx_word_clock;
  logic [17:0][15:0] lane_word;
  logic [17:0][15:0] tx_lane_word;
  logic [17:0][3:0]  rx_slip;

  // Gearboxes, one pair a lane
  // Every RX gearbox divides rx_clk250 alike from the same reset, so each
  // loads its word on the falling edge of the Valid lane's word clock. Each
  // lane's deskew_decoder sits in the lane beside the deskew line that it
  // drives, as in lane_logic, so the codes leave here as five bits a lane.
  for (genvar lane = 0; lane < 18; lane++) begin : lanes
    rx_gearbox rx_gear (
      .clk250   (rx_clk250),
      .rst      (rst),
      .slip     (rx_slip[lane]),
      .data     (rx_byte[lane]),
      .word_clk (word_clock[lane]),
      .word     (lane_word[lane])
    );

    tx_gearbox tx_gear (
      .clk250 (tx_clk250),
      .clk125 (tx_clk),
      .rst    (rst),
      .word   (tx_lane_word[lane]),
      .data   (tx_byte[lane])
    );
  end

  // Clock the slice from the Valid lane's divider, and give the Track lane's to the user
  // The port keeps its own divider, so that the port's buffer does not sit on
  // the word clock's tree.
  assign rx_word_clock = word_clock[VALID];
  assign rx_clk        = word_clock[TRACK];

  slice_logic logic_core (
    .clk             (rx_word_clock),
    .tx_clk          (tx_clk),
    .rst             (rst),
    .rx_word         (lane_word),
    .rx_data         (rx_word),
    .rx_valid        (rx_valid),
    .rx_slip         (rx_slip),
    .deskew_code     (deskew_code),
    .rx_lanes_on     (rx_lanes_on),
    .rx_back_reset   (rx_back_reset),
    .rx_clock_request(rx_clock_request),
    .zcal_comp       (zcal_comp),
    .zcal_swap       (zcal_swap),
    .zcal_pulldown   (zcal_pulldown),
    .zcal_enable     (zcal_enable),
    .pu_code         (pu_code),
    .pd_code         (pd_code),
    .sb_req          (sb_req),
    .sb_ack          (sb_ack),
    .tx_mission_req  (tx_mission_req),
    .tx_mission_ack  (tx_mission_ack),
    .tx_train        (tx_train),
    .tx_word         (tx_word),
    .tx_valid        (tx_valid),
    .tx_ready        (tx_ready),
    .tx_lane_word    (tx_lane_word),
    .tx_clock_park   (tx_clock_park),
    .trained         (trained),
    .zcal_fail       (zcal_fail),
    .track_locked    (track_locked),
    .track_saturated (track_saturated),
    .lane_timeout    (lane_timeout),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_write       (reg_write),
    .reg_rdata       (reg_rdata)
  );

endmodule
