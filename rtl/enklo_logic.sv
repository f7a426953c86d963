// Calibration and control logic of the ENKLO PLL.
module enklo_logic
  import enklo_pkg::*;
(
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        ph_err,
    input  logic        rst_n,

    input  logic        pclk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        en,
    output logic [2:0]  bank,
    output logic [5:0]  trim,
    output logic        loop_en,
    output logic        pre_lo,
    output logic        pre_mid,
    output logic        pre_hi,
    output logic        en1,
    output logic        en2,
    output logic        en4,
    output logic        div2_en,
    output logic        div4_en,
    output logic        lock,
    output logic        cal_fail
);

  // RESETS
  logic ref_rst_n, fb_rst_n, presetn;

  reset_sync u_ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  reset_sync u_fb_reset  (.clk(fb_clk),  .rst_n(rst_n), .rst_sync_n(fb_rst_n));
  reset_sync u_apb_reset (.clk(pclk),    .rst_n(rst_n), .rst_sync_n(presetn));

  // REGISTERS
  logic run, recalibrate, bank_manual;
  logic [1:0] mode, mode_active;
  logic [2:0] bank_code;
  logic [TRIM_WIDTH-1:0] trim_target, trim_value;
  logic busy, loss_toggle, ref_lost;

  // SHARED COUNTER
  logic window_start, window_busy, window_done;
  logic [7:0] window_k;
  logic [COUNT_WIDTH-1:0] count;
  logic search_window, trim_window, monitor_window;
  logic [7:0] search_k, trim_k, monitor_k;

  assign window_start = search_window | trim_window | monitor_window;
  assign window_k     = (search_window ? search_k : 8'd0) | (trim_window ? trim_k : 8'd0)
                      | (monitor_window ? monitor_k : 8'd0);

  frequency_counter u_counter (
      .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .fb_clk(fb_clk), .fb_rst_n(fb_rst_n),
      .start(window_start), .k_cycles(window_k), .busy(window_busy), .done(window_done),
      .count(count));

  // CALIBRATION
  // bandsearch and trim only see clock edges while they work, so that their registers draw
  // no clock power once the loop is locked. seq, lockdet, the counter and the register block
  // gate their own idle registers the same way.
  logic search_start, search_done, trim_start, trim_done, trim_fail;
  logic search_clock, search_clock_enable, trim_clock, trim_clock_enable;
  logic [2:0] search_bank;
  logic [1:0] search_preset, trim_preset, trim_close_preset;
  logic [5:0] trim_code;

  clock_gate u_search_gate (.clk(ref_clk), .enable(search_clock_enable), .gated_clk(search_clock));
  clock_gate u_trim_gate (.clk(ref_clk), .enable(trim_clock_enable), .gated_clk(trim_clock));

  bandsearch u_bandsearch (
      .clk(search_clock), .rst_n(ref_rst_n), .start(search_start),
      .clock_enable(search_clock_enable), .done(search_done),
      .bank(search_bank), .preset(search_preset), .window_start(search_window),
      .window_k(search_k), .window_done(window_done), .count(count));

  trim u_trim (
      .clk(trim_clock), .rst_n(ref_rst_n), .start(trim_start), .clock_enable(trim_clock_enable),
      .target(trim_value),
      .done(trim_done), .fail(trim_fail), .pump_code(trim_code),
      .close_preset(trim_close_preset), .preset(trim_preset), .window_start(trim_window),
      .window_k(trim_k), .window_done(window_done), .count(count));

  // LOCK DETECT
  logic lock_enable, locked, loss, ref_gap, fb_stalled;

  lockdet u_lockdet (
      .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .fb_clk(fb_clk), .fb_rst_n(fb_rst_n),
      .enable(lock_enable), .ph_err(ph_err), .lock(locked), .lock_pin(lock), .loss(loss),
      .fb_stalled(fb_stalled), .ref_lost(ref_lost), .ref_gap(ref_gap),
      .window_start(monitor_window), .window_k(monitor_k), .window_busy(window_busy),
      .window_done(window_done), .count(count));

  // SEQUENCER
  logic seq_clock, seq_clock_enable;

  clock_gate u_seq_gate (.clk(ref_clk), .enable(seq_clock_enable), .gated_clk(seq_clock));

  seq u_seq (
      .clk(seq_clock), .rst_n(ref_rst_n), .clock_enable(seq_clock_enable),
      .run(run), .recalibrate(recalibrate), .mode(mode), .bank_manual(bank_manual),
      .bank_code(bank_code), .trim_target(trim_target),
      .search_start(search_start), .search_done(search_done), .search_bank(search_bank),
      .search_preset(search_preset),
      .trim_start(trim_start), .trim_value(trim_value), .trim_done(trim_done),
      .trim_fail(trim_fail), .trim_code(trim_code), .trim_close_preset(trim_close_preset),
      .trim_preset(trim_preset),
      .lock_enable(lock_enable), .lock(locked), .loss(loss), .ref_gap(ref_gap),
      .fb_stalled(fb_stalled), .window_busy(window_busy),
      .en(en), .bank(bank), .trim(trim), .loop_en(loop_en), .pre_lo(pre_lo),
      .pre_mid(pre_mid), .pre_hi(pre_hi), .en1(en1), .en2(en2), .en4(en4),
      .div2_en(div2_en), .div4_en(div4_en),
      .cal_fail(cal_fail), .busy(busy), .loss_toggle(loss_toggle),
      .mode_active(mode_active));

  regs u_regs (
      .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
      .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
      .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .run(run), .recalibrate(recalibrate),
      .mode(mode), .bank_manual(bank_manual), .bank_code(bank_code),
      .trim_target(trim_target),
      .lock(locked), .cal_fail(cal_fail), .busy(busy), .loss_toggle(loss_toggle),
      .bank(bank), .trim(trim), .mode_active(mode_active), .count_done(window_done),
      .count(count), .ref_lost(ref_lost));

endmodule
