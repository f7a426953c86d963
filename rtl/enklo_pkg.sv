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
  // TRIM holds pump code times the secant gain d, where d is the frequency spread of the chosen
  // code from vpre_lo to vpre_hi in counts of the K = 160 window scaled to the target
  // (d = 1280 * (f_lo - f_hi) / f_target). For a crossover fc the value is
  // fc * 2 * pi * N * 1280 * (vpre_hi - vpre_lo) / (R1 * I_lsb * f_target), which is 985 for
  // 4 MHz, N = 32, 0.45 V, R1 = 12 kohm, I_lsb = 6.25 uA and 6.27 GHz. It scales as
  // 1 / (R1 * I_lsb) when the pump or the filter changes.
  localparam int TRIM_WIDTH     = 12;
  localparam int TRIM_RESET     = 985;
  localparam int PUMP_CODE_MIN  = 8;
  localparam int PUMP_CODE_MAX  = 63;

  // TUNING WINDOW
  // vc_min and vc_max lie (vpre_lo - vc_min) / (vpre_hi - vpre_lo) = 0.05 / 0.45 beyond the
  // presets, and vpre_mid sits halfway between vpre_lo and vpre_hi.
  localparam int WINDOW_EXTEND_NUM = 1;
  localparam int WINDOW_EXTEND_DEN = 9;

endpackage
