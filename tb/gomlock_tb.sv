// ------------------------------------------------------------------
// gomlock_tb.sv: gomlock_ctrl closed around the real-number model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module gomlock_tb;

  // ================================================================ constants

  localparam real LOCK_BUDGET_US = 90.0;   // BIAS 1, TRIM 31, BAND 43, CLOSE 15
  localparam real LOSS_BUDGET_US = 6.0;    // two short windows and the return
  localparam real HALT_BUDGET_US = 250.0;  // four attempts from the hold
  localparam real PHASE_LOCK_NS  = 0.1;
  localparam int  SEARCH_WINDOW  = 512;

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_TRIM   = 3'd1;
  localparam logic [2:0] ADDR_BAND   = 3'd2;
  localparam logic [2:0] ADDR_STATUS = 3'd3;
  localparam logic [2:0] ADDR_COUNT0 = 3'd4;
  localparam logic [2:0] ADDR_COUNT1 = 3'd5;
  localparam logic [2:0] ADDR_DIV    = 3'd6;
  localparam logic [2:0] ADDR_ICP    = 3'd7;

  localparam logic [7:0] CTRL_ENABLE      = 8'h01;
  localparam logic [7:0] CTRL_RESTART     = 8'h02;
  localparam logic [7:0] CTRL_MANUAL_TRIM = 8'h04;
  localparam logic [7:0] CTRL_MANUAL_BAND = 8'h08;
  localparam logic [7:0] CTRL_LOL_CLEAR   = 8'h10;

  localparam int SEARCH_CHOSEN = 1;

  localparam int IDLE   = 0;
  localparam int BIAS   = 1;
  localparam int TRIM   = 2;
  localparam int BAND   = 3;
  localparam int CLOSE  = 4;
  localparam int LOCKED = 5;
  localparam int HALT   = 6;

  // ================================================================ nets

  logic       ref_in = 1'b0;
  logic       rst_n;
  logic       reg_we    = 1'b0;
  logic [2:0] reg_addr  = 3'd0;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;

  logic       ref_clk, fb_clk, up, dn;
  logic       bias_en, vco_en, inj_en, cp_en, hold;
  logic [2:0] band, trim;
  logic [1:0] p, icp;
  logic       lock, lol, trim_error;

  gomlock_ctrl ctrl (
    .ref_clk (ref_clk), .rst_n (rst_n), .fb_clk (fb_clk), .up (up), .dn (dn),
    .reg_we (reg_we), .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_rdata (reg_rdata),
    .bias_en (bias_en), .vco_en (vco_en), .inj_en (inj_en), .cp_en (cp_en), .hold (hold),
    .band (band), .trim (trim), .p (p), .icp (icp),
    .lock (lock), .lol (lol), .trim_error (trim_error)
  );

  gomlock_model model (
    .ref_in (ref_in), .bias_en (bias_en), .vco_en (vco_en), .inj_en (inj_en), .cp_en (cp_en),
    .hold (hold), .band (band), .trim (trim), .p (p), .icp (icp),
    .ref_clk (ref_clk), .fb_clk (fb_clk), .up (up), .dn (dn)
  );

  // ================================================================ reference

  real ref_hz    = 100e6;
  real drift_hz  = 0.0;    // per microsecond

  always #(0.5e9 / ref_hz) ref_in = !ref_in;

  always #1000.0 ref_hz = ref_hz + drift_hz;

  // ================================================================ checks

  string case_name;
  int    checks   = 0;
  int    failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("fail %s: %s at %.3f us", case_name, what, $realtime / 1e3);
    end
  endtask

  function automatic real now_us();
    return $realtime / 1e3;
  endfunction

  // ================================================================ observers

  bit   visited [8];
  int   band_sar = -1;
  int   trim_sar = -1;
  real  locked_at_us = -1.0;
  int   hold_returns = 0;
  logic hold_last = 1'b0;
  bit   trim_moved = 1'b0;
  bit   band_moved = 1'b0;
  logic [2:0] trim_held;
  logic [2:0] band_held;

  task automatic clear_observers();
    foreach (visited[index]) visited[index] = 1'b0;
    band_sar     = -1;
    trim_sar     = -1;
    locked_at_us = -1.0;
    hold_returns = 0;
  endtask

  always @(posedge ref_clk) begin
    visited[ctrl.state] = 1'b1;
    if (ctrl.step == SEARCH_CHOSEN && ctrl.state == TRIM && trim_sar < 0) trim_sar = ctrl.search_code;
    if (ctrl.step == SEARCH_CHOSEN && ctrl.state == BAND && band_sar < 0) band_sar = ctrl.search_code;
    if (lock && locked_at_us < 0.0) locked_at_us = now_us();
    if (trim !== trim_held) trim_moved = 1'b1;
    if (band !== band_held) band_moved = 1'b1;
    if (hold && !hold_last && ctrl.state == CLOSE) hold_returns++;
    hold_last = hold;
  end

  task automatic watch_codes();
    trim_held  = trim;
    band_held  = band;
    trim_moved = 1'b0;
    band_moved = 1'b0;
  endtask

  // A lock flag that stays high while the model is out of lock is a miss
  real  model_lost_at_us = -1.0;
  bit   watch_loss = 1'b0;
  bit   late_loss  = 1'b0;

  always @(posedge ref_clk) begin
    if (watch_loss) begin
      if (model_out_of_lock()) begin
        if (model_lost_at_us < 0.0) model_lost_at_us = now_us();
        if (lock && now_us() - model_lost_at_us > LOSS_BUDGET_US) late_loss = 1'b1;
      end else begin
        model_lost_at_us = -1.0;
      end
    end
  end

  function automatic bit model_out_of_lock();
    real error;
    error = model.phase_error_s < 0.0 ? -model.phase_error_s : model.phase_error_s;
    return !model.prescaler_locked || error > 0.5 / ref_hz;
  endfunction

  // ================================================================ model faults

  // A case expects lock from its first lock until it disturbs the loop, and a model fault in
  // that stretch fails the case. Faults outside it are counted and printed only. The stretch
  // ends at a stopped fb_clk (fb_stop_locked, lol_clear), a reference drift or step (drift), a
  // temperature step (stored_trim), a restart, a cleared enable or a write of TRIM, BAND, DIV
  // or ICP, and otherwise at the end of the case. trim_low, trim_high and fb_stop_trim never
  // lock and have no stretch.
  localparam real BOUND_US    = 1500.0;
  localparam int  FAULT_KINDS = 4;

  bit  in_stretch     = 1'b0;
  bit  stretch_over   = 1'b0;
  real stretch_from   = 0.0;
  int  at_open [FAULT_KINDS];
  int  in_lock [FAULT_KINDS];

  function automatic int model_faults(input int kind);
    case (kind)
      0:       return model.window_faults;
      1:       return model.lock_faults;
      2:       return model.ratio_faults;
      default: return model.compliance_faults;
    endcase
  endfunction

  function automatic string fault_text(input int kind);
    case (kind)
      0:       return $sformatf("vctrl %.3f V outside the tuning window", model.vctrl);
      1:       return $sformatf("prescaler unlocked at %.1f MHz from the tank", model.vco_hz / 4e6);
      2:       return $sformatf("divide ratio %0d, %0d expected", 4 * model.ratio, model.n_div);
      default: return $sformatf("pump out of compliance at %.3f V", model.vpump);
    endcase
  endfunction

  task automatic loop_disturbed(input string what);
    if (in_stretch) begin
      for (int kind = 0; kind < FAULT_KINDS; kind++)
        in_lock[kind] = model_faults(kind) - at_open[kind];
      $display("lock stretch %s: %.3f to %.3f us, ended by %s", case_name, stretch_from, now_us(), what);
      in_stretch   = 1'b0;
      stretch_over = 1'b1;
    end
  endtask

  task automatic stretch_fault(input int kind);
    if (in_stretch && model_faults(kind) - at_open[kind] == 1)
      $display("fault %s: %s at %.3f us", case_name, fault_text(kind), now_us());
  endtask

  task automatic report_model_faults();
    loop_disturbed("the end of the case");
    $display("model_faults %s in_lock = %0d %0d %0d %0d run = %0d %0d %0d %0d", case_name,
             in_lock[0], in_lock[1], in_lock[2], in_lock[3],
             model_faults(0), model_faults(1), model_faults(2), model_faults(3));
  endtask

  // stretch start
  always @(posedge lock)
    if (!in_stretch && !stretch_over) begin
      in_stretch   = 1'b1;
      stretch_from = now_us();
      for (int kind = 0; kind < FAULT_KINDS; kind++)
        at_open[kind] = model_faults(kind);
    end

  // first fault of each kind in the stretch
  always @(model.window_faults)     stretch_fault(0);
  always @(model.lock_faults)       stretch_fault(1);
  always @(model.ratio_faults)      stretch_fault(2);
  always @(model.compliance_faults) stretch_fault(3);

  // disturbances
  always @(drift_hz)
    if (drift_hz != 0.0) loop_disturbed("a reference drift");

  always @(ref_hz)
    if (drift_hz == 0.0) loop_disturbed("a reference step");

  always @(model.temperature_c)
    loop_disturbed("a temperature step");

  always @(posedge ref_clk)
    if (reg_we && (reg_addr == ADDR_CTRL ? (reg_wdata & CTRL_RESTART) != 0 || (reg_wdata & CTRL_ENABLE) == 0
                                         : reg_addr != ADDR_STATUS && reg_addr != ADDR_COUNT0
                                           && reg_addr != ADDR_COUNT1))
      loop_disturbed($sformatf("a write of %02h to register %0d", reg_wdata, reg_addr));

  // Every case ends by itself long before this, so reaching it is a failure
  initial begin
    #(BOUND_US * 1e3);
    $display("bound %s: simulated-time bound of %.0f us reached", case_name, BOUND_US);
    report_model_faults();
    $display("case %s checks = %0d failures = %0d trim_error = %0d", case_name, checks, failures, trim_error);
    $finish;
  end

  // A held prescaler is for the step bench alone
  initial begin
    #1;
    if (model.xpsc.held) $fatal(1, "bench: the logic bench needs the prescaler's lock edges");
  end

  // ================================================================ expected codes

  function automatic int ratio_now();
    return 4 + p;
  endfunction

  // nearest code by count, as the hardware sees it
  function automatic int nearest_trim();
    real best, error, count;
    int  code;
    best = 1e9;
    code = 0;
    for (int candidate = 0; candidate < 8; candidate++) begin
      count = SEARCH_WINDOW * model.xpsc.free_running(candidate, model.temperature_c) / ratio_now() / ref_hz;
      error = count > SEARCH_WINDOW ? count - SEARCH_WINDOW : SEARCH_WINDOW - count;
      if (error < best) begin
        best = error;
        code = candidate;
      end
    end
    return code;
  endfunction

  function automatic int nearest_band();
    real best, error, target;
    int  code;
    best   = 1e18;
    code   = 0;
    target = 4.0 * ratio_now() * ref_hz;
    for (int candidate = 0; candidate < 8; candidate++) begin
      error = model.xvco.frequency(model.vdd / 2.0, candidate, model.temperature_c) - target;
      if (error < 0.0) error = -error;
      if (error < best) begin
        best = error;
        code = candidate;
      end
    end
    return code;
  endfunction

  // ================================================================ bus

  task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #0.1;
    data = reg_rdata;
  endtask

  // ================================================================ waits

  task automatic wait_us(input real length);
    #(length * 1e3);
  endtask

  task automatic wait_lock(input real limit_us, output bit reached);
    real stop;
    stop = now_us() + limit_us;
    while (!lock && now_us() < stop) @(posedge ref_clk);
    reached = lock;
  endtask

  task automatic wait_state(input int state, input real limit_us, output bit reached);
    real stop;
    stop = now_us() + limit_us;
    while (ctrl.state != state && now_us() < stop) @(posedge ref_clk);
    reached = (ctrl.state == state);
  endtask

  // a restart has taken effect once the state has passed through IDLE
  task automatic wait_restart(input real limit_us, output bit reached);
    real stop;
    stop = now_us() + limit_us;
    while (!visited[IDLE] && ctrl.state != IDLE && now_us() < stop) @(posedge ref_clk);
    reached = visited[IDLE] || ctrl.state == IDLE;
  endtask

  task automatic stop_fb(input bit stopped);
    if (stopped) loop_disturbed("fb_clk stopped");
    if (stopped) force model.xmmd.fb_clk = 1'b0;
    else         release model.xmmd.fb_clk;
  endtask

  // ================================================================ common checks

  task automatic start_up();
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
  endtask

  task automatic expect_locked(input string what, input real budget_us);
    bit   reached;
    real  started;
    logic [7:0] status, low, high;
    int   count;

    started = now_us();
    wait_lock(budget_us, reached);
    check(reached, $sformatf("%s: no lock within %.0f us", what, budget_us));
    if (!reached) return;
    $display("%s: lock after %.2f us with trim %0d, band %0d", what, now_us() - started, trim, band);

    wait_us(20.0);
    check(lock && !trim_error, $sformatf("%s: lock %0b, trim_error %0b after 20 us", what, lock, trim_error));
    check(model.prescaler_locked, $sformatf("%s: model prescaler unlocked", what));
    check(model.phase_error_s < PHASE_LOCK_NS * 1e-9 && model.phase_error_s > -PHASE_LOCK_NS * 1e-9,
          $sformatf("%s: model phase error %.3f ns", what, model.phase_error_s * 1e9));
    check(model.vctrl > model.window_low && model.vctrl < model.window_high,
          $sformatf("%s: vctrl %.3f V outside the window", what, model.vctrl));
    check(cp_en && vco_en && inj_en && bias_en && !hold, $sformatf("%s: enables not in loop state", what));

    read_reg(ADDR_STATUS, status);
    check(status[0] && status[6:4] == 3'(LOCKED), $sformatf("%s: STATUS reads %02h", what, status));
    read_reg(ADDR_COUNT0, low);
    read_reg(ADDR_COUNT1, high);
    count = {high, low};
    check(count >= 255 && count <= 257, $sformatf("%s: COUNT reads %0d", what, count));
  endtask

  task automatic expect_codes(input string what);
    int trim_expected, band_expected;
    trim_expected = nearest_trim();
    band_expected = nearest_band();
    check(trim == 3'(trim_expected), $sformatf("%s: trim %0d, nearest %0d", what, trim, trim_expected));
    check(band == 3'(band_expected), $sformatf("%s: band %0d, nearest %0d", what, band, band_expected));
  endtask

  task automatic expect_trim_error(input logic [2:0] code);
    bit reached;
    wait_state(HALT, 60.0, reached);
    check(reached, "trim search did not end in HALT");
    wait_us(20.0);
    check(trim_error === 1'b1, "trim_error not set");
    check(lol === 1'b1, "lol not set");
    check(lock === 1'b0, "lock set");
    check(trim == code, $sformatf("trim ends at %0d, not %0d", trim, code));
    check(!vco_en && !cp_en, "VCO or pump enabled after a trim error");
    check(!visited[BAND] && !visited[LOCKED], "sequence went on past the trim error");
  endtask

  task automatic expect_acquire_error(input string what);
    bit reached;
    logic [7:0] status;

    wait_state(HALT, HALT_BUDGET_US, reached);
    check(reached, $sformatf("%s: no halt within %.0f us", what, HALT_BUDGET_US));
    if (!reached) return;
    wait_us(5.0);

    read_reg(ADDR_STATUS, status);
    check(status[7] && status[1] && !status[0],
          $sformatf("%s: STATUS reads %02h, acquire_error and lol expected", what, status));
    check(status[6:4] == 3'(HALT) && status[3:2] == 2'b00, $sformatf("%s: STATUS reads %02h in HALT", what, status));
    check(lol === 1'b1 && lock === 1'b0 && trim_error === 1'b0,
          $sformatf("%s: lol %b lock %b trim_error %b", what, lol, lock, trim_error));
    check(!cp_en && !vco_en && hold, $sformatf("%s: pump or VCO still on after the halt", what));
    check(hold_returns == ctrl.RETRY_LIMIT,
          $sformatf("%s: %0d retries from the hold, %0d expected", what, hold_returns, ctrl.RETRY_LIMIT));
    check(!visited[LOCKED], $sformatf("%s: LOCKED reached", what));
  endtask

  // ================================================================ cases

  task automatic normal_start(input real limit_us);
    real started;
    bit  reached;
    logic [7:0] data;

    started = now_us();
    start_up();
    read_reg(ADDR_DIV, data);
    check(data == 8'h02, $sformatf("DIV resets to %02h", data));
    read_reg(ADDR_ICP, data);
    check(data == 8'h01, $sformatf("ICP resets to %02h", data));

    expect_locked("start", limit_us);
    check(locked_at_us > 0.0 && locked_at_us - started <= limit_us,
          $sformatf("lock after %.1f us", locked_at_us - started));
    expect_codes("start");
    check(visited[BIAS] && visited[TRIM] && visited[BAND] && visited[CLOSE], "a state was skipped");
    check(!lol, "lol set in a clean start");
  endtask

  task automatic case_trim_low();
    start_up();
    expect_trim_error(3'b000);
  endtask

  task automatic case_trim_high();
    start_up();
    expect_trim_error(3'b111);
  endtask

  task automatic case_ring_off_code();
    normal_start(LOCK_BUDGET_US);
    check(trim_sar >= 0 && trim_sar != trim,
          $sformatf("the trim's bit search ended at %0d and was kept", trim_sar));
  endtask

  task automatic case_band_off_step();
    normal_start(LOCK_BUDGET_US);
    check(band_sar >= 0 && band_sar + 1 == band,
          $sformatf("band bit search ended at %0d, final band %0d", band_sar, band));
  endtask

  task automatic case_fb_stop_trim();
    bit reached;
    start_up();
    wait_state(TRIM, 5.0, reached);
    check(reached, "TRIM not reached");
    wait_us(8.0);
    stop_fb(1'b1);
    wait_state(HALT, 30.0, reached);
    check(reached, "stopped fb_clk in TRIM did not end in HALT");
    check(trim_error && lol && !lock, $sformatf("trim_error %0b lol %0b lock %0b", trim_error, lol, lock));
    stop_fb(1'b0);
    wait_us(20.0);
    check(ctrl.state == HALT && !lock, "sequence went on after fb_clk returned");
  endtask

  task automatic case_fb_stop_locked();
    real stopped;
    bit  reached;
    normal_start(LOCK_BUDGET_US);
    stopped = now_us();
    stop_fb(1'b1);
    while (!lol && now_us() - stopped < 20.0) @(posedge ref_clk);
    check(lol && !lock, $sformatf("lol %0b lock %0b 20 us after fb_clk stopped", lol, lock));
    check(now_us() - stopped <= LOSS_BUDGET_US, $sformatf("lol after %.2f us", now_us() - stopped));
    wait_us(10.0);
    check(!lock, "lock set while fb_clk is stopped");
    stop_fb(1'b0);
    wait_lock(60.0, reached);
    check(reached, "no relock after fb_clk returned");
    check(lol, "lol cleared by the relock");
  endtask

  task automatic case_drift();
    real started;
    normal_start(LOCK_BUDGET_US);
    watch_loss = 1'b1;
    drift_hz   = 20e3;
    started    = now_us();
    while (!lol && now_us() - started < 600.0) @(posedge ref_clk);
    check(lol, $sformatf("no lol after %.0f us of drift to %.2f MHz", now_us() - started, ref_hz / 1e6));
    wait_us(10.0);
    check(!lock, "lock set after the drift");
    check(!late_loss, "lock stayed high while the model was out of lock");
    watch_loss = 1'b0;
    drift_hz   = 0.0;
  endtask

  task automatic case_div5();
    ref_hz = 120e6;
    rst_n  = 1'b0;
    #20 rst_n = 1'b1;
    write_reg(ADDR_CTRL, 8'h00);
    write_reg(ADDR_DIV, 8'h01);
    write_reg(ADDR_CTRL, CTRL_ENABLE);
    check(p == 2'b01, $sformatf("p is %b with DIV 5", p));
    expect_locked("DIV 5", LOCK_BUDGET_US);
    expect_codes("DIV 5");
    check(!trim_error && !lol, "trim error or lol at DIV 5");
  endtask

  task automatic case_stored_trim();
    logic [2:0] stored, first_band;
    bit         reached;

    normal_start(LOCK_BUDGET_US);
    stored     = trim;
    first_band = band;

    // The temperature step ends the stretch that expects lock; the next one
    // begins with the relock after the restart.
    model.temperature_c = 125.0;
    wait_us(5.0);
    clear_observers();
    write_reg(ADDR_CTRL, CTRL_ENABLE | CTRL_MANUAL_TRIM | CTRL_RESTART);
    wait_restart(1.0, reached);
    check(reached && !lock, $sformatf("restart not taken: state %0d, lock %b", ctrl.state, lock));
    watch_codes();
    expect_locked("stored trim at 125 C", LOCK_BUDGET_US);
    check(!visited[TRIM], "TRIM ran with manual_trim set");
    check(visited[BAND] && band_sar >= 0, "no fresh band search");
    check(trim == stored && !trim_moved, $sformatf("trim moved from the stored %0d", stored));
    check(band == 3'(nearest_band()), $sformatf("band %0d at 125 C, nearest %0d (was %0d at 27 C)",
                                                band, nearest_band(), first_band));
  endtask

  task automatic case_manual_band();
    logic [2:0] chosen;
    logic [7:0] data;

    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    write_reg(ADDR_CTRL, 8'h00);
    chosen = 3'(nearest_band() + 1);
    write_reg(ADDR_BAND, {5'b0, chosen});
    write_reg(ADDR_ICP, 8'h02);
    write_reg(ADDR_CTRL, CTRL_ENABLE | CTRL_MANUAL_BAND);
    watch_codes();
    expect_locked("manual band", LOCK_BUDGET_US);
    check(visited[TRIM], "TRIM skipped with only manual_band set");
    check(band == chosen && !band_moved, $sformatf("band %0d, written %0d", band, chosen));
    check(band_sar < 0, "band search ran with manual_band set");
    check(icp == 2'b10, $sformatf("icp %b, ICP written 2'b10", icp));
    read_reg(ADDR_BAND, data);
    check(data[2:0] == chosen, $sformatf("BAND reads %0d", data[2:0]));
  endtask

  task automatic case_manual_both();
    logic [2:0] trim_chosen, band_chosen;

    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    write_reg(ADDR_CTRL, 8'h00);
    trim_chosen = 3'(nearest_trim() + 1);
    band_chosen = 3'(nearest_band());
    write_reg(ADDR_TRIM, {5'b0, trim_chosen});
    write_reg(ADDR_BAND, {5'b0, band_chosen});
    write_reg(ADDR_CTRL, CTRL_ENABLE | CTRL_MANUAL_TRIM | CTRL_MANUAL_BAND);
    watch_codes();
    expect_locked("both manual", LOCK_BUDGET_US);
    check(!visited[TRIM], "TRIM ran with manual_trim set");
    check(band_sar < 0, "band search ran with manual_band set");
    check(trim == trim_chosen && !trim_moved, $sformatf("trim %0d, written %0d", trim, trim_chosen));
    check(band == band_chosen && !band_moved, $sformatf("band %0d, written %0d", band, band_chosen));
  endtask

  task automatic case_lol_clear();
    bit reached;
    logic [7:0] status;

    normal_start(LOCK_BUDGET_US);
    stop_fb(1'b1);
    wait_us(2.0);
    stop_fb(1'b0);
    check(lol, "lol not set by a 2 us stop of fb_clk");
    wait_lock(60.0, reached);
    check(reached, "no relock");
    wait_us(10.0);
    check(lol && lock, $sformatf("lol %0b lock %0b after relock; lol must stay set", lol, lock));
    write_reg(ADDR_CTRL, CTRL_ENABLE | CTRL_LOL_CLEAR);
    wait_us(1.0);
    check(!lol && lock, $sformatf("lol %0b lock %0b after lol_clear", lol, lock));
    read_reg(ADDR_STATUS, status);
    check(status[1:0] == 2'b01, $sformatf("STATUS reads %02h after lol_clear", status));
    wait_us(20.0);
    check(!lol, "lol set again with the loop in lock");
  endtask

  task automatic case_manual_trim_late();
    logic [2:0] chosen;
    bit         reached;

    start_up();
    wait_state(TRIM, 5.0, reached);
    check(reached, "TRIM not reached");
    wait_us(3.0);
    chosen = 3'(nearest_trim() + 1);
    write_reg(ADDR_CTRL, CTRL_ENABLE | CTRL_MANUAL_TRIM);
    write_reg(ADDR_TRIM, {5'b0, chosen});
    check(ctrl.state == TRIM, $sformatf("state %0d when manual_trim was set", ctrl.state));
    wait_us(0.05);
    watch_codes();
    expect_locked("manual trim set in TRIM", LOCK_BUDGET_US);
    check(visited[BAND] && band_sar >= 0, "no band search after manual_trim was set in TRIM");
    check(trim == chosen && !trim_moved, $sformatf("trim %0d, written %0d", trim, chosen));
    check(band == 3'(nearest_band()), $sformatf("band %0d, nearest %0d", band, nearest_band()));
  endtask

  // COUNT1 must give the high byte of the count that COUNT0 showed. The count
  // is forced to 255 for the low byte and to 256 just after the edge that reads
  // it, as a window ending there would set it.
  task automatic case_count_read();
    logic [7:0] low, high;

    normal_start(LOCK_BUDGET_US);

    @(negedge ref_clk);
    force ctrl.last_count = 12'd255;
    read_reg(ADDR_COUNT0, low);
    @(posedge ref_clk);
    #0.1;
    force ctrl.last_count = 12'd256;
    read_reg(ADDR_COUNT1, high);
    check({high, low} == 16'd255, $sformatf("COUNT reads %02h%02h across a 255 to 256 update", high, low));

    read_reg(ADDR_COUNT0, low);
    read_reg(ADDR_COUNT1, high);
    check({high, low} == 16'd256, $sformatf("COUNT reads %02h%02h after the update", high, low));
    release ctrl.last_count;
  endtask

  // No stretch of this case expects lock: fb_clk stops as CLOSE begins and
  // stays stopped until the sequencer halts.
  task automatic case_fb_stop_close();
    real stopped;
    bit  reached;

    start_up();
    wait_state(CLOSE, LOCK_BUDGET_US, reached);
    check(reached, "CLOSE not reached");
    if (!reached) return;
    stop_fb(1'b1);
    stopped = now_us();

    while (!lol && now_us() - stopped < 30.0) @(posedge ref_clk);
    check(lol && ctrl.state == CLOSE,
          $sformatf("lol %b in state %0d 30 us after fb_clk stopped in CLOSE", lol, ctrl.state));
    expect_acquire_error("fb_clk stopped in CLOSE");

    stop_fb(1'b0);
    wait_us(20.0);
    check(ctrl.state == HALT && !lock, "sequence went on after fb_clk returned");
  endtask

  // No stretch of this case expects lock: the tank lies above the prescaler's
  // lock range from CLOSE to the halt. Trim 0 pulls the range down and band 7
  // is the highest band.
  task automatic case_band_above_lock();
    logic [2:0] trim_chosen, band_chosen;
    real        tank_low, range_high;
    bit         reached;

    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    write_reg(ADDR_CTRL, 8'h00);
    trim_chosen = 3'd0;
    band_chosen = 3'd7;
    tank_low    = model.xvco.frequency(model.window_low, band_chosen, model.temperature_c);
    range_high  = model.xpsc.across(model.xpsc.HIGH, trim_chosen, model.temperature_c);
    check(tank_low > range_high, $sformatf("band %0d starts at %.4f GHz, inside the lock range to %.4f GHz",
                                           band_chosen, tank_low / 1e9, range_high / 1e9));
    $display("band above lock: band %0d from %.4f GHz, lock range to %.4f GHz at trim %0d",
             band_chosen, tank_low / 1e9, range_high / 1e9, trim_chosen);

    write_reg(ADDR_TRIM, {5'b0, trim_chosen});
    write_reg(ADDR_BAND, {5'b0, band_chosen});
    write_reg(ADDR_CTRL, CTRL_ENABLE | CTRL_MANUAL_TRIM | CTRL_MANUAL_BAND);
    watch_codes();
    wait_state(CLOSE, 10.0, reached);
    check(reached, "CLOSE not reached");
    expect_acquire_error("band above the lock range");
    check(trim == trim_chosen && band == band_chosen && !trim_moved && !band_moved,
          $sformatf("trim %0d band %0d, written %0d and %0d", trim, band, trim_chosen, band_chosen));
  endtask

  // ================================================================ main

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "bench: no +case=NAME");
    clear_observers();
    rst_n = 1'bx;
    #1;

    if      (case_name == "start_typical")  normal_start(LOCK_BUDGET_US);
    else if (case_name == "start_slow")     normal_start(LOCK_BUDGET_US);
    else if (case_name == "start_fast")     normal_start(LOCK_BUDGET_US);
    else if (case_name == "trim_low")       case_trim_low();
    else if (case_name == "trim_high")      case_trim_high();
    else if (case_name == "ring_off_code")  case_ring_off_code();
    else if (case_name == "band_off_step")  case_band_off_step();
    else if (case_name == "fb_stop_trim")   case_fb_stop_trim();
    else if (case_name == "fb_stop_locked") case_fb_stop_locked();
    else if (case_name == "drift")          case_drift();
    else if (case_name == "div5")           case_div5();
    else if (case_name == "stored_trim")    case_stored_trim();
    else if (case_name == "manual_band")    case_manual_band();
    else if (case_name == "manual_both")    case_manual_both();
    else if (case_name == "lol_clear")      case_lol_clear();
    else if (case_name == "manual_trim_late") case_manual_trim_late();
    else if (case_name == "count_read")       case_count_read();
    else if (case_name == "fb_stop_close")    case_fb_stop_close();
    else if (case_name == "band_above_lock")  case_band_above_lock();
    else $fatal(1, "bench: unknown case %s", case_name);

    report_model_faults();
    $display("case %s checks = %0d failures = %0d trim_error = %0d", case_name, checks, failures, trim_error);
    $finish;
  end

endmodule
