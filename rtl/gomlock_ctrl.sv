// ------------------------------------------------------------------
// gomlock_ctrl.sv: start-up sequencer, lock detection and registers
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module gomlock_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb_clk,
  input  logic       up,
  input  logic       dn,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       bias_en,
  output logic       vco_en,
  output logic       inj_en,
  output logic       cp_en,
  output logic       hold,
  output logic [2:0] band,
  output logic [2:0] trim,
  output logic [1:0] p,
  output logic [1:0] icp,
  output logic       lock,
  output logic       lol,
  output logic       trim_error
);

  // ================================================================ constants

  localparam int unsigned BIAS_CYCLES   = 100;   // 1 us at 100 MHz
  localparam int unsigned SETTLE_CYCLES = 100;   // 1 us before every search window
  localparam int unsigned SEARCH_TARGET = 512;   // long window, any DIV ratio
  localparam int unsigned LOCK_TARGET   = 256;   // short window
  localparam int unsigned TRIM_LIMIT    = 10;    // 0.65 of a 3 % trim step in 512
  localparam int unsigned BAND_LIMIT    = 18;    // 3.5 %, half the narrowest band
  localparam int unsigned LOCK_WINDOWS  = 4;
  localparam int unsigned PHASE_RUN     = 8;
  localparam int unsigned ALIGN_CYCLES  = 1023;  // longest wait for a quiet phase, 10 us
  localparam int unsigned QUIET_RUN     = 2;
  localparam int unsigned ACQUIRE_LIMIT = 16;    // short windows before the hold is retried
  localparam int unsigned RETRY_LIMIT   = 3;     // retries from the hold before the halt

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_TRIM   = 3'd1;
  localparam logic [2:0] ADDR_BAND   = 3'd2;
  localparam logic [2:0] ADDR_STATUS = 3'd3;
  localparam logic [2:0] ADDR_COUNT0 = 3'd4;
  localparam logic [2:0] ADDR_COUNT1 = 3'd5;
  localparam logic [2:0] ADDR_DIV    = 3'd6;
  localparam logic [2:0] ADDR_ICP    = 3'd7;

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    BIAS   = 3'd1,
    TRIM   = 3'd2,
    BAND   = 3'd3,
    CLOSE  = 3'd4,
    LOCKED = 3'd5,
    HALT   = 3'd6
  } state_t;

  typedef enum logic [1:0] {
    SEARCH_BITS,
    SEARCH_CHOSEN,
    SEARCH_NEIGHBOUR
  } step_t;

  // ================================================================ resets

  logic ref_rst_n;

  gomlock_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));

  // ================================================================ registers
  //
  //   address  name    bits
  //   0        CTRL    [0] enable, [1] restart, [2] manual_trim, [3] manual_band, [4] lol_clear
  //   1        TRIM    [2:0] trim code, read back as driven
  //   2        BAND    [2:0] band code, read back as driven
  //   3        STATUS  [0] lock, [1] lol, [2] trim_error, [3] band_error, [6:4] state,
  //                    [7] acquire_error (read only)
  //   4        COUNT0  [7:0] last window count, low byte
  //   5        COUNT1  [3:0] last window count, high byte
  //   6        DIV     [1:0] mmd p, reset 2'b10
  //   7        ICP     [1:0] pump current code, reset 2'b01
  //
  // restart and lol_clear are strobes and read back as 0. COUNT1 returns the high
  // byte held at the last ref_clk edge with COUNT0 addressed, so a COUNT0 read
  // followed by a COUNT1 read gives one count even if a window ends in between.

  logic       enable;
  logic       manual_trim;
  logic       manual_band;
  logic       restart;
  logic       lol_clear;
  logic [2:0] trim_code;
  logic [2:0] band_code;
  logic [1:0] div_code;
  logic [1:0] icp_code;
  logic       band_error;
  logic       acquire_error;
  logic [3:0] count_high_held;

  state_t      state;
  step_t       step;
  logic [11:0] last_count;

  wire write_ctrl = reg_we && reg_addr == ADDR_CTRL;
  wire write_trim = reg_we && reg_addr == ADDR_TRIM;
  wire write_band = reg_we && reg_addr == ADDR_BAND;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      enable      <= 1'b1;
      manual_trim <= 1'b0;
      manual_band <= 1'b0;
      restart     <= 1'b0;
      lol_clear   <= 1'b0;
      div_code    <= 2'b10;
      icp_code    <= 2'b01;
      count_high_held <= '0;
    end else begin
      restart   <= write_ctrl && reg_wdata[1];
      lol_clear <= write_ctrl && reg_wdata[4];

      if (write_ctrl) begin
        enable      <= reg_wdata[0];
        manual_trim <= reg_wdata[2];
        manual_band <= reg_wdata[3];
      end
      if (reg_we && reg_addr == ADDR_DIV) div_code <= reg_wdata[1:0];
      if (reg_we && reg_addr == ADDR_ICP) icp_code <= reg_wdata[1:0];

      if (!reg_we && reg_addr == ADDR_COUNT0) count_high_held <= last_count[11:8];
    end
  end

  wire [7:0] count_low  = last_count[7:0];
  wire [7:0] count_high = {4'b0000, count_high_held};

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {3'b000, 1'b0, manual_band, manual_trim, 1'b0, enable};
      ADDR_TRIM:   reg_rdata = {5'b00000, trim};
      ADDR_BAND:   reg_rdata = {5'b00000, band};
      ADDR_STATUS: reg_rdata = {acquire_error, state, band_error, trim_error, lol, lock};
      ADDR_COUNT0: reg_rdata = count_low;
      ADDR_COUNT1: reg_rdata = count_high;
      ADDR_DIV:    reg_rdata = {6'b000000, div_code};
      ADDR_ICP:    reg_rdata = {6'b000000, icp_code};
      default:     reg_rdata = 8'h00;
    endcase
  end

  // ================================================================ window counter

  logic        window_clear;
  logic        window_start;
  logic        window_long;
  logic        window_busy;
  logic        window_done;
  logic        window_timeout;
  logic [11:0] window_count;

  gomlock_window counter (
    .ref_clk     (ref_clk),
    .ref_rst_n   (ref_rst_n),
    .rst_n       (rst_n),
    .fb_clk      (fb_clk),
    .clear       (window_clear),
    .start       (window_start),
    .long_window (window_long),
    .busy        (window_busy),
    .done        (window_done),
    .timeout     (window_timeout),
    .count       (window_count)
  );

  // ================================================================ phase check

  logic       ref_late;
  logic       late_rst_n;
  logic       late_sample;
  logic       phase_bad;
  logic [3:0] phase_run;
  logic       phase_dirty;

  gomlock_delay phase_delay (.clk_in(ref_clk), .clk_late(ref_late));

  // The late sample's reset is released on ref_late, because a release from a
  // ref_clk flop lands 0.7 to 2 ns before the late edge and fails recovery.
  gomlock_reset_sync late_reset (.clk(ref_late), .rst_n(rst_n), .rst_sync_n(late_rst_n));

  // ref_late is ref_clk propagated through the delay cells, not a clock of its
  // own, so late_sample to phase_bad is timed as one ref_clk period less the
  // delay and needs no exception. up and dn are asynchronous inputs.
  always_ff @(posedge ref_late or negedge late_rst_n) begin
    if (!late_rst_n) late_sample <= 1'b0;
    else             late_sample <= up || dn;
  end

  // The late sample is retimed on ref_clk nine nanoseconds later, so a flop
  // that caught an edge of up or dn has time to settle.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      phase_bad <= 1'b0;
      phase_run <= '0;
    end else begin
      phase_bad <= late_sample;
      if (!phase_bad)                      phase_run <= '0;
      else if (phase_run != 4'(PHASE_RUN)) phase_run <= phase_run + 4'd1;
    end
  end

  wire phase_fault = (phase_run == 4'(PHASE_RUN));

  // dn still high at the reference edge means that fb_clk leads. With the
  // late sample this brackets the phase error from both sides.
  logic lead_meta;
  logic phase_lead;
  logic [1:0] quiet_run;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      lead_meta  <= 1'b0;
      phase_lead <= 1'b0;
      quiet_run  <= '0;
    end else begin
      lead_meta  <= dn;
      phase_lead <= lead_meta;
      if (phase_lead || phase_bad)        quiet_run <= '0;
      else if (quiet_run != 2'(QUIET_RUN)) quiet_run <= quiet_run + 2'd1;
    end
  end

  wire phase_quiet = (quiet_run == 2'(QUIET_RUN));

  // ================================================================ search compare

  function automatic logic [11:0] distance(input logic [11:0] value, input logic [11:0] target);
    distance = (value > target) ? value - target : target - value;
  endfunction

  wire [11:0] search_error = distance(window_count, 12'(SEARCH_TARGET));
  wire [11:0] lock_error   = distance(window_count, 12'(LOCK_TARGET));

  // A search keeps a bit while the count stays at or below its target,
  // because the ring and the VCO both run faster at higher codes. A trial
  // band outside the prescaler's lock range counts at the ring's own rate,
  // so its sign is right only while the ring pulls toward the tank.
  wire ring_slow = (window_count <= 12'(SEARCH_TARGET));
  wire tank_slow = (window_count <= 12'(SEARCH_TARGET));
  wire keep_bit  = (state == TRIM) ? ring_slow : tank_slow;

  logic [2:0] search_code;
  logic [1:0] search_bit;

  wire [2:0] kept_code = keep_bit ? search_code : search_code & ~(3'b001 << search_bit);

  // ================================================================ sequencer

  logic [6:0]  wait_timer;
  logic        settling;
  logic [11:0] chosen_error;
  logic [2:0]  good_windows;
  logic        releasing;
  logic [9:0]  align_timer;
  logic [4:0]  acquire_windows;
  logic [1:0]  retries;

  wire searching = (state == TRIM && !manual_trim) || (state == BAND && !manual_band);

  assign window_long = (state == TRIM) || (state == BAND);

  // end of a search: the chosen code against its upper neighbour
  logic        finish;
  logic [2:0]  final_code;
  logic [11:0] final_error;

  always_comb begin
    finish      = 1'b0;
    final_code  = search_code;
    final_error = search_error;
    if (searching && window_done) begin
      if (step == SEARCH_CHOSEN && search_code == 3'b111) finish = 1'b1;
      if (step == SEARCH_NEIGHBOUR) begin
        finish = 1'b1;
        if (search_error >= chosen_error) begin
          final_code  = search_code - 3'd1;
          final_error = chosen_error;
        end
      end
    end
  end

  wire [11:0] search_limit = (state == TRIM) ? 12'(TRIM_LIMIT) : 12'(BAND_LIMIT);

  // acquisition in CLOSE
  wire window_good = window_done && lock_error <= 12'd1 && !phase_dirty && !phase_bad;
  wire acquiring   = (state == CLOSE) && !releasing;
  wire acquired    = acquiring && window_good && good_windows == 3'(LOCK_WINDOWS - 1);
  wire attempt_end = acquiring && !acquired
                     && (window_timeout || (window_done && acquire_windows == 5'(ACQUIRE_LIMIT - 1)));

  // A retry mends a first pump pulse that unlocked the prescaler, which is rare
  // after a quiet-phase release. A loop that fails four attempts in a row has a
  // fault that more retries will not mend (fb_clk stopped, a band outside the
  // prescaler's lock range), and four attempts of at most 52 us each bound the
  // halt to about 210 us after CLOSE begins.
  wire give_up = attempt_end && retries == 2'(RETRY_LIMIT);

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state           <= IDLE;
      step            <= SEARCH_BITS;
      wait_timer      <= '0;
      settling        <= 1'b1;
      search_bit      <= 2'd2;
      search_code     <= 3'b100;
      chosen_error    <= '0;
      good_windows    <= '0;
      releasing       <= 1'b1;
      align_timer     <= '0;
      acquire_windows <= '0;
      retries         <= '0;
      trim_code       <= 3'b100;
      band_code       <= 3'b100;
      last_count      <= '0;
      lock            <= 1'b0;
      lol             <= 1'b0;
      trim_error      <= 1'b0;
      band_error      <= 1'b0;
      acquire_error   <= 1'b0;
      window_clear    <= 1'b1;
      window_start    <= 1'b0;
      phase_dirty     <= 1'b0;
    end else begin
      window_start <= 1'b0;
      window_clear <= 1'b0;

      // host writes are ignored while the search owns the code
      if (write_trim && !(state == TRIM && !manual_trim)) trim_code <= reg_wdata[2:0];
      if (write_band && !(state == BAND && !manual_band)) band_code <= reg_wdata[2:0];

      if (window_done) last_count <= window_count;

      if (window_start)   phase_dirty <= 1'b0;
      else if (phase_bad) phase_dirty <= 1'b1;

      if (lol_clear) lol <= 1'b0;

      if (!enable || restart) begin
        state        <= IDLE;
        lock         <= 1'b0;
        window_clear <= 1'b1;
      end else begin
        case (state)

          // ---------------------------------------------------------- idle
          IDLE: begin
            state         <= BIAS;
            wait_timer    <= '0;
            trim_error    <= 1'b0;
            band_error    <= 1'b0;
            acquire_error <= 1'b0;
            good_windows  <= '0;
            window_clear  <= 1'b1;
          end

          // ---------------------------------------------------------- bias
          BIAS: begin
            window_clear <= 1'b1;
            if (wait_timer == 7'(BIAS_CYCLES - 1)) begin
              if (manual_trim) state <= BAND;
              else             state <= TRIM;
              wait_timer  <= '0;
              settling    <= 1'b1;
              step        <= SEARCH_BITS;
              search_bit  <= 2'd2;
              search_code <= 3'b100;
            end else begin
              wait_timer <= wait_timer + 7'd1;
            end
          end

          // ---------------------------------------------------------- trim and band search
          TRIM, BAND: begin
            if (settling) begin
              if (wait_timer == 7'(SETTLE_CYCLES - 1)) begin
                wait_timer <= '0;
                if (searching) begin
                  settling     <= 1'b0;
                  window_start <= 1'b1;
                end else if (state == TRIM) begin
                  // manual_trim set during TRIM: the band is still searched
                  state       <= BAND;
                  step        <= SEARCH_BITS;
                  search_bit  <= 2'd2;
                  search_code <= 3'b100;
                end else begin
                  state           <= CLOSE;
                  settling        <= 1'b0;
                  releasing       <= 1'b1;
                  align_timer     <= '0;
                  acquire_windows <= '0;
                  retries         <= '0;
                end
              end else begin
                wait_timer <= wait_timer + 7'd1;
              end

            end else if (window_timeout) begin
              lol   <= 1'b1;
              state <= HALT;
              if (state == TRIM) trim_error <= 1'b1;
              else               band_error <= 1'b1;

            end else if (finish) begin
              if (state == TRIM) trim_code <= final_code;
              else               band_code <= final_code;

              if (final_error > search_limit) begin
                lol   <= 1'b1;
                state <= HALT;
                if (state == TRIM) trim_error <= 1'b1;
                else               band_error <= 1'b1;
              end else if (state == TRIM) begin
                state       <= BAND;
                settling    <= 1'b1;
                step        <= SEARCH_BITS;
                search_bit  <= 2'd2;
                search_code <= 3'b100;
              end else begin
                state           <= CLOSE;
                releasing       <= 1'b1;
                align_timer     <= '0;
                acquire_windows <= '0;
                retries         <= '0;
              end

            end else if (window_done) begin
              settling <= 1'b1;
              case (step)
                SEARCH_BITS: begin
                  if (search_bit == 2'd0) begin
                    step        <= SEARCH_CHOSEN;
                    search_code <= kept_code;
                  end else begin
                    search_bit  <= search_bit - 2'd1;
                    search_code <= kept_code | (3'b001 << (search_bit - 2'd1));
                  end
                end

                default: begin
                  chosen_error <= search_error;
                  step         <= SEARCH_NEIGHBOUR;
                  search_code  <= search_code + 3'd1;
                end
              endcase
            end
          end

          // ---------------------------------------------------------- loop closed
          CLOSE, LOCKED: begin
            if (releasing) begin
              // The pump is enabled on a quiet phase, because a first pulse
              // of several nanoseconds drives vctrl far enough through R1 to
              // unlock the prescaler, whose free-running rate can then hold
              // the loop at a rail.
              window_clear <= 1'b1;
              align_timer  <= align_timer + 10'd1;
              if ((phase_quiet && align_timer >= 10'(SETTLE_CYCLES)) || align_timer == 10'(ALIGN_CYCLES)) begin
                releasing       <= 1'b0;
                acquire_windows <= '0;
                good_windows    <= '0;
              end

            end else if (!window_busy && !window_start && !window_done) begin
              window_start <= 1'b1;
            end

            // lock count
            if (acquiring && window_timeout) begin
              good_windows <= '0;
            end else if (acquiring && window_done) begin
              acquire_windows <= acquire_windows + 5'd1;
              if (window_good) good_windows <= good_windows + 3'd1;
              else             good_windows <= '0;
            end

            if (acquired) begin
              state   <= LOCKED;
              lock    <= 1'b1;
              retries <= '0;
            end

            // a count that does not return raises lol at once
            if (acquiring && window_timeout) lol <= 1'b1;

            // failed attempt: retry from the hold, or halt
            if (give_up) begin
              state         <= HALT;
              lol           <= 1'b1;
              acquire_error <= 1'b1;
            end else if (attempt_end) begin
              retries     <= retries + 2'd1;
              releasing   <= 1'b1;
              align_timer <= '0;
            end

            if (state == LOCKED
                && (phase_fault || window_timeout || (window_done && lock_error >= 12'd2))) begin
              state           <= CLOSE;
              lock            <= 1'b0;
              lol             <= 1'b1;
              good_windows    <= '0;
              acquire_windows <= '0;
            end
          end

          // ---------------------------------------------------------- halt after an error
          default: begin
            window_clear <= 1'b1;
          end
        endcase
      end
    end
  end

  // ================================================================ outputs

  // Every output to the analog blocks leaves a flop, so no decode glitch
  // reaches an enable or a code.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      bias_en <= 1'b0;
      vco_en  <= 1'b0;
      inj_en  <= 1'b0;
      cp_en   <= 1'b0;
      hold    <= 1'b0;
      trim    <= 3'b100;
      band    <= 3'b100;
      p       <= 2'b10;
      icp     <= 2'b01;
    end else begin
      bias_en <= (state != IDLE);
      vco_en  <= (state == BAND) || (state == CLOSE) || (state == LOCKED);
      inj_en  <= (state == BAND) || (state == CLOSE) || (state == LOCKED);
      cp_en   <= (state == CLOSE && !releasing) || (state == LOCKED);
      hold    <= (state == BIAS) || (state == TRIM) || (state == BAND) || (state == HALT)
                 || (state == CLOSE && releasing);
      trim    <= (state == TRIM && !manual_trim) ? search_code : trim_code;
      band    <= (state == BAND && !manual_band) ? search_code : band_code;
      p       <= div_code;
      icp     <= icp_code;
    end
  end

endmodule
