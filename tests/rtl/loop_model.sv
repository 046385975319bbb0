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
  input  logic [3:0] trk,
  input  logic [14:0] trk_seg,
  input  logic       track_en,
  output logic       fb_clk,
  output logic       vc_hi,
  output logic       vc_mid,
  output logic       vc_lo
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
  localparam int RAIL_POINTS = 7;
  localparam int BEYOND_POINTS = 3;
  localparam int MIDDLE_CODE = 128;

  // Oscillator data
  real    vdd = 0.7;
  real    level [0:LEVELS-1];
  real    table_hz [0:BANDS*LEVELS-1];
  bit     loaded = 1'b0;
  string  load_error = "no oscillator data loaded";

  // Drift data: coefficients at the held band, tracking code ends, bias filter, pump near the rails
  // Without drift data the code, the supply and the temperature leave the ring as it is.
  real    supply_per_volt = 0.0;
  real    temp_per_degree = 0.0;
  real    table_temp = 25.0;
  real    code_ratio [0:2] = '{1.0, 1.0, 1.0};
  real    kvco_ratio [0:2] = '{1.0, 1.0, 1.0};
  real    tau_code = 6e-6;
  real    rail_volts [0:RAIL_POINTS-1];
  real    rail_down [0:RAIL_POINTS-1];
  real    rail_up [0:RAIL_POINTS-1];
  bit     rails_loaded = 1'b0;
  real    beyond_volts [0:BEYOND_POINTS-1];
  real    beyond_below [0:BEYOND_POINTS-1];
  real    beyond_above [0:BEYOND_POINTS-1];
  bit     beyond_loaded = 1'b0;
  bit     drift_loaded = 1'b0;
  string  drift_error = "no drift data loaded";

  // Supply and temperature, each a straight line in time between two points
  real    supply_from = 0.7;
  real    supply_to = 0.7;
  real    temp_from = 25.0;
  real    temp_to = 25.0;
  real    ramp_start = 0.0;
  real    ramp_end = 0.0;
  real    supply = 0.7;
  real    temp = 25.0;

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
  real    code_level = MIDDLE_CODE;
  bit     up = 1'b0;
  bit     down = 1'b0;
  int     code_errors = 0;

  // Inputs held over the interval being integrated
  logic [4:0] band_used = '0;
  logic [2:0] icp_used = '0;
  logic       pump_used = 1'b0;
  logic       force_used = 1'b0;
  logic [1:0] tap_used = 2'd1;
  logic       ring_on_used = 1'b0;
  logic       fast_used = 1'b0;
  int         code_used = MIDDLE_CODE;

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
    supply = vdd;
    supply_from = vdd;
    supply_to = vdd;
  endtask

  // Read the typed drift data; a trailing word marks a provisional figure
  task automatic load_drift(input string path);
    int    fd;
    real   a, b, c;
    real   r [0:RAIL_POINTS-1];
    string line, key;
    bit    seen [0:10];

    drift_loaded = 1'b0;
    rails_loaded = 1'b0;
    beyond_loaded = 1'b0;
    for (int k = 0; k < 11; k++) seen[k] = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      drift_error = {"cannot open ", path};
      return;
    end
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2 || line[0] == "#") continue;
      key = "";
      void'($sscanf(line, "%s", key));
      if (key == "table_point" && $sscanf(line, "table_point %f %f", a, b) == 2) begin
        table_temp = b;
        seen[0] = 1'b1;
      end else if (key == "supply_pct_per_volt" && $sscanf(line, "supply_pct_per_volt %f", a) == 1) begin
        supply_per_volt = a / 100.0;
        seen[1] = 1'b1;
      end else if (key == "temp_pct_per_degree" && $sscanf(line, "temp_pct_per_degree %f", a) == 1) begin
        temp_per_degree = a / 100.0;
        seen[2] = 1'b1;
      end else if (key == "code_frequency" && $sscanf(line, "code_frequency %f %f %f", a, b, c) == 3) begin
        code_ratio = '{a, b, c};
        seen[3] = 1'b1;
      end else if (key == "code_kvco" && $sscanf(line, "code_kvco %f %f %f", a, b, c) == 3) begin
        kvco_ratio = '{a, b, c};
        seen[4] = 1'b1;
      end else if (key == "filter_us" && $sscanf(line, "filter_us %f", a) == 1) begin
        tau_code = a * 1e-6;
        seen[5] = 1'b1;
      end else if (key == "pump_rail_mv" &&
                   $sscanf(line, "pump_rail_mv %f %f %f %f %f %f %f", r[0], r[1], r[2], r[3], r[4], r[5], r[6]) == RAIL_POINTS) begin
        for (int k = 0; k < RAIL_POINTS; k++) rail_volts[k] = r[k] * 1e-3;
        seen[6] = 1'b1;
      end else if (key == "pump_down" &&
                   $sscanf(line, "pump_down %f %f %f %f %f %f %f", r[0], r[1], r[2], r[3], r[4], r[5], r[6]) == RAIL_POINTS) begin
        for (int k = 0; k < RAIL_POINTS; k++) rail_down[k] = r[k];
        seen[7] = 1'b1;
      end else if (key == "pump_up" &&
                   $sscanf(line, "pump_up %f %f %f %f %f %f %f", r[0], r[1], r[2], r[3], r[4], r[5], r[6]) == RAIL_POINTS) begin
        for (int k = 0; k < RAIL_POINTS; k++) rail_up[k] = r[k];
        seen[8] = 1'b1;
      end else if (key == "ring_beyond_mv" && $sscanf(line, "ring_beyond_mv %f %f %f", r[0], r[1], r[2]) == BEYOND_POINTS) begin
        for (int k = 0; k < BEYOND_POINTS; k++) beyond_volts[k] = r[k] * 1e-3;
        seen[9] = 1'b1;
      end else if (key == "ring_below" && $sscanf(line, "ring_below %f %f %f", r[0], r[1], r[2]) == BEYOND_POINTS) begin
        for (int k = 0; k < BEYOND_POINTS; k++) beyond_below[k] = r[k];
        seen[10] = 1'b1;
      end else if (key == "ring_above" && $sscanf(line, "ring_above %f %f %f", r[0], r[1], r[2]) == BEYOND_POINTS) begin
        for (int k = 0; k < BEYOND_POINTS; k++) beyond_above[k] = r[k];
        beyond_loaded = 1'b1;
      end else if (key != "corner") begin
        drift_error = {"unreadable line in ", path, ": ", line};
        $fclose(fd);
        return;
      end
    end
    $fclose(fd);

    // Check before use
    for (int k = 0; k < 11; k++)
      if (!seen[k] || !beyond_loaded) begin
        drift_error = $sformatf("line %0d of the drift data missing in %s", k, path);
        beyond_loaded = 1'b0;
        return;
      end
    for (int k = 0; k < BEYOND_POINTS; k++)
      if (beyond_below[k] > 1.0 || beyond_above[k] < 1.0 || beyond_below[k] <= 0.0 ||
          (k > 0 && (beyond_volts[k] <= beyond_volts[k - 1] || beyond_below[k] > beyond_below[k - 1] ||
                     beyond_above[k] < beyond_above[k - 1]))) begin
        drift_error = {"ring figures beyond the window out of order in ", path};
        beyond_loaded = 1'b0;
        return;
      end
    if (code_ratio[1] != 1.0 || kvco_ratio[1] != 1.0 || !(code_ratio[0] < 1.0 && code_ratio[2] > 1.0) ||
        kvco_ratio[0] <= 0.0 || kvco_ratio[2] <= 0.0 || tau_code <= 0.0) begin
      drift_error = {"code or filter figures out of order in ", path};
      rails_loaded = 1'b0;
      return;
    end
    for (int k = 0; k < RAIL_POINTS; k++)
      if (rail_down[k] <= 0.0 || rail_up[k] <= 0.0 || rail_down[k] > 1.0 || rail_up[k] > 1.0 ||
          (k > 0 && (rail_volts[k] <= rail_volts[k - 1] || rail_down[k] < rail_down[k - 1] || rail_up[k] < rail_up[k - 1]))) begin
        drift_error = {"pump rail figures out of order in ", path};
        rails_loaded = 1'b0;
        return;
      end
    rails_loaded = 1'b1;
    drift_loaded = 1'b1;
    drift_error = "";
    temp = table_temp;
    temp_from = table_temp;
    temp_to = table_temp;
  endtask

  // Move supply and temperature in a straight line to new values over a time in seconds
  task automatic ramp_to(input real supply_end, input real temp_end, input real seconds);
    advance();
    supply_from = supply;
    temp_from = temp;
    supply_to = supply_end;
    temp_to = temp_end;
    ramp_start = $realtime * 1e-12;
    ramp_end = ramp_start + seconds;
    if (seconds <= 0.0) begin
      supply = supply_end;
      temp = temp_end;
    end
    sample_inputs();
  endtask

  // Supply and temperature at a time
  task automatic conditions_at(input real when);
    real share;
    if (when >= ramp_end) share = 1.0;
    else if (when <= ramp_start) share = 0.0;
    else share = (when - ramp_start) / (ramp_end - ramp_start);
    supply = supply_from + (supply_to - supply_from) * share;
    temp = temp_from + (temp_to - temp_from) * share;
  endtask

  // Linear in the code between the typed figures at codes 0, 128 and 255
  function automatic real by_code(input real code, input real at_zero, input real at_top);
    if (code <= MIDDLE_CODE) by_code = at_zero + (1.0 - at_zero) * code / MIDDLE_CODE;
    else by_code = 1.0 + (at_top - 1.0) * (code - MIDDLE_CODE) / (255 - MIDDLE_CODE);
  endfunction

  // Ring frequency with the code behind its filter, the supply and the temperature
  // The code scales the control path with the ring, so the gain about mid-window
  // follows kvco_ratio and the frequency code_ratio.
  function automatic real ring_now(input int code, input real v);
    real middle, drift;
    if (!drift_loaded) return ring_freq(code, v);
    middle = ring_freq(code, 0.5 * vdd);
    drift = 1.0 + supply_per_volt * (supply - vdd) + temp_per_degree * (temp - table_temp);
    ring_now = (middle + by_code(code_level, kvco_ratio[0], kvco_ratio[2]) * (ring_freq(code, v) - middle)) *
               by_code(code_level, code_ratio[0], code_ratio[2]) * drift;
    if (ring_now < 0.05 * table_hz[code * LEVELS]) ring_now = 0.05 * table_hz[code * LEVELS];
  endfunction

  // Share of the pump's current left at a distance from its rail
  function automatic real rail_share(input real distance, input bit sourcing);
    int k;
    if (distance >= rail_volts[RAIL_POINTS - 1]) return 1.0;
    if (distance <= 0.0) return 0.0;
    if (distance < rail_volts[0]) return (sourcing ? rail_up[0] : rail_down[0]) * distance / rail_volts[0];
    k = 0;
    while (distance > rail_volts[k + 1]) k++;
    if (sourcing)
      rail_share = rail_up[k] + (rail_up[k + 1] - rail_up[k]) * (distance - rail_volts[k]) / (rail_volts[k + 1] - rail_volts[k]);
    else
      rail_share = rail_down[k] + (rail_down[k + 1] - rail_down[k]) * (distance - rail_volts[k]) / (rail_volts[k + 1] - rail_volts[k]);
  endfunction

  // Share of the edge frequency past the window, flat beyond the last typed point
  function automatic real beyond_share(input real distance, input bit above);
    int  k;
    real last, next;
    last = 1.0;
    for (k = 0; k < BEYOND_POINTS; k++) begin
      next = above ? beyond_above[k] : beyond_below[k];
      if (distance <= beyond_volts[k])
        return last + (next - last) * (distance - (k == 0 ? 0.0 : beyond_volts[k - 1])) /
                      (beyond_volts[k] - (k == 0 ? 0.0 : beyond_volts[k - 1]));
      last = next;
    end
    beyond_share = last;
  endfunction

  // Ring frequency of a band at a control voltage
  // Straight lines between the measured levels. Past both ends the ring flattens as
  // typed, or without drift data the end lines are extended.
  function automatic real ring_freq(input int code, input real v);
    int  k;
    real slope;
    if (!loaded || code < 0 || code >= BANDS) return 0.0;
    if (beyond_loaded && v < level[0]) return table_hz[code * LEVELS] * beyond_share(level[0] - v, 1'b0);
    if (beyond_loaded && v > level[LEVELS - 1])
      return table_hz[code * LEVELS + LEVELS - 1] * beyond_share(v - level[LEVELS - 1], 1'b1);
    k = 0;
    while (k < LEVELS - 2 && v > level[k + 1]) k++;
    slope = (table_hz[code * LEVELS + k + 1] - table_hz[code * LEVELS + k]) / (level[k + 1] - level[k]);
    ring_freq = table_hz[code * LEVELS + k] + slope * (v - level[k]);
    if (ring_freq < 0.05 * table_hz[code * LEVELS]) ring_freq = 0.05 * table_hz[code * LEVELS];
  endfunction

  function automatic real tap_voltage(input logic [1:0] select);
    case (select)
      2'd0:    tap_voltage = 0.36 * supply;
      2'd2:    tap_voltage = 0.64 * supply;
      default: tap_voltage = 0.50 * supply;
    endcase
  endfunction

  // Pump current, falling past the compliance window as typed, or fading to zero without drift data
  // Unknown bits are found by an XOR reduction, because $isunknown in Icarus
  // can report a concatenation of known variables as unknown.
  function automatic real pump(input real v);
    real scale;
    if (!pump_used || (up == down) || (^{pump_used, icp_used}) === 1'bx) return 0.0;
    if (rails_loaded) begin
      scale = up ? rail_share(supply - v, 1'b1) : rail_share(v, 1'b0);
    end else if (up) begin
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
        if (v_ctrl > supply) v_ctrl = supply;
        if (v_c1 < 0.0) v_c1 = 0.0;
        if (v_c1 > supply) v_c1 = supply;
      end

      target = ring_on_used === 1'b1 ? 1.0 : 0.0;
      tau = (fast_used === 1'b1 || target == 0.0) ? TAU_RING_FAST : TAU_RING_SLOW;
      bias_level = target + (bias_level - target) * $exp(-dt / tau);
      tau = fast_used === 1'b1 ? TAU_RING_FAST : tau_code;
      code_level = code_used + (code_level - code_used) * $exp(-dt / tau);
      conditions_at(now);

      freq = (^band_used) === 1'bx ? 0.0 : ring_now(band_used, v_ctrl) * bias_level * detune;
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
    freq_last = (^band_used) === 1'bx ? 0.0 : ring_now(band_used, v_ctrl) * bias_level * detune;
    pump_current = pump(v_ctrl);
  endtask

  // Tracking code from its binary and thermometer parts
  // While the ring runs, a segment pattern that is not a thermometer, or an unknown bit,
  // is counted and the last good code is kept.
  function automatic int tracking_code;
    int segments;
    bit gap;
    if (ring_on_used !== 1'b1) return code_used;
    if ((^{trk, trk_seg}) === 1'bx) begin
      code_errors++;
      return code_used;
    end
    segments = 0;
    gap = 1'b0;
    for (int k = 0; k < 15; k++) begin
      if (trk_seg[k] && gap) begin
        code_errors++;
        return code_used;
      end
      if (trk_seg[k]) segments++;
      else gap = 1'b1;
    end
    tracking_code = 16 * segments + trk;
  endfunction

  always @(band or icp or pump_en or force_en or force_sel or bias_en or vco_en or ring_fast or detune or hold_open or
           trk or trk_seg) begin
    advance();
    ring_on_used = bias_en & vco_en;
    code_used = tracking_code();
    sample_inputs();
  end

  // Window comparators, sampled on the reference edge and held to the next
  initial {vc_hi, vc_mid, vc_lo} = 3'b000;
  always @(posedge ref_clk) begin
    advance();
    if (track_en === 1'b1) begin
      vc_hi <= v_ctrl > 0.60 * supply;
      vc_mid <= v_ctrl > 0.50 * supply;
      vc_lo <= v_ctrl < 0.40 * supply;
    end else begin
      {vc_hi, vc_mid, vc_lo} <= 3'b000;
    end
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
