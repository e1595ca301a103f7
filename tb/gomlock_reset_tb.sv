// ------------------------------------------------------------------
// gomlock_reset_tb.sv: unknown outputs of gomlock_ctrl after reset
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module gomlock_reset_tb;

  localparam real REF_HALF = 5.0;
  localparam real FB_HALF  = 5.13;
  localparam int  CYCLES   = 4000;

  logic       ref_clk = 1'b0;
  logic       fb_clk  = 1'b0;
  logic       fb_run  = 1'b0;
  logic       rst_n;
  logic       up      = 1'b0;
  logic       dn      = 1'b0;
  logic       reg_we  = 1'b0;
  logic [2:0] reg_addr  = 3'd0;
  logic [7:0] reg_wdata = 8'h00;

  logic [7:0] reg_rdata;
  logic       bias_en, vco_en, inj_en, cp_en, hold;
  logic [2:0] band, trim;
  logic [1:0] p, icp;
  logic       lock, lol, trim_error;

  gomlock_ctrl dut (.*);

  always #(REF_HALF) ref_clk = !ref_clk;
  always #(FB_HALF)  fb_clk  = fb_run ? !fb_clk : fb_clk;

  // ================================================================ output check

  localparam int OUTPUTS = 16;

  string names [OUTPUTS] = '{"reg_rdata", "bias_en", "vco_en", "inj_en", "cp_en", "hold", "band",
                             "trim", "p", "icp", "lock", "lol", "trim_error", "reg_rdata_all",
                             "trim_readback", "status"};
  bit    seen  [OUTPUTS];
  int    checks = 0;

  task automatic look(input int index, input logic [7:0] value);
    if ($isunknown(value) && !seen[index]) begin
      seen[index] = 1'b1;
      $display("unknown %s = %b at %.1f ns", names[index], value, $realtime);
    end
  endtask

  task automatic check_outputs();
    checks++;
    look(0,  reg_rdata);
    look(1,  bias_en);
    look(2,  vco_en);
    look(3,  inj_en);
    look(4,  cp_en);
    look(5,  hold);
    look(6,  band);
    look(7,  trim);
    look(8,  p);
    look(9,  icp);
    look(10, lock);
    look(11, lol);
    look(12, trim_error);
  endtask

  // every register address, read back through the combinational port
  task automatic check_registers();
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #0.1;
      look(13, reg_rdata);
      if (address == 1) look(14, reg_rdata);
      if (address == 3) look(15, reg_rdata);
    end
    reg_addr = 3'd0;
  endtask

  // ================================================================ sequence

  initial begin
    int unknown;

    // reset from power-up, fb_clk stopped; rst_n starts unknown so that
    // its fall is an edge, as the pin's is in silicon
    #(0.4) rst_n = 1'b0;
    #(1.9);
    check_outputs();
    check_registers();
    repeat (5) @(posedge ref_clk);
    #(1.7) rst_n = 1'b1;

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(negedge ref_clk);
      check_outputs();
      if (cycle % 500 == 0) check_registers();
      if (cycle == 300) fb_run = 1'b1;
    end

    // reset again between clock edges while fb_clk runs
    #(3.1) rst_n = 1'b0;
    #(0.5);
    check_outputs();
    check_registers();
    repeat (3) @(posedge ref_clk);
    #(2.9) rst_n = 1'b1;

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(negedge ref_clk);
      check_outputs();
      if (cycle % 500 == 0) check_registers();
    end

    unknown = 0;
    foreach (seen[index]) unknown += seen[index];
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    if (unknown != 0) $fatal(1, "unknown outputs after reset");
    $finish;
  end

endmodule
