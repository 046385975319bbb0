// ravspread logic for d_cosim

`timescale 1ps / 1ps

`ifndef RESET_MANUAL
`ifdef RESET_ON
`define RESET_MANUAL `RESET_ON
`else
`define RESET_MANUAL 0
`endif
`endif
`ifndef RESET_BAND
`define RESET_BAND 16
`endif
`ifndef RESET_ICP
`define RESET_ICP 3
`endif
`ifndef RESET_PUMP
`define RESET_PUMP 1
`endif

// The tracker's lines are ports of their own after din and dout, because the
// shims pass at most 32 bits a port. Their inputs are pulled low, so a run
// that leaves them open sees vctrl inside the dead band.
module ravspread_cosim (
  input  wire [2:0]  din,
  output wire [21:0] dout,
  input  tri0 [2:0]  track_in,
  output wire [19:0] track_out
);

  localparam [6:0] CONTROL = 7'h00;
  localparam [6:0] RATIO_INT = 7'h01;
  localparam [6:0] RATIO_FRAC = 7'h02;
  localparam [6:0] RING_HOLD = 7'h03;
  localparam [6:0] MANUAL = 7'h04;
  localparam [6:0] GAIN_TARGET = 7'h05;
  localparam [6:0] TABLE = 7'h40;
  localparam integer ENTRIES = 32;

  localparam [15:0] ENABLE = 16'h0001;
  localparam [15:0] SPREAD_EN = 16'h0002;
  localparam [15:0] RECAL = 16'h0004;
  localparam [15:0] MANUAL_MODE = 16'h0008;

  wire ref_clk = din[0];
  wire fb_clk = din[1];
  wire rst_n = din[2];

  integer n_int = 12;
  integer n_frac = 0;
  integer spread = 0;
  integer spread_start = 0;
  integer band = `RESET_BAND;
  integer icp = `RESET_ICP;
  integer pump_en = `RESET_PUMP;
  integer force_en = 0;
  integer force_sel = 1;
  integer ring_fast = 0;
  integer cal = 0;
  integer recal = 0;
  integer ring_hold = 80;
  integer gain_target = 361;
  integer have_ring_hold = 0;
  integer have_table = 0;

  reg [15:0] image [0:ENTRIES-1];
  reg        broken = 1'b0;
  reg [8*1024-1:0] table_name;

  // Writes to make after reset, in order
  reg [6:0]  write_addr [0:127];
  reg [15:0] write_data [0:127];
  integer    writes = 0;
  integer    next_write = 0;
  integer    wait_cycles = 0;
  reg [15:0] control_word = 16'd0;
  reg        spread_written = 1'b0;
  integer    fb_cycles = 0;

  reg        bus_sel = 1'b0;
  reg        bus_write = 1'b0;
  reg [6:0]  bus_addr = 7'd0;
  reg [15:0] bus_wdata = 16'd0;
  wire [15:0] bus_rdata;

  wire [4:0] modulus, band_out;
  wire [2:0] icp_out;
  wire [1:0] force_sel_out;
  wire       pump_en_out, force_en_out, bias_en_out, vco_en_out, ring_fast_out, lock, cal_fail;
  wire [3:0] trk;
  wire [14:0] trk_seg;
  wire       track_en;
  reg        lock_seen = 1'b0;
  reg        cal_fail_seen = 1'b0;

  // Read and check the table file
  task automatic read_table(input [8*1024-1:0] name);
    integer file, count, line_number, value, ok;
    reg [8*256-1:0] line;
    reg [8*16-1:0]  word;
    begin
      file = $fopen(name, "r");
      count = 0;
      line_number = 0;
      if (file == 0) begin
        $display("Error: ravspread_cosim cannot open table file %0s", name);
        broken = 1'b1;
      end else begin
        while (!$feof(file) && !broken) begin
          line = 0;
          ok = $fgets(line, file);
          if (ok > 0) begin
            line_number = line_number + 1;
            word = 0;
            ok = $sscanf(line, "%s", word);
            if (ok == 1) begin
              if (count >= ENTRIES || !is_word(word)) begin
                $display("Error: ravspread_cosim table line %0d is not one of %0d four-digit hex words",
                         line_number, ENTRIES);
                broken = 1'b1;
              end else begin
                ok = $sscanf(word, "%h", value);
                // Refuse 8000, which plays as -32768 in both halves
                if (value[15:0] == 16'h8000) begin
                  $display("Error: ravspread_cosim table line %0d holds 8000, which has no negation",
                           line_number);
                  broken = 1'b1;
                end
                image[count] = value[15:0];
                count = count + 1;
              end
            end
          end
        end
        $fclose(file);
        if (!broken && count != ENTRIES) begin
          $display("Error: ravspread_cosim table holds %0d entries, not %0d", count, ENTRIES);
          broken = 1'b1;
        end
      end
    end
  endtask

  // Accept exactly four hex digits
  function automatic is_word(input [8*16-1:0] word);
    integer i;
    reg [7:0] c;
    begin
      is_word = (word[8*16-1:8*4] == 0);
      for (i = 0; i < 4; i = i + 1) begin
        c = word[8*i +: 8];
        if (!((c >= "0" && c <= "9") || (c >= "a" && c <= "f") || (c >= "A" && c <= "F")))
          is_word = 0;
      end
    end
  endfunction

  task automatic queue(input [6:0] addr, input integer data);
    begin
      write_addr[writes] = addr;
      write_data[writes] = data[15:0];
      writes = writes + 1;
    end
  endtask

  // Read the settings at time zero and list the register writes
  initial begin : settings
    integer i;
    for (i = 0; i < ENTRIES; i = i + 1) image[i] = 16'd0;
    if ($value$plusargs("n_int=%d", n_int)) ;
    if ($value$plusargs("n_frac=%d", n_frac)) ;
    if ($value$plusargs("spread=%d", spread)) ;
    if ($value$plusargs("spread_start=%d", spread_start)) ;
    if ($value$plusargs("band=%d", band)) ;
    if ($value$plusargs("icp=%d", icp)) ;
    if ($value$plusargs("pump_en=%d", pump_en)) ;
    if ($value$plusargs("force=%d", force_en)) ;
    if ($value$plusargs("force_sel=%d", force_sel)) ;
    if ($value$plusargs("ring_fast=%d", ring_fast)) ;
    if ($value$plusargs("cal=%d", cal)) ;
    if ($value$plusargs("recal=%d", recal)) ;
    if ($value$plusargs("gain_target=%d", gain_target)) ;
    if ($value$plusargs("ring_hold=%d", ring_hold)) have_ring_hold = 1;
    if ($value$plusargs("table=%s", table_name)) begin
      have_table = 1;
      read_table(table_name);
    end
    if (n_int < 4 || n_int > 31 || n_frac < 0 || n_frac > 65535) begin
      $display("Error: ravspread_cosim ratio n_int=%0d n_frac=%0d is out of range", n_int, n_frac);
      broken = 1'b1;
    end
    if (ring_hold < 0 || ring_hold > 1023 || gain_target < 0 || gain_target > 4095) begin
      $display("Error: ravspread_cosim ring_hold=%0d or gain_target=%0d is out of range", ring_hold, gain_target);
      broken = 1'b1;
    end

    queue(RATIO_INT, n_int);
    queue(RATIO_FRAC, n_frac);
    if (cal != 0) begin
      queue(GAIN_TARGET, gain_target);
      if (have_ring_hold) queue(RING_HOLD, ring_hold);
    end
    if (have_table)
      for (i = 0; i < ENTRIES; i = i + 1) queue(TABLE + i[6:0], image[i]);
    if (cal != 0) begin
      control_word = ENABLE | (recal != 0 ? RECAL : 16'd0);
    end else begin
      queue(MANUAL, (band & 31) | ((icp & 7) << 8) | ((ring_fast != 0) << 11) | ((pump_en != 0) << 12)
                    | ((force_en != 0) << 13) | ((force_sel & 3) << 14));
      control_word = MANUAL_MODE;
    end
    queue(CONTROL, control_word);

    if (cal != 0)
      $display("ravspread_cosim: n_int=%0d n_frac=%0d spread=%0d spread_start=%0d cal=1 recal=%0d gain_target=%0d",
               n_int, n_frac, spread, spread_start, recal, gain_target);
    else
      $display("ravspread_cosim: n_int=%0d n_frac=%0d spread=%0d spread_start=%0d band=%0d icp=%0d",
               n_int, n_frac, spread, spread_start, band, icp);
  end

  // Count divided-clock cycles from reset release
  always @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) fb_cycles <= 0;
    else if (fb_cycles < spread_start) fb_cycles <= fb_cycles + 1;
  end

  // Write the registers after reset, one a reference cycle
  // The core releases its own reset two cycles after rst_n, so the writes wait
  // four. Spread is switched on by a last write of CONTROL once spread_start
  // divided cycles have passed.
  always @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_cycles <= 0;
      next_write <= 0;
      spread_written <= 1'b0;
      bus_sel <= 1'b0;
      bus_write <= 1'b0;
    end else if (wait_cycles < 4) begin
      wait_cycles <= wait_cycles + 1;
    end else if (next_write < writes) begin
      bus_sel <= 1'b1;
      bus_write <= 1'b1;
      bus_addr <= write_addr[next_write];
      bus_wdata <= write_data[next_write];
      next_write <= next_write + 1;
    end else if (spread != 0 && !spread_written && fb_cycles >= spread_start) begin
      bus_sel <= 1'b1;
      bus_write <= 1'b1;
      bus_addr <= CONTROL;
      bus_wdata <= control_word | SPREAD_EN;
      spread_written <= 1'b1;
    end else begin
      bus_sel <= 1'b0;
      bus_write <= 1'b0;
    end
  end

  ravspread_logic #(
    .RESET_BAND(5'(`RESET_BAND)),
    .RESET_ICP(3'(`RESET_ICP)),
    .RESET_MANUAL(1'(`RESET_MANUAL)),
    .RESET_PUMP_EN(1'(`RESET_PUMP))
  ) core (
    .ref_clk(ref_clk),
    .fb_clk(fb_clk),
    .rst_n(rst_n),
    .bus_sel(bus_sel),
    .bus_write(bus_write),
    .bus_addr(bus_addr),
    .bus_wdata(bus_wdata),
    .bus_rdata(bus_rdata),
    .lock(lock),
    .cal_fail(cal_fail),
    .modulus(modulus),
    .band(band_out),
    .icp(icp_out),
    .pump_en(pump_en_out),
    .force_en(force_en_out),
    .force_sel(force_sel_out),
    .bias_en(bias_en_out),
    .vco_en(vco_en_out),
    .ring_fast(ring_fast_out),
    .vc_hi(track_in[2]),
    .vc_mid(track_in[1]),
    .vc_lo(track_in[0]),
    .trk(trk),
    .trk_seg(trk_seg),
    .track_en(track_en)
  );

  // Report the status flags as they change
  always @(lock) begin
    if ((lock === 1'b1 || lock === 1'b0) && lock !== lock_seen) begin
      lock_seen = lock;
      $display("ravspread_cosim: lock=%0d at %0t ps", lock, $time);
    end
  end

  always @(cal_fail) begin
    if ((cal_fail === 1'b1 || cal_fail === 1'b0) && cal_fail !== cal_fail_seen) begin
      cal_fail_seen = cal_fail;
      $display("ravspread_cosim: cal_fail=%0d at %0t ps", cal_fail, $time);
    end
  end

  // Drive unknown outputs when the settings are unusable
  assign dout = broken ? 22'bx : {cal_fail, lock, ring_fast_out, vco_en_out, bias_en_out, force_sel_out, force_en_out,
                                  pump_en_out, icp_out, band_out, modulus};
  assign track_out = broken ? 20'bx : {track_en, trk_seg, trk};

endmodule
