// ------------------------------------------------------------------
// step_bench.sv: model response to a reference phase step
// ------------------------------------------------------------------

`timescale 1ns/1fs

module step_bench;
  import rnm_params::*;

  logic       ref_in  = 1'b0;
  logic       bias_en = 1'b0;
  logic       vco_en  = 1'b1;
  logic       inj_en  = 1'b1;
  logic       cp_en   = 1'b0;
  logic       hold    = 1'b0;
  logic [2:0] band;
  logic [2:0] trim;
  logic [1:0] p       = 2'b10;
  logic [1:0] icp     = 2'b01;
  logic       ref_clk, fb_clk, up, dn;

  gomlock_model dut (.*);

  real period_ns, step_ns, settle_ns, length_ns, step_at_ns, stop_ns, first_ns, enable_ns;
  real start_near_v, start_zero_v, bias_ns, ready_ns;
  bit  recording = 0;

  initial begin
    real value;

    if (!$value$plusargs("step_s=%f", value))   $fatal(1, "bench: no +step_s");
    step_ns = 1e9 * value;
    if (!$value$plusargs("length_s=%f", value)) $fatal(1, "bench: no +length_s");
    length_ns = 1e9 * value;
    if (!$value$plusargs("settle_s=%f", value)) $fatal(1, "bench: no +settle_s");
    settle_ns = 1e9 * value;
    if (!$value$plusargs("start_near_v=%f", start_near_v)) start_near_v = 0.0;
    if (!$value$plusargs("start_zero_v=%f", start_zero_v)) start_zero_v = 0.0;

    period_ns  = 1e9 / value_of("ref_hz");
    band       = int'(value_of("band_code"));
    trim       = int'(value_of("trim_code"));
    step_at_ns = settle_ns;
    first_ns   = step_at_ns + step_ns + 1e9 * value_of("delay_ref_s");
    enable_ns  = first_ns + 3.0;
    stop_ns    = enable_ns + length_ns + 2 * period_ns;

    // Start in lock: filter at the preset, and the bias timed so that the first fb_clk edge
    // meets a reference edge. The pump is turned on only after that edge, which clears the UP
    // that the detector has held since the first reference edge. Turned on earlier, that UP
    // alone drove the pump out of compliance at the typical and fast corners.
    bias_ns  = 1e9 * value_of("bias_start_s");
    ready_ns = 1e9 * (value_of("delay_ref_s") - value_of("delay_fb_s")) - period_ns;
    while (ready_ns < bias_ns + 1.0)
      ready_ns = ready_ns + period_ns;
    #(ready_ns - bias_ns);
    bias_en = 1'b1;
    dut.xlf.preset(value_of("vctrl_preset_v"));
    wait (dut.ready);
    @(posedge fb_clk);
    #1;
    cp_en = 1'b1;
  end

  // ---------------------------------------------------------------- reference with its step
  initial begin : reference
    real edge_ns;
    #0;
    for (int k = 1; ; k++) begin
      edge_ns = k * period_ns;
      if (edge_ns >= step_at_ns)
        edge_ns = edge_ns + step_ns;
      #(edge_ns - $realtime) ref_in = 1'b1;
      #(period_ns / 2)       ref_in = 1'b0;
    end
  end

  // ---------------------------------------------------------------- step as the transistor run takes it
  // The pump is off across the first stepped edge at ref_clk and on 3 ns after it, and the filter
  // takes any start charge half a period before that edge. The first comparison with the pump on
  // is then the second stepped edge, as in the transistor run.
  initial begin
    #0;
    // The step run is given no lock range, so the ring is held in lock. The loop bench's
    // transistor run counts 24 tank cycles a fb_clk period over the same step.
    if (dut.xpsc.held)
      $display("prescaler held injection-locked");
    else
      $display("prescaler locked between its measured edges");
    #(step_at_ns - period_ns);
    if (!dut.ready || !cp_en)
      $fatal(1, "bench: bias not up or pump off before the step");
    $display("settled_error_s %.6e", dut.phase_error_s);
    $display("settled_vctrl_v %.6f", dut.vctrl);
    #(first_ns - period_ns / 2 - $realtime);
    cp_en = 1'b0;
    dut.xlf.shift(start_near_v, start_zero_v);
    #(enable_ns - $realtime);
    cp_en = 1'b1;
    $display("enable %.12e", `NOW_S);
    recording = 1;
    #(stop_ns - $realtime);
    $display("faults %0d %0d %0d %0d", dut.window_faults, dut.lock_faults, dut.ratio_faults, dut.compliance_faults);
    $display("done");
    $finish;
  end

  always @(posedge ref_clk) if (recording) $display("ref %.12e", `NOW_S);
  always @(posedge fb_clk)  if (recording) $display("fb %.12e", `NOW_S);

endmodule
