// ------------------------------------------------------------------
// ref_buf.sv: reference input buffer, pure delay
// ------------------------------------------------------------------

`timescale 1ns/1fs

module ref_buf (
  input  logic ref_in,
  output logic ref_clk
);
  import rnm_params::*;

  real delay_ns;

  initial begin
    ref_clk  = 1'b0;
    delay_ns = 1e9 * value_of("delay_ref_s");
  end

  always @(ref_in)
    ref_clk <= #(delay_ns) ref_in;

endmodule
