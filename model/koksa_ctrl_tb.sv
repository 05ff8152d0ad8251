// KOKSA control logic testbench

`timescale 1ns / 1ps

module koksa_ctrl_tb #(
  parameter integer DWELL = 32,
  parameter integer FAST = 850,
  parameter integer SEED = 1,
  parameter integer CHANGES = 40              // random code changes
);

  localparam real PI = 3.14159265358979323846;
  localparam real HALF_NS = 0.5e9 / 32768.0;
  localparam real STEP_NS = 1.0e3;
  localparam real VDD = 2.8;
  localparam real VREF = 1.2;
  localparam real F_LOW_HZ = 10.0;
  localparam real F_LOW_FAST_HZ = 16.0 * F_LOW_HZ;
  localparam real PD_OUT_V = 1.14;
  localparam real F_HIGH_HZ = 19.9e3;
  localparam real TONE_V = 10.0e-3;
  localparam real TONE_HZ = 1.0e3;
  localparam integer RECORD_STEPS = 10000;    // ten periods of the tone
  localparam integer SETTLE_STEPS = 5000;
  localparam integer SYNC_CLOCKS = 6;
  localparam integer RAMP_CLOCKS = SYNC_CLOCKS + 7 * DWELL + 4;
  localparam integer RELEASE_CLOCKS = 7;      // reset, code and agreement stages, then the step
  localparam integer SLEEP_CLOCKS = 2;        // pd falling to sleep falling
  localparam integer WINDOW_CLOCKS = 3;       // rst_n, pd or settle changing to the window's first clock
  localparam real WAKE_CHECK_NS = ((FAST - 1) * 2.0 * HALF_NS < 2.0e6) ? (FAST - 1) * 2.0 * HALF_NS : 2.0e6;
  localparam real WAKE_TOLERANCE_V = 1.0e-3;
  localparam real GAIN_TOLERANCE_DB = 0.02;
  localparam real OFF_DB = -80.0;
  localparam integer REPORTS = 20;

  // logic and model
  reg clk = 1'b0;
  reg rst_n = 1'b1;
  reg [2:0] aux_gain = 3'd0;
  reg settle_pin = 1'b0;
  reg pd_pin = 1'b0;
  wire [6:0] tap_on;
  wire fast, sleep;

  real vdd = VDD;
  real vref = VREF;
  real source = 0.0;
  real aux = VREF;
  real out;

  koksa_ctrl #(.DWELL(DWELL), .FAST(FAST)) dut (
    .clk(clk), .rst_n(rst_n), .aux_gain(aux_gain), .settle(settle_pin), .pd(pd_pin),
    .tap_on(tap_on), .fast(fast), .sleep(sleep)
  );

  // the model's power-down comes from sleep, as on the chip
  koksa #(
    .f_low_hz(F_LOW_HZ), .f_low_fast_hz(F_LOW_FAST_HZ), .f_high_hz(F_HIGH_HZ), .pd_out_v(PD_OUT_V),
    .noise_white_vrthz(0.0)
  ) model (
    .vdd(vdd), .vref(vref), .v_source(source), .aux(aux), .tap_on(tap_on), .fast(fast), .pd(sleep),
    .out(out)
  );

  integer failures = 0;
  integer reset_unknown = 0;
  integer seed = SEED;

  // report one failure, and only the first few in full
  task fail(input string detail);
    begin
      failures = failures + 1;
      if (failures <= REPORTS)
        $display("FAIL  %.1f us: %0s", $realtime * 1.0e-3, detail);
      else if (failures == REPORTS + 1)
        $display("koksa_ctrl_tb: further failures are counted only");
    end
  endtask

  task check(input string name, input bit pass, input string detail);
    begin
      if (pass)
        $display("PASS  %0s: %0s", name, detail);
      else
        fail($sformatf("%0s: %0s", name, detail));
    end
  endtask

  // taps of a code, as the architecture defines them
  function automatic [6:0] tap_of(input integer code);
    tap_of = (code == 0) ? 7'd0 : 7'd1 << (7 - code);
  endfunction

  // code whose gain a set of closed taps gives, from the lowest closed tap
  function automatic integer code_of(input [6:0] taps);
    integer bit_index;
    code_of = 0;
    for (bit_index = 6; bit_index >= 0; bit_index = bit_index - 1)
      if (taps[bit_index] === 1'b1)
        code_of = 7 - bit_index;
  endfunction

  function automatic integer ones(input [6:0] taps);
    integer bit_index;
    ones = 0;
    for (bit_index = 0; bit_index < 7; bit_index = bit_index + 1)
      if (taps[bit_index] === 1'b1)
        ones = ones + 1;
  endfunction

  function automatic integer unknowns(input [6:0] taps);
    integer bit_index;
    unknowns = 0;
    for (bit_index = 0; bit_index < 7; bit_index = bit_index + 1)
      if (taps[bit_index] !== 1'b0 && taps[bit_index] !== 1'b1)
        unknowns = unknowns + 1;
  endfunction

  function real db(input real ratio);
    db = 20.0 * $log10(ratio);
  endfunction

  // gain of a code in dB, and of the model's filters at the tone
  function real code_db(input integer code);
    code_db = 3.0 * (code - 1);
  endfunction

  function real filter_db(input real frequency, input real corner);
    filter_db = db((frequency / corner) / $sqrt(1.0 + (frequency / corner) ** 2)
                   / $sqrt(1.0 + (frequency / F_HIGH_HZ) ** 2));
  endfunction

  // clock that can be stopped between edges
  reg clock_run = 1'b0;
  integer edges = 0;
  realtime edge_time = -1.0;

  always begin
    wait (clock_run);
    #(HALF_NS) clk = 1'b1;
    #(HALF_NS) clk = 1'b0;
  end

  always @(posedge clk) begin
    edges = edges + 1;
    edge_time = $realtime;
  end

  // tone on aux, on the model's step grid
  event grid;

  initial begin : tone
    integer step;
    step = 0;
    forever begin
      aux = VREF + TONE_V * $sin(2.0 * PI * TONE_HZ * step * STEP_NS * 1.0e-9);
      -> grid;
      #(STEP_NS);
      step = step + 1;
    end
  end

  // What the bench has asked for, and the codes the taps may pass through on the way.
  integer commanded = 0;
  integer lowest_allowed = 0;
  integer highest_allowed = 0;
  reg reset_seen = 1'b0;
  reg hold = 1'b0;
  integer hold_changes = 0;

  // Watch every change of the taps. A change is judged against the one before it, so a
  // fault anywhere in a ramp shows at the clock where it happens.
  reg [6:0] previous = 7'd0;
  integer last_close = 0;
  reg close_seen = 1'b0;
  integer change_edge = -1;
  integer ramp_closes = 0;
  integer ramp_off_dwell = 0;
  integer ramp_last_close = 0;
  integer monitor_failures = 0;

  task watch_fail(input string detail);
    begin
      monitor_failures = monitor_failures + 1;
      fail(detail);
    end
  endtask

  always @(negedge rst_n or posedge pd_pin) begin
    reset_seen = 1'b1;
    close_seen = 1'b0;
  end

  always @(tap_on) begin : watch
    reg [6:0] now, closed, opened;
    integer code_before, code_after;
    now = tap_on;

    if (reset_seen) begin
      if (hold)
        hold_changes = hold_changes + 1;

      if (unknowns(now) > 0) begin
        reset_unknown = reset_unknown + unknowns(now);
        watch_fail($sformatf("taps unknown, %b", now));
      end else if (!rst_n || pd_pin || sleep === 1'b1) begin
        if (now !== 7'd0)
          watch_fail($sformatf("taps %b closed in reset or power-down", now));
      end else begin
        closed = now & ~previous;
        opened = previous & ~now;
        code_before = code_of(previous);
        code_after = code_of(now);

        // change only on a clock edge, once
        if ($realtime != edge_time)
          watch_fail($sformatf("taps changed to %b between clock edges", now));
        else if (edges == change_edge)
          watch_fail($sformatf("taps changed twice at one clock edge, to %b", now));
        change_edge = edges;

        // close at most two taps, and only neighbours
        if (ones(now) > 2)
          watch_fail($sformatf("%0d taps closed, %b", ones(now), now));
        else if (ones(now) == 2 && now != (tap_of(code_after) | tap_of(code_after - 1)))
          watch_fail($sformatf("taps closed that are not neighbours, %b", now));

        // make before break
        if (previous == 7'd0 && now != tap_of(1))
          watch_fail($sformatf("taps %b closed first from code 0, expected tap 7", now));
        else if (closed != 7'd0 && opened != 7'd0)
          watch_fail($sformatf("taps %b to %b in one clock, without make before break", previous, now));
        else if (now == 7'd0 && commanded != 0)
          watch_fail($sformatf("every tap open from %b while code %0d is asked for", previous, commanded));
        else if (opened != 0 && now != 7'd0 && !(close_seen && edges - last_close == 1))
          watch_fail($sformatf("taps %b opened more than one clock after the make", opened));

        // step at most 3 dB, and no sooner than DWELL clocks after the last step
        if (code_after - code_before > 1 || code_before - code_after > 1)
          watch_fail($sformatf("gain jumped from code %0d to %0d", code_before, code_after));
        else if (code_before != 0 && code_after != 0
                 && (code_db(code_after) - code_db(code_before)) ** 2 > 3.0 ** 2 + 1.0e-9)
          watch_fail($sformatf("gain jumped by %.2f dB", code_db(code_after) - code_db(code_before)));
        if (code_after < lowest_allowed || code_after > highest_allowed)
          watch_fail($sformatf("gain of code %0d reached, only %0d to %0d asked for", code_after,
                               lowest_allowed, highest_allowed));
        if (closed != 7'd0) begin
          if (close_seen && edges - last_close < DWELL)
            watch_fail($sformatf("step %0d clocks after the last one", edges - last_close));
          if (ramp_closes > 0 && edges - ramp_last_close != DWELL)
            ramp_off_dwell = ramp_off_dwell + 1;
          ramp_closes = ramp_closes + 1;
          ramp_last_close = edges;
          close_seen = 1'b1;
          last_close = edges;
        end
      end
    end
    previous = now;
  end

  // Watch sleep. It rises only with pd and falls exactly SLEEP_CLOCKS edges after pd fell. It is
  // unknown at power-up until pd rises or two clocks pass with pd low.
  integer pd_release = 0;
  integer rst_release = 0;
  reg pd_seen = 1'b0;

  always @(posedge pd_pin) pd_seen = 1'b1;
  always @(negedge pd_pin) pd_release = edges;
  always @(posedge rst_n) rst_release = edges;

  function automatic bit sleep_due;
    sleep_due = pd_seen || edges >= SLEEP_CLOCKS;
  endfunction

  always @(sleep) begin : sleep_watch
    if (hold)
      hold_changes = hold_changes + 1;
    if (sleep !== 1'b0 && sleep !== 1'b1) begin
      if (sleep_due()) begin
        reset_unknown = reset_unknown + 1;
        watch_fail($sformatf("sleep unknown, %b", sleep));
      end
    end else if (sleep) begin
      if (pd_pin !== 1'b1)
        watch_fail("sleep rose with pd low");
    end else begin
      if (pd_pin !== 1'b0)
        watch_fail("sleep fell with pd high");
      else if ($realtime != edge_time)
        watch_fail("sleep fell between clock edges");
      else if (edges - pd_release != SLEEP_CLOCKS)
        watch_fail($sformatf("sleep fell %0d clocks after pd, expected %0d", edges - pd_release, SLEEP_CLOCKS));
    end
  end

  // Watch fast. It changes on a clock edge, except that reset and power-down clear it at once.
  integer fast_rises = 0;
  integer fast_rise_edge = -1;
  integer fast_fall_edge = -1;
  realtime fast_rise_time = 0.0;

  always @(fast) begin : fast_watch
    if (hold)
      hold_changes = hold_changes + 1;
    if (reset_seen) begin
      if (fast !== 1'b0 && fast !== 1'b1) begin
        reset_unknown = reset_unknown + 1;
        watch_fail($sformatf("fast unknown, %b", fast));
      end else if (fast) begin
        if (!rst_n || sleep !== 1'b0)
          watch_fail("fast rose in reset or power-down");
        else if ($realtime != edge_time)
          watch_fail("fast rose between clock edges");
        fast_rises = fast_rises + 1;
        fast_rise_edge = edges;
        fast_rise_time = $realtime;
      end else if (rst_n && sleep === 1'b0) begin
        if ($realtime != edge_time)
          watch_fail("fast fell between clock edges");
        fast_fall_edge = edges;
      end
    end
  end

  // Compare fast with the window it should show, clock by clock. The logic runs from the
  // WINDOW_CLOCKS-th edge after rst_n and pd are both released, and a settle edge restarts the
  // window two edges after the first edge that samples settle high following a low sample.
  integer window_start = -1;
  integer settle_start = -1;
  integer window_errors = 0;
  reg settle_sampled = 1'b0;

  always @(negedge rst_n or posedge pd_pin)
    window_start = -1;

  always @(posedge clk) begin : window_reference
    reg sample, expected;
    integer run_first;
    sample = settle_pin;
    #1;
    run_first = ((rst_release > pd_release) ? rst_release : pd_release) + WINDOW_CLOCKS;
    if (!rst_n || pd_pin || edges < run_first)
      window_start = -1;
    else if (edges == run_first || edges == settle_start)
      window_start = edges;
    expected = window_start >= 0 && edges < window_start + FAST;
    if (reset_seen && fast !== expected) begin
      window_errors = window_errors + 1;
      watch_fail($sformatf("fast %b at clock %0d, expected %b", fast, edges, expected));
    end

    // register this edge's sample only now, because a rise two edges earlier starts here
    if (sample && !settle_sampled)
      settle_start = edges + 2;
    settle_sampled = sample;
  end

  // Change every bit of the code at once, at a random point between clock edges.
  task set_code(input integer code);
    integer offset;
    begin
      @(posedge clk);
      offset = 10 + {$random(seed)} % 80;
      #(2.0 * HALF_NS * offset / 100.0);
      lowest_allowed = (code < lowest_allowed) ? code : lowest_allowed;
      highest_allowed = (code > highest_allowed) ? code : highest_allowed;
      commanded = code;
      aux_gain = code;
    end
  endtask

  // Wait until the taps reach the asked code and then hold for a whole dwell.
  task settle(input string name);
    integer count, quiet;
    begin
      repeat (SYNC_CLOCKS) @(posedge clk);
      count = SYNC_CLOCKS;
      quiet = 0;
      while (quiet <= DWELL + 2 && count < RAMP_CLOCKS + DWELL + 4) begin
        @(posedge clk);
        #1;
        count = count + 1;
        quiet = (tap_on === tap_of(commanded)) ? quiet + 1 : 0;
      end
      if (quiet <= DWELL + 2)
        fail($sformatf("%0s: taps %b after %0d clocks, expected %b for code %0d", name, tap_on, count,
                       tap_of(commanded), commanded));
      lowest_allowed = commanded;
      highest_allowed = commanded;
    end
  endtask

  // Measure the output's tone over whole periods through a Hann window. The window keeps the
  // servo's slow tail after a step out of the tone's bin, which matters most with every tap open.
  task measure(output real amplitude);
    integer step;
    real phase, weight, deviation, sum_weight, sum_sin, sum_cos;
    begin
      repeat (SETTLE_STEPS) @(grid);
      sum_weight = 0.0;
      sum_sin = 0.0;
      sum_cos = 0.0;
      for (step = 0; step < RECORD_STEPS; step = step + 1) begin
        @(grid);
        phase = 2.0 * PI * TONE_HZ * $realtime * 1.0e-9;
        weight = 0.5 - 0.5 * $cos(2.0 * PI * step / RECORD_STEPS);
        deviation = out - VREF;
        sum_weight = sum_weight + weight;
        sum_sin = sum_sin + weight * deviation * $sin(phase);
        sum_cos = sum_cos + weight * deviation * $cos(phase);
      end
      amplitude = 2.0 * $sqrt(sum_sin * sum_sin + sum_cos * sum_cos) / sum_weight;
    end
  endtask

  // Check the gain that the model shows for the code the taps give. With the clock running the
  // window is let close first, so the gain is judged at the servo's normal corner.
  task check_gain(input string name, input integer code);
    real amplitude, gain_db, corner;
    begin
      while (fast === 1'b1 && clock_run)
        @(posedge clk);
      corner = (fast === 1'b1) ? F_LOW_FAST_HZ : F_LOW_HZ;
      measure(amplitude);
      gain_db = (amplitude > 0.0) ? db(amplitude / TONE_V) - filter_db(TONE_HZ, corner) : -400.0;
      if (code == 0)
        check(name, gain_db < OFF_DB, $sformatf("%.1f dB with every tap open, limit %.0f dB", gain_db, OFF_DB));
      else
        check(name, (gain_db - code_db(code)) ** 2 < GAIN_TOLERANCE_DB ** 2,
              $sformatf("%.4f dB, expected %.1f dB", gain_db, code_db(code)));
    end
  endtask

  // count the outputs that are neither 0 nor 1, sleep only once it is due
  function automatic integer outputs_unknown();
    outputs_unknown = unknowns(tap_on) + ((fast !== 1'b0 && fast !== 1'b1) ? 1 : 0)
                      + ((sleep !== 1'b0 && sleep !== 1'b1 && sleep_due()) ? 1 : 0);
  endfunction

  // Assert reset between clock edges and check that the taps open and the window closes at once.
  task assert_reset(input string name);
    begin
      rst_n = 1'b0;
      #1;
      reset_unknown = reset_unknown + outputs_unknown();
      check(name, tap_on === 7'd0 && fast === 1'b0,
            $sformatf("taps %b, fast %b, sleep %b 1 ns after rst_n fell", tap_on, fast, sleep));
    end
  endtask

  // After a release between clock edges at edge count start, check that no tap closes too soon
  // and that every output is known at every clock.
  task watch_release(input string name, input integer start);
    integer unknown;
    begin
      unknown = 0;
      while (tap_on === 7'd0 && edges - start < RELEASE_CLOCKS + 2) begin
        @(posedge clk);
        #1;
        unknown = unknown + outputs_unknown();
      end
      reset_unknown = reset_unknown + unknown;
      if (commanded == 0)
        check(name, tap_on === 7'd0 && unknown == 0,
              $sformatf("taps %b after release with code 0, %0d unknown outputs", tap_on, unknown));
      else
        check(name, edges - start >= RELEASE_CLOCKS && tap_on === tap_of(1) && unknown == 0,
              $sformatf("taps %b %0d clocks after release, expected tap 7 after at least %0d, %0d unknown outputs",
                        tap_on, edges - start, RELEASE_CLOCKS, unknown));
    end
  endtask

  task release_reset(input string name);
    begin
      @(posedge clk);
      #(HALF_NS);
      rst_n = 1'b1;
      watch_release(name, edges);
    end
  endtask

  // Hold reset with the clock running and check the taps stay open and the window closed.
  task hold_reset(input string name, input integer clocks);
    integer count, closed;
    begin
      closed = 0;
      for (count = 0; count < clocks; count = count + 1) begin
        @(posedge clk);
        #1;
        reset_unknown = reset_unknown + outputs_unknown();
        if (tap_on !== 7'd0 || fast !== 1'b0)
          closed = closed + 1;
      end
      check(name, closed == 0,
            $sformatf("a tap closed or fast high at %0d of %0d clocks in reset", closed, clocks));
    end
  endtask

  // Raise pd between clock edges and check that the taps open and the window closes at once.
  task assert_pd(input string name);
    begin
      pd_pin = 1'b1;
      #1;
      reset_unknown = reset_unknown + outputs_unknown();
      check(name, tap_on === 7'd0 && fast === 1'b0 && sleep === 1'b1,
            $sformatf("taps %b, fast %b, sleep %b 1 ns after pd rose", tap_on, fast, sleep));
    end
  endtask

  // Hold pd with the clock running and check the outputs and the model's off level.
  task hold_pd(input string name, input integer clocks);
    integer count, wrong;
    begin
      wrong = 0;
      for (count = 0; count < clocks; count = count + 1) begin
        @(posedge clk);
        #1;
        reset_unknown = reset_unknown + outputs_unknown();
        if (tap_on !== 7'd0 || fast !== 1'b0 || sleep !== 1'b1 || out != PD_OUT_V)
          wrong = wrong + 1;
      end
      check(name, wrong == 0,
            $sformatf("%0d of %0d clocks with a tap closed, fast high, sleep low or out off %.2f V, out %.4f V",
                      wrong, clocks, PD_OUT_V, out));
    end
  endtask

  task release_pd(input string name);
    begin
      @(posedge clk);
      #(HALF_NS);
      pd_pin = 1'b0;
      watch_release(name, edges);
    end
  endtask

  // Pulse settle high over exactly one sampling edge, between clock edges, and give the edge
  // count at which it rose.
  task automatic pulse_settle(output integer trigger);
    begin
      @(posedge clk);
      #(HALF_NS);
      settle_pin = 1'b1;
      trigger = edges;
      @(posedge clk);
      #(HALF_NS);
      settle_pin = 1'b0;
    end
  endtask

  task wait_edge(input integer count);
    while (edges < count) begin
      @(posedge clk);
      #1;
    end
  endtask

  task wait_window_closed;
    while (fast !== 1'b0) begin
      @(posedge clk);
      #1;
    end
  endtask

  // Check the window that a change between clock edges at edge count trigger opens. It must open
  // WINDOW_CLOCKS edges later and last exactly FAST clocks.
  task automatic check_window(input string name, input integer trigger);
    integer count, rise;
    begin
      count = 0;
      while (fast_rise_edge <= trigger && count < WINDOW_CLOCKS + 4) begin
        @(posedge clk);
        #1;
        count = count + 1;
      end
      rise = fast_rise_edge;
      count = 0;
      while (rise > trigger && fast_fall_edge <= rise && count < FAST + 4) begin
        @(posedge clk);
        #1;
        count = count + 1;
      end
      if (rise <= trigger)
        fail($sformatf("%0s: no window within %0d clocks", name, WINDOW_CLOCKS + 4));
      else
        check(name, rise - trigger == WINDOW_CLOCKS && fast_fall_edge - rise == FAST,
              $sformatf("opened %0d clocks after the change, expected %0d, and lasted %0d clocks, expected %0d",
                        rise - trigger, WINDOW_CLOCKS, fast_fall_edge - rise, FAST));
    end
  endtask

  // Check a window opened by a change at first and restarted by one at second. It must stay
  // open from first + WINDOW_CLOCKS to second + WINDOW_CLOCKS + FAST without a gap.
  task automatic check_extended(input string name, input integer rises_before, input integer first,
                                input integer second);
    integer close;
    begin
      close = second + WINDOW_CLOCKS + FAST;
      while (edges < close + 2) begin
        @(posedge clk);
        #1;
      end
      check(name, fast_rises - rises_before == 1 && fast_rise_edge == first + WINDOW_CLOCKS
                  && fast_fall_edge == close,
            $sformatf("%0d windows, the last from clock %0d to %0d after the first edge, expected one from %0d to %0d",
                      fast_rises - rises_before, fast_rise_edge - first, fast_fall_edge - first,
                      WINDOW_CLOCKS, close - first));
    end
  endtask

  // Open a window and check the gain inside it, where the servo's corner is F_LOW_FAST_HZ.
  task check_window_gain(input string name, input integer code);
    integer trigger, rises;
    real amplitude, gain_db;
    begin
      wait_window_closed;
      if (FAST * 2.0 * HALF_NS < (SETTLE_STEPS + RECORD_STEPS) * STEP_NS + 8.0 * HALF_NS) begin
        $display("koksa_ctrl_tb: %0s not measured, the window is shorter than one measurement", name);
      end else begin
        pulse_settle(trigger);
        repeat (WINDOW_CLOCKS) @(posedge clk);
        rises = fast_rises;
        measure(amplitude);
        gain_db = db(amplitude / TONE_V) - filter_db(TONE_HZ, F_LOW_FAST_HZ);
        check(name, fast === 1'b1 && fast_rises == rises && (gain_db - code_db(code)) ** 2 < GAIN_TOLERANCE_DB ** 2,
              $sformatf("%.4f dB at a %.0f Hz corner, expected %.1f dB, fast %b", gain_db, F_LOW_FAST_HZ,
                        code_db(code), fast));
      end
    end
  endtask

  // Check that the model wakes from pd_out_v and that the window's corner brings it back. The
  // first clock after sleep falls is still at the normal corner, and the feedback low-pass lags
  // the decay by the factor f_H / (f_H - f_fast).
  task automatic check_wake(input string name);
    realtime wake_time;
    integer count, wake_edge;
    real expected, deviation;
    begin
      count = 0;
      while (sleep !== 1'b0 && count < WINDOW_CLOCKS + 4) begin
        @(sleep or posedge clk);
        count = count + 1;
      end
      wake_time = $realtime;
      wake_edge = edges;
      count = 0;
      while (fast_rise_edge <= wake_edge && count < WINDOW_CLOCKS + 4) begin
        @(posedge clk);
        #1;
        count = count + 1;
      end
      if (sleep !== 1'b0 || fast_rise_edge <= wake_edge) begin
        fail($sformatf("%0s: sleep %b and no window within %0d clocks", name, sleep, 2 * WINDOW_CLOCKS + 8));
      end else begin
        #(fast_rise_time + WAKE_CHECK_NS - $realtime);
        deviation = out - VREF;
        expected = (PD_OUT_V - VREF) * $exp(-2.0 * PI * 1.0e-9 * (F_LOW_HZ * (fast_rise_time - wake_time)
                                                                  + F_LOW_FAST_HZ * WAKE_CHECK_NS))
                   * F_HIGH_HZ / (F_HIGH_HZ - F_LOW_FAST_HZ);
        check(name, fast === 1'b1 && (deviation - expected) ** 2 < WAKE_TOLERANCE_V ** 2,
              $sformatf("%.2f mV above vref %.3f ms into the window, expected %.2f mV", deviation * 1.0e3,
                        WAKE_CHECK_NS * 1.0e-6, expected * 1.0e3));
      end
    end
  endtask

  // Tear a code across one sample edge, with the first bits just before it and the rest just after.
  task tear(input integer from, input integer to, input [2:0] first_bits, input real margin_ns);
    reg [2:0] torn;
    begin
      set_code(from);
      settle($sformatf("torn %0d to %0d, start", from, to));
      repeat (DWELL + 2) @(posedge clk);
      torn = (from & ~first_bits) | (to & first_bits);
      @(negedge clk);
      #(HALF_NS - margin_ns);
      lowest_allowed = (from < to) ? from : to;
      highest_allowed = (from > to) ? from : to;
      commanded = to;
      aux_gain = torn;
      #(2.0 * margin_ns);
      aux_gain = to;
      settle($sformatf("torn %0d to %0d", from, to));
      $display("koksa_ctrl_tb: code %0d to %0d torn through %0d, %.1f us either side of the edge",
               from, to, torn, margin_ns * 1.0e-3);
    end
  endtask

  // Ramp between two settled codes and check that every step came exactly DWELL clocks apart.
  task ramp(input integer from, input integer to);
    integer expected;
    begin
      ramp_closes = 0;
      ramp_off_dwell = 0;
      set_code(to);
      settle($sformatf("ramp %0d to %0d", from, to));
      expected = (to > from) ? to - from : from - to - ((to == 0) ? 1 : 0);
      check($sformatf("ramp %0d to %0d", from, to), ramp_closes == expected && ramp_off_dwell == 0,
            $sformatf("%0d taps closed, expected %0d, %0d steps not %0d clocks apart", ramp_closes, expected,
                      ramp_off_dwell, DWELL));
    end
  endtask

  // Wait, for at most one ramp, until a make before break closes a pair of taps whose lower
  // one gives this code, or any pair when the code is 0.
  task wait_pair(input string name, input integer code);
    integer count;
    begin
      count = 0;
      while (!(ones(tap_on) == 2 && (code == 0 || code_of(tap_on) == code)) && count < RAMP_CLOCKS) begin
        @(posedge clk);
        #1;
        count = count + 1;
      end
      if (count >= RAMP_CLOCKS)
        fail($sformatf("%0s: no pair of taps closed within %0d clocks", name, count));
    end
  endtask

  // Stop the clock after its next falling edge, so no edge is left pending.
  task stop_clock;
    begin
      if (!clk)
        @(posedge clk);
      clock_run = 1'b0;
      @(negedge clk);
    end
  endtask

  // Stop the run if a wait never ends.
  initial begin
    #(3.0e9);
    $fatal(1, "koksa_ctrl_tb: the bench did not finish");
  end

  initial begin : run
    integer code, mode, changes, stops, before_failures, trigger, second, rises, gap;
    reg [6:0] held;
    reg [8:0] held_outputs;
    $display("koksa_ctrl_tb: DWELL %0d, FAST %0d, clock 32.768 kHz, seed %0d", DWELL, FAST, SEED);

    // reset at power-up, first with the clock stopped
    $display("koksa_ctrl_tb: reset at power-up, sleep %b until pd rises or two clocks pass", sleep);
    #(1.0e3);
    assert_reset("reset, asserted with the clock stopped");
    #(1.0e3);
    clock_run = 1'b1;
    hold_reset("reset, clock running", 16);
    check("reset, sleep known with pd low", sleep === 1'b0, $sformatf("sleep %b after 16 clocks", sleep));
    commanded = 7;
    aux_gain = 3'd7;
    lowest_allowed = 0;
    highest_allowed = 7;
    hold_reset("reset, clock running with code 7 asked", 16);
    ramp_closes = 0;
    ramp_off_dwell = 0;
    release_reset("reset, release");
    trigger = rst_release;
    settle("first ramp");
    check("first ramp, 0 to 7", ramp_closes == 7 && ramp_off_dwell == 0,
          $sformatf("%0d taps closed, %0d steps not %0d clocks apart", ramp_closes, ramp_off_dwell, DWELL));
    check_window("window after reset at power-up", trigger);
    ramp(7, 0);

    // gain at every code, one step at a time, then back to 0 in one ramp
    $display("koksa_ctrl_tb: gain at every code");
    check_gain("gain, code 0", 0);
    for (code = 1; code <= 7; code = code + 1) begin
      set_code(code);
      settle($sformatf("code %0d", code));
      check_gain($sformatf("gain, code %0d", code), code);
    end
    ramp(7, 0);
    check_gain("gain, code 0 after the ramp down", 0);

    // full ramps and ramps between inner codes
    $display("koksa_ctrl_tb: ramps");
    ramp(0, 7);
    ramp(7, 2);
    ramp(2, 5);
    ramp(5, 1);
    ramp(1, 0);

    // codes torn across a sample edge, each torn value outside the change
    $display("koksa_ctrl_tb: torn codes");
    before_failures = failures;
    tear(3, 4, 3'b011, 1.0e3);
    tear(4, 3, 3'b011, 0.2e3);
    tear(6, 1, 3'b001, 5.0e3);
    tear(1, 6, 3'b001, 1.0e3);
    tear(5, 2, 3'b010, 2.0e3);
    check("torn codes", failures == before_failures,
          $sformatf("%0d failures over 5 torn changes", failures - before_failures));

    // clock stopped mid-ramp, while two taps are closed, with the code changed meanwhile
    $display("koksa_ctrl_tb: clock stopped mid-ramp");
    set_code(0);
    settle("before the stop");
    set_code(6);
    wait_pair("clock stopped mid-ramp", 3);
    stop_clock;
    held = tap_on;
    hold_changes = 0;
    hold = 1'b1;
    aux_gain = 3'd1;
    #(7.0e3);
    aux_gain = 3'd2;
    commanded = 2;
    check_gain("clock stopped between make and break, gain of code 3", 3);
    hold = 1'b0;
    check("clock stopped, outputs hold", hold_changes == 0 && tap_on === held,
          $sformatf("%0d changes over %.1f ms, taps %b, held %b", hold_changes,
                    (7.0e3 + (SETTLE_STEPS + RECORD_STEPS) * STEP_NS) * 1.0e-6, tap_on, held));
    lowest_allowed = 2;
    highest_allowed = 6;
    clock_run = 1'b1;
    settle("after the stop");
    check_gain("after the stop, code 2", 2);

    // reset asserted mid-ramp, between edges and during a make before break
    $display("koksa_ctrl_tb: reset mid-ramp");
    set_code(7);
    repeat (3 * DWELL + DWELL / 2) @(posedge clk);
    #(HALF_NS / 2.0);
    assert_reset("reset mid-ramp, between edges");
    hold_reset("reset mid-ramp, clock running", 10);
    lowest_allowed = 0;
    release_reset("reset mid-ramp, release");
    settle("after the reset mid-ramp");
    set_code(1);
    settle("code 1");
    set_code(5);
    wait_pair("reset during a make before break", 0);
    #(HALF_NS / 2.0);
    assert_reset("reset during a make before break");
    hold_reset("reset during a make before break, clock running", 4);
    lowest_allowed = 0;
    release_reset("reset during a make before break, release");
    settle("after the reset during a make before break");
    check_gain("after reset, code 5", 5);

    // reset with the clock stopped mid-ramp
    set_code(2);
    repeat (DWELL + DWELL / 2) @(posedge clk);
    stop_clock;
    #(HALF_NS);
    assert_reset("reset with the clock stopped mid-ramp");
    #(50.0e3);
    reset_unknown = reset_unknown + outputs_unknown();
    check("reset with the clock stopped, held", tap_on === 7'd0 && fast === 1'b0,
          $sformatf("taps %b, fast %b after 50 us", tap_on, fast));
    clock_run = 1'b1;
    hold_reset("reset with the clock restarted", 4);
    lowest_allowed = 0;
    release_reset("reset with the clock restarted, release");
    settle("after the reset with the clock stopped");

    // window after reset, after power-down and after a settle edge, each from a change between edges
    $display("koksa_ctrl_tb: fast-settle window");
    wait_window_closed;
    assert_reset("window, reset asserted");
    hold_reset("window, reset held", 4);
    lowest_allowed = 0;
    release_reset("window, reset released");
    check_window("window after reset", rst_release);
    settle("after the window after reset");
    assert_pd("window, pd asserted");
    hold_pd("window, pd held", 4);
    lowest_allowed = 0;
    release_pd("window, pd released");
    check_window("window after pd", pd_release);
    settle("after the window after pd");
    wait_window_closed;
    pulse_settle(trigger);
    check_window("window after settle", trigger);

    // Restart the window inside it, on its closing clock and one clock after it closed. The
    // last leaves fast low for exactly one clock.
    gap = (FAST / 2 > 2) ? FAST / 2 : 2;
    rises = fast_rises;
    pulse_settle(trigger);
    wait_edge(trigger + gap - 1);
    pulse_settle(second);
    check_extended($sformatf("settle edge %0d clocks into the window", gap), rises, trigger, second);
    rises = fast_rises;
    pulse_settle(trigger);
    wait_edge(trigger + FAST - 1);
    pulse_settle(second);
    check_extended("settle edge on the window's closing clock", rises, trigger, second);
    rises = fast_rises;
    pulse_settle(trigger);
    fork
      check_window("settle edge one clock after the window, first window", trigger);
      begin
        wait_edge(trigger + FAST);
        pulse_settle(second);
      end
    join
    check_window("settle edge one clock after the window, second window", second);
    check("settle edge one clock after the window, gap", fast_rises - rises == 2,
          $sformatf("%0d windows, expected 2", fast_rises - rises));

    // settle held high opens one window only, and its fall opens none
    @(posedge clk);
    #(HALF_NS);
    settle_pin = 1'b1;
    trigger = edges;
    check_window("settle held high", trigger);
    rises = fast_rises;
    repeat (8) @(posedge clk);
    #(HALF_NS);
    settle_pin = 1'b0;
    repeat (8) @(posedge clk);
    #1;
    check("settle held high, then lowered", fast_rises == rises && fast === 1'b0,
          $sformatf("%0d further windows, fast %b", fast_rises - rises, fast));

    // settle pulsed in power-down opens no window of its own
    assert_pd("settle in power-down, pd asserted");
    hold_pd("settle in power-down, pd held", 4);
    pulse_settle(trigger);
    hold_pd("settle in power-down, pd held after the pulse", 6);
    lowest_allowed = 0;
    release_pd("settle in power-down, pd released");
    check_window("window after pd, settle pulsed in power-down", pd_release);

    // pd and reset overlapping, each released while the other is held
    settle("before the overlaps");
    assert_pd("overlap, pd asserted");
    assert_reset("overlap, reset asserted in power-down");
    @(posedge clk);
    #(HALF_NS);
    pd_pin = 1'b0;
    hold_reset("overlap, reset held after pd released", 6);
    check("overlap, sleep released in reset", sleep === 1'b0, $sformatf("sleep %b", sleep));
    lowest_allowed = 0;
    release_reset("overlap, reset released after pd");
    check_window("window after reset released after pd", rst_release);
    settle("after the first overlap");
    assert_reset("overlap, reset asserted");
    assert_pd("overlap, pd asserted in reset");
    @(posedge clk);
    #(HALF_NS);
    rst_n = 1'b1;
    hold_pd("overlap, pd held after reset released", 6);
    lowest_allowed = 0;
    release_pd("overlap, pd released after reset");
    check_window("window after pd released after reset", pd_release);
    settle("after the second overlap");

    // clock stopped inside a window, with settle pulsed meanwhile
    wait_window_closed;
    pulse_settle(trigger);
    repeat (WINDOW_CLOCKS + FAST / 2) @(posedge clk);
    stop_clock;
    held_outputs = {sleep, fast, tap_on};
    hold_changes = 0;
    hold = 1'b1;
    #(20.0e3);
    settle_pin = 1'b1;
    #(20.0e3);
    settle_pin = 1'b0;
    #(20.0e3);
    hold = 1'b0;
    check("clock stopped in a window, outputs hold", hold_changes == 0 && {sleep, fast, tap_on} === held_outputs,
          $sformatf("%0d changes over 60 us, sleep, fast and taps %b, held %b", hold_changes,
                    {sleep, fast, tap_on}, held_outputs));
    clock_run = 1'b1;
    check_window("window across the stopped clock", trigger);

    // gain inside the window and after it
    set_code(5);
    settle("before the window's gain");
    check_window_gain("gain in the window, code 5", 5);
    check_gain("gain after the window, code 5", 5);

    // pd asserted mid-ramp, between edges, and the ramp started again from code 0
    $display("koksa_ctrl_tb: power-down");
    set_code(0);
    settle("before pd mid-ramp");
    set_code(7);
    repeat (3 * DWELL + DWELL / 2) @(posedge clk);
    #(HALF_NS / 2.0);
    assert_pd("pd mid-ramp, between edges");
    hold_pd("pd mid-ramp, clock running", 10);
    lowest_allowed = 0;
    ramp_closes = 0;
    ramp_off_dwell = 0;
    release_pd("pd mid-ramp, release");
    settle("after pd mid-ramp");
    check("pd mid-ramp, ramp from code 0", ramp_closes == 7 && ramp_off_dwell == 0,
          $sformatf("%0d taps closed, expected 7, %0d steps not %0d clocks apart", ramp_closes, ramp_off_dwell, DWELL));

    // pd during a make before break
    set_code(1);
    settle("before pd during a make before break");
    set_code(5);
    wait_pair("pd during a make before break", 0);
    #(HALF_NS / 2.0);
    assert_pd("pd during a make before break");
    hold_pd("pd during a make before break, clock running", 4);
    lowest_allowed = 0;
    ramp_closes = 0;
    ramp_off_dwell = 0;
    release_pd("pd during a make before break, release");
    settle("after pd during a make before break");
    check("pd during a make before break, ramp from code 0", ramp_closes == 5 && ramp_off_dwell == 0,
          $sformatf("%0d taps closed, expected 5, %0d steps not %0d clocks apart", ramp_closes, ramp_off_dwell, DWELL));
    check_gain("after pd, code 5", 5);

    // pd asserted and released with the clock stopped mid-ramp, so sleep holds until it runs
    set_code(2);
    repeat (DWELL + DWELL / 2) @(posedge clk);
    stop_clock;
    #(HALF_NS);
    assert_pd("pd with the clock stopped mid-ramp");
    #(20.0e3);
    pd_pin = 1'b0;
    hold_changes = 0;
    hold = 1'b1;
    #(20.0e3);
    settle_pin = 1'b1;
    #(20.0e3);
    settle_pin = 1'b0;
    #(20.0e3);
    hold = 1'b0;
    reset_unknown = reset_unknown + outputs_unknown();
    check("pd released with the clock stopped, outputs hold",
          hold_changes == 0 && sleep === 1'b1 && fast === 1'b0 && tap_on === 7'd0 && out == PD_OUT_V,
          $sformatf("%0d changes over 60 us, sleep %b, fast %b, taps %b, out %.4f V", hold_changes, sleep, fast,
                    tap_on, out));
    lowest_allowed = 0;
    trigger = edges;
    clock_run = 1'b1;
    watch_release("pd released with the clock stopped, release", trigger);
    check_window("window after pd released with the clock stopped", trigger);
    settle("after pd with the clock stopped");

    // the model's output in power-down, and its return at the window's corner
    set_code(0);
    settle("before the wake");
    wait_window_closed;
    assert_pd("wake, pd asserted");
    hold_pd("wake, pd held", 8);
    fork
      release_pd("wake, pd released");
      check_wake("wake, output back from the off level");
    join
    settle("after the wake");

    // Change the code at random, often before a ramp ends. A ramp to code 0 is let finish
    // first, so that the taps can only all open while the bench asks for code 0.
    $display("koksa_ctrl_tb: %0d random changes", CHANGES);
    before_failures = failures;
    stops = 0;
    for (changes = 0; changes < CHANGES; changes = changes + 1) begin
      code = {$random(seed)} % 8;
      set_code(code);
      mode = {$random(seed)} % 4;
      if (code == 0 || mode == 0) begin
        settle($sformatf("random change %0d to code %0d", changes, code));
      end else begin
        repeat (SYNC_CLOCKS + {$random(seed)} % (3 * DWELL)) @(posedge clk);
        if (mode == 1) begin
          stop_clock;
          held_outputs = {sleep, fast, tap_on};
          #(20.0e3 + {$random(seed)} % 20000);
          if ({sleep, fast, tap_on} !== held_outputs)
            fail($sformatf("sleep, fast and taps %b moved to %b with the clock stopped", held_outputs,
                           {sleep, fast, tap_on}));
          stops = stops + 1;
          clock_run = 1'b1;
        end
      end
    end
    set_code(7);
    settle("after the random changes");
    check("random changes", failures == before_failures,
          $sformatf("%0d failures over %0d changes with %0d clock stops", failures - before_failures, CHANGES, stops));
    check("output monitor", monitor_failures == 0,
          $sformatf("%0d failed output changes over %0d clocks, %0d of them against the window's reference",
                    monitor_failures, edges, window_errors));

    // figures
    $display("failures = %0d", failures);
    $display("reset_unknown = %0d", reset_unknown);
    $finish;
  end

endmodule
