// Sets the pump code from the secant gain of the chosen bank code and checks the band.
module trim
  import enklo_pkg::*;
(
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    output logic                   clock_enable,
    input  logic [TRIM_WIDTH-1:0]  target,
    output logic                   done,
    output logic                   fail,
    output logic [5:0]             pump_code,
    output logic [1:0]             close_preset,
    output logic [1:0]             preset,
    output logic                   window_start,
    output logic [7:0]             window_k,
    input  logic                   window_done,
    input  logic [COUNT_WIDTH-1:0] count
);

  localparam int SETTLE_CYCLES = 60;
  localparam int T             = 8 * TRIM_K;
  localparam int W             = 46;      // divider datapath, holds 128 * spread * T^2 * ratio
  localparam int CW            = 34;      // band and preset checks, holds 10 * T * count
  localparam int LOW           = 16;      // low part of the split adder
  localparam int MIDDLE        = 15;      // middle part, the top part takes the rest
  localparam int TOP           = W - LOW - MIDDLE;

  localparam logic [W-1:0]         T_SQUARED = W'(T * T);
  localparam logic signed [CW-1:0] T_CHECK   = CW'(T);
  localparam logic signed [CW-1:0] EXT_NUM   = CW'(WINDOW_EXTEND_NUM);
  localparam logic signed [CW-1:0] EXT_DEN   = CW'(WINDOW_EXTEND_DEN);

  typedef enum logic [3:0] {IDLE, LOW_SETTLE, LOW_COUNT, HIGH_SETTLE, HIGH_COUNT,
                            MULTIPLY_PRODUCT, POSITION_SEARCH, RATIO_LOAD, MULTIPLY_RATIO,
                            MULTIPLY_TARGET, DIVIDE, FINISH} state_t;

  state_t state;
  logic [5:0] timer;
  logic [3:0] step;
  logic [COUNT_WIDTH-1:0] low_count, high_count;
  logic [TRIM_WIDTH-1:0] target_held;
  logic [W-1:0] accumulator, multiplicand;      // remainder and divisor while dividing
  logic [W-1:0] divisor;                        // spread * T^2 * ratio
  logic [2*COUNT_WIDTH-1:0] product;
  logic [COUNT_WIDTH-1:0] multiplier;
  logic [6:0] quotient;
  logic [1:0] part;                             // part of the split adder in this cycle
  logic carry;                                  // out of the part below
  logic [LOW-1:0] low_part;
  logic [MIDDLE-1:0] middle_part;
  logic [TOP-1:0] top_operand;
  logic whole, subtract;                        // adder takes all of multiplicand, or its inverse

  assign clock_enable = start || state != IDLE || done || window_start;

  // CHECKS ON THE TWO COUNTS
  logic signed [CW-1:0] n_low, n_high, p, spread;
  logic gain_ok, below_top, above_bottom, near_low, near_high;

  assign n_low  = CW'($signed({1'b0, low_count}));
  assign n_high = CW'($signed({1'b0, high_count}));
  assign p      = CW'($signed({1'b0, product}));
  assign spread = n_high - n_low;

  assign gain_ok      = spread > 0;
  assign below_top    = EXT_DEN * p <= T_CHECK * ((EXT_DEN + EXT_NUM) * n_high - EXT_NUM * n_low);
  assign above_bottom = EXT_DEN * p >= T_CHECK * ((EXT_DEN + EXT_NUM) * n_low - EXT_NUM * n_high);
  assign near_low     = 3 * T_CHECK * n_high + T_CHECK * n_low < 4 * p;
  assign near_high    = T_CHECK * n_high + 3 * T_CHECK * n_low > 4 * p;

  // LOCK POINT IN SIXTEENTHS OF THE SPAN
  // Step k tests 16 p <= T ((16 - k) n_high + k n_low), with k T spread built up one step at a
  // time in accumulator, and position is one above the last k that passes. The right-hand side is
  // taken in the middle part's cycle and compared in the top part's. accumulator has then held for
  // two cycles, which the SDC relies on.
  logic [4:0] position, sixteenth;
  logic signed [CW-1:0] span_part, span_room;
  logic [GAIN_RATIO_WIDTH-1:0] ratio;
  logic in_span;

  assign span_part = accumulator[CW-1:0];
  assign in_span   = CW'(16) * p <= span_room;
  assign ratio   = GAIN_RATIO[GAIN_RATIO_WIDTH*position +: GAIN_RATIO_WIDTH];

  // ROUNDED QUOTIENT 32 * TARGET * P / (SPREAD * T^2 * RATIO)
  // The ratio goes through the shift-add multiplier, since a variable factor in a combinational
  // divisor keeps ABC from mapping the block.
  logic [5:0] code_clamped;

  assign code_clamped = quotient < 7'(PUMP_CODE_MIN) ? 6'(PUMP_CODE_MIN)
                      : quotient > 7'(PUMP_CODE_MAX) ? 6'(PUMP_CODE_MAX)
                      : quotient[5:0];

  // SPLIT ADDER
  // Every wide add or subtract takes three cycles, a low, middle and top part with the carry held
  // in a register between them, so that no carry chain spans more than 16 bits in one ref_clk
  // period. The adder always works on accumulator and multiplicand, and registered flags pick add,
  // subtract or a skipped multiplier bit. The top part's operand is registered with the middle
  // part, so that the borrow out of the top part, which picks the divider's remainder, starts
  // from registers alone.
  logic [W-1:0] operand_b, total;
  logic low_carry, middle_carry, no_borrow;
  logic [LOW-1:0] low_sum;
  logic [MIDDLE-1:0] middle_sum;
  logic [TOP-1:0] top_sum;

  assign operand_b = (whole || multiplier[0] ? multiplicand : '0) ^ {W{subtract}};

  assign {low_carry, low_sum}       = {1'b0, accumulator[LOW-1:0]} + {1'b0, operand_b[LOW-1:0]}
                                    + (LOW + 1)'(subtract);
  assign {middle_carry, middle_sum} = {1'b0, accumulator[LOW+MIDDLE-1:LOW]}
                                    + {1'b0, operand_b[LOW+MIDDLE-1:LOW]} + (MIDDLE + 1)'(carry);
  assign {no_borrow, top_sum}       = {1'b0, accumulator[W-1:LOW+MIDDLE]} + {1'b0, top_operand}
                                    + (TOP + 1)'(carry);
  assign total                      = {top_sum, middle_part, low_part};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      done         <= 1'b0;
      fail         <= 1'b0;
      pump_code    <= 6'(PUMP_CODE_MIN);
      close_preset <= PRESET_MID;
      preset       <= PRESET_LO;
      window_start <= 1'b0;
      window_k     <= '0;
      timer        <= '0;
      step         <= '0;
      low_count    <= '0;
      high_count   <= '0;
      target_held  <= '0;
      accumulator  <= '0;
      multiplicand <= '0;
      divisor      <= '0;
      position     <= '0;
      sixteenth    <= '0;
      multiplier   <= '0;
      product      <= '0;
      quotient     <= '0;
      part         <= '0;
      carry        <= 1'b0;
      low_part     <= '0;
      middle_part  <= '0;
      top_operand  <= '0;
      whole        <= 1'b0;
      subtract     <= 1'b0;
      span_room    <= '0;
    end else begin
      done         <= 1'b0;
      window_start <= 1'b0;
      if (timer != 0) timer <= timer - 6'd1;

      case (state)
        // COUNTS AT BOTH PRESETS
        IDLE:
          if (start) begin
            target_held <= target;
            preset      <= PRESET_LO;
            timer       <= 6'(SETTLE_CYCLES);
            state       <= LOW_SETTLE;
          end
        LOW_SETTLE:
          if (timer == 0) begin
            window_start <= 1'b1;
            window_k     <= 8'(TRIM_K);
            state        <= LOW_COUNT;
          end
        LOW_COUNT:
          if (window_done) begin
            low_count <= count;
            preset    <= PRESET_HI;
            timer     <= 6'(SETTLE_CYCLES);
            state     <= HIGH_SETTLE;
          end
        HIGH_SETTLE:
          if (timer == 0) begin
            window_start <= 1'b1;
            window_k     <= 8'(TRIM_K);
            state        <= HIGH_COUNT;
          end
        HIGH_COUNT:
          if (window_done) begin
            high_count   <= count;
            accumulator  <= '0;
            multiplicand <= W'(low_count);
            multiplier   <= count;
            step         <= '0;
            state        <= MULTIPLY_PRODUCT;
          end

        // LOW AND MIDDLE PARTS OF EACH WIDE STEP
        MULTIPLY_PRODUCT, MULTIPLY_RATIO, MULTIPLY_TARGET, POSITION_SEARCH, DIVIDE:
          if (part == 2'd0) begin
            carry    <= low_carry;
            low_part <= low_sum;
            part     <= 2'd1;
          end else if (part == 2'd1) begin
            if (state == POSITION_SEARCH) span_room <= CW'(16) * T_CHECK * n_high - span_part;
            carry       <= middle_carry;
            middle_part <= middle_sum;
            top_operand <= operand_b[W-1:LOW+MIDDLE];
            part        <= 2'd2;
          end else begin
            part <= 2'd0;
            case (state)
              // SHIFT-ADD PRODUCTS
              MULTIPLY_PRODUCT, MULTIPLY_RATIO, MULTIPLY_TARGET: begin
                accumulator  <= total;
                multiplicand <= multiplicand << 1;
                multiplier   <= multiplier >> 1;
                step         <= step + 4'd1;
                if (step == 4'(COUNT_WIDTH - 1)) begin
                  step <= '0;
                  if (state == MULTIPLY_PRODUCT) begin
                    product      <= total[2*COUNT_WIDTH-1:0];
                    position     <= '0;
                    sixteenth    <= '0;
                    accumulator  <= '0;
                    multiplicand <= W'(T_CHECK * spread);
                    whole        <= 1'b1;
                    state        <= POSITION_SEARCH;
                  end else if (state == MULTIPLY_RATIO) begin
                    divisor      <= total;
                    accumulator  <= '0;
                    multiplicand <= W'(product);
                    multiplier   <= COUNT_WIDTH'(target_held);
                    state        <= MULTIPLY_TARGET;
                  end else begin
                    accumulator  <= total << 6;
                    multiplicand <= divisor;
                    whole        <= 1'b1;
                    state        <= DIVIDE;
                  end
                end
              end

              POSITION_SEARCH: begin
                if (in_span) position <= sixteenth + 5'd1;
                accumulator <= total;
                sixteenth   <= sixteenth + 5'd1;
                if (sixteenth == 5'd16) begin
                  whole <= 1'b0;
                  state <= RATIO_LOAD;
                end
              end

              // RESTORING DIVIDE, ONE QUOTIENT BIT A STEP
              default: begin
                step <= step + 4'd1;
                if (step == 4'd0) begin
                  accumulator  <= total;
                  multiplicand <= divisor << 7;
                  quotient     <= '0;
                  subtract     <= 1'b1;
                end else begin
                  if (no_borrow) begin
                    accumulator <= total;
                    quotient    <= quotient | 7'(1 << (4'd7 - step));
                  end
                  multiplicand <= multiplicand >> 1;
                  if (step == 4'd7) begin
                    whole    <= 1'b0;
                    subtract <= 1'b0;
                    state    <= FINISH;
                  end
                end
              end
            endcase
          end

        RATIO_LOAD: begin
          accumulator  <= '0;
          multiplicand <= W'(spread) * T_SQUARED;
          multiplier   <= COUNT_WIDTH'(ratio);
          state        <= MULTIPLY_RATIO;
        end

        FINISH: begin
          fail         <= !gain_ok || !below_top || !above_bottom;
          pump_code    <= code_clamped;
          close_preset <= near_low ? PRESET_LO : near_high ? PRESET_HI : PRESET_MID;
          done         <= 1'b1;
          state        <= IDLE;
        end
        default: state <= IDLE;
      endcase
    end

endmodule
