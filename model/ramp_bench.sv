// ------------------------------------------------------------------
// ramp_bench.sv: start-up with the logic, then a temperature ramp
// ------------------------------------------------------------------

`timescale 1ns/1fs

module ramp_bench;
  import rnm_params::*;

  logic       ref_in = 1'b0;
  logic       rst_n;
  logic       ref_clk, fb_clk, up, dn;
  logic       bias_en, vco_en, inj_en, cp_en, hold;
  logic [2:0] band, trim;
  logic [1:0] p, icp;
  logic       lock, lol, trim_error;
  logic [7:0] reg_rdata;

  gomlock_ctrl ctrl (
    .ref_clk(ref_clk), .rst_n(rst_n), .fb_clk(fb_clk), .up(up), .dn(dn),
    .reg_we(1'b0), .reg_addr(3'd0), .reg_wdata(8'd0), .reg_rdata(reg_rdata),
    .bias_en(bias_en), .vco_en(vco_en), .inj_en(inj_en), .cp_en(cp_en), .hold(hold),
    .band(band), .trim(trim), .p(p), .icp(icp), .lock(lock), .lol(lol), .trim_error(trim_error));

  gomlock_model dut (
    .ref_in(ref_in), .bias_en(bias_en), .vco_en(vco_en), .inj_en(inj_en), .cp_en(cp_en), .hold(hold),
    .band(band), .trim(trim), .p(p), .icp(icp), .ref_clk(ref_clk), .fb_clk(fb_clk), .up(up), .dn(dn));

  // Temperature is stepped this often; 0.0165 C a step over a 1 ms ramp of 165 C
  localparam int RAMP_STEPS = 10000;

  real period_ns, start_c, end_c, ramp_ns, lock_limit_ns, bound_ns;
  real peak_error, vctrl_low, vctrl_high;
  bit  checking = 0;
  bit  bad      = 0;
  int  losses   = 0;

  // Faults while checking, in the order of the faults line (window, lock, ratio, compliance)
  int  ramp_faults[4] = '{0, 0, 0, 0};
  real fault_ns       = -1e30;

  // ---------------------------------------------------------------- reference, 50 ohm source outside
  initial begin
    period_ns = 1e9 / value_of("ref_hz");
    forever begin
      #(period_ns / 2) ref_in = 1'b1;
      #(period_ns / 2) ref_in = 1'b0;
    end
  end

  // ---------------------------------------------------------------- simulated-time bound
  // Start-up and the ramp end by themselves well inside this, so reaching it is a failure
  initial begin
    #1;
    bound_ns = 20.0 + lock_limit_ns + ramp_ns + 20 * period_ns + 1e3;
    #(bound_ns - $realtime);
    $display("bound_reached %.6e", `NOW_S);
    $finish;
  end

  // ---------------------------------------------------------------- sequence
  initial begin
    real value;

    if (!$value$plusargs("start_c=%f", start_c))       $fatal(1, "bench: no +start_c");
    if (!$value$plusargs("end_c=%f", end_c))           $fatal(1, "bench: no +end_c");
    if (!$value$plusargs("ramp_s=%f", value))          $fatal(1, "bench: no +ramp_s");
    ramp_ns = 1e9 * value;
    if (!$value$plusargs("lock_limit_s=%f", value))    $fatal(1, "bench: no +lock_limit_s");
    lock_limit_ns = 1e9 * value;

    // The reset must fall from unknown, so that the logic's asynchronous resets see an edge
    rst_n = 1'b0;
    #1;
    if (dut.xpsc.held)
      $fatal(1, "bench: the ramp needs the prescaler's lock edges, not a held lock");
    dut.temperature_c = start_c;
    #19;
    rst_n = 1'b1;

    // start-up
    fork : start_up
      wait (lock);
      #(lock_limit_ns);
    join_any
    disable start_up;

    $display("start_trim_error %0d", trim_error);
    if (!lock) begin
      $display("locked 0");
      $display("faults %0d %0d %0d %0d", dut.window_faults, dut.lock_faults, dut.ratio_faults, dut.compliance_faults);
      $display("ramp_faults 0 0 0 0");
      $display("done");
      $finish;
    end
    $display("locked 1");
    $display("lock_time_s %.6e", `NOW_S);
    $display("band_code %0d", band);
    $display("trim_code %0d", trim);
    $display("icp_code %0d", icp);
    $display("vctrl_start_v %.6f", dut.vctrl);

    // ramp with the codes as the logic left them
    peak_error = 0.0;
    vctrl_low  = dut.vctrl;
    vctrl_high = dut.vctrl;
    checking   = 1;
    for (int k = 1; k <= RAMP_STEPS; k++) begin
      #(ramp_ns / RAMP_STEPS);
      dut.temperature_c = start_c + (end_c - start_c) * k / RAMP_STEPS;
    end
    #(10 * period_ns);
    checking = 0;

    $display("vctrl_end_v %.6f", dut.vctrl);
    $display("vctrl_low_v %.6f", vctrl_low);
    $display("vctrl_high_v %.6f", vctrl_high);
    $display("peak_error_s %.6e", peak_error);
    $display("band_end %0d", band);
    $display("trim_end %0d", trim);
    $display("lol %0d", lol);
    $display("faults %0d %0d %0d %0d", dut.window_faults, dut.lock_faults, dut.ratio_faults, dut.compliance_faults);
    $display("ramp_faults %0d %0d %0d %0d", ramp_faults[0], ramp_faults[1], ramp_faults[2], ramp_faults[3]);
    $display("losses %0d", losses);
    $display("done");
    $finish;
  end

  // ---------------------------------------------------------------- model faults in the ramp
  function automatic string fault_text(input int kind);
    case (kind)
      0:       return $sformatf("vctrl %.3f V outside the tuning window", dut.vctrl);
      1:       return "prescaler unlocked";
      2:       return $sformatf("divide ratio %0d", 4 * dut.ratio);
      default: return $sformatf("pump out of compliance at %.3f V", dut.vpump);
    endcase
  endfunction

  task automatic ramp_fault(input int kind);
    if (!checking) return;
    if (ramp_faults[kind] == 0)
      $display("ramp fault at %.3f us: %s", $realtime / 1e3, fault_text(kind));
    ramp_faults[kind]++;
    fault_ns = $realtime;
  endtask

  always @(dut.window_faults)     ramp_fault(0);
  always @(dut.lock_faults)       ramp_fault(1);
  always @(dut.ratio_faults)      ramp_fault(2);
  always @(dut.compliance_faults) ramp_fault(3);

  // ---------------------------------------------------------------- loss count
  // A loss is the start of a stretch with the phase error beyond half a reference period, the
  // prescaler out of lock, or a model assertion within the last two reference periods, all from the
  // model's own state.
  function automatic bit out_of_lock();
    return dut.phase_error_s > 0.5e-9 * period_ns || dut.phase_error_s < -0.5e-9 * period_ns
           || !dut.prescaler_locked || $realtime - fault_ns < 2 * period_ns;
  endfunction

  always @(dut.phase_error_s or dut.prescaler_locked or checking or fault_ns)
    if (checking) begin
      if (dut.phase_error_s > peak_error)  peak_error = dut.phase_error_s;
      if (-dut.phase_error_s > peak_error) peak_error = -dut.phase_error_s;
      if (out_of_lock() && !bad) begin
        bad = 1;
        losses++;
      end else if (!out_of_lock())
        bad = 0;
    end

  always @(dut.vctrl)
    if (checking) begin
      if (dut.vctrl < vctrl_low)  vctrl_low  = dut.vctrl;
      if (dut.vctrl > vctrl_high) vctrl_high = dut.vctrl;
    end

endmodule
