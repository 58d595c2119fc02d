// Wake and range sequencer for the lubiq filter.
// A synchronised en powers the analog up with the integrators held, loads the bank
// select from the range and counts N500 or N1M clocks before releasing hold and
// raising ready. A range change while powered first drops ready and asserts hold,
// switches wide one clock later and then restarts the count, so the banks never
// change while ready is high.
// rst_n is asserted asynchronously and released through two registers on the
// clock, so every other register leaves reset on a clock edge with the full
// recovery and removal time (design review, C10).

// Hold counts, in 10 MHz clocks from bias_en. Each covers the time at the slow
// corner (ss, -40 C, 1.62 V, high R and C) for the reference to start and vcm to
// bring the bank tops within 1% of their held value (2.18 us on 500 kHz, 1.98 us
// on 1 MHz, with the follower's hold boost), plus 10%.
module lubiq_seq #(
  parameter int unsigned N500 = 24,
  parameter int unsigned N1M  = 22
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic range_1m,
  output logic bias_en,
  output logic wide,
  output logic hold,
  output logic ready
);

  localparam int unsigned CountMax   = (N500 > N1M) ? N500 : N1M;
  localparam int unsigned CountWidth = (CountMax > 1) ? $clog2(CountMax) : 1;

  typedef enum logic [1:0] {
    Off,
    Count,
    Ready,
    Switch
  } state_t;

  logic                  rst_meta, rst_sync_n;
  logic                  en_meta, en_sync;
  logic                  range_meta, range_sync;
  state_t                state;
  logic [CountWidth-1:0] count;
  logic [CountWidth-1:0] count_load;
  logic                  range_moved;

  // Reset synchroniser: asynchronous assert, release on the second clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta   <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta   <= 1'b1;
      rst_sync_n <= rst_meta;
    end
  end

  // Input synchronisers
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      en_meta    <= 1'b0;
      en_sync    <= 1'b0;
      range_meta <= 1'b0;
      range_sync <= 1'b0;
    end else begin
      en_meta    <= en;
      en_sync    <= en_meta;
      range_meta <= range_1m;
      range_sync <= range_meta;
    end
  end

  // Hold count for the requested range
  always_comb begin
    count_load  = range_sync ? CountWidth'(N1M - 1) : CountWidth'(N500 - 1);
    range_moved = (wide == range_sync);
  end

  // Sequence and registered outputs
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state   <= Off;
      count   <= '0;
      bias_en <= 1'b0;
      wide    <= 1'b1;
      hold    <= 1'b1;
      ready   <= 1'b0;
    end else if (!en_sync) begin
      state   <= Off;
      bias_en <= 1'b0;
      hold    <= 1'b1;
      ready   <= 1'b0;
    end else begin
      case (state)
        Off: begin
          state   <= Count;
          count   <= count_load;
          bias_en <= 1'b1;
          wide    <= !range_sync;
          hold    <= 1'b1;
        end

        Count: begin
          if (range_moved) begin
            state <= Switch;
          end else if (count == '0) begin
            state <= Ready;
            hold  <= 1'b0;
            ready <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end
        end

        Ready: begin
          if (range_moved) begin
            state <= Switch;
            hold  <= 1'b1;
            ready <= 1'b0;
          end
        end

        Switch: begin
          state <= Count;
          count <= count_load;
          wide  <= !range_sync;
        end

        default: state <= Off;
      endcase
    end
  end

endmodule
