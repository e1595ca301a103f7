// ------------------------------------------------------------------
// rnm_params.sv: parameter file of the real-number model
// ------------------------------------------------------------------

`timescale 1ns/1fs

// Simulation time in seconds, in the units of the module that uses it
`define NOW_S ($realtime * 1e-9)

package rnm_params;

  string names[$];
  real   values[$];
  bit    loaded = 0;

  // The file holds one "name value" pair a line, written by the bench from the characterisation
  // at its corner. It is read once, on the first lookup, from the +params=FILE plusarg.
  function automatic void load();
    string  path;
    string  name;
    real    value;
    integer file;
    integer count;

    if (loaded) return;
    loaded = 1;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no +params=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2)
        $fatal(1, "model: unreadable line in %s after %0d values", path, names.size());
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(file);
  endfunction

  function automatic bit has(string name);
    load();
    foreach (names[i])
      if (names[i] == name) return 1;
    return 0;
  endfunction

  function automatic real value_of(string name);
    load();
    foreach (names[i])
      if (names[i] == name) return values[i];
    $fatal(1, "model: parameter %s missing from the parameter file", name);
    return 0.0;
  endfunction

  // Indexed entries are written as name_index, and name_j_k for a table
  function automatic real item(string name, int index);
    return value_of($sformatf("%s_%0d", name, index));
  endfunction

  function automatic real entry(string name, int row, int column);
    return value_of($sformatf("%s_%0d_%0d", name, row, column));
  endfunction

  // ---------------------------------------------------------------- temperature points
  localparam int TEMPS = 3;

  int  point_count = 0;
  real point_c[TEMPS];

  function automatic void load_points();
    if (point_count > 0) return;
    point_count = int'(value_of("temp_points"));
    if (point_count < 1 || point_count > TEMPS)
      $fatal(1, "model: %0d temperature points, 1 to %0d allowed", point_count, TEMPS);
    for (int j = 0; j < point_count; j++)
      point_c[j] = item("temp", j);
  endfunction

  // Place of t among the points: the index of the point at or below it plus its share of the way
  // to the next one. Outside the points the end point holds.
  function automatic real place(real t);
    int j;
    load_points();
    if (point_count == 1 || t <= point_c[0]) return 0.0;
    if (t >= point_c[point_count - 1]) return point_count - 1;
    j = 0;
    while (t > point_c[j + 1])
      j++;
    return j + (t - point_c[j]) / (point_c[j + 1] - point_c[j]);
  endfunction

  function automatic int below(real where);
    return int'($floor(where));
  endfunction

  function automatic int above(real where);
    return below(where) + 1 < point_count ? below(where) + 1 : below(where);
  endfunction

  function automatic real blend(real low, real high, real where);
    return low + (high - low) * (where - $floor(where));
  endfunction

endpackage
