// ------------------------------------------------------------------
// cp.sv: charge pump with hold and current code
// ------------------------------------------------------------------

`timescale 1ns/1fs

module cp (
  input  logic       up,
  input  logic       dn,
  input  logic       cp_en,
  input  logic       hold,
  input  logic       ready,
  input  logic [1:0] icp,
  input  real        vout,
  input  real        temperature_c,
  output real        current_a,
  output int         compliance_faults
);
  import rnm_params::*;

  real up_a;
  real dn_a;
  real offset_a;
  real vdd;
  real headroom;

  real up_at[TEMPS];
  real dn_at[TEMPS];
  real offset_at[TEMPS];

  initial begin
    current_a         = 0.0;
    compliance_faults = 0;
    load_points();
    for (int j = 0; j < point_count; j++) begin
      up_at[j]     = item("icp_up_a", j);
      dn_at[j]     = item("icp_dn_a", j);
      offset_at[j] = item("icp_offset_a", j);
    end
    vdd      = value_of("vdd");
    headroom = value_of("pump_headroom_v");

    // Each temperature point carries the currents characterised there
    forever begin
      follow(temperature_c);
      @(temperature_c);
    end
  end

  function automatic void follow(real t);
    real where;
    where    = place(t);
    up_a     = blend(up_at[below(where)], up_at[above(where)], where);
    dn_a     = blend(dn_at[below(where)], dn_at[above(where)], where);
    offset_a = blend(offset_at[below(where)], offset_at[above(where)], where);
  endfunction

  // Charge per comparison is up_a or dn_a times the phase error, each measured on its own side,
  // plus the charge that the pump gives at zero error, spread as offset_a over the period.
  // While both pulses are high the two sources cancel, so the overlap adds no charge.
  // Codes 0 to 3 give 0.75 to 1.5 of the current at code 1, where it was measured.
  always @(up or dn or cp_en or hold or ready or icp or up_a or dn_a or offset_a)
    if (cp_en && !hold && ready)
      current_a = offset_a + (up == dn ? 0.0 : (3.0 + icp) / 4.0 * (up ? up_a : -dn_a));
    else
      current_a = 0.0;

  // Compliance
  always @(posedge up or posedge dn)
    if (cp_en && !hold && ready)
      assert (vout >= headroom && vout <= vdd - headroom)
      else begin
        if (compliance_faults == 0)
          $warning("model: pump out of compliance, output at %.3f V", vout);
        compliance_faults++;
      end

endmodule
