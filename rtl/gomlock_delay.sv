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
  //
  // Buffer removal and resizing in the flow would take the delay out. The keep
  // attribute holds both cells through yosys, which flattens them to
  // phase_delay.delay_first and phase_delay.delay_second, and the flow script
  // must set_dont_touch the instances matching phase_delay.delay_*.
  logic middle;

  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__dlygate4sd3_1 delay_first  (.A(clk_in), .X(middle));

  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__dlygate4sd3_1 delay_second (.A(middle), .X(clk_late));
`else
  assign #1.0 clk_late = clk_in;
`endif

endmodule
