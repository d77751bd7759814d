// Aegen real-number model on the complex envelope at 2.4 GHz, for simulation only.
// The enables set k, the number of stages on, and each k has its own Rapp AM-AM curve,
// AM-PM term and supply current, read from the file named by +aegen_params=FILE.
// The model has no memory, so an input change reaches the output at once.
`timescale 1ns / 1ps

module aegen_pa (
    input  real  rf_in_i,
    input  real  rf_in_q,
    input  logic en1,
    input  logic en2,
    input  logic en3,
    input  logic en4,
    output real  rf_out_i,
    output real  rf_out_q,
    output real  idd
);

  localparam real PI = 3.14159265358979323846;

  // per k: voltage gain (load peak over source EMF peak), small-signal phase,
  // saturated load amplitude (V), Rapp smoothness, AM-PM at saturation,
  // and supply current as idle plus linear and square terms in the load amplitude
  real gain[1:4];
  real phase_deg[1:4];
  real v_sat[1:4];
  real smoothness[1:4];
  real am_pm_deg[1:4];
  real i_idle[1:4];
  real i_linear[1:4];
  real i_square[1:4];
  bit  loaded[1:4];

  // parameter file
  initial begin : read_params
    string path;
    integer file, count, k;
    reg [8*512-1:0] line;
    real values[0:7];

    if (!$value$plusargs("aegen_params=%s", path))
      $fatal(1, "aegen_pa: no parameter file, give +aegen_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "aegen_pa: can't open %0s", path);

    // rows are: k gain phase_deg v_sat smoothness am_pm_deg i_idle i_linear i_square
    while ($fgets(line, file) != 0) begin
      count = $sscanf(line, "%d %f %f %f %f %f %f %f %f", k, values[0], values[1], values[2],
                      values[3], values[4], values[5], values[6], values[7]);
      if (count <= 0) continue;
      if (count != 9 || k < 1 || k > 4)
        $fatal(1, "aegen_pa: %0s: a row needs k from 1 to 4 and eight numbers", path);
      if (values[0] <= 0.0 || values[2] <= 0.0 || values[3] <= 0.0)
        $fatal(1, "aegen_pa: %0s: gain, v_sat and smoothness of k = %0d must be positive", path, k);
      gain[k]       = values[0];
      phase_deg[k]  = values[1];
      v_sat[k]      = values[2];
      smoothness[k] = values[3];
      am_pm_deg[k]  = values[4];
      i_idle[k]     = values[5];
      i_linear[k]   = values[6];
      i_square[k]   = values[7];
      loaded[k]     = 1'b1;
    end
    $fclose(file);

    for (k = 1; k <= 4; k++)
      if (!loaded[k]) $fatal(1, "aegen_pa: %0s has no row for k = %0d", path, k);
  end

  // envelope transfer
  int  k;
  real amplitude, drive, out_amplitude, angle;

  always @* begin
    k = int'(en1) + int'(en2) + int'(en3) + int'(en4);
    amplitude = $sqrt(rf_in_i * rf_in_i + rf_in_q * rf_in_q);

    if (k == 0 || !loaded[k]) begin
      // Every primary is shorted with no stage on, so nothing reaches the load.
      // The supply current of this state is not characterised and reads zero.
      rf_out_i = 0.0;
      rf_out_q = 0.0;
      idd = 0.0;
    end else begin
      drive = gain[k] * amplitude / v_sat[k];
      out_amplitude = gain[k] * amplitude
                      / $pow(1.0 + $pow(drive, 2.0 * smoothness[k]), 0.5 / smoothness[k]);
      angle = $atan2(rf_in_q, rf_in_i)
              + (phase_deg[k] + am_pm_deg[k] * drive * drive / (1.0 + drive * drive)) * PI / 180.0;
      rf_out_i = out_amplitude * $cos(angle);
      rf_out_q = out_amplitude * $sin(angle);
      idd = i_idle[k] + i_linear[k] * out_amplitude + i_square[k] * out_amplitude * out_amplitude;
    end
  end

endmodule
