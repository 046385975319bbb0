// Divided-clock edge counter

module fb_counter (
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        fb_clk,
  input  logic        fb_rst_n,

  input  logic        open,
  output logic        done,
  output logic [11:0] count,
  output logic [9:0]  edges
);

  logic        open_fb, active, active_ref;
  logic [11:0] window_count;
  logic [9:0]  total, total_next, gray, gray_meta, gray_ref, binary;
  logic        open_d, seen, closing;

  // Count edges while the synchronised window is open
  // The count holds once the window closes, one edge before active falls, so
  // the reference side may read it as soon as the synchronised active is low.
  sync open_sync (.clk(fb_clk), .rst_n(fb_rst_n), .data(open), .synced(open_fb));

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      window_count <= '0;
      active <= 1'b0;
    end else begin
      active <= open_fb;
      if (open_fb) window_count <= active ? window_count + 12'd1 : 12'd1;
    end
  end

  // Count every edge for the lock detector, in Gray code
  assign total_next = total + 10'd1;

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      total <= '0;
      gray <= '0;
    end else begin
      total <= total_next;
      gray <= total_next ^ (total_next >> 1);
    end
  end

  // Carry the Gray count across
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_ref <= '0;
    end else begin
      gray_meta <= gray;
      gray_ref <= gray_meta;
    end
  end

  for (genvar i = 0; i < 10; i++) begin : gray_to_binary
    assign binary[i] = ^(gray_ref >> i);
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) edges <= '0;
    else            edges <= binary;
  end

  // Take the window count once the divided-clock side has closed
  // A window that the divided clock never saw open (no clock) reads zero rather
  // than the count left from the window before.
  sync active_sync (.clk(ref_clk), .rst_n(ref_rst_n), .data(active), .synced(active_ref));

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      open_d <= 1'b0;
      seen <= 1'b0;
      closing <= 1'b0;
      done <= 1'b0;
      count <= '0;
    end else begin
      open_d <= open;
      done <= 1'b0;
      if (open && !open_d) seen <= 1'b0;
      else if (open && active_ref) seen <= 1'b1;
      if (!open && open_d) closing <= 1'b1;
      else if (closing && !active_ref) begin
        closing <= 1'b0;
        done <= 1'b1;
        count <= seen ? window_count : '0;
      end
    end
  end

endmodule
