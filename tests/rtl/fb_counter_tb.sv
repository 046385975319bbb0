// Divided-clock counter testbench

`timescale 1ps / 1fs

module fb_counter_tb;

  localparam real TREF = 4000.0;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        ref_rst_n, fb_rst_n;
  logic        open = 1'b0;
  logic        done;
  logic [11:0] count;
  logic [9:0]  edges;

  real fb_period = 0.0;
  int  fb_total = 0;
  int  passed = 0;
  int  failed = 0;
  int  dones = 0;

  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .sync_rst_n(ref_rst_n));
  reset_sync fb_reset (.clk(fb_clk), .rst_n(rst_n), .sync_rst_n(fb_rst_n));
  fb_counter dut (.*);

  always #(TREF / 2) ref_clk = ~ref_clk;
  always @(posedge ref_clk) if (done) dones++;

  // Run the divided clock at fb_period, or hold it when zero
  initial begin
    forever begin
      if (fb_period <= 0.0) #1000;
      else begin
        #(fb_period / 2.0) fb_clk = 1'b1;
        fb_total++;
        #(fb_period / 2.0) fb_clk = 1'b0;
      end
    end
  end

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // Open a window of the given length and wait for its result
  task automatic window(input int cycles, output int result, output int wait_cycles);
    int start;
    start = dones;
    @(negedge ref_clk);
    open = 1'b1;
    repeat (cycles) @(negedge ref_clk);
    open = 1'b0;
    wait_cycles = 0;
    while (dones == start && wait_cycles < 100) begin
      @(negedge ref_clk);
      wait_cycles++;
    end
    result = count;
  endtask

  task automatic measure(input real frequency, input int cycles, input string label);
    int result, wait_cycles;
    real expected;
    fb_period = 1.0e12 / frequency;
    repeat (20) @(negedge ref_clk);
    window(cycles, result, wait_cycles);
    expected = cycles * TREF * 1.0e-12 * frequency;
    $display("%s: %0d edges in %0d cycles (expected %0.2f), done %0d cycles after close", label, result, cycles,
             expected, wait_cycles);
    check(result >= $floor(expected) - 1 && result <= $ceil(expected) + 1, {label, " count within one edge"});
    // Allow the two synchronisers: three divided cycles and four reference cycles
    check(wait_cycles > 0 && wait_cycles <= 4 + $ceil(3.0e12 / frequency / TREF), {label, " done after the synchronisers"});
  endtask

  initial begin
    int result, wait_cycles, difference, first, worst;

    $display("fb_counter_tb: reset");
    #1 rst_n = 1'b0;
    #1;
    check(count == 12'd0 && edges == 10'd0 && !done, "outputs clear in reset");
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;

    $display("fb_counter_tb: band and gain windows");
    measure(730.0e6, 64, "730 MHz over 64");
    measure(375.0e6, 64, "375 MHz over 64");
    measure(412.345e6, 64, "412.345 MHz over 64");
    measure(960.0e6, 128, "960 MHz over 128");
    measure(750.0e6, 128, "750 MHz over 128");
    measure(90.0e6, 64, "90 MHz over 64");

    $display("fb_counter_tb: divided clock stopped");
    fb_period = 0.0;
    repeat (20) @(negedge ref_clk);
    window(64, result, wait_cycles);
    check(result == 0 && wait_cycles < 10, "a stopped clock reads zero, not the last count");

    $display("fb_counter_tb: free-running edge count");
    fb_period = 1.0e12 / 250.0e6;
    repeat (20) @(negedge ref_clk);
    first = (fb_total - edges) & 1023;
    worst = 0;
    for (int i = 0; i < 2000; i++) begin
      @(negedge ref_clk);
      difference = (fb_total - edges) & 1023;
      if (difference - first > worst) worst = difference - first;
      if (first - difference > worst) worst = first - difference;
    end
    $display("edge count at 250 MHz lags by %0d, moving by at most %0d", first, worst);
    check(first <= 6 && worst <= 1, "edge count follows within a few edges at 250 MHz");
    fb_period = 1.0e12 / 960.0e6;
    repeat (20) @(negedge ref_clk);
    first = (fb_total - edges) & 1023;
    worst = 0;
    for (int i = 0; i < 2000; i++) begin
      @(negedge ref_clk);
      difference = (fb_total - edges) & 1023;
      if (difference - first > worst) worst = difference - first;
      if (first - difference > worst) worst = first - difference;
    end
    $display("edge count at 960 MHz lags by %0d, moving by at most %0d", first, worst);
    check(first <= 16 && worst <= 1, "edge count steady through the wrap at 960 MHz");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
