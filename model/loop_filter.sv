// ------------------------------------------------------------------
// loop_filter.sv: third-order passive filter, nodal integration
// ------------------------------------------------------------------

`timescale 1ns/1fs

// Nodes: pump output v1 with C2 to ground, zero node vz (R1 from v1, C1 to ground) and vctrl v3
// (R3 from v1, C3 plus the VCO's own load to ground). In hold the pump output is tied to VDD/2
// through the divider's Thevenin resistance.
module loop_filter (
  input  real  current_a,
  input  logic hold,
  input  real  temperature_c,
  output real  vctrl,
  output real  vpump
);
  import rnm_params::*;

  // ---------------------------------------------------------------- elements
  real r1, c1, c2, r3, c3, r_hold, vdd;

  // ---------------------------------------------------------------- state
  real v1, vz, v3;
  real pump, hold_g;
  real last, step;
  bit  changed;

  // The step's end is a delayed write of its own number, not a forked delay: Icarus keeps about
  // 3 kB of every fork that a disable ends, which grew a 1 ms ramp to 10 GB.
  int  ticket = 0;
  int  due    = 0;

  // The first step after an input change is backward Euler, so that the stiff R3 pole starts
  // settled; trapezoidal steps would carry its error on as a ringing of alternate sign.
  localparam real STEP_MIN  = 10e-12;
  localparam real STEP_MAX  = 1e-9;
  localparam real STEP_IDLE = 4e-9;
  localparam real QUIET_V   = 10e-6;

  real r1_at[TEMPS], c1_at[TEMPS], c2_at[TEMPS], r3_at[TEMPS], c3_at[TEMPS];

  initial begin
    load_points();
    for (int j = 0; j < point_count; j++) begin
      r1_at[j] = item("r1_ohm", j);
      c1_at[j] = item("c1_f", j);
      c2_at[j] = item("c2_f", j);
      r3_at[j] = item("r3_ohm", j);
      c3_at[j] = item("c3_f", j) + item("vctrl_load_f", j);
    end
    r_hold = value_of("hold_ohm");
    vdd    = value_of("vdd");

    v1 = vdd / 2;  vz = vdd / 2;  v3 = vdd / 2;
    pump   = 0.0;
    hold_g = 0.0;
    last   = 0.0;
    step   = STEP_MIN;
    publish();

    forever begin
      follow(temperature_c);
      @(temperature_c);
    end
  end

  // The elements and the VCO's load move with temperature between steps; the node voltages are
  // kept across the change
  function automatic void follow(real t);
    real where;
    where = place(t);
    r1 = blend(r1_at[below(where)], r1_at[above(where)], where);
    c1 = blend(c1_at[below(where)], c1_at[above(where)], where);
    c2 = blend(c2_at[below(where)], c2_at[above(where)], where);
    r3 = blend(r3_at[below(where)], r3_at[above(where)], where);
    c3 = blend(c3_at[below(where)], c3_at[above(where)], where);
  endfunction

  function automatic void publish();
    vctrl = v3;
    vpump = v1;
  endfunction

  function automatic real clamp(real v);
    return v < 0.0 ? 0.0 : (v > vdd ? vdd : v);
  endfunction

  // One step of length h with the present inputs: trapezoidal, or backward Euler when euler is set.
  // vz and v3 hang only on v1, so the 3x3 system is solved by eliminating them.
  function automatic void advance(real h, bit euler);
    real g1, g3, a1, a2, a3, k, drive;
    real r_1, r_z, r_3, nv1;

    if (h <= 0.0) return;
    g1 = 1.0 / r1;
    g3 = 1.0 / r3;
    k  = euler ? 1.0 : 2.0;
    a1 = k * c1 / h;
    a2 = k * c2 / h;
    a3 = k * c3 / h;
    drive = pump + hold_g * vdd / 2;

    if (euler) begin
      r_1 = a2 * v1 + drive;
      r_z = a1 * vz;
      r_3 = a3 * v3;
    end else begin
      r_1 = (a2 - g1 - g3 - hold_g) * v1 + g1 * vz + g3 * v3 + 2.0 * drive;
      r_z = (a1 - g1) * vz + g1 * v1;
      r_3 = (a3 - g3) * v3 + g3 * v1;
    end

    nv1 = (r_1 + g1 * r_z / (a1 + g1) + g3 * r_3 / (a3 + g3))
        / (a2 + g1 + g3 + hold_g - g1 * g1 / (a1 + g1) - g3 * g3 / (a3 + g3));
    vz = clamp((r_z + g1 * nv1) / (a1 + g1));
    v3 = clamp((r_3 + g3 * nv1) / (a3 + g3));
    v1 = clamp(nv1);
  endfunction

  // Every node at one voltage, for a bench that starts in lock
  task automatic preset(real volts);
    advance(`NOW_S - last, 0);
    last = `NOW_S;
    v1 = volts;  vz = volts;  v3 = volts;
    publish();
  endtask

  // Charge moved onto the filter at once: near_v on the pump and vctrl nodes, zero_v on C1
  task automatic shift(real near_v, real zero_v);
    advance(`NOW_S - last, 0);
    last = `NOW_S;
    v1 = clamp(v1 + near_v);  vz = clamp(vz + zero_v);  v3 = clamp(v3 + near_v);
    publish();
  endtask

  // ---------------------------------------------------------------- stepping
  initial begin : stepping
    real  now, previous, seen_a;
    logic seen_hold;
    bit   euler;

    euler = 1;
    #0;
    forever begin
      changed   = 0;
      seen_a    = current_a;
      seen_hold = hold;
      ticket    = ticket + 1;
      due      <= #(step * 1e9) ticket;
      while (!changed && due != ticket) begin
        @(current_a or hold or due);
        changed = current_a != seen_a || hold !== seen_hold;
      end

      now    = `NOW_S;
      previous = v3;
      advance(now - last, euler);
      last = now;

      if (changed) begin
        pump   = current_a;
        hold_g = hold ? 1.0 / r_hold : 0.0;
        step   = STEP_MIN;
        euler  = 1;
      end else begin
        euler = 0;
        step  = step * 2.0;
        // A steady pump current alone, such as the offset at zero error, does not hold the step
        // at STEP_MAX, since vctrl then moves by under QUIET_V a step. It cut a locked ramp's
        // filter steps by a sixth and its CPU time by about 30 %.
        if (step > STEP_MAX && (hold_g != 0.0 || (v3 - previous) > QUIET_V || (previous - v3) > QUIET_V))
          step = STEP_MAX;
        if (step > STEP_IDLE)
          step = STEP_IDLE;
      end
      publish();
    end
  end

endmodule
