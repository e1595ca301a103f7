// ------------------------------------------------------------------
// prescaler.sv: injection-locked divide-by-4 ring
// ------------------------------------------------------------------

`timescale 1ns/1fs

// Free-running, the ring runs at six times the trim count's fb_clk rate for its code. Injected,
// it follows the tank at a quarter of it between the lock range's edges, which the prescaler's
// own characterisation gives at the tank for the coldest and hottest temperature points and for
// any point between that carries them. Outside the range it is
// pulled toward the tank's quarter by Adler's beat relation about the range's centre, so its
// mean frequency stays between that quarter and the centre. With psc_held_locked in the
// parameter file, which then carries no edges, the ring follows the tank whenever it is injected.
module prescaler (
  input  real        vco_hz,
  input  real        temperature_c,
  input  logic       inj_en,
  input  logic       vco_en,
  input  logic       ready,
  input  logic [2:0] trim,
  output real        out_hz,
  output logic       locked
);
  import rnm_params::*;

  localparam int FREE = 0;
  localparam int LOW  = 1;
  localparam int HIGH = 2;

  int  temps;
  real temp_c[TEMPS];
  real trim_f[TEMPS][8];
  real trim_ratio;
  bit  held;

  // Points that carry lock edges, by their index among the temperature points
  int  edge_count;
  int  edge_point[TEMPS];
  real lock_low[TEMPS];
  real lock_high[TEMPS];
  int  lock_code[TEMPS];
  real edge_low;
  real edge_high;

  initial begin
    temps = int'(value_of("temp_points"));
    held  = has("psc_held_locked") && value_of("psc_held_locked") != 0.0;
    edge_count = 0;
    for (int j = 0; j < temps; j++) begin
      temp_c[j] = item("temp", j);
      for (int c = 0; c < 8; c++)
        trim_f[j][c] = entry("trim_rate", j, c);
      if (held) begin
        if (has($sformatf("psc_lock_low_%0d", j)))
          $fatal(1, "model: prescaler held in lock and given lock edges at point %0d", j);
        continue;
      end
      if (!has($sformatf("psc_lock_low_%0d", j))) begin
        if (j == 0 || j == temps - 1)
          $fatal(1, "model: no prescaler lock edges at end point %0d", j);
        continue;
      end
      edge_point[edge_count] = j;
      lock_low[edge_count]   = item("psc_lock_low", j);
      lock_high[edge_count]  = item("psc_lock_high", j);
      lock_code[edge_count]  = int'(item("psc_lock_code", j));
      if (!(lock_low[edge_count] > 0.0 && lock_high[edge_count] > lock_low[edge_count]))
        $fatal(1, "model: prescaler lock range %.6g to %.6g Hz at point %0d", lock_low[edge_count],
               lock_high[edge_count], j);
      edge_count++;
    end
    trim_ratio = value_of("trim_ratio");
    out_hz = 0.0;
    locked = 1'b0;

    // The edges are read again only when the code or the temperature moves, not at every step of
    // the tank, which took a quarter of a ramp's CPU time
    forever begin
      if (!held) begin
        edge_low  = across(LOW, trim, temperature_c);
        edge_high = across(HIGH, trim, temperature_c);
      end
      @(temperature_c or trim);
    end
  end

  // The edges were measured in one trim code. Another code moves them by the ratio of the two
  // codes' measured free-running rates at that point.
  function automatic real at_point(int which, int k, int code);
    int j;
    case (which)
      FREE:    return trim_ratio * trim_f[k][code];
      LOW:     begin j = edge_point[k]; return lock_low[k] * trim_f[j][code] / trim_f[j][lock_code[k]]; end
      default: begin j = edge_point[k]; return lock_high[k] * trim_f[j][code] / trim_f[j][lock_code[k]]; end
    endcase
  endfunction

  // FREE runs over every temperature point, LOW and HIGH over the points with edges
  function automatic real point_temp(int which, int k);
    return which == FREE ? temp_c[k] : temp_c[edge_point[k]];
  endfunction

  function automatic real across(int which, int code, real t);
    int k, count;
    real low, high;
    count = which == FREE ? temps : edge_count;
    if (count == 1 || t <= point_temp(which, 0))
      return at_point(which, 0, code);
    if (t >= point_temp(which, count - 1))
      return at_point(which, count - 1, code);
    k = 0;
    while (t > point_temp(which, k + 1))
      k++;
    low  = at_point(which, k, code);
    high = at_point(which, k + 1, code);
    return low + (high - low) * (t - point_temp(which, k)) / (point_temp(which, k + 1) - point_temp(which, k));
  endfunction

  function automatic real free_running(int code, real t);
    return across(FREE, code, t);
  endfunction

  always @(vco_hz or temperature_c or inj_en or vco_en or ready or trim or edge_low or edge_high) begin
    real centre, half, offset;
    bit  injected;
    injected = vco_en && inj_en && vco_hz > 0.0;
    if (held)
      locked = ready && injected;
    else begin
      centre = (edge_low + edge_high) / 8.0;
      half   = (edge_high - edge_low) / 8.0;
      offset = vco_hz / 4.0 - centre;
      locked = ready && injected && vco_hz >= edge_low && vco_hz <= edge_high;
    end

    if (!ready)
      out_hz = 0.0;
    else if (locked)
      out_hz = vco_hz / 4.0;
    else if (injected)
      out_hz = vco_hz / 4.0 - (offset > 0.0 ? 1.0 : -1.0) * $sqrt(offset * offset - half * half);
    else
      out_hz = free_running(trim, temperature_c);
  end

endmodule
