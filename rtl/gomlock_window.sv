// ------------------------------------------------------------------
// gomlock_window.sv: fb_clk count over a reference window
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module gomlock_window (
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        rst_n,
  input  logic        fb_clk,
  input  logic        clear,
  input  logic        start,
  input  logic        long_window,
  output logic        busy,
  output logic        done,
  output logic        timeout,
  output logic [11:0] count
);

  localparam int unsigned SHORT = 256;
  localparam int unsigned LONG  = 512;

  // ================================================================ fb_clk domain

  logic        fb_rst_n;
  logic        gate;
  logic        gate_fb;
  logic        gate_fb_last;
  logic [11:0] fb_count;
  logic [11:0] fb_held;
  logic        fb_ready;

  gomlock_reset_sync fb_reset (.clk(fb_clk), .rst_n(rst_n), .rst_sync_n(fb_rst_n));
  gomlock_sync       gate_sync (.clk(fb_clk), .rst_n(fb_rst_n), .d(gate), .q(gate_fb));

  // fb_ready falls when the gate opens and rises with the held count when
  // it closes; fb_held then stays still until the next gate closes.
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      gate_fb_last <= 1'b0;
      fb_count     <= '0;
      fb_held      <= '0;
      fb_ready     <= 1'b1;
    end else begin
      gate_fb_last <= gate_fb;

      if (gate_fb && !gate_fb_last) begin
        fb_count <= 12'd1;
        fb_ready <= 1'b0;
      end else if (gate_fb && fb_count != '1) begin
        fb_count <= fb_count + 12'd1;
      end

      if (!gate_fb && gate_fb_last) begin
        fb_held  <= fb_count;
        fb_ready <= 1'b1;
      end
    end
  end

  // ================================================================ ref_clk domain

  typedef enum logic [1:0] {
    IDLE,
    OPEN,
    WAIT
  } phase_t;

  phase_t      phase;
  logic [9:0]  timer;
  logic [9:0]  length;
  logic        ready_ref;
  logic        ready_last;
  logic        ready_fell;

  gomlock_sync #(.INIT(1'b1)) ready_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(fb_ready), .q(ready_ref));

  assign busy = (phase != IDLE);

  // A count is taken only after fb_ready has fallen and risen again inside
  // this window. A stale fb_ready left by a stopped fb_clk cannot pass.
  //
  // fb_held reaches count with no synchroniser, held still by the handshake
  // for at least two ref_clk cycles. The flow declares fb_clk and ref_clk
  // asynchronous and bounds fb_held to count by a max delay of one ref_clk
  // period.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      phase      <= IDLE;
      timer      <= '0;
      length     <= '0;
      gate       <= 1'b0;
      ready_last <= 1'b1;
      ready_fell <= 1'b0;
      done       <= 1'b0;
      timeout    <= 1'b0;
      count      <= '0;
    end else begin
      ready_last <= ready_ref;
      done       <= 1'b0;
      timeout    <= 1'b0;

      if (clear) begin
        phase <= IDLE;
        gate  <= 1'b0;
      end else begin
        case (phase)
          IDLE: begin
            if (start) begin
              phase      <= OPEN;
              gate       <= 1'b1;
              timer      <= '0;
              length     <= long_window ? 10'(LONG) : 10'(SHORT);
              ready_fell <= 1'b0;
            end
          end

          OPEN: begin
            timer <= timer + 10'd1;
            if (ready_last && !ready_ref) ready_fell <= 1'b1;
            if (timer == length - 10'd1) begin
              gate  <= 1'b0;
              phase <= WAIT;
            end
          end

          WAIT: begin
            timer <= timer + 10'd1;
            if (ready_last && !ready_ref) ready_fell <= 1'b1;
            if (ready_fell && !ready_last && ready_ref) begin
              count <= fb_held;
              done  <= 1'b1;
              phase <= IDLE;
            end else if (timer == 10'((2 * length) - 1)) begin
              timeout <= 1'b1;
              phase   <= IDLE;
            end
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

endmodule
