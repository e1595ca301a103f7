// ------------------------------------------------------------------
// pfd.sv: tri-state phase-frequency detector
// ------------------------------------------------------------------

`timescale 1ns/1fs

module pfd (
  input  logic ref_clk,
  input  logic fb_clk,
  output logic up,
  output logic dn,
  output real  phase_error_s
);
  import rnm_params::*;

  real reset_ns;
  real ref_time;
  real fb_time;
  bit  resetting;

  initial begin
    up            = 1'b0;
    dn            = 1'b0;
    phase_error_s = 0.0;
    resetting     = 0;
    reset_ns      = 1e9 * value_of("pfd_reset_s");
  end

  // An edge that arrives while its output is high, or during the reset, is lost as in the
  // flip-flops, so a cycle slip shows as an error beyond half a period.
  always @(posedge ref_clk)
    if (!up && !resetting) begin
      ref_time = `NOW_S;
      up       = 1'b1;
    end

  always @(posedge fb_clk)
    if (!dn && !resetting) begin
      fb_time = `NOW_S;
      dn      = 1'b1;
    end

  // Reset through the delay line
  always @(posedge up or posedge dn)
    if (up && dn) begin
      phase_error_s = fb_time - ref_time;
      resetting     = 1;
      #(reset_ns);
      up        = 1'b0;
      dn        = 1'b0;
      resetting = 0;
    end

endmodule
