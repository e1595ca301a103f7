// ------------------------------------------------------------------
// vco.sv: LC VCO frequency from measured tuning curves
// ------------------------------------------------------------------

`timescale 1ns/1fs

// The characterisation gives one tuning curve a temperature, taken in one band, and every band's
// frequency at VDD/2. The bank adds a fixed capacitance, so another band is that curve with 1/f^2
// moved by the difference that the two bands' frequencies at VDD/2 give. Between temperatures the
// frequency is interpolated linearly.
module vco (
  input  real        vctrl,
  input  real        temperature_c,
  input  logic [2:0] band,
  input  logic       vco_en,
  input  logic       ready,
  output real        freq_hz
);
  import rnm_params::*;

  localparam int POINTS = 16;

  int  temps;
  int  points[TEMPS];
  real temp_c[TEMPS];
  int  curve_band[TEMPS];
  real tune_v[TEMPS][POINTS];
  real tune_f[TEMPS][POINTS];
  real band_f[TEMPS][8];

  initial begin
    temps = int'(value_of("temp_points"));
    if (temps < 1 || temps > TEMPS)
      $fatal(1, "model: %0d temperature points, 1 to %0d allowed", temps, TEMPS);
    for (int j = 0; j < temps; j++) begin
      temp_c[j]     = item("temp", j);
      curve_band[j] = int'(item("band_code", j));
      points[j]     = int'(item("tune_points", j));
      if (points[j] < 2 || points[j] > POINTS)
        $fatal(1, "model: %0d tuning points, 2 to %0d allowed", points[j], POINTS);
      for (int k = 0; k < points[j]; k++) begin
        tune_v[j][k] = entry("tune_vctrl", j, k);
        tune_f[j][k] = entry("tune_freq", j, k);
      end
      for (int b = 0; b < 8; b++)
        band_f[j][b] = entry("band_rate", j, b);
    end
    freq_hz = 0.0;
  end

  // Piecewise linear along the curve, extended by the end segments
  function automatic real along(int j, real v);
    int k;
    k = 0;
    while (k < points[j] - 2 && v > tune_v[j][k + 1])
      k++;
    return tune_f[j][k] + (tune_f[j][k + 1] - tune_f[j][k]) * (v - tune_v[j][k]) / (tune_v[j][k + 1] - tune_v[j][k]);
  endfunction

  function automatic real at_point(int j, real v, int code);
    real f, inverse;
    f = along(j, v);
    if (code == curve_band[j] || f <= 0.0)
      return f;
    inverse = 1.0 / (f * f) + 1.0 / (band_f[j][code] * band_f[j][code])
            - 1.0 / (band_f[j][curve_band[j]] * band_f[j][curve_band[j]]);
    return inverse > 0.0 ? 1.0 / $sqrt(inverse) : 0.0;
  endfunction

  function automatic real frequency(real v, int code, real t);
    int j;
    real low, high;
    if (temps == 1 || t <= temp_c[0])
      return at_point(0, v, code);
    if (t >= temp_c[temps - 1])
      return at_point(temps - 1, v, code);
    j = 0;
    while (t > temp_c[j + 1])
      j++;
    low  = at_point(j, v, code);
    high = at_point(j + 1, v, code);
    return low + (high - low) * (t - temp_c[j]) / (temp_c[j + 1] - temp_c[j]);
  endfunction

  always @(vctrl or temperature_c or band or vco_en or ready)
    if (vco_en && ready) begin
      freq_hz = frequency(vctrl, band, temperature_c);
      if (freq_hz < 0.0) freq_hz = 0.0;
    end else
      freq_hz = 0.0;

endmodule
