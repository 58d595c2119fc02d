// Self-checking testbench of the lubiq model at its pins: sequencing and filtering

`timescale 1ns / 1ps

module lubiq_model_tb;

  // Hold counts that the sequencer must carry, checked to the clock
  localparam int N500 = 24;
  localparam int N1M  = 22;

  localparam time Period = 100ns;
  localparam int  Codes  = 32;
  localparam real Pi     = 3.141592653589793;

  // Stimulus
  // Tones sit at one fifth and four times the nominal cutoff of each range. Every
  // tone period is a whole number of 2 ns samples, so the demodulation is exact.
  localparam logic [4:0] Nominal   = 5'd15;
  localparam logic [4:0] Raised    = 5'd19;
  localparam real        Amplitude = 0.1;
  localparam real        Level     = 0.1;
  localparam real        SampleNs  = 2.0;

  // Tolerances
  // One code moves G, and with it the cutoff, by 3%. We allow half a code on the
  // cutoff, which is 3% on the gain at four times the cutoff, where the gain goes
  // as the cutoff squared. At one fifth of the cutoff a swapped range moves the
  // gain by 1.2%, so 0.5% catches it there too.
  localparam real CutoffTolerance = 0.015;
  localparam real StopTolerance   = 0.03;
  localparam real PassTolerance   = 0.005;
  localparam real LevelTolerance  = 0.01;
  localparam real HeldTolerance   = 1.0e-6;

  real        inp, inn, outp, outn, vcm;
  logic [4:0] code;
  logic       range_1m;
  logic       en;
  logic       clk;
  logic       rst_n;
  logic       ready;

  lubiq_model model (
    .inp      (inp),
    .inn      (inn),
    .outp     (outp),
    .outn     (outn),
    .vcm      (vcm),
    .code     (code),
    .range_1m (range_1m),
    .en       (en),
    .clk      (clk),
    .rst_n    (rst_n),
    .ready    (ready)
  );

  logic bias_en, wide, hold;
  assign bias_en = model.sequencer.bias_en;
  assign wide    = model.sequencer.wide;
  assign hold    = model.sequencer.hold;

  initial begin
    clk = 1'b0;
    forever #(Period / 2) clk = !clk;
  end

  `include "lubiq_seq_checks.svh"

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic bit near(input real value, input real expected, input real tolerance);
    return magnitude(value / expected - 1.0) <= tolerance;
  endfunction

  // Parameter file
  // The same file as the model's, read for the expected response. Entries that
  // the response does not need are skipped, and the model itself rejects a
  // file with a missing entry.
  real g_in  [Codes];
  real g_fb  [Codes];
  real g_out [Codes];
  real c_bp  [2];
  real c_lp  [2];
  real vcm_level;

  task automatic read_params();
    string path, line, key;
    int    file, fields, index;
    real   value, in_value, fb_value, out_value;

    if (!$value$plusargs("lubiq_params=%s", path))
      $fatal(1, "lubiq_model_tb: give the parameter file with +lubiq_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lubiq_model_tb: can't open %s", path);

    while ($fgets(line, file) != 0) begin
      key = "";
      fields = $sscanf(line, "%s", key);
      if (fields < 1 || key.len() == 0 || key.substr(0, 0) == "#" || key == "corner") continue;
      if (key == "code") begin
        fields = $sscanf(line, "%s %d %g %g %g", key, index, in_value, fb_value, out_value);
        if (fields == 5 && index >= 0 && index < Codes) begin
          g_in[index]  = in_value;
          g_fb[index]  = fb_value;
          g_out[index] = out_value;
        end
      end else begin
        fields = $sscanf(line, "%s %g", key, value);
        if (key == "vcm") vcm_level = value;
        else if (key == "c_bp_500k") c_bp[1] = value;
        else if (key == "c_bp_1m") c_bp[0] = value;
        else if (key == "c_lp_500k") c_lp[1] = value;
        else if (key == "c_lp_1m") c_lp[0] = value;
      end
    end
    $fclose(file);
  endtask

  // Expected response
  // Small-signal gain of the model's node equations, with the bank index as in the
  // model (1 for 500 kHz):
  //   H = g_in a / ((s c_bp + a + 2 g_out)(s c_lp + g_out) + g_fb a),  a = g_in + g_fb
  function automatic int bank(input logic range_value);
    return range_value ? 0 : 1;
  endfunction

  function automatic real expected_gain(input logic [4:0] k, input logic range_value,
                                        input real hz);
    real w, a, damping, real_part, imaginary_part;
    int  r;
    r = bank(range_value);
    w = 2.0 * Pi * hz;
    a = g_in[k] + g_fb[k];
    damping = a + 2.0 * g_out[k];
    real_part = damping * g_out[k] - w * w * c_bp[r] * c_lp[r] + g_fb[k] * a;
    imaginary_part = w * (c_bp[r] * g_out[k] + c_lp[r] * damping);
    return g_in[k] * a / $sqrt(real_part * real_part + imaginary_part * imaginary_part);
  endfunction

  // Cutoff of a maximally flat biquad that has this gain at this frequency
  function automatic real cutoff(input real hz, input real gain);
    return hz / $pow(1.0 / (gain * gain) - 1.0, 0.25);
  endfunction

  // Input source
  // The source updates on the half nanosecond and the testbench samples on odd
  // nanoseconds, so neither lands on a model step (every 2 ns) in the same time slot.
  real level     = 0.0;
  real amplitude = 0.0;
  real tone_hz   = 0.0;
  real tone_start = 0.0;
  real differential;

  initial begin
    inp = 0.0;
    inn = 0.0;
    #0.5;
    forever begin
      differential = level + amplitude * $sin(2.0 * Pi * tone_hz * ($realtime - tone_start) * 1.0e-9);
      inp = vcm + 0.5 * differential;
      inn = vcm - 0.5 * differential;
      #1;
    end
  end

  // Every wait in the sequence is a whole number of nanoseconds, so this needs no
  // variable delay, which Verilator can't schedule without zero-delay support.
  task automatic to_odd_nanosecond();
    if ($realtime != $floor($realtime))
      $fatal(1, "lubiq_model_tb: sampling off the nanosecond grid at %t", $realtime);
    if ($rtoi($realtime) % 2 == 0) #1;
  endtask

  task automatic apply_level(input real value);
    amplitude = 0.0;
    level     = value;
  endtask

  // Tone gain
  // The output is demodulated over whole periods after the step response has
  // died away. settle_ns is at least 20 time constants of the poles.
  task automatic measure_gain(input real hz, input real settle_ns, input int periods,
                              output real gain);
    real in_phase, quadrature, phase, value;
    int  samples;

    to_odd_nanosecond();
    tone_start = $realtime;
    tone_hz    = hz;
    level      = 0.0;
    amplitude  = Amplitude;
    repeat ($rtoi(settle_ns / SampleNs)) #(SampleNs);

    in_phase   = 0.0;
    quadrature = 0.0;
    samples    = periods * $rtoi(1.0e9 / hz / SampleNs + 0.5);
    repeat (samples) begin
      phase      = 2.0 * Pi * hz * ($realtime - tone_start) * 1.0e-9;
      value      = outp - outn;
      in_phase   += value * $sin(phase);
      quadrature += value * $cos(phase);
      #(SampleNs);
    end
    gain = 2.0 / samples * $sqrt(in_phase * in_phase + quadrature * quadrature) / Amplitude;
  endtask

  task automatic check_gain(input real gain, input real hz, input real tolerance,
                            input string what);
    real   expected;
    string result;
    expected = expected_gain(code, range_1m, hz);
    result = $sformatf("%s: gain %.5f against %.5f at %.0f kHz", what, gain, expected, hz / 1.0e3);
    $display("%s", result);
    check(near(gain, expected, tolerance), result);
  endtask

  task automatic check_level(input string what);
    real   expected, value;
    string result;
    expected = expected_gain(code, range_1m, 0.0) * Level;
    to_odd_nanosecond();
    value = outp - outn;
    result = $sformatf("%s: output %.5f V against %.5f V", what, value, expected);
    $display("%s", result);
    check(near(value, expected, LevelTolerance), result);
  endtask

  task automatic check_move(input real from_hz, input real to_hz, input real ratio,
                            input string what);
    string result;
    result = $sformatf("%s: %.1f kHz to %.1f kHz, %.4f against %.4f", what, from_hz / 1.0e3,
                       to_hz / 1.0e3, to_hz / from_hz, ratio);
    $display("%s", result);
    check(near(to_hz / from_hz, ratio, CutoffTolerance), result);
  endtask

  // Held outputs
  // Read at the falling edge, where the model has stepped since the last rising edge
  int held_samples    = 0;
  int held_violations = 0;
  int ready_falls     = 0;

  always @(negedge clk) begin
    if (hold === 1'b1) begin
      held_samples++;
      if (magnitude(outp - vcm) > HeldTolerance || magnitude(outn - vcm) > HeldTolerance)
        held_violations++;
      if (bias_en && magnitude(vcm - vcm_level) > HeldTolerance) held_violations++;
    end
  end

  always @(negedge ready) ready_falls++;

  initial begin
    real pass_gain, stop_gain, cutoff_500k, cutoff_1m, cutoff_raised;
    int  falls_before, rises_before;

    $timeformat(-9, 1, " ns", 0);
    read_params();
    code     = Nominal;
    range_1m = 1'b0;
    en       = 1'b0;

    // Reset
    // In Verilator every variable starts at 0, so the synchronised reset makes no
    // negedge at time zero and the registers behind it take their reset values on
    // the first clock edge. We check after that edge.
    rst_n = 1'b0;
    apply_level(Level);
    edges(1);
    expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "reset values");
    edges(3);
    expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "reset held with the clock running");
    at_falling_edge();
    rst_n = 1'b1;
    edges(6);
    expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "idle after reset");

    // Wake on the 500 kHz range
    at_falling_edge();
    en = 1'b1;
    edges(2);
    expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "en still in the synchroniser");
    edges(1);
    expect_outputs(1'b1, 1'b1, 1'b1, 1'b0, "bias_en and hold on the third edge");
    expect_count_end(N500, 1'b1, "the 500 kHz wake count");
    #10us;
    check_level("DC gain after the 500 kHz wake");

    measure_gain(100.0e3, 10000.0, 2, pass_gain);
    check_gain(pass_gain, 100.0e3, PassTolerance, "500 kHz passband");
    measure_gain(2.0e6, 10000.0, 20, stop_gain);
    check_gain(stop_gain, 2.0e6, StopTolerance, "500 kHz stopband");
    cutoff_500k = cutoff(2.0e6, stop_gain);

    // Range change while ready
    at_falling_edge();
    range_1m = 1'b1;
    edges(2);
    expect_outputs(1'b1, 1'b1, 1'b0, 1'b1, "range still in the synchroniser");
    edges(1);
    expect_outputs(1'b1, 1'b1, 1'b1, 1'b0, "ready drops and hold rises before wide moves");
    edges(1);
    expect_outputs(1'b1, 1'b0, 1'b1, 1'b0, "wide follows one edge later");
    expect_count_end(N1M, 1'b0, "the count after the range change");

    measure_gain(200.0e3, 5000.0, 2, pass_gain);
    check_gain(pass_gain, 200.0e3, PassTolerance, "1 MHz passband after the range change");
    measure_gain(4.0e6, 5000.0, 20, stop_gain);
    check_gain(stop_gain, 4.0e6, StopTolerance, "1 MHz stopband after the range change");
    cutoff_1m = cutoff(4.0e6, stop_gain);
    check_move(cutoff_500k, cutoff_1m,
               cutoff(4.0e6, expected_gain(Nominal, 1'b1, 4.0e6))
               / cutoff(2.0e6, expected_gain(Nominal, 1'b0, 2.0e6)),
               "cutoff moved by the range ratio");

    // Code change while ready
    // The tone keeps running across the change, so the gain is measured again.
    falls_before = ready_falls;
    at_falling_edge();
    code = Raised;
    measure_gain(4.0e6, 5000.0, 20, stop_gain);
    check_gain(stop_gain, 4.0e6, StopTolerance, "1 MHz stopband at the raised code");
    cutoff_raised = cutoff(4.0e6, stop_gain);
    check(cutoff_raised > cutoff_1m, "a higher code raises the cutoff");
    check_move(cutoff_1m, cutoff_raised,
               cutoff(4.0e6, expected_gain(Raised, 1'b1, 4.0e6))
               / cutoff(4.0e6, expected_gain(Nominal, 1'b1, 4.0e6)),
               "cutoff moved by the code step");
    check(ready_falls == falls_before && ready === 1'b1 && hold === 1'b0,
          "ready steady through the code change");
    at_falling_edge();
    code = Nominal;

    // Power down from ready
    apply_level(Level);
    at_falling_edge();
    en = 1'b0;
    edges(2);
    expect_outputs(1'b1, 1'b0, 1'b0, 1'b1, "en fall still in the synchroniser");
    edges(1);
    expect_outputs(1'b0, 1'b0, 1'b1, 1'b0, "bias_en and ready fall with hold rising");
    edges(N500 + 5);
    expect_outputs(1'b0, 1'b0, 1'b1, 1'b0, "stays off");

    // Wake on the 1 MHz range
    at_falling_edge();
    en = 1'b1;
    edges(3);
    expect_outputs(1'b1, 1'b0, 1'b1, 1'b0, "wake on the 1 MHz range");
    expect_count_end(N1M, 1'b0, "the 1 MHz wake count");
    #5us;
    check_level("DC gain after the 1 MHz wake");
    measure_gain(4.0e6, 5000.0, 20, stop_gain);
    check_gain(stop_gain, 4.0e6, StopTolerance, "1 MHz stopband after the 1 MHz wake");

    // Enable dropped mid-wake
    apply_level(Level);
    at_falling_edge();
    en = 1'b0;
    edges(3);
    expect_outputs(1'b0, 1'b0, 1'b1, 1'b0, "off before the next wake");
    at_falling_edge();
    en = 1'b1;
    edges(3);
    expect_outputs(1'b1, 1'b0, 1'b1, 1'b0, "wake again");
    edges(10);
    at_falling_edge();
    en = 1'b0;
    rises_before = ready_rises;
    edges(3);
    expect_outputs(1'b0, 1'b0, 1'b1, 1'b0, "en drop during the count");
    edges(N1M + 5);
    check(ready_rises == rises_before, "no ready after an aborted count");
    expect_outputs(1'b0, 1'b0, 1'b1, 1'b0, "off after an aborted count");

    // Reset in the middle of a count
    at_falling_edge();
    en = 1'b1;
    edges(3);
    expect_outputs(1'b1, 1'b0, 1'b1, 1'b0, "wake before the reset");
    edges(10);
    rises_before = ready_rises;
    #22;
    rst_n = 1'b0;
    #1;
    expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "reset acts mid-count without a clock edge");
    edges(2);
    at_falling_edge();
    rst_n = 1'b1;
    edges(2);
    expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "reset released only on the second edge");
    edges(2);
    expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "en synchroniser cleared by reset");
    edges(1);
    expect_outputs(1'b1, 1'b0, 1'b1, 1'b0, "wake again after reset with en held");
    check(ready_rises == rises_before, "no ready from the count cut by reset");
    expect_count_end(N1M, 1'b0, "the full count after reset");
    measure_gain(200.0e3, 5000.0, 2, pass_gain);
    check_gain(pass_gain, 200.0e3, PassTolerance, "1 MHz passband after reset");

    // Monitors
    check(wide_changes >= 2, "monitor saw wide move");
    check(wide_violations == 0, "wide never moves while ready is high");
    check(state_violations == 0, "ready only with bias_en and without hold");
    check(held_samples > 0 && held_violations == 0,
          $sformatf("outputs at vcm while held (%0d of %0d samples off)", held_violations,
                    held_samples));

    $display("summary: %0d checks, %0d failed", passed + failed, failed);
    $finish;
  end

  // A testbench that hangs stops here, short of its summary
  initial begin
    #1ms;
    $fatal(1, "lubiq_model_tb: no summary by %t", $realtime);
  end

endmodule
