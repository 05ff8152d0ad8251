// KOKSA model driver

`timescale 1ns / 1ps

module koksa_drive #(
  parameter real rf_ohm = 200.0e3,            // feedback resistance
  parameter real rs_ohm = 20.0e3,             // buffer source resistance
  parameter real f_low_hz = 10.0,             // servo high-pass corner
  parameter real f_low_fast_hz = 160.0,       // servo corner in the fast window
  parameter real f_high_hz = 19.9e3,          // feedback low-pass corner
  parameter real swing_pos_v = 1.2,           // clip level above vref
  parameter real swing_neg_v = 1.15,          // clip level below vref
  parameter real clip_order = 12.0,           // clip sharpness, dimensionless
  parameter real noise_white_vrthz = 0.2e-6,  // output density in band
  parameter real noise_corner_hz = 100.0,     // 1/f corner
  parameter integer noise_seed = 1,
  parameter real step_s = 1.0e-6,             // sample step
  parameter real vdd_on_v = 2.0,              // supply below which the output is off
  parameter real pd_out_v = 1.14,             // output in power-down
  parameter real tone_v = 0.0,                // peak source voltage
  parameter real tone_hz = 1.0e3,
  parameter real settle_s = 0.1,              // time before the record
  parameter real record_s = 0.1               // record length
);

  localparam real PI = 3.14159265358979323846;

  real vdd = 2.8;
  real vref = 1.2;
  real v_source = 0.0;
  real aux = 1.2;
  reg [6:0] tap_on = 7'd0;
  real out;

  koksa #(
    .rf_ohm(rf_ohm), .rs_ohm(rs_ohm), .f_low_hz(f_low_hz), .f_high_hz(f_high_hz),
    .swing_pos_v(swing_pos_v), .swing_neg_v(swing_neg_v), .clip_order(clip_order),
    .noise_white_vrthz(noise_white_vrthz), .noise_corner_hz(noise_corner_hz),
    .noise_seed(noise_seed), .step_s(step_s), .vdd_on_v(vdd_on_v),
    .f_low_fast_hz(f_low_fast_hz), .pd_out_v(pd_out_v)
  ) model (
    .vdd(vdd), .vref(vref), .v_source(v_source), .aux(aux), .tap_on(tap_on), .fast(1'b0), .pd(1'b0),
    .out(out)
  );

  initial begin : drive
    string path;
    integer file, step, first, last;

    // open the record
    if (!$value$plusargs("record=%s", path))
      $fatal(1, "koksa_drive: no record file, give +record=PATH");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "koksa_drive: cannot write %0s", path);
    $fwrite(file, "time out\n");

    // Round the window to the step grid with a small margin, so a settle time that is an
    // exact multiple of the step does not lose its first sample to rounding.
    first = $rtoi($ceil(settle_s / step_s - 1.0e-6));
    last = $rtoi($ceil((settle_s + record_s) / step_s - 1.0e-6));
    $display("koksa_drive: %0d steps, recording %0d from %g s to %0s", last, last - first, settle_s, path);

    // play the tone and record the output on the step grid
    for (step = 0; step < last; step = step + 1) begin
      if (step >= first)
        $fwrite(file, "%.9e %.9e\n", step * step_s, out);
      v_source = tone_v * $sin(2.0 * PI * tone_hz * step * step_s);
      #(1.0e9 * step_s);
    end

    $fclose(file);
    $display("koksa_drive: done");
    $finish;
  end

endmodule
