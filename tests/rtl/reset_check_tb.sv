// Reset check of every logic output

`timescale 1ps / 1ps

module reset_check_tb;

  localparam int OUTPUTS = 15;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bus_sel = 1'bx;
  logic        bus_write = 1'bx;
  logic [6:0]  bus_addr = 'x;
  logic [15:0] bus_wdata = 'x;
  logic        vc_hi = 1'bx;
  logic        vc_mid = 1'bx;
  logic        vc_lo = 1'bx;
  logic [15:0] bus_rdata;
  logic [3:0]  trk;
  logic [14:0] trk_seg;
  logic        track_en;
  logic        lock, cal_fail, pump_en, force_en, bias_en, vco_en, ring_fast;
  logic [4:0]  modulus, band;
  logic [2:0]  icp;
  logic [1:0]  force_sel;

  string names [0:OUTPUTS-1] = '{"bus_rdata", "lock", "cal_fail", "modulus", "band", "icp", "pump_en", "force_en",
                                  "force_sel", "bias_en", "vco_en", "ring_fast", "trk", "trk_seg", "track_en"};
  int    unknown [0:OUTPUTS-1];
  int    samples = 0;
  bit    clocks_on = 1'b0;
  bit    watching = 1'b0;
  bit    bus_known = 1'b0;

  ravspread_logic dut (.*);

  always #2000 if (clocks_on) ref_clk = ~ref_clk;
  always #1100 if (clocks_on) fb_clk = ~fb_clk;

  // Mark each output seen as x or z
  // Read data follows the bus inputs, so it is judged only once they are driven.
  // An XOR reduction finds x and z, because $isunknown in Icarus can report
  // known concatenations as unknown.
  task automatic sample;
    logic [15:0] value [0:OUTPUTS-1];
    value = '{bus_known ? bus_rdata : 16'd0, 16'(lock), 16'(cal_fail), 16'(modulus), 16'(band), 16'(icp), 16'(pump_en), 16'(force_en),
              16'(force_sel), 16'(bias_en), 16'(vco_en), 16'(ring_fast), 16'(trk), 16'(trk_seg), 16'(track_en)};
    samples++;
    for (int k = 0; k < OUTPUTS; k++)
      if ((^value[k]) === 1'bx) begin
        if (unknown[k] == 0) $display("  unknown %s = %b at %0t ps", names[k], value[k], $time);
        unknown[k]++;
      end
  endtask

  always @(ref_clk or fb_clk) begin
    #1;
    if (watching) sample();
  end

  task automatic write(input logic [6:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    {bus_sel, bus_write, bus_addr, bus_wdata} = {1'b1, 1'b1, addr, data};
    @(negedge ref_clk);
    {bus_sel, bus_write} = 2'b00;
  endtask

  task automatic read_all;
    for (int addr = 0; addr < 128; addr++) begin
      @(negedge ref_clk);
      {bus_sel, bus_write, bus_addr} = {1'b1, 1'b0, 7'(addr)};
      @(negedge ref_clk);
      bus_sel = 1'b0;
    end
  endtask

  initial begin
    int count;
    for (int k = 0; k < OUTPUTS; k++) unknown[k] = 0;

    // Reset with no clock and unknown bus inputs
    $display("reset_check: reset with no clock and unknown bus inputs");
    #3000;
    rst_n = 1'b0;
    #10;
    watching = 1'b1;
    sample();
    clocks_on = 1'b1;
    repeat (20) @(posedge ref_clk);

    // Release with an idle bus and read every address
    $display("reset_check: release, read every address, run the sequence");
    @(negedge ref_clk);
    {bus_sel, bus_write, bus_addr, bus_wdata} = '0;
    {vc_hi, vc_mid, vc_lo} = 3'b110;
    bus_known = 1'b1;
    rst_n = 1'b1;
    repeat (20) @(posedge ref_clk);
    read_all();

    // Run calibration on a free-running divided clock, with spread and recal set
    write(7'h40, 16'd100);
    write(7'h00, 16'h0007);
    repeat (5000) @(posedge ref_clk);
    read_all();

    // Reset in the middle of a run, then manual mode
    $display("reset_check: reset while running, then manual mode");
    write(7'h00, 16'h0001);
    repeat (300) @(posedge ref_clk);
    #700;
    rst_n = 1'b0;
    repeat (10) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (10) @(posedge ref_clk);
    write(7'h04, 16'hFFFF);
    write(7'h00, 16'h0008);
    repeat (200) @(posedge ref_clk);
    read_all();

    count = 0;
    for (int k = 0; k < OUTPUTS; k++) count += unknown[k] != 0;
    $display("reset_check: %0d samples of %0d outputs", samples, OUTPUTS);
    if (samples < 10000) begin
      $display("reset_check: too few samples");
      $finish;
    end
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
