// Lock and loss-of-lock detector

module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic [9:0] edges,
  output logic       lock,
  output logic       loss
);

  localparam int WINDOWS = 8;

  logic [4:0]        phase;
  logic [9:0]        ref_count, difference, first, held;
  logic signed [9:0] from_first, from_lock;
  logic [3:0]        good;
  logic              started;

  // Compare divided and reference edges at each 32-cycle boundary
  // The counts are modulo 1024, so only the change of their difference matters.
  assign difference = edges - ref_count;
  assign from_first = $signed(difference - first);
  assign from_lock = $signed(difference - held);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= '0;
      ref_count <= '0;
      first <= '0;
      held <= '0;
      good <= '0;
      started <= 1'b0;
      lock <= 1'b0;
      loss <= 1'b0;
    end else begin
      ref_count <= ref_count + 10'd1;
      loss <= 1'b0;
      if (!run) begin
        phase <= '0;
        good <= '0;
        started <= 1'b0;
        lock <= 1'b0;
      end else begin
        phase <= phase + 5'd1;
        if (phase == 5'd31) begin
          if (!started) begin
            started <= 1'b1;
            first <= difference;
          end else if (!lock) begin
            // Count windows that stay within one edge of the first
            if (from_first >= -10'sd1 && from_first <= 10'sd1) begin
              good <= good + 4'd1;
              if (good == 4'(WINDOWS - 1)) begin
                lock <= 1'b1;
                held <= difference;
              end
            end else begin
              first <= difference;
              good <= '0;
            end
          end else if (from_lock >= 10'sd2 || from_lock <= -10'sd2) begin
            // Drop lock and start acquiring again from here
            lock <= 1'b0;
            loss <= 1'b1;
            first <= difference;
            good <= '0;
          end
        end
      end
    end
  end

endmodule
