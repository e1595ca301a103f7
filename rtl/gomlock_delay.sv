// ------------------------------------------------------------------
// gomlock_delay.sv: reference clock delayed for the phase check
// ------------------------------------------------------------------

`timescale 1ns / 1ps

`ifdef SYNTHESIS
(* blackbox *)
module sky130_fd_sc_hd__dlygate4sd3_1 (
  input  logic A,
  output logic X
);
endmodule
`endif

module gomlock_delay (
  input  logic clk_in,
  output logic clk_late
);

`ifdef SYNTHESIS
  // Two dlygate4sd3_1 give 0.7 ns (ff, -40 C) to 2 ns (ss, 100 C). The
  // shortest must stay above the detector's 0.4 ns reset pulse.
  logic middle;

  sky130_fd_sc_hd__dlygate4sd3_1 delay_first  (.A(clk_in), .X(middle));
  sky130_fd_sc_hd__dlygate4sd3_1 delay_second (.A(middle), .X(clk_late));
`else
  assign #1.0 clk_late = clk_in;
`endif

endmodule
