// Division ratio to the divider

module modulus_path (
  input  logic               ref_clk,
  input  logic               ref_rst_n,
  input  logic [20:0]        ratio,
  input  logic [1:0]         mode,

  input  logic               fb_clk,
  input  logic               fb_rst_n,
  input  logic signed [15:0] offset,
  output logic [4:0]         modulus
);

  localparam logic [1:0]  MODULATOR = 2'd0;
  localparam logic [1:0]  COUNT_BAND = 2'd1;
  localparam logic [1:0]  COUNT_GAIN = 2'd2;
  localparam logic [20:0] RESET_RATIO = {5'd12, 16'd0};
  localparam int MODULUS_MIN = 4;
  localparam int MODULUS_MAX = 31;

  logic [22:0] word_hold, word_fb;
  logic        request, request_fb, acknowledge, acknowledge_ref;
  logic [1:0]  mode_fb;
  logic [20:0] ratio_fb;

  logic signed [22:0] ratio_sum;
  logic signed [6:0]  integer_part, integer_d1, integer_d2, integer_d3, integer_d4;
  logic signed [3:0]  step;
  logic signed [7:0]  modulus_next;

  // Send the ratio and mode to the divided clock
  // The word crosses as held data qualified by a toggle that passes a
  // two-flop synchroniser each way.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      word_hold <= {MODULATOR, RESET_RATIO};
      request <= 1'b0;
    end else if (request == acknowledge_ref && {mode, ratio} != word_hold) begin
      word_hold <= {mode, ratio};
      request <= ~request;
    end
  end

  sync request_sync (.clk(fb_clk), .rst_n(fb_rst_n), .data(request), .synced(request_fb));
  sync acknowledge_sync (.clk(ref_clk), .rst_n(ref_rst_n), .data(acknowledge), .synced(acknowledge_ref));

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      word_fb <= {MODULATOR, RESET_RATIO};
      acknowledge <= 1'b0;
    end else begin
      acknowledge <= request_fb;
      if (request_fb != acknowledge) word_fb <= word_hold;
    end
  end

  assign mode_fb = word_fb[22:21];
  assign ratio_fb = word_fb[20:0];

  // Add the profile offset to the ratio
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) ratio_sum <= $signed({2'b00, RESET_RATIO});
    else           ratio_sum <= $signed({2'b00, ratio_fb}) + 23'(offset);
  end

  assign integer_part = ratio_sum[22:16];

  // Quantise the fraction
  mash3 modulator (.clk(fb_clk), .rst_n(fb_rst_n), .fraction(ratio_sum[15:0]), .step(step));

  // Match the modulator latency
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      integer_d1 <= 7'(RESET_RATIO[20:16]);
      integer_d2 <= 7'(RESET_RATIO[20:16]);
      integer_d3 <= 7'(RESET_RATIO[20:16]);
      integer_d4 <= 7'(RESET_RATIO[20:16]);
    end else begin
      integer_d1 <= integer_part;
      integer_d2 <= integer_d1;
      integer_d3 <= integer_d2;
      integer_d4 <= integer_d3;
    end
  end

  // Form the modulus
  // Calibration counts hold the divider at 8 or 4 with no dither. Otherwise the
  // sum is clamped to the divider's range so that a bad ratio can never reach
  // the divider as a modulus it cannot count.
  assign modulus_next = 8'(integer_d4) + 8'(step);

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n)                            modulus <= RESET_RATIO[20:16];
    else if (mode_fb == COUNT_BAND)           modulus <= 5'd8;
    else if (mode_fb == COUNT_GAIN)           modulus <= 5'd4;
    else if (modulus_next < MODULUS_MIN)      modulus <= 5'(MODULUS_MIN);
    else if (modulus_next > MODULUS_MAX)      modulus <= 5'(MODULUS_MAX);
    else                                      modulus <= modulus_next[4:0];
  end

endmodule
