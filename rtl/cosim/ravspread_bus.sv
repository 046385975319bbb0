// ravspread logic on an open bus for d_cosim

// The read data leaves on a port of its own, because ngspice's Verilator shim shifts an int to reach each bit of a
// port and so cannot serve one wider than 32 bits. Verilator lists rdata ahead of dout, and the tracker's outputs
// after dout. The shim fills each port from its top bit, so the window comparators take the bottom of din and a
// deck that lists the first 28 inputs keeps its order.
module ravspread_bus (
  input  wire [30:0] din,
  output wire [21:0] dout,
  output wire [15:0] rdata,
  output wire [19:0] track_out
);

  wire [4:0] modulus, band;
  wire [2:0] icp;
  wire [1:0] force_sel;
  wire       pump_en, force_en, bias_en, vco_en, ring_fast, lock, cal_fail;
  wire [3:0] trk;
  wire [14:0] trk_seg;
  wire       track_en;

  ravspread_logic core (
    .ref_clk(din[3]),
    .fb_clk(din[4]),
    .rst_n(din[5]),
    .bus_sel(din[6]),
    .bus_write(din[7]),
    .bus_addr(din[14:8]),
    .bus_wdata(din[30:15]),
    .bus_rdata(rdata),
    .lock(lock),
    .cal_fail(cal_fail),
    .modulus(modulus),
    .band(band),
    .icp(icp),
    .pump_en(pump_en),
    .force_en(force_en),
    .force_sel(force_sel),
    .bias_en(bias_en),
    .vco_en(vco_en),
    .ring_fast(ring_fast),
    .vc_hi(din[2]),
    .vc_mid(din[1]),
    .vc_lo(din[0]),
    .trk(trk),
    .trk_seg(trk_seg),
    .track_en(track_en)
  );

  // Same output order as the Icarus top
  assign dout = {cal_fail, lock, ring_fast, vco_en, bias_en, force_sel, force_en, pump_en, icp, band, modulus};
  assign track_out = {track_en, trk_seg, trk};

endmodule
