// Tone testbench of lubiq_model: sums the tones of a stimulus file into the input and writes the output

`timescale 1ns / 1ps

module lubiq_model_ac_tb;

  localparam real StepNs      = 2.0;
  localparam real Pi          = 3.14159265358979323846;
  localparam int  MaxTones    = 1024;
  localparam int  MaxSegments = 64;

  real        inp = 0.0;
  real        inn = 0.0;
  real        outp, outn, vcm;
  logic [4:0] code     = 5'd0;
  logic       range_1m = 1'b0;
  logic       en       = 1'b0;
  logic       clk      = 1'b0;
  logic       rst_n    = 1'b0;
  logic       ready;

  lubiq_model #(.StepNs(StepNs)) dut (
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

  always #50 clk = !clk;

  // Stimulus
  real tone_hz  [MaxTones];
  real tone_amp [MaxTones];
  real tone_rad [MaxTones];
  int  tones = 0;

  int  segment_code      [MaxSegments];
  real segment_settle_us [MaxSegments];
  real segment_record_us [MaxSegments];
  int  segments = 0;

  real sample_ns = 10.0;
  int  range_wanted = 0;

  // Stimulus file
  // One entry a line: "range_1m 0|1", "sample_ns T", "tone HZ VOLTS RADIANS" and
  // "segment CODE SETTLE_US RECORD_US", run in order. Lines starting with # are comments.
  task automatic read_stimulus(input string path);
    int    file, fields, number;
    string line, key;
    real   first, second, third;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lubiq_model_ac_tb: can't open the stimulus file %s", path);
    while ($fgets(line, file) != 0) begin
      key = "";
      fields = $sscanf(line, "%s", key);
      if (fields < 1 || key.len() == 0 || key.substr(0, 0) == "#") continue;
      if (key == "tone") begin
        fields = $sscanf(line, "%s %g %g %g", key, first, second, third);
        if (fields != 4 || tones == MaxTones || first <= 0.0)
          $fatal(1, "lubiq_model_ac_tb: bad tone in %s: %s", path, line);
        tone_hz[tones]  = first;
        tone_amp[tones] = second;
        tone_rad[tones] = third;
        tones++;
      end else if (key == "segment") begin
        fields = $sscanf(line, "%s %d %g %g", key, number, first, second);
        if (fields != 4 || segments == MaxSegments || number < 0 || number > 31 || first < 0.0 || second <= 0.0)
          $fatal(1, "lubiq_model_ac_tb: bad segment in %s: %s", path, line);
        segment_code[segments]      = number;
        segment_settle_us[segments] = first;
        segment_record_us[segments] = second;
        segments++;
      end else if (key == "range_1m") begin
        fields = $sscanf(line, "%s %d", key, number);
        if (fields != 2 || number < 0 || number > 1)
          $fatal(1, "lubiq_model_ac_tb: bad range in %s: %s", path, line);
        range_wanted = number;
      end else if (key == "sample_ns") begin
        fields = $sscanf(line, "%s %g", key, first);
        if (fields != 2 || first < StepNs)
          $fatal(1, "lubiq_model_ac_tb: bad sample time in %s: %s", path, line);
        sample_ns = first;
      end else begin
        $fatal(1, "lubiq_model_ac_tb: unknown entry in %s: %s", path, line);
      end
    end
    $fclose(file);
    if (tones == 0 || segments == 0)
      $fatal(1, "lubiq_model_ac_tb: %s needs at least one tone and one segment", path);
  endtask

  // Drive and record
  // The loop runs half a step ahead of the model, so each model step reads the
  // input at its own time, and each record line holds the step just taken. Each
  // tone is a phasor turned by one step a pass, which costs far less than a sine
  // a tone a step in records of hundreds of tones.
  real    phasor_re   [MaxTones];
  real    phasor_im   [MaxTones];
  real    turn_re     [MaxTones];
  real    turn_im     [MaxTones];
  int     record_file;
  bit     recording   = 1'b0;
  int     segment_now = 0;
  int     decimation  = 1;
  longint steps       = 0;
  bit     loaded      = 1'b0;

  task automatic start_tones();
    for (int k = 0; k < tones; k++) begin
      turn_re[k]   = $cos(2.0 * Pi * tone_hz[k] * StepNs * 1.0e-9);
      turn_im[k]   = $sin(2.0 * Pi * tone_hz[k] * StepNs * 1.0e-9);
      phasor_re[k] = $cos(2.0 * Pi * tone_hz[k] * StepNs * 1.0e-9 + tone_rad[k]);
      phasor_im[k] = $sin(2.0 * Pi * tone_hz[k] * StepNs * 1.0e-9 + tone_rad[k]);
    end
  endtask

  initial begin
    real applied, previous, turned;
    previous = 0.0;
    wait (loaded);
    start_tones();
    #(StepNs / 2.0);
    forever begin
      applied = 0.0;
      for (int k = 0; k < tones; k++) begin
        applied += tone_amp[k] * phasor_im[k];
        turned       = phasor_re[k] * turn_re[k] - phasor_im[k] * turn_im[k];
        phasor_im[k] = phasor_re[k] * turn_im[k] + phasor_im[k] * turn_re[k];
        phasor_re[k] = turned;
      end
      inp = vcm + 0.5 * applied;
      inn = vcm - 0.5 * applied;
      if (recording && steps % longint'(decimation) == 0)
        $fwrite(record_file, "%0d %.3f %.12e %.12e\n", segment_code[segment_now], $realtime - StepNs / 2.0,
                previous, outp - outn);
      previous = applied;
      steps++;
      #(StepNs);
    end
  end

  // Sequence
  initial begin
    string stimulus_path, record_path;
    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "lubiq_model_ac_tb: give the stimulus with +stimulus=FILE");
    if (!$value$plusargs("record=%s", record_path))
      $fatal(1, "lubiq_model_ac_tb: give the record file with +record=FILE");
    read_stimulus(stimulus_path);
    decimation = int'(sample_ns / StepNs);
    if (decimation * StepNs != sample_ns)
      $fatal(1, "lubiq_model_ac_tb: the sample time must be a whole number of %.1f ns steps", StepNs);
    loaded = 1'b1;

    record_file = $fopen(record_path, "w");
    if (record_file == 0) $fatal(1, "lubiq_model_ac_tb: can't write %s", record_path);
    $fwrite(record_file, "code time_ns vin vout\n");

    range_1m = range_wanted[0];
    #250 rst_n = 1'b1;
    #200 en = 1'b1;
    wait (ready === 1'b1);

    // The segment times come from the stimulus file, whose reader has checked
    // them (a settle of zero is allowed, a record must be longer), so the
    // delays below are variable on purpose.
    /* verilator lint_off ZERODLY */
    for (int k = 0; k < segments; k++) begin
      segment_now = k;
      code = segment_code[k][4:0];
      #(segment_settle_us[k] * 1.0e3);
      steps = 0;
      recording = 1'b1;
      #(segment_record_us[k] * 1.0e3);
      recording = 1'b0;
      if (ready !== 1'b1) $fatal(1, "lubiq_model_ac_tb: ready fell during segment %0d", k);
    end
    /* verilator lint_on ZERODLY */

    $fclose(record_file);
    $display("lubiq_model_ac_tb: %0d segments recorded", segments);
    $finish;
  end

endmodule
