// Lock detector testbench

`timescale 1ps / 1ps

module lock_detect_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       run = 1'b0;
  logic [9:0] edges = '0;
  logic       lock, loss;

  real rate = 1.0;
  real position = 0.0;
  int  jitter = 0;
  int  seed = 11;
  int  passed = 0;
  int  failed = 0;
  int  losses = 0;
  int  cycle = 0;

  lock_detect dut (.*);

  always #2000 clk = ~clk;

  // Count divided edges at the given rate per reference cycle, with dither
  always @(posedge clk) begin
    cycle++;
    if (loss) losses++;
    position += rate;
    edges <= 10'($rtoi($floor(position)) + (jitter != 0 ? $dist_uniform(seed, 0, jitter) : 0));
  end

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic start();
    @(negedge clk);
    run = 1'b0;
    @(negedge clk);
    run = 1'b1;
  endtask

  task automatic wait_lock(input int limit, output int cycles);
    int begin_cycle;
    begin_cycle = cycle;
    while (!lock && cycle - begin_cycle < limit) @(posedge clk);
    cycles = cycle - begin_cycle;
  endtask

  task automatic wait_loss(input int limit, output int cycles);
    int begin_cycle;
    begin_cycle = cycle;
    while (lock && cycle - begin_cycle < limit) @(posedge clk);
    cycles = cycle - begin_cycle;
  endtask

  initial begin
    int cycles;

    #1 rst_n = 1'b0;
    #1;
    check(!lock && !loss, "clear in reset");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    $display("lock_detect_tb: exact edges");
    start();
    wait_lock(2000, cycles);
    $display("lock after %0d cycles", cycles);
    check(lock && cycles >= 288 && cycles <= 290, "lock after the first boundary and 8 windows of 32");

    $display("lock_detect_tb: dithered edges");
    jitter = 1;
    start();
    wait_lock(2000, cycles);
    check(lock && cycles <= 290, "dither of one edge still locks in 8 windows");
    losses = 0;
    repeat (20000) @(posedge clk);
    check(lock && losses == 0, "no loss over 20000 cycles of dither");

    $display("lock_detect_tb: frequency errors");
    jitter = 0;
    rate = 1.005;
    wait_loss(3000, cycles);
    $display("0.5%% error: loss after %0d cycles", cycles);
    check(!lock && losses == 1 && cycles <= 13 * 32, "0.5% error drops lock within 13 windows");
    // A 0.5% error drifts 1.3 edges over 8 windows, so lock can come and go
    losses = 0;
    repeat (20000) @(posedge clk);
    $display("0.5%% error: %0d losses in 20000 cycles", losses);
    check(losses >= 20, "a lasting 0.5% error keeps being flagged");
    rate = 1.0;
    wait_lock(2000, cycles);
    check(lock, "relock when the error goes");
    rate = 1.001;
    wait_loss(5000, cycles);
    $display("0.1%% error: loss after %0d cycles", cycles);
    check(!lock && cycles <= 2100, "0.1% error drops lock within 8.4 us");
    rate = 0.99;
    start();
    wait_lock(20000, cycles);
    check(!lock, "no lock 1% slow");
    rate = 1.0;

    $display("lock_detect_tb: a step of two edges");
    start();
    wait_lock(2000, cycles);
    losses = 0;
    @(negedge clk);
    position += 2.0;
    wait_loss(100, cycles);
    check(!lock && losses == 1, "a slip of two edges drops lock within a window");
    wait_lock(2000, cycles);
    check(lock, "relock after the slip");
    @(negedge clk);
    position += 1.0;
    repeat (200) @(posedge clk);
    check(lock, "a slip of one edge keeps lock");

    $display("lock_detect_tb: run low");
    @(negedge clk);
    run = 1'b0;
    @(posedge clk);
    #1;
    check(!lock, "lock clears when run falls");
    check(losses == 1, "stopping is not a loss");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
