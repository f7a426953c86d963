// Shared encodings and count targets of the ENKLO calibration logic.
package enklo_pkg;

  // PRESET SELECT
  localparam logic [1:0] PRESET_NONE = 2'd0;
  localparam logic [1:0] PRESET_LO   = 2'd1;
  localparam logic [1:0] PRESET_MID  = 2'd2;
  localparam logic [1:0] PRESET_HI   = 2'd3;

  // OUTPUT MODES
  localparam logic [1:0] MODE_DIV1 = 2'd0;
  localparam logic [1:0] MODE_DIV2 = 2'd1;
  localparam logic [1:0] MODE_DIV4 = 2'd2;

  // COUNT WINDOWS (K cycles of fb_clk/4, both ref_clk edges counted, target 8K)
  localparam int COUNT_WIDTH  = 12;
  localparam int SEARCH_K     = 32;
  localparam int EDGE_K       = 64;
  localparam int TRIM_K       = 160;
  localparam int MONITOR_K    = 64;
  localparam int MONITOR_SPAN = 16;       // counts either side of 8K while locked

  // PUMP TRIM
  // TRIM holds pump code times the gain at the lock point, in counts of the K = 160 window scaled
  // to the target. Trim measures the secant d = 1280 * (f_lo - f_hi) / f_target of the chosen
  // code from vpre_lo to vpre_hi and scales it by GAIN_RATIO / 32 for the lock point's position
  // in that span. For a crossover fc the value is
  // fc * 2 * pi * N * 1280 * (vpre_hi - vpre_lo) / (R1 * I_lsb * f_target). It scales as
  // 1 / (R1 * I_lsb) when the pump or the filter changes. The pump is linear and its dump stage
  // holds vc only up to code 31.
  localparam int TRIM_WIDTH     = 12;
  localparam int TRIM_RESET     = 398;
  localparam int PUMP_CODE_MIN  = 10;
  localparam int PUMP_CODE_MAX  = 31;

  // Local over secant gain of the tuning curve in 32nds, indexed by the lock point's position:
  // 0 below vpre_lo's frequency, 1 to 16 for the sixteenths of the span, 17 beyond vpre_hi's.
  // The curve steepens towards vpre_hi, so the secant alone leaves the loop up to 1.8 times wider
  // at the top of a band than at its bottom. Entries are the middle of the slow and tt curves over
  // every bank code, and entry 0 is the last one in the list.
  localparam int GAIN_RATIO_WIDTH = 6;
  localparam logic [18*GAIN_RATIO_WIDTH-1:0] GAIN_RATIO = {
      6'd37, 6'd36, 6'd37, 6'd37, 6'd37, 6'd36, 6'd36, 6'd35, 6'd34,
      6'd32, 6'd32, 6'd32, 6'd31, 6'd30, 6'd29, 6'd26, 6'd22, 6'd18};

  // TUNING WINDOW
  // vc_min and vc_max lie (vpre_lo - vc_min) / (vpre_hi - vpre_lo) = 0.05 / 0.45 beyond the
  // presets, and vpre_mid sits halfway between vpre_lo and vpre_hi.
  localparam int WINDOW_EXTEND_NUM = 1;
  localparam int WINDOW_EXTEND_DEN = 9;

endpackage
