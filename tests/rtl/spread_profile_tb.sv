// Spread profile testbench

`timescale 1ps / 1ps

module spread_profile_tb;

  localparam int SEGMENT = 126;
  localparam int ENTRIES = 32;
  localparam int PERIOD = 2 * ENTRIES * SEGMENT;

  logic               write_clk = 1'b0;
  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               write_enable = 1'b0;
  logic [4:0]         write_addr = '0;
  logic [15:0]        write_data = '0;
  logic               enable = 1'b0;
  logic               busy;
  logic signed [15:0] offset;

  int entry [ENTRIES];
  int passed = 0;
  int failed = 0;

  spread_profile dut (
    .write_clk(write_clk), .write_rst_n(rst_n), .write_enable(write_enable),
    .write_addr(write_addr), .write_data(write_data),
    .clk(clk), .rst_n(rst_n), .enable(enable), .busy(busy), .offset(offset)
  );

  always #2000 write_clk = ~write_clk;
  always #500 clk = ~clk;

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // Write entries through the port
  task automatic write_entry(input int index);
    @(negedge write_clk);
    write_enable = 1'b1;
    write_addr = 5'(index);
    write_data = 16'(entry[index]);
  endtask

  task automatic load_table(input int step);
    for (int i = 0; i < ENTRIES; i += step) write_entry(i);
    @(negedge write_clk);
    write_enable = 1'b0;
  endtask

  // Play the second half negated, wrapping in 16 bits as the logic does
  function automatic int node(input int index);
    logic signed [15:0] negated;
    index = index % (2 * ENTRIES);
    if (index < ENTRIES) return entry[index];
    negated = -16'(entry[index - ENTRIES]);
    return negated;
  endfunction

  // Sample just after each divided-clock edge
  task automatic tick();
    @(posedge clk);
    #1;
  endtask

  // Compare one full period with the ideal line
  task automatic check_period(input int label);
    int node_errors, line_errors, worst_index;
    real ideal, error, worst;
    node_errors = 0;
    line_errors = 0;
    worst = 0.0;
    worst_index = 0;
    for (int n = 0; n < PERIOD; n++) begin
      int k, j;
      k = n / SEGMENT;
      j = n % SEGMENT;
      ideal = node(k) + (node(k + 1) - node(k)) * j / real'(SEGMENT);
      error = offset - ideal;
      if (error < 0) error = -error;
      if (error > worst) begin
        worst = error;
        worst_index = n;
      end
      if (j == 0 && offset != node(k)) begin
        if (node_errors < 5) $display("node %0d reads %0d, expected %0d", k, offset, node(k));
        node_errors++;
      end
      if (error > 1.0) line_errors++;
      if (!busy) line_errors++;
      tick();
    end
    $display("period %0d: %0d node errors, worst distance from the line %0.3f LSB at cycle %0d",
             label, node_errors, worst, worst_index);
    check(node_errors == 0, $sformatf("period %0d nodes exact", label));
    check(line_errors == 0, $sformatf("period %0d within 1 LSB of the line", label));
  endtask

  initial begin
    int zero_cycles, cycles;

    // Fill a half triangle with steep and full-scale steps
    // Entry 0 is not zero, so the steps into nodes 32 and 0 show the sign of
    // the second half, and -32768 shows its wrap.
    for (int i = 0; i < ENTRIES; i++) begin
      if (i < 16) entry[i] = 2000 * i + 7;
      else entry[i] = 2000 * (32 - i) - 3;
    end
    entry[0] = 5;
    entry[20] = 32767;
    entry[21] = -32768;
    entry[22] = 32767;
    entry[25] = -1;
    entry[26] = 0;
    entry[31] = 30001;

    $display("spread_profile_tb: reset and load");
    repeat (3) @(negedge write_clk);
    rst_n = 1'b1;
    load_table(1);

    // Hold zero while disabled
    zero_cycles = 0;
    for (int i = 0; i < 500; i++) begin
      tick();
      if (offset == 0 && !busy) zero_cycles++;
    end
    check(zero_cycles == 500, "zero while disabled");

    // Start at entry 0
    $display("spread_profile_tb: enable");
    @(negedge clk);
    enable = 1'b1;
    cycles = 0;
    tick();
    while (!busy && cycles < 10) begin
      tick();
      cycles++;
    end
    check(busy, "starts when enabled");
    check(offset == entry[0], $sformatf("first value %0d is entry 0 (%0d)", offset, entry[0]));

    check_period(1);
    check_period(2);
    check_period(3);

    // Time the phase counter between two returns to entry 0
    begin : period_length
      int length;
      length = 0;
      do begin
        tick();
        length++;
      end while (!(dut.segment == 0 && dut.position == 0) && length < 2 * PERIOD);
      length = 0;
      do begin
        tick();
        length++;
      end while (!(dut.segment == 0 && dut.position == 0) && length < 2 * PERIOD);
      $display("profile period %0d cycles", length);
      check(length == PERIOD, $sformatf("period %0d cycles", length));
    end

    // Finish the period after disable, then stay at zero
    $display("spread_profile_tb: disable");
    while (!(dut.segment == 0 && dut.position == 0)) tick();
    for (int n = 0; n < 3000; n++) tick();
    @(negedge clk);
    enable = 1'b0;
    cycles = 3000;
    while (busy && cycles < 2 * PERIOD) begin
      tick();
      cycles++;
    end
    $display("stopped %0d cycles into the period", cycles);
    check(cycles == PERIOD, $sformatf("stops at the end of the period (cycle %0d)", cycles));
    zero_cycles = 0;
    for (int i = 0; i < 2 * PERIOD; i++) begin
      if (offset == 0 && !busy) zero_cycles++;
      tick();
    end
    check(zero_cycles == 2 * PERIOD, "zero after disable");

    // Restart at entry 0
    $display("spread_profile_tb: enable again");
    @(negedge clk);
    enable = 1'b1;
    tick();
    while (!busy) tick();
    check(offset == entry[0], "restarts at entry 0");
    check_period(4);

    // Reset the table and write only the even entries
    // The odd entries must read as zero, as the reset left them.
    $display("spread_profile_tb: reset, then write the even entries only");
    @(negedge clk);
    enable = 1'b0;
    cycles = 0;
    while (busy && cycles < 2 * PERIOD) begin
      tick();
      cycles++;
    end
    @(negedge write_clk);
    rst_n = 1'b0;
    repeat (2) @(negedge write_clk);
    rst_n = 1'b1;
    for (int i = 0; i < ENTRIES; i++) entry[i] = (i % 2 == 0) ? 1000 * (i - 16) + 9 : 0;
    load_table(2);
    @(negedge clk);
    enable = 1'b1;
    tick();
    while (!busy) tick();
    check(offset == entry[0], "half-written table starts at entry 0");
    check_period(5);

    // Rewrite entries 0 and 1 just before a start
    $display("spread_profile_tb: rewrite entries 0 and 1, then enable");
    @(negedge clk);
    enable = 1'b0;
    cycles = 0;
    while (busy && cycles < 2 * PERIOD) begin
      tick();
      cycles++;
    end
    entry[0] = -20000;
    entry[1] = 25000;
    write_entry(0);
    write_entry(1);
    @(negedge write_clk);
    write_enable = 1'b0;
    @(negedge clk);
    enable = 1'b1;
    tick();
    while (!busy) tick();
    check(offset == entry[0], $sformatf("first value %0d is the new entry 0 (%0d)", offset, entry[0]));
    check_period(6);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
