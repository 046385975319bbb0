// Drift tracker testbench

`timescale 1ps / 1ps

module drift_track_tb;

  localparam int INTERVAL = 512;
  localparam int SPREAD_LENGTH = 8064;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        vc_hi = 1'b0;
  logic        vc_mid = 1'b0;
  logic        vc_lo = 1'b0;
  logic        enable = 1'b1;
  logic        recal_enable = 1'b0;
  logic [15:0] interval = 16'(INTERVAL);
  logic        running = 1'b0;
  logic        lock = 1'b0;
  logic        spread_on = 1'b0;
  logic        end_clear = 1'b0;

  logic [7:0]  code;
  logic [3:0]  trk;
  logic [14:0] trk_seg;
  logic        track_end, recal_request;

  int passed = 0;
  int failed = 0;
  int cycle = 0;

  // Model of the code and what the monitor saw
  int  expected = 128;
  int  steps_up = 0;
  int  steps_down = 0;
  int  last_step = 0;
  int  gap = 0;
  int  held_at_step = 0;
  int  held = 0;
  int  bad_steps = 0;
  int  bad_decodes = 0;
  int  requests = 0;
  bit  seen [256];

  // Interval settings and the hold each gives
  int interval_cases [5] = '{600, 511, 100, 16, 0};
  int interval_lengths [5] = '{600, 512, 512, 512, 512};

  drift_track dut (.*);

  always #2000 clk = ~clk;

  task automatic check(input bit condition, input string name);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  function automatic bit decoded(input int value);
    logic [14:0] segments;
    for (int k = 0; k < 15; k++) segments[k] = (value >> 4) > k;
    return trk == 4'(value) && trk_seg == segments && code == 8'(value);
  endfunction

  // Follow every change of the code
  // A change other than one step, or outputs that do not decode the model's
  // code, is counted, and the cycles since the last step and the synchronised
  // tap's hold are kept for the checks.
  always @(posedge clk) begin
    held = dut.hi != dut.lo ? held + 1 : 0;
    #1;
    cycle++;
    if (recal_request) requests++;
    if (rst_n && running && code != 8'(expected)) begin
      if (int'(code) == expected + 1) steps_up++;
      else if (int'(code) == expected - 1) steps_down++;
      else begin
        bad_steps++;
        if (bad_steps <= 5) $display("  code went from %0d to %0d at cycle %0d", expected, code, cycle);
      end
      expected = code;
      gap = cycle - last_step;
      last_step = cycle;
      held_at_step = held;
    end
    if (!running) expected = code;
    if (rst_n && !decoded(expected)) begin
      bad_decodes++;
      if (bad_decodes <= 5)
        $display("  code %0d: trk %b trk_seg %b readback %0d at cycle %0d", expected, trk, trk_seg, code, cycle);
    end
    seen[code] = 1'b1;
  end

  task automatic drive(input bit hi, input bit mid, input bit lo, input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      {vc_hi, vc_mid, vc_lo} = {hi, mid, lo};
    end
  endtask

  // Drive vc_mid high for the initial_steps `high` cycles of every `period`
  task automatic drive_duty(input bit hi, input bit lo, input int high, input int period, input int cycles);
    for (int i = 0; i < cycles; i++) begin
      @(negedge clk);
      {vc_hi, vc_mid, vc_lo} = {hi, (i % period) < high, lo};
    end
  endtask

  // Run until the code reaches a value, or give up
  task automatic run_to(input int value, input bit hi, input bit mid, input bit lo, input int limit);
    for (int i = 0; i < limit && int'(code) != value; i++) drive(hi, mid, lo, 1);
  endtask

  // Run until the code has moved by the given count, or give up
  task automatic steps_of(input int count, input bit hi, input bit mid, input bit lo, input int limit);
    int base = steps_up + steps_down;
    for (int i = 0; i < limit && steps_up + steps_down - base < count; i++) drive(hi, mid, lo, 1);
  endtask

  initial begin
    int previous, start_up, start_down, initial_steps;
    int missing;
    int seed;

    missing = 0;
    seed = 7;
    $display("drift_track_tb: reset");
    rst_n = 1'b0;
    #1;
    check(code == 8'd128 && trk == 4'd0 && trk_seg == 15'h00FF, "code 128 in reset");
    check(!track_end && !recal_request, "no end or request in reset");
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    $display("drift_track_tb: calibration holds the middle code");
    drive(1, 1, 0, 200);
    check(code == 8'd128 && steps_up == 0, "no step while the sequencer is not running");
    running = 1'b1;
    drive(1, 1, 0, 200);
    check(code == 8'd128, "no step before lock");
    lock = 1'b1;

    $display("drift_track_tb: dead band with vc_mid toggling");
    drive(0, 0, 0, 10);
    for (int i = 0; i < 3 * INTERVAL; i++) drive(0, $urandom(seed) % 2, 0, 1);
    for (int i = 0; i < 20; i++) begin
      drive(0, 1, 0, 16);
      drive(0, 0, 0, 16);
    end
    check(steps_up + steps_down == 0, "no step inside the dead band");

    $display("drift_track_tb: a tap held for one cycle less than the interval");
    for (int i = 0; i < 4; i++) begin
      drive(1, 1, 0, INTERVAL - 1);
      drive(0, 1, 0, 1);
    end
    for (int i = 0; i < 4; i++) begin
      drive(0, 0, 1, INTERVAL - 1);
      drive(0, 0, 0, 1);
    end
    for (int i = 0; i < 4; i++) begin
      drive(1, 1, 0, INTERVAL * 5 / 8);
      drive(0, 0, 1, INTERVAL * 5 / 8);
    end
    drive(0, 0, 0, 4);
    check(steps_up + steps_down == 0, "no step with a tap held for less than the interval");

    $display("drift_track_tb: vc_hi held trips the tracker upwards");
    steps_of(1, 1, 1, 0, 2 * INTERVAL);
    check(steps_up == 1 && steps_down == 0, "vc_hi steps the code up");
    check(held_at_step == INTERVAL, $sformatf("the trip comes with the 512th held cycle (%0d)", held_at_step));
    steps_of(3, 1, 1, 0, 4 * INTERVAL);
    check(steps_up == 4 && gap == INTERVAL, $sformatf("one step every interval (%0d cycles)", gap));

    $display("drift_track_tb: vc_mid low over the window ends the steps");
    previous = steps_up;
    drive(0, 0, 0, INTERVAL + 8);
    drive(0, 0, 0, 12 * INTERVAL);
    check(steps_up - previous <= 1 && steps_down == 0, "steps stop once vctrl has crossed mid-window");

    $display("drift_track_tb: the middle comparator judged by majority");
    steps_of(1, 1, 1, 0, 2 * INTERVAL);
    start_up = steps_up;
    drive_duty(0, 0, 5, 8, INTERVAL * 6);
    check(steps_up - start_up >= 5, $sformatf("5 of 8 cycles high keep stepping (%0d)", steps_up - start_up));
    drive_duty(0, 0, 3, 8, INTERVAL * 2);
    previous = steps_up;
    drive_duty(0, 0, 3, 8, INTERVAL * 6);
    check(steps_up == previous, "3 of 8 cycles high stop the steps");
    steps_of(1, 1, 1, 0, 2 * INTERVAL);
    drive_duty(0, 0, 1, 2, INTERVAL * 2);
    previous = steps_up;
    drive_duty(0, 0, 1, 2, INTERVAL * 6);
    check(steps_up == previous, "an even split counts as crossed");

    $display("drift_track_tb: vc_lo held steps the code down");
    start_down = steps_down;
    previous = steps_up;
    steps_of(4, 0, 0, 1, 8 * INTERVAL);
    check(steps_down - start_down == 4 && steps_up == previous, "vc_lo steps the code down");
    check(gap == INTERVAL, $sformatf("one step every interval going down (%0d cycles)", gap));

    $display("drift_track_tb: lock falls while stepping");
    lock = 1'b0;
    previous = steps_up + steps_down;
    drive(0, 0, 1, INTERVAL * 10);
    check(steps_up + steps_down == previous, "code frozen while lock is low");
    lock = 1'b1;
    drive(0, 0, 1, INTERVAL - 1);
    check(steps_up + steps_down == previous, "a new trip needs a whole interval after lock returns");
    steps_of(1, 0, 0, 1, 2 * INTERVAL);
    check(steps_up + steps_down == previous + 1, "tracking resumes with lock");
    enable = 1'b0;
    previous = steps_up + steps_down;
    drive(0, 0, 1, INTERVAL * 10);
    check(steps_up + steps_down == previous && code != 8'd128, "code held while tracking is disabled");
    enable = 1'b1;
    drive(0, 0, 0, INTERVAL + 8);

    $display("drift_track_tb: the interval and its floor");
    foreach (interval_cases[i]) begin
      interval = 16'(interval_cases[i]);
      drive(0, 0, 0, 4);
      steps_of(1, 1, 1, 0, 4 * interval_lengths[i]);
      steps_of(1, 1, 1, 0, 4 * interval_lengths[i]);
      check(gap == interval_lengths[i], $sformatf("interval %0d gives %0d cycles a step (%0d)", interval_cases[i],
                                                 interval_lengths[i], gap));
      drive(0, 0, 0, 4 * interval_lengths[i]);
    end
    interval = 16'(INTERVAL);

    $display("drift_track_tb: with spread, a step an interval outside the dead band and a spread period inside");
    spread_on = 1'b1;
    drive(0, 0, 0, INTERVAL + 8);
    initial_steps = steps_up;
    steps_of(1, 1, 1, 0, 2 * INTERVAL);
    check(steps_up == initial_steps + 1 && held_at_step == INTERVAL, "the trip still takes one interval with spread");
    steps_of(1, 1, 1, 0, 2 * INTERVAL);
    check(gap == INTERVAL, $sformatf("512 cycles between steps with the tap held and spread (%0d)", gap));
    steps_of(1, 0, 1, 0, 2 * INTERVAL);
    check(gap == INTERVAL, $sformatf("512 cycles between steps inside the dead band with vc_mid never crossing (%0d)",
                                     gap));
    previous = steps_up;
    for (int i = 0; i < 9000 && steps_up == previous; i++) drive(0, i % 4 != 0, 0, 1);
    check(steps_up == previous + 1 && gap == SPREAD_LENGTH,
          $sformatf("8064 cycles between steps with vc_mid high three quarters of the time (%0d)", gap));
    previous = steps_up;
    for (int i = 0; i < 9000 && steps_up == previous; i++) drive(i % 4 == 0, i % 4 != 1, 0, 1);
    check(steps_up == previous + 1 && gap == SPREAD_LENGTH,
          $sformatf("a tap held a quarter of each interval is not outside (%0d cycles)", gap));
    spread_on = 1'b0;
    drive(0, 0, 0, 9000);

    $display("drift_track_tb: every code to the top and to the bottom");
    run_to(255, 1, 1, 0, 140 * INTERVAL);
    check(code == 8'd255, $sformatf("code reaches 255 (%0d)", code));
    drive(1, 1, 0, 10);
    check(!track_end, "track_end not set on the step that reaches 255");
    previous = steps_up;
    drive(1, 1, 0, 2 * INTERVAL);
    check(steps_up == previous && code == 8'd255, "no step past 255");
    check(track_end, "track_end at code 255 with vc_hi still held");
    check(requests == 0, "no recalibration request with the recal bit clear");
    drive(0, 0, 0, 4);
    end_clear = 1'b1;
    drive(0, 0, 0, 1);
    end_clear = 1'b0;
    check(!track_end, "track_end cleared by a read");

    $display("drift_track_tb: at 255 with spread, no end while vctrl is inside the dead band");
    recal_enable = 1'b1;
    spread_on = 1'b1;
    drive(1, 1, 0, 2 * INTERVAL);
    end_clear = 1'b1;
    drive(1, 1, 0, 1);
    end_clear = 1'b0;
    previous = requests;
    drive(0, 1, 0, 3 * SPREAD_LENGTH);
    check(!track_end && requests == previous,
          $sformatf("vc_mid high and vc_hi low set no track_end and request nothing (%0d request cycles)",
                    requests - previous));
    check(!dut.tripped, "the tracker rests once the spread period is judged");
    drive(1, 1, 0, 2 * INTERVAL);
    check(track_end && requests > previous, "vc_hi held for an interval sets track_end and requests with spread");
    spread_on = 1'b0;
    recal_enable = 1'b0;
    drive(0, 0, 0, 4);
    end_clear = 1'b1;
    drive(0, 0, 0, 1);
    end_clear = 1'b0;
    requests = 0;

    run_to(0, 0, 0, 1, 300 * INTERVAL);
    check(code == 8'd0, $sformatf("code reaches 0 (%0d)", code));
    drive(0, 0, 1, 10);
    check(!track_end, "track_end not set on the step that reaches 0");
    recal_enable = 1'b1;
    drive(0, 0, 1, 2 * INTERVAL);
    check(track_end && code == 8'd0, "track_end at code 0 with vc_lo still held");
    check(requests > 0, "recalibration requested with the recal bit set");
    check(bad_steps == 0, $sformatf("every change is one step (%0d were not)", bad_steps));
    check(bad_decodes == 0, $sformatf("trk and trk_seg decode the code (%0d cycles did not)", bad_decodes));
    for (int value = 0; value < 256; value++) missing += !seen[value];
    check(missing == 0, $sformatf("all 256 codes seen and decoded (%0d missing)", missing));

    $display("drift_track_tb: a new calibration returns the code to 128 and keeps track_end");
    running = 1'b0;
    drive(0, 0, 1, 2);
    check(code == 8'd128 && trk == 4'd0 && trk_seg == 15'h00FF, "code 128 once the sequencer leaves running");
    check(track_end, "track_end kept through the new calibration");
    end_clear = 1'b1;
    drive(0, 0, 1, 1);
    end_clear = 1'b0;
    check(!track_end, "track_end cleared by the read after the calibration");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
