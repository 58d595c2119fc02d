// Single-vector ports for d_cosim, since vlnggen reorders scalar ports

`timescale 1ns / 1ps

module lubiq_seq_cosim (
  input  logic [3:0] pins_in,
  output logic [3:0] pins_out
);

  lubiq_seq sequencer (
    .clk      (pins_in[0]),
    .rst_n    (pins_in[1]),
    .en       (pins_in[2]),
    .range_1m (pins_in[3]),
    .bias_en  (pins_out[0]),
    .wide     (pins_out[1]),
    .hold     (pins_out[2]),
    .ready    (pins_out[3])
  );

endmodule
