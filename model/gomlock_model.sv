// ------------------------------------------------------------------
// gomlock_model.sv: real-number model of the analog top
// ------------------------------------------------------------------

`timescale 1ns/1fs

module gomlock_model (
  input  logic       ref_in,
  input  logic       bias_en,
  input  logic       vco_en,
  input  logic       inj_en,
  input  logic       cp_en,
  input  logic       hold,
  input  logic [2:0] band,
  input  logic [2:0] trim,
  input  logic [1:0] p,
  input  logic [1:0] icp,
  output logic       ref_clk,
  output logic       fb_clk,
  output logic       up,
  output logic       dn
);
  import rnm_params::*;

  // ---------------------------------------------------------------- state a bench may read or set
  real  temperature_c;
  real  vctrl;
  real  phase_error_s;
  logic prescaler_locked;

  // ---------------------------------------------------------------- internal nets
  logic ready;
  real  pump_a;
  real  vpump;
  real  vco_hz;
  real  divider_hz;
  int   ratio;
  int   compliance_faults;

  real  vdd;
  real  window_low;
  real  window_high;
  int   n_div;
  int   window_faults;
  int   lock_faults;
  int   ratio_faults;

  initial begin
    temperature_c = value_of("temperature_c");
    vdd           = value_of("vdd");
    window_low    = value_of("window_margin_v");
    window_high   = vdd - window_low;
    n_div         = int'(value_of("n_div"));
    window_faults = 0;
    lock_faults   = 0;
    ratio_faults  = 0;
  end

  // ---------------------------------------------------------------- blocks
  bias        xbias (.bias_en(bias_en), .ready(ready));

  ref_buf     xref  (.ref_in(ref_in), .temperature_c(temperature_c), .ref_clk(ref_clk));

  pfd         xpfd  (.ref_clk(ref_clk), .fb_clk(fb_clk), .up(up), .dn(dn), .phase_error_s(phase_error_s));

  cp          xcp   (.up(up), .dn(dn), .cp_en(cp_en), .hold(hold), .ready(ready), .icp(icp), .vout(vpump),
                     .temperature_c(temperature_c), .current_a(pump_a), .compliance_faults(compliance_faults));

  loop_filter xlf   (.current_a(pump_a), .hold(hold), .temperature_c(temperature_c), .vctrl(vctrl), .vpump(vpump));

  vco         xvco  (.vctrl(vctrl), .temperature_c(temperature_c), .band(band), .vco_en(vco_en), .ready(ready),
                     .freq_hz(vco_hz));

  prescaler   xpsc  (.vco_hz(vco_hz), .temperature_c(temperature_c), .inj_en(inj_en), .vco_en(vco_en),
                     .ready(ready), .trim(trim), .out_hz(divider_hz), .locked(prescaler_locked));

  mmd         xmmd  (.in_hz(divider_hz), .p(p), .temperature_c(temperature_c), .fb_clk(fb_clk), .ratio(ratio));

  // ---------------------------------------------------------------- assertions while the loop is closed
  // The lock and ratio checks also run at every reference edge, so that a state which began
  // before a bench started to look is still counted while it lasts.
  wire closed = cp_en && !hold && ready;

  always @(vctrl)
    if (closed)
      assert (vctrl >= window_low && vctrl <= window_high)
      else begin
        if (window_faults == 0)
          $warning("model: vctrl %.3f V outside the tuning window", vctrl);
        window_faults++;
      end

  always @(prescaler_locked or closed or posedge ref_clk)
    if (closed && vco_en && inj_en)
      assert (prescaler_locked)
      else begin
        if (lock_faults == 0)
          $warning("model: prescaler unlocked at %.1f MHz from the tank", vco_hz / 4e6);
        lock_faults++;
      end

  always @(ratio or closed or posedge ref_clk)
    if (closed)
      assert (4 * ratio == n_div)
      else begin
        if (ratio_faults == 0)
          $warning("model: divide ratio %0d with the loop closed, %0d expected", 4 * ratio, n_div);
        ratio_faults++;
      end

endmodule
