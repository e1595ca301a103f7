// ------------------------------------------------------------------
// prescaler_pull_bench.sv: prescaler output against injection
// ------------------------------------------------------------------

`timescale 1ns/1fs

module prescaler_pull_bench;
  real  vco_hz = 0.0;
  real  temperature_c = 27.0;
  logic ready = 1'b1;
  logic [2:0] trim = 3'd4;
  real  out_hz;
  logic locked;
  real  tank_hz;
  string path;
  integer file;

  prescaler dut (.vco_hz(vco_hz), .temperature_c(temperature_c), .inj_en(1'b1), .vco_en(1'b1),
                 .ready(ready), .trim(trim), .out_hz(out_hz), .locked(locked));

  initial begin
    if ($value$plusargs("temperature_c=%f", tank_hz)) temperature_c = tank_hz;
    if (!$value$plusargs("tanks=%s", path)) $fatal(1, "bench: no +tanks=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "bench: cannot open %s", path);
    while ($fscanf(file, "%f\n", tank_hz) == 1) begin
      #1 vco_hz = tank_hz;
      #1 $display("point %.12e %.12e %0d", tank_hz, out_hz, locked);
    end
    $display("done");
    $finish;
  end
endmodule
