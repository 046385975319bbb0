// Register block

module regs #(
  parameter logic [4:0] RESET_BAND = 5'd16,
  parameter logic [2:0] RESET_ICP = 3'd3,
  parameter logic       RESET_MANUAL = 1'b0,
  parameter logic       RESET_PUMP_EN = 1'b1
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        bus_sel,
  input  logic        bus_write,
  input  logic [6:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,

  output logic        enable,
  output logic        spread_en,
  output logic        recal,
  output logic        manual,
  output logic [20:0] ratio,
  output logic [9:0]  ring_hold,
  output logic [11:0] gain_target,
  output logic [4:0]  manual_band,
  output logic [2:0]  manual_icp,
  output logic        manual_ring_fast,
  output logic        manual_pump_en,
  output logic        manual_force_en,
  output logic [1:0]  manual_force_sel,
  output logic        track_enable,
  output logic        track_recal,
  output logic [15:0] track_interval,
  output logic        status_read,

  output logic        table_write,
  output logic [4:0]  table_addr,
  output logic [15:0] table_data,

  input  logic        lock,
  input  logic        cal_fail,
  input  logic        loss_seen,
  input  logic [3:0]  state,
  input  logic [1:0]  cause,
  input  logic [4:0]  result_band,
  input  logic [2:0]  result_icp,
  input  logic [11:0] band_count,
  input  logic [12:0] gain_delta,
  input  logic        track_end,
  input  logic [7:0]  track_code
);

  localparam logic [6:0] CONTROL = 7'h00;
  localparam logic [6:0] RATIO_INT = 7'h01;
  localparam logic [6:0] RATIO_FRAC = 7'h02;
  localparam logic [6:0] RING_HOLD = 7'h03;
  localparam logic [6:0] MANUAL = 7'h04;
  localparam logic [6:0] GAIN_TARGET = 7'h05;
  localparam logic [6:0] TRACK = 7'h06;
  localparam logic [6:0] TRACK_INTERVAL = 7'h07;
  localparam logic [6:0] STATUS = 7'h08;
  localparam logic [6:0] RESULT = 7'h09;
  localparam logic [6:0] BAND_COUNT = 7'h0A;
  localparam logic [6:0] GAIN_DELTA = 7'h0B;
  localparam logic [6:0] TRACK_CODE = 7'h0C;

  logic [15:0] control_word, ratio_int_word, ratio_frac_word, ring_hold_word, manual_word, gain_target_word;
  logic [15:0] status_word, result_word, band_count_word, gain_delta_word;
  logic [15:0] track_word, track_code_word;
  logic        write;

  assign write = bus_sel && bus_write;

  // Clear STATUS.track_end on the edge that reads it
  assign status_read = bus_sel && !bus_write && bus_addr == STATUS;

  // Write the control registers
  // RESET_MANUAL brings the block up in manual mode with the preset codes on,
  // for runs that start the loop from known codes with no bus traffic.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b0;
      spread_en <= 1'b0;
      recal <= 1'b0;
      manual <= RESET_MANUAL;
      ratio <= {5'd12, 16'd0};
      ring_hold <= 10'd80;
      gain_target <= 12'd361;
      manual_band <= RESET_MANUAL ? RESET_BAND : 5'd0;
      manual_icp <= RESET_MANUAL ? RESET_ICP : 3'd0;
      manual_ring_fast <= 1'b0;
      manual_pump_en <= RESET_MANUAL && RESET_PUMP_EN;
      manual_force_en <= 1'b0;
      manual_force_sel <= 2'd0;
      track_enable <= 1'b1;
      track_recal <= 1'b0;
      track_interval <= 16'd512;
    end else if (write) begin
      case (bus_addr)
        CONTROL: {manual, recal, spread_en, enable} <= bus_wdata[3:0];
        RATIO_INT: ratio[20:16] <= bus_wdata[4:0];
        RATIO_FRAC: ratio[15:0] <= bus_wdata;
        RING_HOLD: ring_hold <= bus_wdata[9:0];
        MANUAL: begin
          manual_band <= bus_wdata[4:0];
          manual_icp <= bus_wdata[10:8];
          manual_ring_fast <= bus_wdata[11];
          manual_pump_en <= bus_wdata[12];
          manual_force_en <= bus_wdata[13];
          manual_force_sel <= bus_wdata[15:14];
        end
        GAIN_TARGET: gain_target <= bus_wdata[11:0];
        TRACK: {track_recal, track_enable} <= bus_wdata[1:0];
        TRACK_INTERVAL: track_interval <= bus_wdata;
        default: ;
      endcase
    end
  end

  // Pass table writes to the profile
  // Only 0x40 to 0x5F reach the table. Writes to 0x60 to 0x7F are dropped.
  assign table_write = write && bus_addr[6:5] == 2'b10;
  assign table_addr = bus_addr[4:0];
  assign table_data = bus_wdata;

  // Read back
  assign control_word = {12'd0, manual, recal, spread_en, enable};
  assign ratio_int_word = {11'd0, ratio[20:16]};
  assign ratio_frac_word = ratio[15:0];
  assign ring_hold_word = {6'd0, ring_hold};
  assign manual_word = {manual_force_sel, manual_force_en, manual_pump_en, manual_ring_fast, manual_icp,
                        3'd0, manual_band};
  assign gain_target_word = {4'd0, gain_target};
  assign status_word = {6'd0, cause, track_end, state, loss_seen, cal_fail, lock};
  assign result_word = {5'd0, result_icp, 3'd0, result_band};
  assign band_count_word = {4'd0, band_count};
  assign gain_delta_word = {{3{gain_delta[12]}}, gain_delta};
  assign track_word = {14'd0, track_recal, track_enable};
  assign track_code_word = {8'd0, track_code};

  always_comb begin
    bus_rdata = '0;
    if (bus_sel) begin
      case (bus_addr)
        CONTROL: bus_rdata = control_word;
        RATIO_INT: bus_rdata = ratio_int_word;
        RATIO_FRAC: bus_rdata = ratio_frac_word;
        RING_HOLD: bus_rdata = ring_hold_word;
        MANUAL: bus_rdata = manual_word;
        GAIN_TARGET: bus_rdata = gain_target_word;
        TRACK: bus_rdata = track_word;
        TRACK_INTERVAL: bus_rdata = track_interval;
        STATUS: bus_rdata = status_word;
        RESULT: bus_rdata = result_word;
        BAND_COUNT: bus_rdata = band_count_word;
        GAIN_DELTA: bus_rdata = gain_delta_word;
        TRACK_CODE: bus_rdata = track_code_word;
        default: ;
      endcase
    end
  end

endmodule
