// Register block
`timescale 1ps/1ps

module regs (
  input  logic              clk,
  input  logic              rst,
  input  logic [7:0]        reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0]       reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic              reg_write,
  output logic [15:0]       reg_rdata,
  // control
  output logic              restart,
  output logic              prbs_long,
  output logic              deskew_override,
  output logic              zcal_override,
  output logic [17:0][4:0]  deskew_override_code,
  output logic [4:0]        pu_override_code,
  output logic [4:0]        pd_override_code,
  output logic [4:0]        count_lane,
  // status
  input  logic              trained,
  input  logic              zcal_fail,
  input  logic              zcal_busy,
  input  logic              track_locked,
  input  logic              track_saturated,
  input  logic              sb_req,
  input  logic              tx_train,
  input  logic [4:0]        step_timeout,
  input  logic [3:0]        state_code,
  input  logic [17:0]       lane_timeout,
  input  logic [16:0]       limit_hit,
  input  logic [16:0]       check_pass,
  input  logic [4:0]        pu_code,
  input  logic [4:0]        pd_code,
  input  logic [4:0]        track_code,
  input  logic [7:0]        track_offset,
  input  logic [17:0][4:0]  deskew_code,
  input  logic [16:0][4:0]  trained_code,
  input  logic [4:0]        check_lane,
  input  logic [15:0]       prbs_errors,
  input  logic [17:0][3:0]  rx_slip
);

  // Addresses
  localparam logic [7:0] CONTROL       = 8'h00;
  localparam logic [7:0] STATUS        = 8'h01;
  localparam logic [7:0] LANE_LOW      = 8'h02;
  localparam logic [7:0] LANE_HIGH     = 8'h03;
  localparam logic [7:0] ZCAL_CODES    = 8'h04;
  localparam logic [7:0] ZCAL_FORCE    = 8'h05;
  localparam logic [7:0] TRACK         = 8'h06;
  localparam logic [7:0] LIMIT_LOW     = 8'h07;
  localparam logic [7:0] PASS_LOW      = 8'h08;
  localparam logic [7:0] VALID_LANE    = 8'h09;
  localparam logic [7:0] COUNT_LANE    = 8'h0b;
  localparam logic [7:0] CODE_BASE     = 8'h20;
  localparam logic [7:0] FORCE_BASE    = 8'h40;
  localparam logic [7:0] ERRORS        = 8'h60;
  localparam logic [7:0] SLIP_BASE     = 8'h80;

  logic [15:0] read_value;
  logic [4:0]  offset_index;

  // Write the control and override registers
  // The restart bit reads back as 0 and gives a one-clock pulse.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      restart              <= 1'b0;
      prbs_long            <= 1'b0;
      deskew_override      <= 1'b0;
      zcal_override        <= 1'b0;
      deskew_override_code <= {18{5'd16}};
      pu_override_code     <= 5'd16;
      pd_override_code     <= 5'd16;
      count_lane           <= 5'd0;
    end else begin
      restart <= 1'b0;
      if (reg_write) begin
        if (reg_addr == CONTROL) begin
          restart         <= reg_wdata[0];
          prbs_long       <= reg_wdata[1];
          deskew_override <= reg_wdata[2];
          zcal_override   <= reg_wdata[3];
        end
        if (reg_addr == ZCAL_FORCE) begin
          pu_override_code <= reg_wdata[4:0];
          pd_override_code <= reg_wdata[12:8];
        end
        if (reg_addr == COUNT_LANE)
          count_lane <= reg_wdata[4:0];
        for (int lane = 0; lane < 18; lane++)
          if (reg_addr == FORCE_BASE + 8'(lane))
            deskew_override_code[lane] <= reg_wdata[4:0];
      end
    end
  end

  // Select the word to read
  assign offset_index = reg_addr[4:0];

  always_comb begin
    read_value = '0;
    case (reg_addr)
      CONTROL:    read_value = {12'd0, zcal_override, deskew_override, prbs_long, 1'b0};
      STATUS:     read_value = {state_code, zcal_busy, step_timeout, tx_train, sb_req,
                                track_saturated, track_locked, zcal_fail, trained};
      LANE_LOW:   read_value = lane_timeout[15:0];
      LANE_HIGH:  read_value = {14'd0, lane_timeout[17:16]};
      ZCAL_CODES: read_value = {3'd0, pd_code, 3'd0, pu_code};
      ZCAL_FORCE: read_value = {3'd0, pd_override_code, 3'd0, pu_override_code};
      TRACK:      read_value = {track_offset, 3'd0, track_code};
      LIMIT_LOW:  read_value = limit_hit[15:0];
      PASS_LOW:   read_value = check_pass[15:0];
      VALID_LANE: read_value = {14'd0, check_pass[16], limit_hit[16]};
      COUNT_LANE: read_value = {3'd0, check_lane, 3'd0, count_lane};
      ERRORS:     read_value = prbs_errors;
      default: begin
        if (reg_addr >= CODE_BASE && reg_addr < CODE_BASE + 8'd18)
          read_value = {3'd0, (offset_index < 5'd17) ? trained_code[offset_index] : 5'd0,
                        3'd0, deskew_code[offset_index]};
        else if (reg_addr >= FORCE_BASE && reg_addr < FORCE_BASE + 8'd18)
          read_value = {11'd0, deskew_override_code[offset_index]};
        else if (reg_addr >= SLIP_BASE && reg_addr < SLIP_BASE + 8'd18)
          read_value = {12'd0, rx_slip[offset_index]};
      end
    endcase
  end

  // Register the read data
  always_ff @(posedge clk or posedge rst) begin
    if (rst) reg_rdata <= '0;
    else     reg_rdata <= read_value;
  end

endmodule
