// Sequencer checks shared by the testbenches: a check counter, clock-edge
// helpers, exact output and count checks, and the bank safety monitor. The
// including module declares clk, rst_n, bias_en, wide, hold and ready.

int passed = 0;
int failed = 0;

task automatic check(input bit condition, input string what);
  if (condition) begin
    passed++;
  end else begin
    failed++;
    $display("FAIL at %t: %s (bias_en=%b wide=%b hold=%b ready=%b)",
             $realtime, what, bias_en, wide, hold, ready);
  end
endtask

// Sample just after the n-th rising edge from now
task automatic edges(input int count);
  repeat (count) @(posedge clk);
  #1;
endtask

// Change asynchronous inputs midway between rising edges
task automatic at_falling_edge();
  @(negedge clk);
  #7;
endtask

task automatic expect_outputs(input logic bias_value, input logic wide_value,
                              input logic hold_value, input logic ready_value,
                              input string what);
  check({bias_en, wide, hold, ready} === {bias_value, wide_value, hold_value, ready_value},
        what);
endtask

// A hold count ends exactly after count edges: hold one edge before, ready on the last
task automatic expect_count_end(input int count, input logic wide_value, input string what);
  edges(count - 1);
  expect_outputs(1'b1, wide_value, 1'b1, 1'b0, {"hold one edge before the end of ", what});
  edges(1);
  expect_outputs(1'b1, wide_value, 1'b0, 1'b1, {"ready exactly at the end of ", what});
endtask

// Bank safety monitor
// We compare at the falling edge, where every registered output is stable.
logic last_wide, last_ready;
int   wide_changes     = 0;
int   wide_violations  = 0;
int   state_violations = 0;
int   ready_rises      = 0;

always @(negedge clk) begin
  if (rst_n) begin
    if (wide !== last_wide) begin
      wide_changes++;
      if (ready || last_ready) wide_violations++;
    end
    if (ready && !(bias_en && !hold)) state_violations++;
    if (!bias_en && !(hold && !ready)) state_violations++;
  end
  last_wide  = wide;
  last_ready = ready;
end

always @(posedge ready) ready_rises++;
