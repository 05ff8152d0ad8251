// KOKSA model testbench

`timescale 1ns / 1ps

// model parameters other than noise
`define KOKSA_SHAPE \
  .rf_ohm(rf_ohm), .rs_ohm(rs_ohm), .f_low_hz(f_low_hz), .f_high_hz(f_high_hz), \
  .swing_pos_v(swing_pos_v), .swing_neg_v(swing_neg_v), .clip_order(clip_order), \
  .step_s(step_s), .vdd_on_v(vdd_on_v)

// tone burst into a quiet model, measured over whole periods
module koksa_tone_probe #(
  parameter real rf_ohm = 200.0e3,
  parameter real rs_ohm = 20.0e3,
  parameter real f_low_hz = 10.0,
  parameter real f_high_hz = 19.9e3,
  parameter real swing_pos_v = 1.2,
  parameter real swing_neg_v = 1.15,
  parameter real clip_order = 12.0,
  parameter real step_s = 1.0e-6,
  parameter real vdd_on_v = 2.0,
  parameter real tone_hz = 1.0e3,
  parameter real settle_s = 0.05,
  parameter real window_s = 0.02,             // rounded to whole periods
  parameter [6:0] taps = 7'd0                 // closed taps, which move the tone to aux
) (
  input real tone_v,                          // peak source voltage
  output reg done,
  output real amplitude_v,                    // peak of the fundamental
  output real thd,                            // residual rms over fundamental rms
  output real high_v,
  output real low_v,
  output reg finite
);

  localparam real PI = 3.14159265358979323846;
  localparam real VDD = 2.8;
  localparam real VREF = 1.2;

  real vdd = 0.0;
  real vref = 0.0;
  real v_source = 0.0;
  real aux = 0.0;
  real out;

  koksa #(`KOKSA_SHAPE, .noise_white_vrthz(0.0)) model (
    .vdd(vdd), .vref(vref), .v_source(v_source), .aux(aux), .tap_on(taps), .fast(1'b0), .pd(1'b0),
    .out(out)
  );

  initial begin : burst
    integer step, first, count;
    real periods, phase, deviation, sum, square, sum_sin, sum_cos, variance, fundamental;
    done = 1'b0;
    finite = 1'b1;
    high_v = -1.0e9;
    low_v = 1.0e9;
    sum = 0.0;
    square = 0.0;
    sum_sin = 0.0;
    sum_cos = 0.0;
    vdd = VDD;
    vref = VREF;
    aux = VREF;

    // round the window to whole periods
    periods = (window_s * tone_hz < 1.0) ? 1.0 : $floor(window_s * tone_hz + 0.5);
    first = $rtoi($ceil(settle_s / step_s));
    count = $rtoi(periods / (tone_hz * step_s) + 0.5);

    // The sample read at step n was taken from the source set at step n - 1.
    for (step = 0; step <= first + count; step = step + 1) begin
      if (step > first) begin
        if (out - out != 0.0)
          finite = 1'b0;
        if (out > high_v)
          high_v = out;
        if (out < low_v)
          low_v = out;
        deviation = out - VREF;
        phase = 2.0 * PI * tone_hz * (step - 1) * step_s;
        sum = sum + deviation;
        square = square + deviation * deviation;
        sum_sin = sum_sin + deviation * $sin(phase);
        sum_cos = sum_cos + deviation * $cos(phase);
      end
      if (taps == 7'd0)
        v_source = tone_v * $sin(2.0 * PI * tone_hz * step * step_s);
      else
        aux = VREF + tone_v * $sin(2.0 * PI * tone_hz * step * step_s);
      #(1.0e9 * step_s);
    end

    // split the power into the fundamental and the rest
    amplitude_v = 2.0 * $sqrt(sum_sin * sum_sin + sum_cos * sum_cos) / count;
    fundamental = 0.5 * amplitude_v * amplitude_v;
    variance = square / count - (sum / count) * (sum / count);
    thd = (variance > fundamental && fundamental > 0.0) ? $sqrt((variance - fundamental) / fundamental) : 0.0;

    // power down to save run time
    vdd = 0.0;
    done = 1'b1;
  end

endmodule

// noise of an idle model over a long record
module koksa_noise_probe #(
  parameter real rf_ohm = 200.0e3,
  parameter real rs_ohm = 20.0e3,
  parameter real f_low_hz = 10.0,
  parameter real f_high_hz = 19.9e3,
  parameter real swing_pos_v = 1.2,
  parameter real swing_neg_v = 1.15,
  parameter real clip_order = 12.0,
  parameter real step_s = 1.0e-6,
  parameter real vdd_on_v = 2.0,
  parameter real noise_white_vrthz = 0.2e-6,
  parameter real noise_corner_hz = 100.0,
  parameter integer noise_seed = 1,
  parameter real settle_s = 0.02,
  parameter real record_s = 0.5
) (
  output reg done,
  output real rms_v,
  output reg finite
);

  localparam real VDD = 2.8;
  localparam real VREF = 1.2;

  real vdd = 0.0;
  real vref = 0.0;
  real v_source = 0.0;
  real out;

  koksa #(
    `KOKSA_SHAPE, .noise_white_vrthz(noise_white_vrthz), .noise_corner_hz(noise_corner_hz),
    .noise_seed(noise_seed)
  ) model (
    .vdd(vdd), .vref(vref), .v_source(v_source), .aux(vref), .tap_on(7'd0), .fast(1'b0), .pd(1'b0),
    .out(out)
  );

  initial begin : record
    integer step, first, count;
    real deviation, sum, square;
    done = 1'b0;
    finite = 1'b1;
    sum = 0.0;
    square = 0.0;
    vdd = VDD;
    vref = VREF;

    // accumulate the record
    first = $rtoi($ceil(settle_s / step_s));
    count = $rtoi(record_s / step_s + 0.5);
    for (step = 0; step <= first + count; step = step + 1) begin
      if (step > first) begin
        if (out - out != 0.0)
          finite = 1'b0;
        deviation = out - VREF;
        sum = sum + deviation;
        square = square + deviation * deviation;
      end
      #(1.0e9 * step_s);
    end

    // remove the record's mean
    rms_v = $sqrt(square / count - (sum / count) * (sum / count));
    vdd = 0.0;
    done = 1'b1;
  end

endmodule

module koksa_tb #(
  parameter real rf_ohm = 200.0e3,            // feedback resistance
  parameter real rs_ohm = 20.0e3,             // buffer source resistance
  parameter real f_low_hz = 10.0,             // servo high-pass corner
  parameter real f_high_hz = 19.9e3,          // feedback low-pass corner
  parameter real swing_pos_v = 1.2,           // clip level above vref
  parameter real swing_neg_v = 1.15,          // clip level below vref
  parameter real clip_order = 12.0,           // clip sharpness, dimensionless
  parameter real noise_white_vrthz = 0.2e-6,  // output density in band
  parameter real noise_corner_hz = 100.0,     // 1/f corner
  parameter integer noise_seed = 1,
  parameter real step_s = 1.0e-6,             // sample step
  parameter real vdd_on_v = 2.0               // supply below which the output is off
);

  localparam real PI = 3.14159265358979323846;
  localparam real VDD = 2.8;
  localparam real VREF = 1.2;
  localparam real GAIN = rf_ohm / rs_ohm;
  localparam real SMALL_SWING_V = (swing_pos_v < swing_neg_v) ? swing_pos_v : swing_neg_v;
  localparam real LARGE_SWING_V = (swing_pos_v > swing_neg_v) ? swing_pos_v : swing_neg_v;
  localparam real SMALL_V = 1.0e-3 * SMALL_SWING_V / GAIN;
  localparam real LARGE_V = 10.0 * LARGE_SWING_V / GAIN;
  localparam real THD_HZ = 1.0 / (step_s * $floor(1.0 / (1.0e3 * step_s) + 0.5));
  localparam real LOW_SETTLE_S = 1.2 / f_low_hz;
  localparam real NOISE_RECORD_S = 0.5;
  localparam real RAMP_S = 1.0e-3;
  localparam integer MATCH_STEPS = 20000;

  integer checks = 0;
  integer failures = 0;

  // report one check
  task check(input string name, input bit pass, input string detail);
    begin
      checks = checks + 1;
      if (!pass)
        failures = failures + 1;
      $display("%s  %0s: %0s", pass ? "PASS" : "FAIL", name, detail);
    end
  endtask

  // analog filter magnitudes
  function real high_pass(input real frequency);
    high_pass = (frequency / f_low_hz) / $sqrt(1.0 + (frequency / f_low_hz) ** 2);
  endfunction

  function real low_pass(input real frequency);
    low_pass = 1.0 / $sqrt(1.0 + (frequency / f_high_hz) ** 2);
  endfunction

  function real db(input real ratio);
    db = 20.0 * $log10(ratio);
  endfunction

  // clip curve, written directly from its definition
  function real clip_value(input real linear);
    real swing;
    swing = (linear >= 0.0) ? swing_pos_v : swing_neg_v;
    clip_value = linear / $pow(1.0 + $pow((linear >= 0.0 ? linear : -linear) / swing, clip_order), 1.0 / clip_order);
  endfunction

  // THD of the clip curve for a sine of this peak, over one finely sampled period
  function real clip_thd(input real amplitude);
    integer index, points;
    real angle, value, sum, square, sum_sin, sum_cos, fundamental, variance;
    points = 4000;
    sum = 0.0;
    square = 0.0;
    sum_sin = 0.0;
    sum_cos = 0.0;
    for (index = 0; index < points; index = index + 1) begin
      angle = 2.0 * PI * index / points;
      value = clip_value(amplitude * $sin(angle));
      sum = sum + value;
      square = square + value * value;
      sum_sin = sum_sin + value * $sin(angle);
      sum_cos = sum_cos + value * $cos(angle);
    end
    fundamental = 2.0 * (sum_sin * sum_sin + sum_cos * sum_cos) / (1.0 * points * points);
    variance = square / points - (sum / points) * (sum / points);
    clip_thd = (variance > fundamental) ? $sqrt((variance - fundamental) / fundamental) : 0.0;
  endfunction

  // peak at the clip's input for 1 % THD, by bisection on a log scale
  function real clip_peak_at_1pct(input real lower, input real upper);
    integer round;
    real middle;
    for (round = 0; round < 50; round = round + 1) begin
      middle = $sqrt(lower * upper);
      if (clip_thd(middle) < 0.01)
        lower = middle;
      else
        upper = middle;
    end
    clip_peak_at_1pct = $sqrt(lower * upper);
  endfunction

  // Integrate the density squared on a log grid up to the Nyquist frequency, weighted by
  // the removal of the record's mean, which takes out the 1/f part below about 1/record_s.
  function real expected_noise_rms(input real corner_hz, input real record_s);
    real start, width, frequency, density, removal, variance;
    integer index, points;
    start = 1.0e-3;
    points = $rtoi($ceil(100.0 * $log10(0.5 / step_s / start)));
    width = $ln(0.5 / step_s / start) / points;
    variance = 0.0;
    for (index = 0; index < points; index = index + 1) begin
      frequency = start * $exp((index + 0.5) * width);
      density = noise_white_vrthz * noise_white_vrthz * (1.0 + corner_hz / frequency) * low_pass(frequency) ** 2;
      removal = 1.0 - ($sin(PI * frequency * record_s) / (PI * frequency * record_s)) ** 2;
      variance = variance + density * removal * frequency * width;
    end
    expected_noise_rms = $sqrt(variance);
  endfunction

  // gain and corners
  wire gain_done, half_low_done, at_low_done, twice_low_done;
  wire half_high_done, at_high_done, twice_high_done;
  wire gain_finite, half_low_finite, at_low_finite, twice_low_finite;
  wire half_high_finite, at_high_finite, twice_high_finite;
  real gain_v, half_low_v, at_low_v, twice_low_v, half_high_v, at_high_v, twice_high_v;

  koksa_tone_probe #(`KOKSA_SHAPE, .tone_hz(1.0e3), .settle_s(0.05), .window_s(0.02)) gain_probe (
    .tone_v(SMALL_V), .done(gain_done), .amplitude_v(gain_v), .thd(), .high_v(), .low_v(), .finite(gain_finite)
  );
  koksa_tone_probe #(`KOKSA_SHAPE, .tone_hz(0.5 * f_low_hz), .settle_s(LOW_SETTLE_S), .window_s(2.0 / f_low_hz)) half_low_probe (
    .tone_v(SMALL_V), .done(half_low_done), .amplitude_v(half_low_v), .thd(), .high_v(), .low_v(), .finite(half_low_finite)
  );
  koksa_tone_probe #(`KOKSA_SHAPE, .tone_hz(f_low_hz), .settle_s(LOW_SETTLE_S), .window_s(2.0 / f_low_hz)) at_low_probe (
    .tone_v(SMALL_V), .done(at_low_done), .amplitude_v(at_low_v), .thd(), .high_v(), .low_v(), .finite(at_low_finite)
  );
  koksa_tone_probe #(`KOKSA_SHAPE, .tone_hz(2.0 * f_low_hz), .settle_s(LOW_SETTLE_S), .window_s(2.0 / f_low_hz)) twice_low_probe (
    .tone_v(SMALL_V), .done(twice_low_done), .amplitude_v(twice_low_v), .thd(), .high_v(), .low_v(), .finite(twice_low_finite)
  );
  koksa_tone_probe #(`KOKSA_SHAPE, .tone_hz(0.5 * f_high_hz), .settle_s(0.02), .window_s(0.02)) half_high_probe (
    .tone_v(SMALL_V), .done(half_high_done), .amplitude_v(half_high_v), .thd(), .high_v(), .low_v(), .finite(half_high_finite)
  );
  koksa_tone_probe #(`KOKSA_SHAPE, .tone_hz(f_high_hz), .settle_s(0.02), .window_s(0.02)) at_high_probe (
    .tone_v(SMALL_V), .done(at_high_done), .amplitude_v(at_high_v), .thd(), .high_v(), .low_v(), .finite(at_high_finite)
  );
  koksa_tone_probe #(`KOKSA_SHAPE, .tone_hz(2.0 * f_high_hz), .settle_s(0.02), .window_s(0.02)) twice_high_probe (
    .tone_v(SMALL_V), .done(twice_high_done), .amplitude_v(twice_high_v), .thd(), .high_v(), .low_v(), .finite(twice_high_finite)
  );

  // auxiliary gain at the ends of the string, and with two neighbouring taps closed
  wire aux_top_done, aux_bottom_done, aux_pair_done;
  wire aux_top_finite, aux_bottom_finite, aux_pair_finite;
  real aux_top_v, aux_bottom_v, aux_pair_v;

  koksa_tone_probe #(`KOKSA_SHAPE, .tone_hz(1.0e3), .settle_s(0.05), .window_s(0.02), .taps(7'b0000001)) aux_top_probe (
    .tone_v(SMALL_V), .done(aux_top_done), .amplitude_v(aux_top_v), .thd(), .high_v(), .low_v(), .finite(aux_top_finite)
  );
  koksa_tone_probe #(`KOKSA_SHAPE, .tone_hz(1.0e3), .settle_s(0.05), .window_s(0.02), .taps(7'b1000000)) aux_bottom_probe (
    .tone_v(SMALL_V), .done(aux_bottom_done), .amplitude_v(aux_bottom_v), .thd(), .high_v(), .low_v(), .finite(aux_bottom_finite)
  );
  koksa_tone_probe #(`KOKSA_SHAPE, .tone_hz(1.0e3), .settle_s(0.05), .window_s(0.02), .taps(7'b0001100)) aux_pair_probe (
    .tone_v(SMALL_V), .done(aux_pair_done), .amplitude_v(aux_pair_v), .thd(), .high_v(), .low_v(), .finite(aux_pair_finite)
  );

  // clipping, at levels set from the clip curve at time 0
  real level_v, below_v, above_v;
  wire below_done, level_done, above_done, large_done;
  wire below_finite, level_finite, above_finite, large_finite;
  real below_thd, level_thd, above_thd, large_high_v, large_low_v;

  koksa_tone_probe #(`KOKSA_SHAPE, .tone_hz(THD_HZ), .settle_s(0.05), .window_s(0.01)) below_probe (
    .tone_v(below_v), .done(below_done), .amplitude_v(), .thd(below_thd), .high_v(), .low_v(), .finite(below_finite)
  );
  koksa_tone_probe #(`KOKSA_SHAPE, .tone_hz(THD_HZ), .settle_s(0.05), .window_s(0.01)) level_probe (
    .tone_v(level_v), .done(level_done), .amplitude_v(), .thd(level_thd), .high_v(), .low_v(), .finite(level_finite)
  );
  koksa_tone_probe #(`KOKSA_SHAPE, .tone_hz(THD_HZ), .settle_s(0.05), .window_s(0.01)) above_probe (
    .tone_v(above_v), .done(above_done), .amplitude_v(), .thd(above_thd), .high_v(), .low_v(), .finite(above_finite)
  );
  koksa_tone_probe #(`KOKSA_SHAPE, .tone_hz(THD_HZ), .settle_s(0.05), .window_s(0.01)) large_probe (
    .tone_v(LARGE_V), .done(large_done), .amplitude_v(), .thd(), .high_v(large_high_v), .low_v(large_low_v),
    .finite(large_finite)
  );

  // noise at the bench's corner, and dominated by 1/f with the corner at f_high_hz
  wire noise_done, flicker_done, noise_finite, flicker_finite;
  real noise_rms_v, flicker_rms_v;

  koksa_noise_probe #(
    `KOKSA_SHAPE, .noise_white_vrthz(noise_white_vrthz), .noise_corner_hz(noise_corner_hz),
    .noise_seed(noise_seed), .settle_s(0.02), .record_s(NOISE_RECORD_S)
  ) noise_probe (.done(noise_done), .rms_v(noise_rms_v), .finite(noise_finite));
  koksa_noise_probe #(
    `KOKSA_SHAPE, .noise_white_vrthz(noise_white_vrthz), .noise_corner_hz(f_high_hz),
    .noise_seed(noise_seed + 2), .settle_s(0.02), .record_s(NOISE_RECORD_S)
  ) flicker_probe (.done(flicker_done), .rms_v(flicker_rms_v), .finite(flicker_finite));

  // repeatable noise, two instances on one seed and one on the next
  real match_vdd = 0.0;
  real match_vref = 0.0;
  real match_source = 0.0;
  real first_out, twin_out, other_out;
  reg match_done = 1'b0;
  integer mismatches, differences;

  koksa #(
    `KOKSA_SHAPE, .noise_white_vrthz(noise_white_vrthz), .noise_corner_hz(noise_corner_hz), .noise_seed(noise_seed)
  ) first_model (.vdd(match_vdd), .vref(match_vref), .v_source(match_source), .aux(match_vref), .tap_on(7'd0), .fast(1'b0), .pd(1'b0), .out(first_out));
  koksa #(
    `KOKSA_SHAPE, .noise_white_vrthz(noise_white_vrthz), .noise_corner_hz(noise_corner_hz), .noise_seed(noise_seed)
  ) twin_model (.vdd(match_vdd), .vref(match_vref), .v_source(match_source), .aux(match_vref), .tap_on(7'd0), .fast(1'b0), .pd(1'b0), .out(twin_out));
  koksa #(
    `KOKSA_SHAPE, .noise_white_vrthz(noise_white_vrthz), .noise_corner_hz(noise_corner_hz), .noise_seed(noise_seed + 1)
  ) other_model (.vdd(match_vdd), .vref(match_vref), .v_source(match_source), .aux(match_vref), .tap_on(7'd0), .fast(1'b0), .pd(1'b0), .out(other_out));

  initial begin : compare
    integer step;
    mismatches = 0;
    differences = 0;
    match_vdd = VDD;
    match_vref = VREF;
    for (step = 0; step <= MATCH_STEPS; step = step + 1) begin
      if (step > 0) begin
        if (first_out != twin_out)
          mismatches = mismatches + 1;
        if (first_out != other_out)
          differences = differences + 1;
      end
      #(1.0e9 * step_s);
    end
    match_vdd = 0.0;
    match_done = 1'b1;
  end

  // start from reset, with the supply and the reference ramped up from 0, then a brown-out
  real reset_vdd = 0.0;
  real reset_vref = 0.0;
  real reset_source = 0.0;
  real reset_out;
  reg reset_done = 1'b0;
  reg reset_finite = 1'b1;
  integer off_steps, off_errors;
  real reset_error_v;

  koksa #(
    `KOKSA_SHAPE, .noise_white_vrthz(noise_white_vrthz), .noise_corner_hz(noise_corner_hz), .noise_seed(noise_seed)
  ) reset_model (.vdd(reset_vdd), .vref(reset_vref), .v_source(reset_source), .aux(reset_vref), .tap_on(7'd0), .fast(1'b0), .pd(1'b0), .out(reset_out));

  initial begin : start_up
    integer step, steps;
    real time_s, seen_vdd, ramp;
    off_steps = 0;
    off_errors = 0;
    reset_error_v = 0.0;
    seen_vdd = 0.0;
    steps = $rtoi(5.0 * RAMP_S / step_s + 0.5);
    for (step = 0; step <= steps; step = step + 1) begin
      time_s = step * step_s;

      // check the sample taken with the supply set at the previous step
      if (reset_out - reset_out != 0.0)
        reset_finite = 1'b0;
      if (seen_vdd < vdd_on_v) begin
        off_steps = off_steps + 1;
        if (reset_out != 0.0)
          off_errors = off_errors + 1;
      end
      if (((time_s > 2.0 * RAMP_S && time_s <= 3.0 * RAMP_S) || time_s > 4.5 * RAMP_S)
          && (reset_out - VREF) ** 2 > reset_error_v ** 2)
        reset_error_v = (reset_out > VREF) ? reset_out - VREF : VREF - reset_out;

      // ramp both inputs together, and halve the supply for one ramp time
      ramp = (time_s < RAMP_S) ? time_s / RAMP_S : 1.0;
      reset_vdd = VDD * ramp * ((time_s >= 3.0 * RAMP_S && time_s < 4.0 * RAMP_S) ? 0.5 : 1.0);
      reset_vref = VREF * ramp;
      seen_vdd = reset_vdd;
      #(1.0e9 * step_s);
    end
    reset_vdd = 0.0;
    reset_done = 1'b1;
  end

  // Stop a run that would otherwise hang, because every model's sampler runs forever.
  initial begin
    #(1.0e9 * 2.0 * (LOW_SETTLE_S + 2.0 / f_low_hz + NOISE_RECORD_S + 0.1));
    $fatal(1, "koksa_tb: FAIL, a probe did not finish");
  end

  // report every check as its probes finish
  initial begin : report
    real peak, expected, measured, corner, limit, large_peak;
    bit finite;
    $display("koksa_tb: gain %.4g, f_L %.4g Hz, f_H %.4g Hz, swing +%.4g/-%.4g V, order %.4g",
             GAIN, f_low_hz, f_high_hz, swing_pos_v, swing_neg_v, clip_order);
    $display("koksa_tb: noise %.4g V/rtHz with the 1/f corner at %.4g Hz, seed %0d, step %.4g s",
             noise_white_vrthz, noise_corner_hz, noise_seed, step_s);

    // set the clipping levels
    peak = clip_peak_at_1pct(0.01 * SMALL_SWING_V, 100.0 * LARGE_SWING_V);
    level_v = peak / (GAIN * high_pass(THD_HZ) * low_pass(THD_HZ));
    below_v = 0.95 * level_v;
    above_v = 1.05 * level_v;
    $display("koksa_tb: the clip curve reaches 1 %% THD at %.6g V peak, %.6g V peak on the source at %.6g Hz",
             peak, level_v, THD_HZ);

    wait (reset_done);
    $display("koksa_tb: start-up from a %.3g ms ramp, and a brown-out to %.3g V", RAMP_S * 1.0e3, 0.5 * VDD);
    check("supply, out finite", reset_finite, reset_finite ? "no NaN or infinity at any step" : "NaN or infinity on out");
    check("supply, out off", off_steps > 0 && off_errors == 0,
          $sformatf("out differs from 0.0 at %0d of %0d steps with vdd below %.3g V", off_errors, off_steps, vdd_on_v));
    limit = 1.0e-3 + 8.0 * expected_noise_rms(noise_corner_hz, RAMP_S);
    check("supply, out settles", reset_error_v < limit,
          $sformatf("at most %.3g mV from vref after the ramp and the brown-out, limit %.3g mV",
                    reset_error_v * 1.0e3, limit * 1.0e3));

    wait (match_done);
    $display("koksa_tb: noise from fixed seeds over %0d steps", MATCH_STEPS);
    check("noise, same seed", mismatches == 0, $sformatf("%0d samples differ with seed %0d twice", mismatches, noise_seed));
    check("noise, other seed", differences > MATCH_STEPS / 2,
          $sformatf("%0d of %0d samples differ with seed %0d", differences, MATCH_STEPS, noise_seed + 1));

    wait (below_done && level_done && above_done && large_done);
    $display("koksa_tb: clipping at %.6g Hz", THD_HZ);
    check("clipping, THD below the level", below_thd < 0.01,
          $sformatf("%.4f %% at %.4g mV peak on the source", below_thd * 100.0, below_v * 1.0e3));
    check("clipping, THD at the level", (level_thd > 0.0095) && (level_thd < 0.0105),
          $sformatf("%.4f %% at %.4g mV peak on the source, expected 1 %%", level_thd * 100.0, level_v * 1.0e3));
    check("clipping, THD above the level", above_thd > 0.01,
          $sformatf("%.4f %% at %.4g mV peak on the source", above_thd * 100.0, above_v * 1.0e3));
    large_peak = 0.99 * LARGE_V * GAIN * high_pass(THD_HZ) * low_pass(THD_HZ);
    check("clipping, upper peak", large_high_v <= VREF + swing_pos_v && large_high_v >= VREF + clip_value(large_peak),
          $sformatf("%.6f V, clip level %.6f V", large_high_v, VREF + swing_pos_v));
    check("clipping, lower peak", large_low_v >= VREF - swing_neg_v && large_low_v <= VREF + clip_value(-large_peak),
          $sformatf("%.6f V, clip level %.6f V", large_low_v, VREF - swing_neg_v));

    wait (gain_done && half_high_done && at_high_done && twice_high_done);
    $display("koksa_tb: gain and upper corner at %.4g mV peak on the source", SMALL_V * 1.0e3);
    expected = GAIN * high_pass(1.0e3) * low_pass(1.0e3);
    measured = gain_v / SMALL_V;
    check("gain at 1 kHz", (db(measured / expected) ** 2 < 0.01 ** 2),
          $sformatf("%.4f dB, expected %.4f dB", db(measured), db(expected)));
    for (integer index = 0; index < 3; index = index + 1) begin
      measured = ((index == 0) ? half_high_v : (index == 1) ? at_high_v : twice_high_v) / SMALL_V;
      expected = (0.5 * (2 ** index)) * f_high_hz;
      corner = expected / $sqrt((GAIN * high_pass(expected) / measured) ** 2 - 1.0);
      check($sformatf("f_H from %.4g Hz", expected), (corner / f_high_hz - 1.0) ** 2 < 0.01 ** 2,
            $sformatf("%.2f Hz (%.3f dB), expected %.2f Hz", corner, db(measured / GAIN), f_high_hz));
    end

    wait (aux_top_done && aux_bottom_done && aux_pair_done);
    $display("koksa_tb: auxiliary input at %.4g mV peak", SMALL_V * 1.0e3);
    for (integer index = 0; index < 3; index = index + 1) begin
      measured = ((index == 0) ? aux_top_v : (index == 1) ? aux_bottom_v : aux_pair_v) / SMALL_V;
      expected = 10.0 ** (((index == 1) ? 0.0 : (index == 0) ? 18.0 : 12.0) / 20.0) * high_pass(1.0e3) * low_pass(1.0e3);
      check((index == 0) ? "aux gain, tap 1" : (index == 1) ? "aux gain, tap 7" : "aux gain, taps 3 and 4",
            db(measured / expected) ** 2 < 0.01 ** 2,
            $sformatf("%.4f dB, expected %.4f dB", db(measured), db(expected)));
    end

    wait (half_low_done && at_low_done && twice_low_done);
    $display("koksa_tb: lower corner");
    for (integer index = 0; index < 3; index = index + 1) begin
      measured = ((index == 0) ? half_low_v : (index == 1) ? at_low_v : twice_low_v) / SMALL_V;
      expected = (0.5 * (2 ** index)) * f_low_hz;
      corner = expected * $sqrt((GAIN * low_pass(expected) / measured) ** 2 - 1.0);
      check($sformatf("f_L from %.4g Hz", expected), (corner / f_low_hz - 1.0) ** 2 < 0.01 ** 2,
            $sformatf("%.4f Hz (%.3f dB), expected %.4f Hz", corner, db(measured / GAIN), f_low_hz));
    end

    wait (noise_done && flicker_done);
    $display("koksa_tb: noise over %.3g s", NOISE_RECORD_S);
    expected = expected_noise_rms(noise_corner_hz, NOISE_RECORD_S);
    check("noise rms", (noise_rms_v / expected - 1.0) ** 2 < 0.15 ** 2,
          $sformatf("%.4g uV, expected %.4g uV", noise_rms_v * 1.0e6, expected * 1.0e6));
    expected = expected_noise_rms(f_high_hz, NOISE_RECORD_S);
    check("noise rms, 1/f corner at f_H", (flicker_rms_v / expected - 1.0) ** 2 < 0.15 ** 2,
          $sformatf("%.4g uV, expected %.4g uV", flicker_rms_v * 1.0e6, expected * 1.0e6));

    finite = gain_finite && half_low_finite && at_low_finite && twice_low_finite
             && half_high_finite && at_high_finite && twice_high_finite && below_finite && level_finite
             && above_finite && large_finite && noise_finite && flicker_finite
             && aux_top_finite && aux_bottom_finite && aux_pair_finite;
    check("out finite", finite, finite ? "no NaN or infinity in any probe" : "NaN or infinity in a probe");

    // summarize and fail on any miss
    $display("koksa_tb: %0d checks, %0d failed", checks, failures);
    if (failures > 0)
      $fatal(1, "koksa_tb: FAIL");
    $display("koksa_tb: PASS");
    $finish;
  end

endmodule
