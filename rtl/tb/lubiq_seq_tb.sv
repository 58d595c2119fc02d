// Self-checking testbench for lubiq_seq

`timescale 1ns / 1ps

module lubiq_seq_tb;

  // Hold counts that the design must carry, checked to the clock
  localparam int N500 = 24;
  localparam int N1M  = 22;

  localparam time Period = 100ns;

  logic clk      = 1'b0;
  logic rst_n;
  logic en       = 1'b0;
  logic range_1m = 1'b0;
  logic bias_en, wide, hold, ready;

  // Default counts, as in the d_cosim wrapper
  lubiq_seq dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .en       (en),
    .range_1m (range_1m),
    .bias_en  (bias_en),
    .wide     (wide),
    .hold     (hold),
    .ready    (ready)
  );

  always #(Period / 2) clk = !clk;

  `include "lubiq_seq_checks.svh"

  initial begin
    int rises_before;

    // Reset
    // Drive rst_n from X inside the process, since an initialiser makes no negedge.
    $timeformat(-9, 0, " ns", 0);
    rst_n = 1'b0;
    #13;
    // Icarus 13 gives $isunknown of a concatenation as 1 for known bits, so we reduce instead.
    check((^{bias_en, wide, hold, ready}) !== 1'bx, "outputs known in reset");
    expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "reset values");
    edges(3);
    expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "reset held with the clock running");
    at_falling_edge();
    rst_n = 1'b1;
    edges(4);
    expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "idle after reset");

    // Wake on the 500 kHz range
    at_falling_edge();
    en = 1'b1;
    edges(2);
    expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "en still in the synchroniser");
    edges(1);
    expect_outputs(1'b1, 1'b1, 1'b1, 1'b0, "bias_en and hold on the third edge");
    expect_count_end(N500, 1'b1, "the 500 kHz wake count");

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

    // Power down from ready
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

    // Switch to 500 kHz during a 1 MHz count
    at_falling_edge();
    en = 1'b0;
    edges(N1M + 5);
    expect_outputs(1'b0, 1'b0, 1'b1, 1'b0, "off before the next wake");
    at_falling_edge();
    en = 1'b1;
    edges(3);
    expect_outputs(1'b1, 1'b0, 1'b1, 1'b0, "second wake on the 1 MHz range");
    edges(2);
    at_falling_edge();
    range_1m = 1'b0;
    edges(3);
    expect_outputs(1'b1, 1'b0, 1'b1, 1'b0, "switch edge during the count");
    edges(1);
    expect_outputs(1'b1, 1'b1, 1'b1, 1'b0, "wide moves during the count");
    expect_count_end(N500, 1'b1, "the restarted 500 kHz count");

    // en drop during the count
    at_falling_edge();
    en = 1'b0;
    edges(3);
    at_falling_edge();
    en = 1'b1;
    edges(3);
    expect_outputs(1'b1, 1'b1, 1'b1, 1'b0, "wake again");
    edges(4);
    at_falling_edge();
    en = 1'b0;
    rises_before = ready_rises;
    edges(3);
    expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "en drop during the count");
    edges(N500 + 5);
    check(ready_rises == rises_before, "no ready after an aborted count");
    expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "off after an aborted count");

    // Wide is loaded on wake even when the range moved while off
    at_falling_edge();
    range_1m = 1'b1;
    edges(5);
    expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "range ignored while off");
    at_falling_edge();
    en = 1'b1;
    edges(3);
    expect_outputs(1'b1, 1'b0, 1'b1, 1'b0, "wide loaded with bias_en");
    expect_count_end(N1M, 1'b0, "the count after wide was loaded on wake");

    // Asynchronous reset while running
    #23;
    rst_n = 1'b0;
    #1;
    expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "reset acts without a clock edge");
    edges(2);
    at_falling_edge();
    rst_n = 1'b1;
    edges(2);
    expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "reset released only on the second edge");
    edges(2);
    expect_outputs(1'b0, 1'b1, 1'b1, 1'b0, "en synchroniser cleared by reset");
    edges(1);
    expect_outputs(1'b1, 1'b0, 1'b1, 1'b0, "wake again after reset with en held");
    edges(N1M);
    expect_outputs(1'b1, 1'b0, 1'b0, 1'b1, "ready after reset and wake");

    // Monitors
    check(wide_changes >= 4, "monitor saw wide move");
    check(wide_violations == 0, "wide never moves while ready is high");
    check(state_violations == 0, "ready only with bias_en and without hold");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(0);
    $finish(0);
  end

endmodule
