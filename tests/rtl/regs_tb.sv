// Register block testbench

`timescale 1ps / 1ps

module regs_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bus_sel = 1'b0;
  logic        bus_write = 1'b0;
  logic [6:0]  bus_addr = '0;
  logic [15:0] bus_wdata = '0;
  logic [15:0] bus_rdata, preset_rdata;

  logic        enable, spread_en, recal, manual;
  logic [20:0] ratio;
  logic [9:0]  ring_hold;
  logic [11:0] gain_target;
  logic [4:0]  manual_band;
  logic [2:0]  manual_icp;
  logic        manual_ring_fast, manual_pump_en, manual_force_en;
  logic [1:0]  manual_force_sel;
  logic        table_write;
  logic [4:0]  table_addr;
  logic [15:0] table_data;
  logic        track_enable, track_recal, status_read;
  logic [15:0] track_interval;

  logic        lock = 1'b1;
  logic        cal_fail = 1'b0;
  logic        loss_seen = 1'b1;
  logic [3:0]  state = 4'd10;
  logic [1:0]  cause = 2'd3;
  logic [4:0]  result_band = 5'd19;
  logic [2:0]  result_icp = 3'd6;
  logic [11:0] band_count = 12'd97;
  logic [12:0] gain_delta = -13'sd5;
  logic        track_end = 1'b0;
  logic [7:0]  track_code = 8'ha5;

  int passed = 0;
  int failed = 0;
  int strobes = 0;

  regs dut (.*);

  // A second block that comes up in manual mode with the pump off
  logic        preset_manual, preset_pump_en;
  logic [4:0]  preset_band;
  logic [2:0]  preset_icp;
  regs #(.RESET_BAND(5'd21), .RESET_ICP(3'd5), .RESET_MANUAL(1'b1), .RESET_PUMP_EN(1'b0)) preset (
    .clk(clk), .rst_n(rst_n), .bus_sel(1'b1), .bus_write(1'b0), .bus_addr(7'h04), .bus_wdata(16'd0),
    .bus_rdata(preset_rdata), .enable(), .spread_en(), .recal(), .manual(preset_manual), .ratio(), .ring_hold(),
    .gain_target(), .manual_band(preset_band), .manual_icp(preset_icp), .manual_ring_fast(),
    .manual_pump_en(preset_pump_en), .manual_force_en(), .manual_force_sel(), .track_enable(), .track_recal(),
    .track_interval(), .status_read(), .table_write(), .table_addr(),
    .table_data(), .lock(1'b0), .cal_fail(1'b0), .loss_seen(1'b0), .state(4'd0), .cause(2'd0), .result_band(5'd0),
    .result_icp(3'd0), .band_count(12'd0), .gain_delta(13'd0), .track_end(1'b0), .track_code(8'd0)
  );

  always #2000 clk = ~clk;
  always @(posedge clk) if (table_write) strobes++;

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic write(input logic [6:0] addr, input logic [15:0] data);
    @(negedge clk);
    bus_sel = 1'b1;
    bus_write = 1'b1;
    bus_addr = addr;
    bus_wdata = data;
    @(negedge clk);
    bus_sel = 1'b0;
    bus_write = 1'b0;
  endtask

  logic [15:0] words [128];

  // Read every address into words
  task automatic read_all();
    for (int addr = 0; addr < 128; addr++) begin
      bus_sel = 1'b1;
      bus_addr = 7'(addr);
      #1;
      words[addr] = bus_rdata;
    end
    bus_sel = 1'b0;
  endtask

  function automatic logic [15:0] read(input logic [6:0] addr);
    return words[addr];
  endfunction

  initial begin
    logic [15:0] expected [12];

    $display("regs_tb: reset values");
    #1000 rst_n = 1'b0;
    #1000;
    read_all();
    check(read(7'h00) == 16'd0 && read(7'h01) == 16'd12 && read(7'h02) == 16'd0 && read(7'h03) == 16'd80
          && read(7'h04) == 16'd0 && read(7'h05) == 16'd361, "control registers reset");
    check(!enable && !manual && ratio == {5'd12, 16'd0} && ring_hold == 10'd80 && gain_target == 12'd361,
          "control outputs reset");
    check(read(7'h06) == 16'h0001 && read(7'h07) == 16'd512 && read(7'h0c) == 16'h00a5, "tracking registers reset");
    check(track_enable && !track_recal && track_interval == 16'd512, "tracking outputs reset");
    check(preset_manual && preset_band == 5'd21 && preset_icp == 3'd5 && !preset_pump_en
          && preset_rdata == 16'h0515, "RESET_MANUAL brings up manual mode with the preset codes");
    #3000 rst_n = 1'b1;

    $display("regs_tb: write and read back");
    write(7'h00, 16'hffff);
    write(7'h01, 16'hffff);
    write(7'h02, 16'hbeef);
    write(7'h03, 16'hffff);
    write(7'h04, 16'hffff);
    write(7'h05, 16'hffff);
    write(7'h06, 16'hffff);
    write(7'h07, 16'hffff);
    read_all();
    check(read(7'h00) == 16'h000f && enable && spread_en && recal && manual, "CONTROL holds bits 3 to 0");
    check(read(7'h01) == 16'h001f && ratio[20:16] == 5'd31, "RATIO_INT holds 5 bits");
    check(read(7'h02) == 16'hbeef && ratio[15:0] == 16'hbeef, "RATIO_FRAC holds 16 bits");
    check(read(7'h03) == 16'h03ff && ring_hold == 10'h3ff, "RING_HOLD holds 10 bits");
    check(read(7'h04) == 16'hff1f, "MANUAL holds its fields");
    check(read(7'h05) == 16'h0fff && gain_target == 12'hfff, "GAIN_TARGET holds 12 bits");
    check(read(7'h06) == 16'h0003 && track_enable && track_recal, "TRACK holds bits 1 and 0");
    check(read(7'h07) == 16'hffff && track_interval == 16'hffff, "TRACK_INTERVAL holds 16 bits");
    write(7'h06, 16'h0002);
    check(!track_enable && track_recal, "TRACK fields in place");
    write(7'h07, 16'h0005);
    read_all();
    check(read(7'h07) == 16'h0005 && track_interval == 16'd5, "TRACK_INTERVAL keeps a value under the floor");
    write(7'h06, 16'h0001);
    write(7'h07, 16'd512);
    write(7'h04, 16'h6a13);
    check(manual_band == 5'd19 && manual_icp == 3'd2 && manual_ring_fast && !manual_pump_en && manual_force_en
          && manual_force_sel == 2'd1, "MANUAL fields in place");
    write(7'h00, 16'h0002);
    check(!enable && spread_en && !recal && !manual, "CONTROL fields in place");

    $display("regs_tb: status registers");
    read_all();
    check(read(7'h08) == {6'd0, 2'd3, 1'b0, 4'd10, 1'b1, 1'b0, 1'b1}, "STATUS fields in place");
    check(read(7'h09) == 16'h0613, "RESULT fields in place");
    check(read(7'h0a) == 16'd97, "BAND_COUNT");
    check(read(7'h0b) == 16'hfffb, "GAIN_DELTA signed");
    check(read(7'h0c) == 16'h00a5, "TRACK_CODE");
    track_end = 1'b1;
    track_code = 8'h5a;
    read_all();
    check(read(7'h08) == {6'd0, 2'd3, 1'b1, 4'd10, 1'b1, 1'b0, 1'b1}, "STATUS.track_end in bit 7");
    check(read(7'h0c) == 16'h005a, "TRACK_CODE follows the code");
    write(7'h0c, 16'hffff);
    read_all();
    check(read(7'h0c) == 16'h005a, "TRACK_CODE not writable");
    track_end = 1'b0;

    $display("regs_tb: a STATUS read strobe");
    @(negedge clk);
    {bus_sel, bus_write, bus_addr} = {1'b1, 1'b0, 7'h08};
    #1;
    check(status_read, "strobe on a read of STATUS");
    bus_addr = 7'h09;
    #1;
    check(!status_read, "no strobe on a read of RESULT");
    {bus_write, bus_addr} = {1'b1, 7'h08};
    #1;
    check(!status_read, "no strobe on a write to STATUS");
    {bus_sel, bus_write} = 2'b00;
    #1;
    check(!status_read, "no strobe without bus_sel");
    write(7'h08, 16'h0000);
    read_all();
    check(read(7'h08) != 16'd0, "STATUS not writable");

    $display("regs_tb: unlisted addresses and the table");
    read_all();
    begin
      int nonzero;
      nonzero = 0;
      for (int addr = 0; addr < 128; addr++)
        if (!(addr <= 12) && read(7'(addr)) != 16'd0) nonzero++;
      check(nonzero == 0, "unlisted addresses and the table read 0");
    end
    bus_addr = 7'h01;
    #1;
    check(bus_rdata == 16'd0, "no read data without bus_sel");
    write(7'h3f, 16'h1234);
    check(strobes == 0, "no table strobe below 0x40");
    @(negedge clk);
    bus_sel = 1'b1;
    bus_write = 1'b1;
    bus_addr = 7'h5d;
    bus_wdata = 16'h8001;
    #1;
    check(table_write && table_addr == 5'h1d && table_data == 16'h8001, "table write at 0x5D goes to entry 29");
    @(negedge clk);
    bus_sel = 1'b0;
    bus_write = 1'b0;
    @(negedge clk);
    bus_sel = 1'b1;
    bus_addr = 7'h50;
    #1;
    check(!table_write, "no table strobe on a read");
    bus_sel = 1'b0;
    check(strobes == 1, "one table strobe");
    write(7'h60, 16'h0055);
    write(7'h6b, 16'h0003);
    write(7'h7f, 16'hffff);
    check(strobes == 1, "no table strobe from 0x60 to 0x7F");
    write(7'h40, 16'h0007);
    check(strobes == 2 && table_addr == 5'h00, "table write at 0x40 goes to entry 0");
    read_all();
    check(read(7'h00) == 16'h0002 && read(7'h02) == 16'hbeef, "table writes leave the registers alone");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
