// ------------------------------------------------------------------
// ref_buf.sv: reference input buffer, pure delay
// ------------------------------------------------------------------

`timescale 1ns/1fs

module ref_buf (
  input  logic ref_in,
  input  real  temperature_c,
  output logic ref_clk
);
  import rnm_params::*;

  real delay_ns;
  real delay_at[TEMPS];

  function automatic void follow(real t);
    real where;
    where    = place(t);
    delay_ns = blend(delay_at[below(where)], delay_at[above(where)], where);
  endfunction

  initial begin
    ref_clk = 1'b0;
    load_points();
    for (int j = 0; j < point_count; j++)
      delay_at[j] = 1e9 * item("delay_ref_s", j);
    forever begin
      follow(temperature_c);
      @(temperature_c);
    end
  end

  always @(ref_in)
    ref_clk <= #(delay_ns) ref_in;

endmodule
