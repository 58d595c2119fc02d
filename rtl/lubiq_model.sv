// Real-number model of the lubiq filter, with the pins of the IP.
// The sequencer inside is the RTL of the IP itself, so ready, hold and the bank
// switch follow the same clocks as on silicon. The analog part integrates the two
// node equations of the gm-C biquad with G(code), the output conductance and the
// node capacitances of one corner, read from a parameter file that the model
// bench writes from block simulations (+lubiq_params=FILE).

`timescale 1ns / 1ps

module lubiq_model #(
  parameter real StepNs = 2.0
) (
  input  real        inp,
  input  real        inn,
  output real        outp,
  output real        outn,
  output real        vcm,
  input  logic [4:0] code,
  input  logic       range_1m,
  input  logic       en,
  input  logic       clk,
  input  logic       rst_n,
  output logic       ready
);

  localparam int Codes = 32;

  logic bias_en, wide, hold;

  lubiq_seq sequencer (
    .clk      (clk),
    .rst_n    (rst_n),
    .en       (en),
    .range_1m (range_1m),
    .bias_en  (bias_en),
    .wide     (wide),
    .hold     (hold),
    .ready    (ready)
  );

  // Corner parameters
  // g_in and g_fb are the transconductances of the cell's first and second input
  // pairs, (i_outp - i_outn) / v_in. g_out is the differential output conductance
  // and cubic the relative third-order term, i = g v (1 + cubic v^2). The node
  // capacitances are per side, with index 1 for the 500 kHz range (wide high).
  real g_in  [Codes];
  real g_fb  [Codes];
  real g_out [Codes];
  real cubic [Codes];
  real c_bp  [2];
  real c_lp  [2];
  real vcm_level;
  string corner_name;

  // Parameter file
  // One entry a line: "corner NAME", "vcm V", "c_bp_500k F" (and c_bp_1m,
  // c_lp_500k, c_lp_1m), or "code K g_in g_fb g_out cubic". Lines starting
  // with # are comments. Every entry must be present.
  task automatic read_params(input string path);
    int      file, fields, index, found;
    string   line, key;
    real     value, in_value, fb_value, out_value, cubic_value;
    bit      seen [Codes + 5];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lubiq_model: can't open the parameter file %s", path);
    foreach (seen[k]) seen[k] = 1'b0;

    while ($fgets(line, file) != 0) begin
      key = "";
      fields = $sscanf(line, "%s", key);
      if (fields < 1 || key.len() == 0 || key.substr(0, 0) == "#") continue;
      if (key == "corner") begin
        fields = $sscanf(line, "%s %s", key, corner_name);
      end else if (key == "code") begin
        fields = $sscanf(line, "%s %d %g %g %g %g", key, index, in_value, fb_value, out_value,
                         cubic_value);
        if (fields != 6 || index < 0 || index >= Codes)
          $fatal(1, "lubiq_model: bad code line in %s: %s", path, line);
        g_in[index]  = in_value;
        g_fb[index]  = fb_value;
        g_out[index] = out_value;
        cubic[index] = cubic_value;
        seen[index]  = 1'b1;
      end else begin
        fields = $sscanf(line, "%s %g", key, value);
        if (fields != 2) $fatal(1, "lubiq_model: bad line in %s: %s", path, line);
        // An if chain, because Icarus can't take a case on strings
        if (key == "vcm") begin
          vcm_level = value;
          seen[Codes] = 1'b1;
        end else if (key == "c_bp_500k") begin
          c_bp[1] = value;
          seen[Codes + 1] = 1'b1;
        end else if (key == "c_bp_1m") begin
          c_bp[0] = value;
          seen[Codes + 2] = 1'b1;
        end else if (key == "c_lp_500k") begin
          c_lp[1] = value;
          seen[Codes + 3] = 1'b1;
        end else if (key == "c_lp_1m") begin
          c_lp[0] = value;
          seen[Codes + 4] = 1'b1;
        end else begin
          $fatal(1, "lubiq_model: unknown entry in %s: %s", path, line);
        end
      end
    end
    $fclose(file);

    found = 0;
    foreach (seen[k]) found += int'(seen[k]);
    if (found != Codes + 5)
      $fatal(1, "lubiq_model: %s holds %0d of the %0d entries", path, found, Codes + 5);
    foreach (g_in[k])
      if (g_in[k] <= 0.0 || g_fb[k] <= 0.0 || g_out[k] < 0.0)
        $fatal(1, "lubiq_model: code %0d of %s has a non-physical conductance", k, path);
    if (c_bp[0] <= 0.0 || c_bp[1] <= 0.0 || c_lp[0] <= 0.0 || c_lp[1] <= 0.0)
      $fatal(1, "lubiq_model: %s has a capacitance that is not positive", path);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("lubiq_params=%s", path))
      $fatal(1, "lubiq_model: give the corner's parameter file with +lubiq_params=FILE");
    read_params(path);
    $display("lubiq_model: %s corner from %s", corner_name, path);
  end

  // Transconductor currents, (i_outp - i_outn), with the cubic term
  function automatic real drive(input real g, input real k3, input real v);
    return g * v * (1.0 + k3 * v * v);
  endfunction

  // Node equations
  // The bandpass node gets G1's input pair and its lowpass feedback pair, and
  // G3 with both pairs on the bandpass node and its output crossed for damping.
  // The lowpass node gets G2 with both pairs on the bandpass node, so
  //   c_bp dvbp/dt = G1in(vin) - G1fb(vlp) - G3(vbp) - 2 g_out vbp
  //   c_lp dvlp/dt = G2(vbp) - g_out vlp
  // with v the differential voltages. Hold ties both nodes to vcm, and with the
  // bias off the model holds everything at zero.
  real vbp;
  real vlp;

  function automatic real slope_bp(input real vin, input real bp, input real lp,
                                   input logic [4:0] k, input logic r);
    real current;
    current = drive(g_in[k], cubic[k], vin) - drive(g_fb[k], cubic[k], lp)
            - drive(g_in[k], cubic[k], bp) - drive(g_fb[k], cubic[k], bp)
            - 2.0 * g_out[k] * bp;
    return current / c_bp[r];
  endfunction

  function automatic real slope_lp(input real bp, input real lp, input logic [4:0] k,
                                   input logic r);
    real current;
    current = drive(g_in[k], cubic[k], bp) + drive(g_fb[k], cubic[k], bp) - g_out[k] * lp;
    return current / c_lp[r];
  endfunction

  // Integration
  // Classical fourth-order Runge-Kutta at a fixed step, with the input taken
  // linearly between samples. At 2 ns the step is 1/500 of the 1 MHz period, so
  // the integration error is far below the model's agreement with the transistors.
  real vin_last;

  always #(StepNs) begin
    real vin, vin_mid, h;
    real k1b, k1l, k2b, k2l, k3b, k3l, k4b, k4l;
    logic [4:0] k;
    logic       r;

    vin = inp - inn;
    h   = StepNs * 1.0e-9;
    k   = code;
    r   = wide;

    if (!bias_en || hold || $isunknown(code) || $isunknown(wide)) begin
      vbp = 0.0;
      vlp = 0.0;
    end else begin
      vin_mid = 0.5 * (vin_last + vin);
      k1b = slope_bp(vin_last, vbp, vlp, k, r);
      k1l = slope_lp(vbp, vlp, k, r);
      k2b = slope_bp(vin_mid, vbp + 0.5 * h * k1b, vlp + 0.5 * h * k1l, k, r);
      k2l = slope_lp(vbp + 0.5 * h * k1b, vlp + 0.5 * h * k1l, k, r);
      k3b = slope_bp(vin_mid, vbp + 0.5 * h * k2b, vlp + 0.5 * h * k2l, k, r);
      k3l = slope_lp(vbp + 0.5 * h * k2b, vlp + 0.5 * h * k2l, k, r);
      k4b = slope_bp(vin, vbp + h * k3b, vlp + h * k3l, k, r);
      k4l = slope_lp(vbp + h * k3b, vlp + h * k3l, k, r);
      vbp = vbp + h / 6.0 * (k1b + 2.0 * k2b + 2.0 * k3b + k4b);
      vlp = vlp + h / 6.0 * (k1l + 2.0 * k2l + 2.0 * k3l + k4l);
    end
    vin_last = vin;

    vcm  = bias_en ? vcm_level : 0.0;
    outp = vcm + 0.5 * vlp;
    outn = vcm - 0.5 * vlp;
  end

endmodule
