// ------------------------------------------------------------------
// bias.sv: bias block, enable to ready delay
// ------------------------------------------------------------------

`timescale 1ns/1fs

module bias (
  input  logic bias_en,
  output logic ready
);
  import rnm_params::*;

  real start_ns;

  initial begin
    ready    = 1'b0;
    start_ns = 1e9 * value_of("bias_start_s");
  end

  // Turn-off is immediate, turn-on waits for the mirrors to settle
  always @(bias_en)
    if (!bias_en) ready <= 1'b0;
    else          ready <= #(start_ns) bias_en;

endmodule
