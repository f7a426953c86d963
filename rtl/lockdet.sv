// Lock and loss-of-lock detection on phase errors, monitor counts and missing clocks.
module lockdet
  import enklo_pkg::*;
(
    input  logic                   ref_clk,
    input  logic                   ref_rst_n,
    input  logic                   fb_clk,
    input  logic                   fb_rst_n,
    input  logic                   enable,        // loop closed
    input  logic                   ph_err,
    output logic                   lock,
    output logic                   lock_pin,      // lock masked while the reference is missing
    output logic                   loss,          // pulse while locked
    output logic                   fb_stalled,
    output logic                   ref_lost,      // fb_clk domain
    output logic                   ref_gap,       // pulse once ref_clk runs again after a loss
    output logic                   window_start,
    output logic [7:0]             window_k,
    input  logic                   window_busy,
    input  logic                   window_done,
    input  logic [COUNT_WIDTH-1:0] count
);

  localparam int LOCK_CYCLES      = 64;
  localparam int ERROR_SPAN       = 16;
  localparam int ERROR_LIMIT      = 4;
  localparam int FB_STALL_CYCLES  = 8;
  localparam int REF_STALL_CYCLES = 8;
  localparam int MONITOR_TARGET   = 8 * MONITOR_K;
  localparam int MONITOR_SPACING  = 10;   // a monitor window every 4 * 2^10 ref_clk cycles

  // PHASE ERRORS
  logic error;
  logic [6:0] clean_cycles;
  logic [ERROR_SPAN-1:0] error_history;
  logic [4:0] error_total;

  sync2 u_ph_err_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(ph_err), .q(error));

  always_comb begin
    error_total = '0;
    for (int i = 0; i < ERROR_SPAN; i++) error_total = error_total + 5'(error_history[i]);
  end

  // MISSING FEEDBACK
  logic [1:0] fb_prescale;
  logic fb_quarter, fb_quarter_seen;
  logic [3:0] fb_quiet;

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) fb_prescale <= '0;
    else fb_prescale <= fb_prescale + 2'd1;

  sync2 u_fb_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(fb_prescale[1]), .q(fb_quarter));

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      fb_quarter_seen <= 1'b0;
      fb_quiet        <= '0;
      fb_stalled      <= 1'b0;
    end else begin
      fb_quarter_seen <= fb_quarter;
      if (fb_quarter != fb_quarter_seen) fb_quiet <= '0;
      else if (fb_quiet != 4'(FB_STALL_CYCLES)) fb_quiet <= fb_quiet + 4'd1;
      fb_stalled <= fb_quiet == 4'(FB_STALL_CYCLES);
    end

  // MISSING REFERENCE, TIMED ON FB_CLK/4
  logic [1:0] ref_prescale;
  logic ref_quarter, ref_quarter_seen, ref_lost_toggle, ref_lost_toggle_ref, ref_lost_seen;
  logic [3:0] ref_quiet;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) ref_prescale <= '0;
    else ref_prescale <= ref_prescale + 2'd1;

  sync2 u_ref_sync (.clk(fb_clk), .rst_n(fb_rst_n), .d(ref_prescale[1]), .q(ref_quarter));

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      ref_quarter_seen <= 1'b0;
      ref_quiet        <= '0;
      ref_lost         <= 1'b0;
      ref_lost_toggle  <= 1'b0;
    end else begin
      ref_quarter_seen <= ref_quarter;
      if (ref_quarter != ref_quarter_seen) begin
        ref_quiet <= '0;
        ref_lost  <= 1'b0;
      end else if (fb_prescale == 2'd3) begin
        if (ref_quiet != 4'(REF_STALL_CYCLES)) ref_quiet <= ref_quiet + 4'd1;
        else if (!ref_lost) begin
          ref_lost        <= 1'b1;
          ref_lost_toggle <= ~ref_lost_toggle;
        end
      end
    end

  sync2 u_ref_lost_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(ref_lost_toggle), .q(ref_lost_toggle_ref));

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_lost_seen <= 1'b0;
      ref_gap       <= 1'b0;
    end else begin
      ref_lost_seen <= ref_lost_toggle_ref;
      ref_gap       <= ref_lost_toggle_ref != ref_lost_seen;
    end

  // MONITOR WINDOWS WHILE LOCKED
  // The first window opens as lock is declared and the next ones every 4096 cycles, stepped on
  // ref_prescale so that the spacing counter sees a clock edge only every fourth cycle.
  logic count_off, monitor_clock, monitor_clock_enable;
  logic [MONITOR_SPACING-1:0] monitor_wait;

  assign monitor_clock_enable = lock ? ref_prescale == 2'd3 : monitor_wait != 0;

  clock_gate u_monitor_gate (.clk(ref_clk), .enable(monitor_clock_enable), .gated_clk(monitor_clock));

  always_ff @(posedge monitor_clock or negedge ref_rst_n)
    if (!ref_rst_n) monitor_wait <= '0;
    else if (!lock) monitor_wait <= '0;
    else if (ref_prescale == 2'd3) monitor_wait <= monitor_wait + 1'b1;

  assign window_k     = 8'(MONITOR_K);
  assign window_start = lock && !window_busy && monitor_wait == 0;
  assign count_off    = count > COUNT_WIDTH'(MONITOR_TARGET + MONITOR_SPAN)
                     || count < COUNT_WIDTH'(MONITOR_TARGET - MONITOR_SPAN);

  // LOCK
  // The clock stops while locked with a clean error history and nothing to judge.
  logic lock_clock, lock_clock_enable;

  assign lock_clock_enable = !enable || !lock || loss || error || error_history != 0
                          || window_done || fb_stalled;

  clock_gate u_lock_gate (.clk(ref_clk), .enable(lock_clock_enable), .gated_clk(lock_clock));

  always_ff @(posedge lock_clock or negedge ref_rst_n)
    if (!ref_rst_n) begin
      clean_cycles  <= '0;
      error_history <= '0;
      lock          <= 1'b0;
      loss          <= 1'b0;
    end else begin
      loss <= 1'b0;
      if (!enable) begin
        clean_cycles  <= '0;
        error_history <= '0;
        lock          <= 1'b0;
      end else if (!lock) begin
        if (error) clean_cycles <= '0;
        else if (clean_cycles == 7'(LOCK_CYCLES - 1)) lock <= 1'b1;
        else clean_cycles <= clean_cycles + 7'd1;
        error_history <= '0;
      end else begin
        error_history <= {error_history[ERROR_SPAN-2:0], error};
        if (error_total >= 5'(ERROR_LIMIT) || (window_done && count_off) || fb_stalled) begin
          lock <= 1'b0;
          loss <= 1'b1;
          clean_cycles <= '0;
        end
      end
    end

  // LOCK PIN
  // The pin is masked from fb_clk, since lock is held on ref_clk and cannot fall with the
  // reference gone. The mask holds until lock has dropped after the reference returns, so the
  // pin shows no lock that the loop has not made again.
  logic lock_fb, lock_mask;

  sync2 u_lock_sync (.clk(fb_clk), .rst_n(fb_rst_n), .d(lock), .q(lock_fb));

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) lock_mask <= 1'b0;
    else if (ref_lost) lock_mask <= 1'b1;
    else if (!lock_fb) lock_mask <= 1'b0;

  assign lock_pin = lock && !lock_mask;

endmodule
