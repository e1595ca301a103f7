// ------------------------------------------------------------------
// prescaler.sv: injection-locked divide-by-4 ring
// ------------------------------------------------------------------

`timescale 1ns/1fs

// Free-running, the ring runs at six times the trim count's fb_clk rate for its code. Injected
// within half the lock range of four times that frequency, it follows the tank at a quarter of it.
// Outside the range it is pulled toward the tank's quarter by Adler's beat relation, so its mean
// frequency stays between that quarter and its own free-running frequency.
module prescaler (
  input  real        vco_hz,
  input  real        temperature_c,
  input  logic       inj_en,
  input  logic       vco_en,
  input  logic       ready,
  input  logic [2:0] trim,
  output real        out_hz,
  output logic       locked
);
  import rnm_params::*;

  localparam int TEMPS = 3;

  int  temps;
  real temp_c[TEMPS];
  real trim_f[TEMPS][8];
  real lock_half_hz;
  real trim_ratio;

  initial begin
    temps = int'(value_of("temp_points"));
    for (int j = 0; j < temps; j++) begin
      temp_c[j] = item("temp", j);
      for (int c = 0; c < 8; c++)
        trim_f[j][c] = entry("trim_rate", j, c);
    end
    lock_half_hz = value_of("psc_lock_half_hz");
    trim_ratio   = value_of("trim_ratio");
    out_hz = 0.0;
    locked = 1'b0;
  end

  function automatic real free_running(int code, real t);
    int j;
    if (temps == 1 || t <= temp_c[0])
      return trim_ratio * trim_f[0][code];
    if (t >= temp_c[temps - 1])
      return trim_ratio * trim_f[temps - 1][code];
    j = 0;
    while (t > temp_c[j + 1])
      j++;
    return trim_ratio * (trim_f[j][code] + (trim_f[j + 1][code] - trim_f[j][code]) * (t - temp_c[j]) / (temp_c[j + 1] - temp_c[j]));
  endfunction

  always @(vco_hz or temperature_c or inj_en or vco_en or ready or trim) begin
    real free, offset, half;
    free   = free_running(trim, temperature_c);
    offset = vco_hz / 4.0 - free;
    half   = lock_half_hz / 4.0;
    locked = ready && vco_en && inj_en && vco_hz > 0.0 && offset <= half && -offset <= half;

    if (!ready)
      out_hz = 0.0;
    else if (locked)
      out_hz = vco_hz / 4.0;
    else if (vco_en && inj_en && vco_hz > 0.0)
      out_hz = vco_hz / 4.0 - (offset > 0.0 ? 1.0 : -1.0) * $sqrt(offset * offset - half * half);
    else
      out_hz = free;
  end

endmodule
