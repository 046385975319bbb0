// Reset testbench

`timescale 1ps / 1ps

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bus_sel = 'x;
  logic        bus_write = 'x;
  logic [6:0]  bus_addr = 'x;
  logic [15:0] bus_wdata = 'x;
  logic        vc_hi = 'x;
  logic        vc_mid = 'x;
  logic        vc_lo = 'x;

  logic [15:0] bus_rdata, preset_rdata;
  logic        lock, cal_fail, preset_lock, preset_cal_fail;
  logic [4:0]  modulus, band, preset_modulus, preset_band;
  logic [2:0]  icp, preset_icp;
  logic [1:0]  force_sel, preset_force_sel;
  logic        pump_en, force_en, bias_en, vco_en, ring_fast;
  logic        preset_pump_en, preset_force_en, preset_bias_en, preset_vco_en, preset_ring_fast;
  wire  [21:0] dout;
  logic [3:0]  trk, preset_trk;
  logic [14:0] trk_seg, preset_trk_seg;
  logic        track_en, preset_track_en;
  wire  [19:0] track_out;

  int passed = 0;
  int failed = 0;
  int unknown = 0;
  int samples = 0;
  bit watching = 1'b0;

  ravspread_logic dut (.*);

  // The preset image that the transistor runs use
  ravspread_logic #(.RESET_BAND(5'd19), .RESET_ICP(3'd6), .RESET_MANUAL(1'b1), .RESET_PUMP_EN(1'b1)) preset (
    .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n), .bus_sel(1'b0), .bus_write(1'b0), .bus_addr(7'd0),
    .bus_wdata(16'd0), .bus_rdata(preset_rdata), .lock(preset_lock), .cal_fail(preset_cal_fail),
    .modulus(preset_modulus), .band(preset_band), .icp(preset_icp), .pump_en(preset_pump_en),
    .force_en(preset_force_en), .force_sel(preset_force_sel), .bias_en(preset_bias_en), .vco_en(preset_vco_en),
    .ring_fast(preset_ring_fast), .vc_hi(1'b0), .vc_mid(1'b0), .vc_lo(1'b0), .trk(preset_trk),
    .trk_seg(preset_trk_seg), .track_en(preset_track_en)
  );

  // The co-simulation top's comparator inputs are left open, as in a run that does not drive them
  ravspread_cosim cosim (.din({rst_n, fb_clk, ref_clk}), .dout(dout), .track_in(), .track_out(track_out));

  bit clocks_on = 1'b0;

  // Hold both clocks until reset has been checked without them
  always #2000 if (clocks_on) ref_clk = ~ref_clk;
  initial begin
    wait (clocks_on);
    #700;
    forever #2000 fb_clk = ~fb_clk;
  end

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  function automatic logic outputs_unknown();
    return (^{bus_rdata, lock, cal_fail, modulus, band, icp, pump_en, force_en, force_sel, bias_en, vco_en,
              ring_fast, preset_rdata, preset_lock, preset_cal_fail, preset_modulus, preset_band, preset_icp,
              preset_pump_en, preset_force_en, preset_force_sel, preset_bias_en, preset_vco_en, preset_ring_fast,
              dout, trk, trk_seg, track_en, preset_trk, preset_trk_seg, preset_track_en, track_out}) === 1'bx;
  endfunction

  // Look for x or z on every output
  always @(fb_clk or ref_clk) begin
    #1;
    if (watching) begin
      samples++;
      if (outputs_unknown()) begin
        if (unknown < 5)
          $display("unknown output at %0t: rdata %h modulus %b band %b icp %b lock %b cal_fail %b dout %b trk %b %b",
                   $time, bus_rdata, modulus, band, icp, lock, cal_fail, dout, trk, trk_seg);
        unknown++;
      end
    end
  end

  task automatic write(input logic [6:0] addr, input int data);
    @(negedge ref_clk);
    bus_sel = 1'b1;
    bus_write = 1'b1;
    bus_addr = addr;
    bus_wdata = 16'(data);
    @(negedge ref_clk);
    bus_sel = 1'b0;
    bus_write = 1'b0;
    bus_addr = 7'h08;
  endtask

  initial begin
    $display("reset_tb: assert reset with an unknown bus and no clocks");
    #3000;
    rst_n = 1'b0;
    #1;
    check(!outputs_unknown(), "outputs known in reset before any clock edge");
    check(preset_band == 5'd19 && preset_icp == 3'd6 && preset_pump_en && preset_bias_en && preset_vco_en
          && !preset_force_en && !preset_ring_fast && preset_modulus == 5'd12,
          "RESET_MANUAL image carries the preset codes from reset");
    check(!bias_en && !vco_en && !pump_en && !ring_fast && modulus == 5'd12, "default image powered down in reset");
    check(trk == 4'd0 && trk_seg == 15'h00FF && !track_en && preset_trk == 4'd0 && preset_trk_seg == 15'h00FF
          && preset_track_en && track_out == 20'h00FF0, "code 128 in reset, comparators on only in the preset image");
    clocks_on = 1'b1;
    watching = 1'b1;
    repeat (10) @(posedge ref_clk);

    $display("reset_tb: release reset, calibrate and spread");
    @(negedge ref_clk);
    bus_sel = 1'b0;
    bus_write = 1'b0;
    bus_addr = 7'h08;
    bus_wdata = 16'd0;
    {vc_hi, vc_mid, vc_lo} = 3'b110;
    rst_n = 1'b1;
    for (int i = 0; i < 32; i++) write(7'h40 + 7'(i), i * 500 - 8000);
    write(7'h02, 777);
    write(7'h00, 16'h0003);
    repeat (5000) @(posedge ref_clk);
    check(cal_fail, "calibration on a fixed divided clock fails");
    write(7'h04, 16'h1010);
    write(7'h00, 16'h000a);
    repeat (20000) @(posedge fb_clk);
    check(dut.profile.running, "spread runs in manual mode");

    $display("reset_tb: reset again while running");
    @(negedge fb_clk);
    rst_n = 1'b0;
    #1;
    check(modulus == 5'd12 && !pump_en && !bias_en && !vco_en && !lock && !cal_fail && !dut.profile.running,
          "outputs take reset values at once");
    check(dout[4:0] == 5'd12 && dout[21:17] == 5'd0 && !dout[14] && !dout[13], "co-simulation top takes reset values");
    check(trk == 4'd0 && trk_seg == 15'h00FF && !track_en && track_out == 20'h00FF0, "tracking code takes 128 at once");
    repeat (5) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (1000) @(posedge fb_clk);

    $display("%0d unknown samples out of %0d", unknown, samples);
    check(samples > 40000, "outputs sampled");
    check(unknown == 0, "no unknown output after reset");
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
