// Reset test of the lubiq model for Icarus: no output of the model or its sequencer stays unknown

`timescale 1ns / 1ps

module lubiq_reset_tb;

  localparam int  N500    = 24;
  localparam int  N1M     = 22;
  localparam time Period  = 100ns;
  localparam int  Outputs = 8;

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

  // Outputs
  // A logic output counts when it is X or Z, a real one when it is NaN or infinite.
  string names [Outputs] = '{"outp", "outn", "vcm", "ready", "sequencer.bias_en",
                             "sequencer.wide", "sequencer.hold", "sequencer.ready"};
  bit    unknown [Outputs];
  int    samples = 0;

  function automatic bit bad_real(input real value);
    return value != value || value - value != 0.0;
  endfunction

  function automatic bit bad_bit(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  task automatic sample();
    bit now [Outputs];
    now[0] = bad_real(outp);
    now[1] = bad_real(outn);
    now[2] = bad_real(vcm);
    now[3] = bad_bit(ready);
    now[4] = bad_bit(model.sequencer.bias_en);
    now[5] = bad_bit(model.sequencer.wide);
    now[6] = bad_bit(model.sequencer.hold);
    now[7] = bad_bit(model.sequencer.ready);
    foreach (now[k]) begin
      if (now[k] && !unknown[k]) $display("UNKNOWN at %t: %s", $realtime, names[k]);
      unknown[k] |= now[k];
    end
    samples++;
  endtask

  // Sampled at every falling edge once the clock runs
  bit running = 1'b0;

  always @(negedge clk) if (running) sample();

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic at_falling_edge();
    @(negedge clk);
    #7;
  endtask

  initial begin
    int count;

    $timeformat(-9, 1, " ns", 0);
    foreach (unknown[k]) unknown[k] = 1'b0;
    inp = 0.05;
    inn = -0.05;
    clk = 1'b0;

    // Reset with the clock stopped and every digital input unknown
    // rst_n is driven from X inside the process, since an initialiser makes no negedge.
    rst_n = 1'b0;
    #1;
    sample();
    #10;
    sample();

    // Clock running, inputs still unknown
    running = 1'b1;
    fork
      forever #(Period / 2) clk = !clk;
    join_none
    edges(3);
    sample();

    // Inputs known, then release
    code     = 5'd15;
    range_1m = 1'b0;
    en       = 1'b0;
    edges(2);
    at_falling_edge();
    rst_n = 1'b1;
    edges(6);
    sample();

    // Wake, range change while ready, power down
    at_falling_edge();
    en = 1'b1;
    edges(N500 + 10);
    at_falling_edge();
    range_1m = 1'b1;
    edges(N1M + 10);
    at_falling_edge();
    en = 1'b0;
    edges(10);
    sample();

    count = 0;
    foreach (unknown[k]) count += int'(unknown[k]);
    $display("summary: %0d outputs, %0d samples, %0d unknown", Outputs, samples, count);
    $finish;
  end

endmodule
