// ------------------------------------------------------------------
// mmd.sv: multi-modulus divider, 4 to 7, phase carried
// ------------------------------------------------------------------

`timescale 1ns/1fs

// The divider's input phase is carried in cycles between frequency updates, and the next
// output edge is scheduled where it reaches the ratio. Events stay at the reference rate.
module mmd (
  input  real        in_hz,
  input  logic [1:0] p,
  input  real        temperature_c,
  output logic       fb_clk,
  output int         ratio
);
  import rnm_params::*;

  // Edge scheduling rounds to 1 fs, so an edge is taken within this fraction of a cycle
  localparam real SLACK = 1e-5;

  real delay_ns;
  real delay_at[TEMPS];
  real phase;
  real freq;
  real last;

  // The wait for the next edge ends on a delayed write of its own number, as in loop_filter
  int  ticket = 0;
  int  due    = 0;

  function automatic void follow(real t);
    real where;
    where    = place(t);
    delay_ns = blend(delay_at[below(where)], delay_at[above(where)], where);
  endfunction

  initial begin
    load_points();
    for (int j = 0; j < point_count; j++)
      delay_at[j] = 1e9 * item("delay_fb_s", j);
    forever begin
      follow(temperature_c);
      @(temperature_c);
    end
  end

  initial begin : divide
    real        now, wait_ns, seen_hz;
    logic [1:0] seen_p;

    fb_clk   = 1'b0;
    phase    = 0.0;
    freq     = 0.0;
    last     = 0.0;
    ratio    = 4 + p;
    #0;
    forever begin
      if (freq > 0.0) begin
        wait_ns = 1e9 * (ratio - phase) / freq;
        if (wait_ns < 0.0) wait_ns = 0.0;
        seen_hz = in_hz;
        seen_p  = p;
        ticket  = ticket + 1;
        due    <= #(wait_ns) ticket;
        do
          @(in_hz or p or due);
        while (due != ticket && in_hz == seen_hz && p === seen_p);
      end else
        @(in_hz or p);

      now   = `NOW_S;
      phase = phase + freq * (now - last);
      last  = now;
      if (freq > 0.0 && phase >= ratio - SLACK) begin
        phase = phase - ratio;
        fb_clk <= #(delay_ns) 1'b1;
        fb_clk <= #(delay_ns + 0.5e9 * ratio / freq) 1'b0;
      end
      freq  = in_hz;
      ratio = 4 + p;
    end
  end

endmodule
