// KOKSA real-number model

`timescale 1ns / 1ps

module koksa #(
  parameter real rf_ohm = 200.0e3,            // feedback resistance
  parameter real rs_ohm = 20.0e3,             // buffer source resistance
  parameter real f_low_hz = 10.0,             // servo high-pass corner
  parameter real f_low_fast_hz = 16.0 * f_low_hz,  // servo corner while fast is high
  parameter real f_high_hz = 19.9e3,          // feedback low-pass corner
  parameter real swing_pos_v = 1.2,           // clip level above vref
  parameter real swing_neg_v = 1.15,          // clip level below vref
  parameter real clip_order = 12.0,           // clip sharpness, dimensionless
  parameter real noise_white_vrthz = 0.2e-6,  // output density in band
  parameter real noise_corner_hz = 100.0,     // 1/f corner
  parameter integer noise_seed = 1,
  parameter real step_s = 1.0e-6,             // sample step
  parameter real vdd_on_v = 2.0,              // supply below which the output is off
  parameter real pd_out_v = 1.14,             // output in power-down, sense held below vref
  parameter real tap1_gain = 10.0 ** (18.0 / 20.0),  // Rf/R_aux of each tap
  parameter real tap2_gain = 10.0 ** (15.0 / 20.0),
  parameter real tap3_gain = 10.0 ** (12.0 / 20.0),
  parameter real tap4_gain = 10.0 ** (9.0 / 20.0),
  parameter real tap5_gain = 10.0 ** (6.0 / 20.0),
  parameter real tap6_gain = 10.0 ** (3.0 / 20.0),
  parameter real tap7_gain = 1.0
) (
  input real vdd,
  input real vref,
  input real v_source,
  input real aux,
  input wire [6:0] tap_on,                    // bit N - 1 closes tap N
  input wire fast,                            // fast-settle window
  input wire pd,                              // power-down
  output real out
);

  localparam real PI = 3.14159265358979323846;
  localparam real UNIT = 1.0 / 9007199254740992.0;  // one count of a 53-bit uniform
  localparam integer SECTIONS = 6;
  localparam integer TAPS = 7;

  // coefficients
  real gain, step_ns;
  real high_pole, high_gain, low_pole, low_gain;
  real normal_pole, normal_gain, fast_pole, fast_gain;
  real white_scale, pink_scale;
  real pole [0:SECTIONS-1];
  real zero [0:SECTIONS-1];
  real scale [0:SECTIONS-1];
  real fold [0:SECTIONS-1];

  // states
  real high_input, high_output, low_input, low_output;
  real aux_high_input, aux_high_output;
  real pink [0:SECTIONS-1];
  real memory [0:SECTIONS-1];
  reg [63:0] random_state;
  reg powered;

  // squared magnitude of the pink filter
  function real pink_power(input real frequency);
    real omega;
    integer index;
    omega = 2.0 * PI * frequency * step_s;
    pink_power = 1.0;
    for (index = 0; index < SECTIONS; index = index + 1)
      pink_power = pink_power * scale[index] * scale[index]
                   * (1.0 - 2.0 * zero[index] * $cos(omega) + zero[index] * zero[index])
                   / (1.0 - 2.0 * pole[index] * $cos(omega) + pole[index] * pole[index]);
  endfunction

  // clear every filter state
  task clear;
    integer index;
    begin
      high_input = 0.0;
      high_output = 0.0;
      aux_high_input = 0.0;
      aux_high_output = 0.0;
      low_input = 0.0;
      low_output = 0.0;
      for (index = 0; index < SECTIONS; index = index + 1) begin
        pink[index] = 0.0;
        memory[index] = 0.0;
      end
    end
  endtask

  initial begin : setup
    real average, frequency;
    integer index;
    out = 0.0;
    powered = 1'b0;
    clear;

    // refuse parameters that have no meaning
    if (!(rs_ohm > 0.0 && f_low_hz > 0.0 && f_low_fast_hz > 0.0 && f_low_fast_hz < 0.5 / step_s
          && f_high_hz > 0.0 && f_high_hz < 0.5 / step_s
          && swing_pos_v > 0.0 && swing_neg_v > 0.0 && clip_order > 0.0
          && noise_white_vrthz >= 0.0 && noise_corner_hz >= 0.0 && step_s > 0.0
          && tap1_gain > 0.0 && tap2_gain > 0.0 && tap3_gain > 0.0 && tap4_gain > 0.0
          && tap5_gain > 0.0 && tap6_gain > 0.0 && tap7_gain > 0.0))
      $fatal(1, "koksa: parameter out of range");

    // set the transimpedance and the bilinear filters with prewarped corners
    gain = rf_ohm / rs_ohm;
    step_ns = 1.0e9 * step_s;
    normal_pole = (1.0 - $tan(PI * f_low_hz * step_s)) / (1.0 + $tan(PI * f_low_hz * step_s));
    normal_gain = 1.0 / (1.0 + $tan(PI * f_low_hz * step_s));
    fast_pole = (1.0 - $tan(PI * f_low_fast_hz * step_s)) / (1.0 + $tan(PI * f_low_fast_hz * step_s));
    fast_gain = 1.0 / (1.0 + $tan(PI * f_low_fast_hz * step_s));
    low_pole = (1.0 - $tan(PI * f_high_hz * step_s)) / (1.0 + $tan(PI * f_high_hz * step_s));
    low_gain = $tan(PI * f_high_hz * step_s) / (1.0 + $tan(PI * f_high_hz * step_s));

    // place a pole at every decade from 1 Hz and a zero half a decade above each, for a 1/f slope
    for (index = 0; index < SECTIONS; index = index + 1) begin
      pole[index] = $exp(-2.0 * PI * (10.0 ** index) * step_s);
      zero[index] = $exp(-2.0 * PI * (10.0 ** (index + 0.5)) * step_s);
      scale[index] = (1.0 - pole[index]) / (1.0 - zero[index]);
      fold[index] = scale[index] * zero[index];
    end

    // scale both sources to one-sided densities, the pink one by its mean over 10 Hz to 10 kHz
    average = 0.0;
    for (index = 0; index < 60; index = index + 1) begin
      frequency = 10.0 * (10.0 ** ((index + 0.5) / 20.0));
      average = average + frequency * pink_power(frequency) / 60.0;
    end
    white_scale = noise_white_vrthz * $sqrt(0.5 / step_s);
    pink_scale = white_scale * $sqrt(noise_corner_hz / average);

    // seed the generator
    random_state = 64'h9E3779B97F4A7C15 ^ (64'd6364136223846793005 * noise_seed);
  end

  // gain of one tap
  function real tap_gain(input integer tap);
    case (tap)
      1: tap_gain = tap1_gain;
      2: tap_gain = tap2_gain;
      3: tap_gain = tap3_gain;
      4: tap_gain = tap4_gain;
      5: tap_gain = tap5_gain;
      6: tap_gain = tap6_gain;
      default: tap_gain = tap7_gain;
    endcase
  endfunction

  // Take the gain of the lowest closed tap, because a closed tap above it only shorts the
  // string between them. Only a tap driven to 1 counts as closed.
  real aux_ratio;

  initial begin : select
    integer tap;
    forever begin
      aux_ratio = 0.0;
      for (tap = TAPS; tap >= 1; tap = tap - 1)
        if (tap_on[tap - 1] === 1'b1)
          aux_ratio = tap_gain(tap);
      @(tap_on);
    end
  end

  // Sample half a step after the grid, so inputs that a testbench changes on the grid have settled.
  initial begin : sampler
    real source, reference, linear, radius, angle, white, flicker, swing, ratio;
    real auxiliary, aux_signal;
    #(0.5e9 * step_s);
    forever begin
      if (vdd >= vdd_on_v && pd === 1'b1) begin
        powered = 1'b1;

        // Hold every state at the off level while powered down, so that on wake the output
        // starts at pd_out_v and the servo brings it back to vref at its own corner.
        source = (v_source == v_source) ? v_source : 0.0;
        source = (source > 1.0e3) ? 1.0e3 : (source < -1.0e3) ? -1.0e3 : source;
        reference = (vref - vref == 0.0) ? vref : 0.0;
        clear;
        high_input = source;
        high_output = (pd_out_v - reference) / gain;
        low_input = pd_out_v - reference;
        low_output = pd_out_v - reference;
        out = pd_out_v;
      end else if (vdd >= vdd_on_v) begin
        powered = 1'b1;

        // Zero inputs that are not numbers, hold aux at vref when it is not one, and limit both
        // sources to 1 kV, so no state can overflow.
        source = (v_source == v_source) ? v_source : 0.0;
        source = (source > 1.0e3) ? 1.0e3 : (source < -1.0e3) ? -1.0e3 : source;
        reference = (vref - vref == 0.0) ? vref : 0.0;
        auxiliary = (aux - aux == 0.0) ? aux : reference;
        auxiliary = (auxiliary > 1.0e3) ? 1.0e3 : (auxiliary < -1.0e3) ? -1.0e3 : auxiliary;
        aux_signal = -aux_ratio * (auxiliary - reference);

        // take the servo corner of the fast-settle window while fast is high
        high_pole = (fast === 1'b1) ? fast_pole : normal_pole;
        high_gain = (fast === 1'b1) ? fast_gain : normal_gain;

        // Apply the servo high-pass and the transimpedance. The auxiliary signal has a high-pass
        // state of its own, so the microphone's path is bit for bit unchanged with every tap open.
        high_output = high_pole * high_output + high_gain * (source - high_input);
        high_input = source;
        aux_high_output = high_pole * aux_high_output + high_gain * (aux_signal - aux_high_input);
        aux_high_input = aux_signal;
        linear = gain * high_output + aux_high_output;

        // Add white and 1/f noise from one gaussian pair. The generator is a 64-bit LCG, and only
        // its top 53 bits are used because its low bits repeat with short periods.
        if (noise_white_vrthz > 0.0) begin
          random_state = random_state * 64'd6364136223846793005 + 64'd1442695040888963407;
          radius = $sqrt(-2.0 * $ln(((random_state >> 11) + 1) * UNIT));
          random_state = random_state * 64'd6364136223846793005 + 64'd1442695040888963407;
          angle = 2.0 * PI * (random_state >> 11) * UNIT;
          white = radius * $cos(angle);
          flicker = radius * $sin(angle);
          pink[0] = scale[0] * flicker + memory[0];
          memory[0] = pole[0] * pink[0] - fold[0] * flicker;
          pink[1] = scale[1] * pink[0] + memory[1];
          memory[1] = pole[1] * pink[1] - fold[1] * pink[0];
          pink[2] = scale[2] * pink[1] + memory[2];
          memory[2] = pole[2] * pink[2] - fold[2] * pink[1];
          pink[3] = scale[3] * pink[2] + memory[3];
          memory[3] = pole[3] * pink[3] - fold[3] * pink[2];
          pink[4] = scale[4] * pink[3] + memory[4];
          memory[4] = pole[4] * pink[4] - fold[4] * pink[3];
          pink[5] = scale[5] * pink[4] + memory[5];
          memory[5] = pole[5] * pink[5] - fold[5] * pink[4];
          linear = linear + white_scale * white + pink_scale * pink[5];
        end

        // apply the feedback low-pass
        low_output = low_pole * low_output + low_gain * (linear + low_input);
        low_input = linear;

        // Clip in the reciprocal form above the swing, so a large overdrive cannot overflow the power.
        swing = (low_output >= 0.0) ? swing_pos_v : -swing_neg_v;
        ratio = low_output / swing;
        if (ratio <= 1.0)
          out = reference + low_output / $pow(1.0 + $pow(ratio, clip_order), 1.0 / clip_order);
        else
          out = reference + swing / $pow(1.0 + $pow(ratio, -clip_order), 1.0 / clip_order);
      end else begin
        if (powered)
          clear;
        powered = 1'b0;
        out = 0.0;
      end

      #(step_ns);
    end
  end

endmodule
