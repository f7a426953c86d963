// APB register block, with every word crossing to ref_clk whole.
module regs
  import enklo_pkg::*;
(
    input  logic                   pclk,
    input  logic                   presetn,
    input  logic                   psel,
    input  logic                   penable,
    input  logic                   pwrite,
    input  logic [7:0]             paddr,
    input  logic [31:0]            pwdata,
    output logic [31:0]            prdata,
    output logic                   pready,
    output logic                   pslverr,

    input  logic                   ref_clk,
    input  logic                   ref_rst_n,
    output logic                   run,
    output logic                   recalibrate,       // ref_clk pulse
    output logic [1:0]             mode,
    output logic                   bank_manual,
    output logic [2:0]             bank_code,
    output logic [TRIM_WIDTH-1:0]  trim_target,

    input  logic                   lock,
    input  logic                   cal_fail,
    input  logic                   busy,
    input  logic                   loss_toggle,
    input  logic [2:0]             bank,
    input  logic [5:0]             trim,
    input  logic [1:0]             mode_active,
    input  logic                   count_done,
    input  logic [COUNT_WIDTH-1:0] count,
    input  logic                   ref_lost         // fb_clk domain
);

  localparam logic [7:0] ADDR_CTRL   = 8'h00;
  localparam logic [7:0] ADDR_MODE   = 8'h04;
  localparam logic [7:0] ADDR_STATUS = 8'h08;
  localparam logic [7:0] ADDR_BANK   = 8'h0C;
  localparam logic [7:0] ADDR_TRIM   = 8'h10;
  localparam logic [7:0] ADDR_COUNT  = 8'h14;

  localparam int STATUS_WIDTH = 15;   // lock, cal_fail, busy, loss toggle, bank, trim, mode

  logic write, address_ok;

  // CLOCK GATES
  // Each side of the register block sees clock edges only while a word is written, pending,
  // crossing or arriving, or a status bit changes.
  logic apb_clock, apb_clock_enable, crossing_clock, crossing_clock_enable;
  logic ctrl_active, mode_active_src, bank_active, trim_active, report_active;
  logic ctrl_arriving, mode_arriving, bank_arriving, trim_arriving, report_arriving;
  logic ref_lost_pclk, ref_lost_seen, loss_seen, report_loss;

  clock_gate u_apb_gate (.clk(pclk), .enable(apb_clock_enable), .gated_clk(apb_clock));
  clock_gate u_crossing_gate (.clk(ref_clk), .enable(crossing_clock_enable), .gated_clk(crossing_clock));

  assign write      = psel && penable && pwrite;
  assign address_ok = paddr[7:5] == 3'b000 && paddr[1:0] == 2'b00 && paddr[4:2] <= 3'd5;
  assign pready     = 1'b1;
  assign pslverr    = psel && penable && !address_ok;

  // WRITABLE WORDS
  // A write sets the word pending, and it crosses as soon as the previous crossing of the
  // same register is acknowledged. The last value written always wins.
  logic [1:0] ctrl_value;
  logic [1:0] mode_value;
  logic [3:0] bank_value;
  logic [TRIM_WIDTH-1:0] trim_value;
  logic ctrl_pending, mode_pending, bank_pending, trim_pending;
  logic ctrl_busy, mode_busy, bank_busy, trim_busy;
  logic ctrl_loaded;
  logic [1:0] ctrl_word;
  logic [1:0] ctrl_held, mode_held;
  logic [3:0] bank_held, bank_word;
  logic [TRIM_WIDTH-1:0] trim_held;
  logic mode_loaded, bank_loaded, trim_loaded;

  assign apb_clock_enable = write || ctrl_active || mode_active_src || bank_active || trim_active
                         || report_arriving || ref_lost_pclk != ref_lost_seen
                         || report_loss != loss_seen;

  always_ff @(posedge apb_clock or negedge presetn)
    if (!presetn) begin
      ctrl_value   <= 2'b01;
      mode_value   <= MODE_DIV1;
      bank_value   <= '0;
      trim_value   <= TRIM_WIDTH'(TRIM_RESET);
      ctrl_pending <= 1'b0;
      mode_pending <= 1'b0;
      bank_pending <= 1'b0;
      trim_pending <= 1'b0;
    end else begin
      if (ctrl_pending && !ctrl_busy) ctrl_pending <= 1'b0;
      if (mode_pending && !mode_busy) mode_pending <= 1'b0;
      if (bank_pending && !bank_busy) bank_pending <= 1'b0;
      if (trim_pending && !trim_busy) trim_pending <= 1'b0;
      if (write) begin
        case (paddr)
          ADDR_CTRL:   begin ctrl_value <= pwdata[1:0];            ctrl_pending <= 1'b1; end
          ADDR_MODE:   begin mode_value <= pwdata[1:0];            mode_pending <= 1'b1; end
          ADDR_BANK:   begin bank_value <= {pwdata[8], pwdata[2:0]}; bank_pending <= 1'b1; end
          ADDR_TRIM:   begin trim_value <= pwdata[TRIM_WIDTH-1:0]; trim_pending <= 1'b1; end
          default: ;
        endcase
      end
    end

  word_cross #(.WIDTH(2), .RESET_WORD(2'b01)) u_ctrl_cross (
      .src_clk(apb_clock), .src_rst_n(presetn), .send(ctrl_pending), .word(ctrl_value),
      .busy(ctrl_busy), .held(ctrl_held), .src_active(ctrl_active),
      .dst_clk(ref_clk), .dst_gated_clk(crossing_clock), .dst_rst_n(ref_rst_n), .dst_word(ctrl_word), .loaded(ctrl_loaded),
      .dst_active(ctrl_arriving));

  word_cross #(.WIDTH(2), .RESET_WORD(MODE_DIV1)) u_mode_cross (
      .src_clk(apb_clock), .src_rst_n(presetn), .send(mode_pending), .word(mode_value),
      .busy(mode_busy), .held(mode_held), .src_active(mode_active_src),
      .dst_clk(ref_clk), .dst_gated_clk(crossing_clock), .dst_rst_n(ref_rst_n), .dst_word(mode), .loaded(mode_loaded),
      .dst_active(mode_arriving));

  word_cross #(.WIDTH(4), .RESET_WORD(4'b0000)) u_bank_cross (
      .src_clk(apb_clock), .src_rst_n(presetn), .send(bank_pending), .word(bank_value),
      .busy(bank_busy), .held(bank_held), .src_active(bank_active),
      .dst_clk(ref_clk), .dst_gated_clk(crossing_clock), .dst_rst_n(ref_rst_n), .dst_word(bank_word), .loaded(bank_loaded),
      .dst_active(bank_arriving));

  word_cross #(.WIDTH(TRIM_WIDTH), .RESET_WORD(TRIM_WIDTH'(TRIM_RESET))) u_trim_cross (
      .src_clk(apb_clock), .src_rst_n(presetn), .send(trim_pending), .word(trim_value),
      .busy(trim_busy), .held(trim_held), .src_active(trim_active),
      .dst_clk(ref_clk), .dst_gated_clk(crossing_clock), .dst_rst_n(ref_rst_n), .dst_word(trim_target), .loaded(trim_loaded),
      .dst_active(trim_arriving));

  assign run         = ctrl_word[0];
  assign recalibrate = ctrl_loaded && ctrl_word[1];
  assign bank_manual = bank_word[3];
  assign bank_code   = bank_word[2:0];

  // STATUS AND COUNT BACK TO PCLK
  // The report word only changes in the source register while no crossing is under way.
  localparam int REPORT_WIDTH = COUNT_WIDTH + STATUS_WIDTH;

  logic [COUNT_WIDTH-1:0] count_last;
  logic [REPORT_WIDTH-1:0] report_word, report_held, report_pclk;
  logic report_busy, report_loaded;

  assign crossing_clock_enable = ctrl_arriving || mode_arriving || bank_arriving || trim_arriving
                              || report_active || count_done;

  always_ff @(posedge crossing_clock or negedge ref_rst_n)
    if (!ref_rst_n) count_last <= '0;
    else if (count_done) count_last <= count;

  assign report_word = {count_last, mode_active, trim, bank, loss_toggle, busy, cal_fail, lock};

  word_cross #(.WIDTH(REPORT_WIDTH)) u_report_cross (
      .src_clk(crossing_clock), .src_rst_n(ref_rst_n), .send(report_word != report_held),
      .word(report_word), .busy(report_busy), .held(report_held), .src_active(report_active),
      .dst_clk(pclk), .dst_gated_clk(apb_clock), .dst_rst_n(presetn), .dst_word(report_pclk),
      .loaded(report_loaded), .dst_active(report_arriving));

  // STICKY LOSS OF LOCK
  logic loss_sticky;
  logic report_lock, report_cal_fail, report_busy_flag;
  logic [2:0] report_bank;
  logic [5:0] report_trim;
  logic [1:0] report_mode;
  logic [COUNT_WIDTH-1:0] report_count;

  assign {report_count, report_mode, report_trim, report_bank, report_loss, report_busy_flag,
          report_cal_fail, report_lock} = report_pclk;

  sync2 u_ref_lost_sync (.clk(pclk), .rst_n(presetn), .d(ref_lost), .q(ref_lost_pclk));

  always_ff @(posedge apb_clock or negedge presetn)
    if (!presetn) begin
      ref_lost_seen <= 1'b0;
      loss_seen     <= 1'b0;
      loss_sticky   <= 1'b0;
    end else begin
      ref_lost_seen <= ref_lost_pclk;
      loss_seen     <= report_loss;
      if ((ref_lost_pclk && !ref_lost_seen) || report_loss != loss_seen) loss_sticky <= 1'b1;
      else if (write && paddr == ADDR_STATUS && pwdata[2]) loss_sticky <= 1'b0;
    end

  // READ
  logic [31:0] ctrl_read, mode_read, status_read, bank_read, trim_read, count_read;

  assign ctrl_read   = {31'd0, ctrl_value[0]};
  assign mode_read   = {30'd0, mode_value};
  assign status_read = {16'd0, report_mode, report_trim, 1'b0, report_bank, report_busy_flag,
                        loss_sticky, report_cal_fail, report_lock && !ref_lost_pclk};
  assign bank_read   = {23'd0, bank_value[3], 5'd0, bank_value[2:0]};
  assign trim_read   = {{(32 - TRIM_WIDTH){1'b0}}, trim_value};
  assign count_read  = {{(32 - COUNT_WIDTH){1'b0}}, report_count};

  always_comb
    case (paddr)
      ADDR_CTRL:   prdata = ctrl_read;
      ADDR_MODE:   prdata = mode_read;
      ADDR_STATUS: prdata = status_read;
      ADDR_BANK:   prdata = bank_read;
      ADDR_TRIM:   prdata = trim_read;
      ADDR_COUNT:  prdata = count_read;
      default:     prdata = '0;
    endcase

  logic unused_crossing;
  assign unused_crossing = ^{pwdata[31:TRIM_WIDTH], ctrl_value[1], ctrl_held, mode_held, bank_held, trim_held, mode_loaded,
                             bank_loaded, trim_loaded, report_busy, report_loaded};

endmodule
