// Behavioural analog loop

`timescale 1ps / 1fs

module loop_model (
  input  logic       ref_clk,
  input  logic [4:0] modulus,
  input  logic [4:0] band,
  input  logic [2:0] icp,
  input  logic       pump_en,
  input  logic       force_en,
  input  logic [1:0] force_sel,
  input  logic       bias_en,
  input  logic       vco_en,
  input  logic       ring_fast,
  output logic       fb_clk
);

  // Filter and pump
  localparam real R = 8.5e3;
  localparam real C1 = 32e-12;
  localparam real C2 = 2.4e-12;
  localparam real TAU_ACROSS = R * C1 * C2 / (C1 + C2);
  localparam real UNIT_CURRENT = 3.44e-6;
  localparam real COMPLIANCE = 0.20;
  localparam real COMPLIANCE_FADE = 0.10;

  // Tap source of 0.5 kOhm into C1 and C2
  localparam real TAU_FORCE = 0.5e3 * (C1 + C2);

  // Ring bias settling, bypass closed (1000 ppm in 235 ns at ss) and open (50 kHz filter)
  localparam real TAU_RING_FAST = 34e-9;
  localparam real TAU_RING_SLOW = 3.2e-6;

  // Next wake at the latest, and the divider's load delay after an output edge
  localparam real STEP_PS = 500.0;
  localparam real LOAD_PS = 10.0;
  localparam real EDGE_TOLERANCE = 1e-7;

  localparam int BANDS = 32;
  localparam int LEVELS = 4;

  // Oscillator data
  real    vdd = 0.7;
  real    level [0:LEVELS-1];
  real    table_hz [0:BANDS*LEVELS-1];
  bit     loaded = 1'b0;
  string  load_error = "no oscillator data loaded";

  // Test controls: a frequency multiplier on the ring, a loop held open with vctrl frozen,
  // and a delay of the divided clock on its way to the logic
  real    detune = 1.0;
  bit     hold_open = 1'b0;
  real    logic_delay_ps = 0.0;
  logic   divided = 1'b0;

  // Analog state
  real    t_last = 0.0;
  real    v_ctrl = 0.0;
  real    v_c1 = 0.0;
  real    bias_level = 0.0;
  real    phase = 0.0;
  real    freq_last = 0.0;
  real    pump_current = 0.0;
  bit     up = 1'b0;
  bit     down = 1'b0;

  // Inputs held over the interval being integrated
  logic [4:0] band_used = '0;
  logic [2:0] icp_used = '0;
  logic       pump_used = 1'b0;
  logic       force_used = 1'b0;
  logic [1:0] tap_used = 2'd1;
  logic       ring_on_used = 1'b0;
  logic       fast_used = 1'b0;

  // Divider
  real    rise_phase = 0.0;
  real    rise_target = 0.0;
  real    fall_target = 0.0;
  bit     load_pending = 1'b1;
  real    load_at = 0.0;
  int     modulus_now = 8;
  int     modulus_errors = 0;

  // Read the typed oscillator data
  task automatic load(input string path);
    int    fd, found, code, seen [0:BANDS-1];
    real   f [0:LEVELS-1];
    real   value;
    string line;

    loaded = 1'b0;
    for (int b = 0; b < BANDS; b++) seen[b] = 0;
    level[0] = -1.0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      load_error = {"cannot open ", path};
      return;
    end
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "vdd %f", value) == 1) begin
        vdd = value;
        continue;
      end
      if ($sscanf(line, "vctrl %f %f %f %f", f[0], f[1], f[2], f[3]) == LEVELS) begin
        for (int k = 0; k < LEVELS; k++) level[k] = f[k];
        continue;
      end
      found = $sscanf(line, "band %d %f %f %f %f", code, f[0], f[1], f[2], f[3]);
      if (found != LEVELS + 1 || code < 0 || code >= BANDS) begin
        load_error = {"unreadable line in ", path, ": ", line};
        $fclose(fd);
        return;
      end
      for (int k = 0; k < LEVELS; k++) table_hz[code * LEVELS + k] = f[k] * 1e9;
      seen[code]++;
    end
    $fclose(fd);

    // Check the table before use
    if (level[0] < 0.0) begin
      load_error = {"no vctrl line in ", path};
      return;
    end
    for (int b = 0; b < BANDS; b++)
      if (seen[b] != 1) begin
        load_error = $sformatf("band %0d appears %0d times in %s", b, seen[b], path);
        return;
      end
    for (int b = 0; b < BANDS; b++)
      for (int k = 0; k < LEVELS; k++) begin
        if (table_hz[b * LEVELS + k] <= 0.0 || (k > 0 && table_hz[b * LEVELS + k] <= table_hz[b * LEVELS + k - 1])) begin
          load_error = $sformatf("band %0d does not rise with vctrl in %s", b, path);
          return;
        end
        if (b > 0 && table_hz[b * LEVELS + k] >= table_hz[(b - 1) * LEVELS + k]) begin
          load_error = $sformatf("band %0d is not slower than band %0d in %s", b, b - 1, path);
          return;
        end
      end
    loaded = 1'b1;
    load_error = "";
  endtask

  // Ring frequency of a band at a control voltage
  // Straight lines between the measured levels, extended past both ends.
  function automatic real ring_freq(input int code, input real v);
    int  k;
    real slope;
    if (!loaded || code < 0 || code >= BANDS) return 0.0;
    k = 0;
    while (k < LEVELS - 2 && v > level[k + 1]) k++;
    slope = (table_hz[code * LEVELS + k + 1] - table_hz[code * LEVELS + k]) / (level[k + 1] - level[k]);
    ring_freq = table_hz[code * LEVELS + k] + slope * (v - level[k]);
    if (ring_freq < 0.05 * table_hz[code * LEVELS]) ring_freq = 0.05 * table_hz[code * LEVELS];
  endfunction

  function automatic real tap_voltage(input logic [1:0] select);
    case (select)
      2'd0:    tap_voltage = 0.36 * vdd;
      2'd2:    tap_voltage = 0.64 * vdd;
      default: tap_voltage = 0.50 * vdd;
    endcase
  endfunction

  // Pump current, fading to zero past the compliance window
  // Unknown bits are found by an XOR reduction, because $isunknown in Icarus
  // can report a concatenation of known variables as unknown.
  function automatic real pump(input real v);
    real scale;
    if (!pump_used || (up == down) || (^{pump_used, icp_used}) === 1'bx) return 0.0;
    if (up) begin
      scale = (vdd - COMPLIANCE + COMPLIANCE_FADE - v) / COMPLIANCE_FADE;
      if (v < vdd - COMPLIANCE) scale = 1.0;
    end else begin
      scale = (v - COMPLIANCE + COMPLIANCE_FADE) / COMPLIANCE_FADE;
      if (v > COMPLIANCE) scale = 1.0;
    end
    if (scale < 0.0) scale = 0.0;
    pump = (up ? 1.0 : -1.0) * scale * (4 + icp_used) * UNIT_CURRENT;
  endfunction

  // Integrate from the last event to now
  // The pump current is constant over the interval, so the voltage across R
  // relaxes exactly with R C1 C2 / (C1 + C2). The phase is integrated by trapezoid.
  task automatic advance;
    real now, dt, charge, across, across_end, tap, decay, target, tau, freq;
    now = $realtime * 1e-12;
    dt = now - t_last;
    if (dt > 0.0) begin
      if (!hold_open) begin
        charge = C1 * v_c1 + C2 * v_ctrl + pump_current * dt;
        across = v_ctrl - v_c1;
        across_end = pump_current * TAU_ACROSS / C2;
        across = across_end + (across - across_end) * $exp(-dt / TAU_ACROSS);
        v_ctrl = (charge + C1 * across) / (C1 + C2);
        v_c1 = v_ctrl - across;
        if (force_used === 1'b1) begin
          tap = tap_voltage(tap_used);
          decay = $exp(-dt / TAU_FORCE);
          v_ctrl = tap + (v_ctrl - tap) * decay;
          v_c1 = tap + (v_c1 - tap) * decay;
        end
        if (v_ctrl < 0.0) v_ctrl = 0.0;
        if (v_ctrl > vdd) v_ctrl = vdd;
        if (v_c1 < 0.0) v_c1 = 0.0;
        if (v_c1 > vdd) v_c1 = vdd;
      end

      target = ring_on_used === 1'b1 ? 1.0 : 0.0;
      tau = (fast_used === 1'b1 || target == 0.0) ? TAU_RING_FAST : TAU_RING_SLOW;
      bias_level = target + (bias_level - target) * $exp(-dt / tau);

      freq = (^band_used) === 1'bx ? 0.0 : ring_freq(band_used, v_ctrl) * bias_level * detune;
      phase += 0.5 * (freq_last + freq) * dt;
      freq_last = freq;
      t_last = now;
    end
  endtask

  // Take the inputs for the next interval
  task automatic sample_inputs;
    band_used = band;
    icp_used = icp;
    pump_used = pump_en;
    force_used = force_en;
    tap_used = force_sel;
    ring_on_used = bias_en & vco_en;
    fast_used = ring_fast;
    freq_last = (^band_used) === 1'bx ? 0.0 : ring_freq(band_used, v_ctrl) * bias_level * detune;
    pump_current = pump(v_ctrl);
  endtask

  always @(band or icp or pump_en or force_en or force_sel or bias_en or vco_en or ring_fast or detune or hold_open) begin
    advance();
    sample_inputs();
  end

  // Detector: tri-state, reset at once when both sides are set
  always @(posedge ref_clk) begin
    advance();
    if (down) down = 1'b0;
    else      up = 1'b1;
    pump_current = pump(v_ctrl);
  end

  task automatic divided_edge;
    if (up) up = 1'b0;
    else    down = 1'b1;
    pump_current = pump(v_ctrl);
  endtask

  // Move the divided clock by whole edges, ahead (positive) or behind
  task automatic slip(input int edges);
    advance();
    rise_target -= edges * modulus_now;
    fall_target -= edges * modulus_now;
    rise_phase -= edges * modulus_now;
  endtask

  // Divider: counts ring cycles by the modulus, loaded just after each output edge
  initial begin : divider
    real wait_ps, now_ps, remaining;
    forever begin
      now_ps = $realtime;
      advance();
      sample_inputs();

      if (load_pending && now_ps >= load_at - 1e-3 && !(freq_last == 0.0 && (^modulus) === 1'bx)) begin
        if ((^modulus) === 1'bx || modulus < 4) begin
          modulus_errors++;
          modulus_now = (^modulus) === 1'bx ? 8 : 4;
        end else begin
          modulus_now = modulus;
        end
        rise_target = rise_phase + modulus_now;
        fall_target = rise_phase + 0.5 * modulus_now;
        load_pending = 1'b0;
      end

      if (!load_pending) begin
        // Take one edge a wake, so that no pulse is lost after a slip
        if (divided && phase >= fall_target - EDGE_TOLERANCE) divided = 1'b0;
        else if (!divided && phase >= rise_target - EDGE_TOLERANCE) begin
          divided = 1'b1;
          rise_phase = rise_target;
          divided_edge();
          load_pending = 1'b1;
          load_at = now_ps + LOAD_PS;
        end
      end

      // Wake at the next edge the present frequency predicts
      wait_ps = STEP_PS;
      if (load_pending) begin
        if (load_at - now_ps < wait_ps) wait_ps = load_at - now_ps;
      end else if (freq_last > 0.0) begin
        remaining = (divided ? fall_target : rise_target) - phase;
        if (remaining / freq_last * 1e12 < wait_ps) wait_ps = remaining / freq_last * 1e12;
      end
      if (wait_ps < 1e-3) wait_ps = 1e-3;
      #(wait_ps);
    end
  end

  // Carry the divided clock to the logic, delayed without swallowing short pulses
  initial fb_clk = 1'b0;
  always @(divided)
    if (logic_delay_ps > 0.0) fb_clk <= #(logic_delay_ps) divided;
    else                      fb_clk = divided;

endmodule
