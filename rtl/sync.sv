// Two-flop synchroniser

module sync (
  input  logic clk,
  input  logic rst_n,
  input  logic data,
  output logic synced
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= 1'b0;
      synced <= 1'b0;
    end else begin
      meta <= data;
      synced <= meta;
    end
  end

endmodule
