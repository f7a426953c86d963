// Start-up, calibration, lock and output mode sequencer.
module seq
  import enklo_pkg::*;
(
    input  logic                  clk,
    input  logic                  rst_n,
    output logic                  clock_enable,

    input  logic                  run,
    input  logic                  recalibrate,
    input  logic [1:0]            mode,
    input  logic                  bank_manual,
    input  logic [2:0]            bank_code,
    input  logic [TRIM_WIDTH-1:0] trim_target,

    output logic                  search_start,
    input  logic                  search_done,
    input  logic [2:0]            search_bank,
    input  logic [1:0]            search_preset,
    output logic                  trim_start,
    output logic [TRIM_WIDTH-1:0] trim_value,
    input  logic                  trim_done,
    input  logic                  trim_fail,
    input  logic [5:0]            trim_code,
    input  logic [1:0]            trim_close_preset,
    input  logic [1:0]            trim_preset,

    output logic                  lock_enable,
    input  logic                  lock,
    input  logic                  loss,
    input  logic                  ref_gap,
    input  logic                  fb_stalled,
    input  logic                  window_busy,

    output logic                  en,
    output logic [2:0]            bank,
    output logic [5:0]            trim,
    output logic                  loop_en,
    output logic                  pre_lo,
    output logic                  pre_mid,
    output logic                  pre_hi,
    output logic                  en1,
    output logic                  en2,
    output logic                  en4,
    output logic                  div2_en,
    output logic                  div4_en,

    output logic                  cal_fail,
    output logic                  busy,
    output logic                  loss_toggle,
    output logic [1:0]            mode_active
);

  localparam int CLOSE_CYCLES   = 40;
  localparam int ACQUIRE_CYCLES = 4000;
  localparam int CAL_CYCLES     = 6000;
  localparam int PARK_CYCLES    = 8;
  localparam int DIVIDER_CYCLES = 32;

  typedef enum logic [3:0] {IDLE, BIAS, PRESET, SEARCH, TRIM, CLOSE, ACQUIRE, LOCKED,
                            FAIL} state_t;
  typedef enum logic [1:0] {OUT_PARKED, OUT_DIVIDER, OUT_SELECTED} output_t;

  state_t state;
  output_t out_state;
  logic [12:0] timer, watchdog;
  logic [1:0] preset, close_preset, mode_target;
  logic [TRIM_WIDTH-1:0] cal_trim;

  logic [5:0] out_timer;

  // The clock stops once the loop is locked, the timers have run out and the output is selected.
  assign clock_enable = state != LOCKED || timer != 0 || watchdog != 0 || !run || recalibrate
                     || ref_gap || loss || out_state != OUT_SELECTED || out_timer != 0
                     || mode != mode_target;

  assign trim_value = cal_trim;
  assign busy       = state != IDLE && state != LOCKED && state != FAIL;
  assign pre_lo     = preset == PRESET_LO;
  assign pre_mid    = preset == PRESET_MID;
  assign pre_hi     = preset == PRESET_HI;

  // CALIBRATION AND LOCK
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      watchdog     <= '0;
      en           <= 1'b0;
      bank         <= '0;
      trim         <= 6'(PUMP_CODE_MIN);
      loop_en      <= 1'b0;
      preset       <= PRESET_MID;
      close_preset <= PRESET_MID;
      cal_trim     <= TRIM_WIDTH'(TRIM_RESET);
      cal_fail     <= 1'b0;
      lock_enable  <= 1'b0;
      search_start <= 1'b0;
      trim_start   <= 1'b0;
      loss_toggle  <= 1'b0;
    end else begin
      search_start <= 1'b0;
      trim_start   <= 1'b0;
      if (timer != 0) timer <= timer - 13'd1;
      if (watchdog != 0) watchdog <= watchdog - 13'd1;

      if (!run) begin
        state       <= IDLE;
        en          <= 1'b0;
        loop_en     <= 1'b0;
        lock_enable <= 1'b0;
        preset      <= PRESET_MID;
      end else if (state != IDLE && state != BIAS && (recalibrate || ref_gap)) begin
        if (state == LOCKED && ref_gap) loss_toggle <= ~loss_toggle;
        state       <= PRESET;
        timer       <= 13'(PRESET_CYCLES);
        loop_en     <= 1'b0;
        lock_enable <= 1'b0;
        preset      <= PRESET_MID;
      end else begin
        case (state)
          IDLE: begin
            en    <= 1'b1;
            timer <= 13'(BIAS_CYCLES);
            state <= BIAS;
          end
          BIAS:
            if (timer == 0) begin
              timer <= 13'(PRESET_CYCLES);
              state <= PRESET;
            end

          // BANK AND TRIM ARE READ HERE ONLY
          // A monitor window left running from lock would hand its count to the first window
          // of the new calibration, so the counter must be idle before the search starts.
          PRESET:
            if (fb_stalled) begin
              state <= FAIL;
            end else if (timer == 0 && !window_busy) begin
              cal_fail   <= 1'b0;
              cal_trim   <= trim_target;
              watchdog   <= 13'(CAL_CYCLES);
              if (bank_manual) begin
                bank       <= bank_code;
                trim_start <= 1'b1;
                state      <= TRIM;
              end else begin
                search_start <= 1'b1;
                state        <= SEARCH;
              end
            end
          SEARCH: begin
            bank   <= search_bank;
            preset <= search_preset;
            if (search_done) begin
              trim_start <= 1'b1;
              state      <= TRIM;
            end else if (watchdog == 0 || fb_stalled) begin
              state <= FAIL;
            end
          end
          TRIM: begin
            preset <= trim_preset;
            if (trim_done) begin
              trim         <= trim_code;
              close_preset <= trim_close_preset;
              if (trim_fail) begin
                state <= FAIL;
              end else begin
                timer <= 13'(CLOSE_CYCLES);
                state <= CLOSE;
              end
            end else if (watchdog == 0 || fb_stalled) begin
              state <= FAIL;
            end
          end

          // CLOSE THE LOOP FROM THE PRESET NEAREST THE LOCK POINT
          CLOSE: begin
            preset <= close_preset;
            if (timer == 0) begin
              preset      <= PRESET_NONE;
              loop_en     <= 1'b1;
              lock_enable <= 1'b1;
              timer       <= 13'(ACQUIRE_CYCLES);
              state       <= ACQUIRE;
            end
          end
          ACQUIRE:
            if (lock) state <= LOCKED;
            else if (timer == 0) state <= FAIL;
          LOCKED:
            if (loss) begin
              loss_toggle <= ~loss_toggle;
              loop_en     <= 1'b0;
              lock_enable <= 1'b0;
              preset      <= PRESET_MID;
              timer       <= 13'(PRESET_CYCLES);
              state       <= PRESET;
            end

          FAIL: begin
            cal_fail    <= 1'b1;
            loop_en     <= 1'b0;
            lock_enable <= 1'b0;
            preset      <= PRESET_MID;
          end
          default: state <= IDLE;
        endcase
      end
    end

  // OUTPUT MODE CHANGES: PARK, DIVIDERS, SELECT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      out_state   <= OUT_PARKED;
      out_timer   <= '0;
      mode_target <= MODE_DIV1;
      mode_active <= MODE_DIV1;
      en1         <= 1'b0;
      en2         <= 1'b0;
      en4         <= 1'b0;
      div2_en     <= 1'b0;
      div4_en     <= 1'b0;
    end else begin
      if (out_timer != 0) out_timer <= out_timer - 6'd1;

      if (state != LOCKED) begin
        out_state <= OUT_PARKED;
        out_timer <= 6'(PARK_CYCLES);
        {en1, en2, en4} <= 3'b000;
      end else begin
        case (out_state)
          OUT_PARKED:
            if (out_timer == 0) begin
              mode_target <= mode;
              div2_en     <= mode != MODE_DIV1;
              div4_en     <= mode >= MODE_DIV4;
              out_timer   <= 6'(DIVIDER_CYCLES);
              out_state   <= OUT_DIVIDER;
            end
          OUT_DIVIDER:
            if (out_timer == 0) begin
              en1         <= mode_target == MODE_DIV1;
              en2         <= mode_target == MODE_DIV2;
              en4         <= mode_target >= MODE_DIV4;
              mode_active <= mode_target;
              out_state   <= OUT_SELECTED;
            end
          OUT_SELECTED:
            if (mode != mode_target) begin
              {en1, en2, en4} <= 3'b000;
              out_timer <= 6'(PARK_CYCLES);
              out_state <= OUT_PARKED;
            end
          default: out_state <= OUT_PARKED;
        endcase
      end
    end

endmodule
