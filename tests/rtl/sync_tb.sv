// Synchroniser testbench

`timescale 1ps / 1ps

module sync_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic data = 1'b0;
  logic synced, sync_rst_n;

  int passed = 0;
  int failed = 0;

  sync dut (.clk(clk), .rst_n(rst_n), .data(data), .synced(synced));
  reset_sync reset_dut (.clk(clk), .rst_n(rst_n), .sync_rst_n(sync_rst_n));

  bit clock_on = 1'b0;
  always #2000 if (clock_on) clk = ~clk;

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  initial begin
    $display("sync_tb: reset with no clock");
    #1000 rst_n = 1'b0;
    #1;
    check(synced === 1'b0 && sync_rst_n === 1'b0, "both clear at once with no clock edge");

    $display("sync_tb: reset release");
    clock_on = 1'b1;
    repeat (2) @(posedge clk);
    #100 rst_n = 1'b1;
    @(posedge clk);
    #1;
    check(sync_rst_n === 1'b0, "release held for the first edge");
    @(posedge clk);
    #1;
    check(sync_rst_n === 1'b1, "release on the second edge");

    $display("sync_tb: data latency");
    @(negedge clk);
    data = 1'b1;
    @(posedge clk);
    #1;
    check(synced === 1'b0, "not through after one edge");
    @(posedge clk);
    #1;
    check(synced === 1'b1, "through after two edges");
    @(negedge clk);
    data = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    check(synced === 1'b0, "falls after two edges");

    $display("sync_tb: reset while running");
    @(negedge clk);
    data = 1'b1;
    repeat (3) @(posedge clk);
    #100 rst_n = 1'b0;
    #1;
    check(synced === 1'b0 && sync_rst_n === 1'b0, "asynchronous clear");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
