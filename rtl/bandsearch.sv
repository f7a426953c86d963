// Picks the bank code whose tuning window holds the target with the most margin.
module bandsearch
  import enklo_pkg::*;
(
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    output logic                   done,
    output logic [2:0]             bank,
    output logic [1:0]             preset,
    output logic                   window_start,
    output logic [7:0]             window_k,
    input  logic                   window_done,
    input  logic [COUNT_WIDTH-1:0] count
);

  localparam int SETTLE_CYCLES = 40;
  localparam int SEARCH_TARGET = 8 * SEARCH_K;
  localparam int EDGE_TARGET   = 8 * EDGE_K;

  typedef enum logic [2:0] {IDLE, SAR_SETTLE, SAR_COUNT, HIGH_SETTLE, HIGH_COUNT,
                            LOW_SETTLE, LOW_COUNT} state_t;

  state_t state;
  logic [2:0] code, trial_bit;
  logic [5:0] timer;
  logic signed [COUNT_WIDTH+1:0] high_margin, edge_count;

  logic keep;

  // A larger code loads the tank more and lowers the frequency, so a trial bit is kept while
  // the oscillator is still at or above the target (count at or below 8K).
  assign edge_count = $signed({2'b00, count});
  assign keep       = count <= COUNT_WIDTH'(SEARCH_TARGET);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      done         <= 1'b0;
      bank         <= '0;
      preset       <= PRESET_MID;
      window_start <= 1'b0;
      window_k     <= '0;
      code         <= '0;
      trial_bit    <= '0;
      timer        <= '0;
      high_margin  <= '0;
    end else begin
      done         <= 1'b0;
      window_start <= 1'b0;
      if (timer != 0) timer <= timer - 6'd1;

      case (state)
        // SAR AT VPRE_MID
        IDLE:
          if (start) begin
            code      <= '0;
            trial_bit <= 3'b100;
            bank      <= 3'b100;
            preset    <= PRESET_MID;
            timer     <= 6'(SETTLE_CYCLES);
            state     <= SAR_SETTLE;
          end
        SAR_SETTLE:
          if (timer == 0) begin
            window_start <= 1'b1;
            window_k     <= 8'(SEARCH_K);
            state        <= SAR_COUNT;
          end
        SAR_COUNT:
          if (window_done) begin
            if (keep) code <= bank;
            trial_bit <= trial_bit >> 1;
            timer     <= 6'(SETTLE_CYCLES);
            if (trial_bit == 3'b001) begin
              bank   <= keep ? bank : code;
              preset <= PRESET_HI;
              state  <= HIGH_SETTLE;
            end else begin
              bank  <= (keep ? bank : code) | (trial_bit >> 1);
              state <= SAR_SETTLE;
            end
          end

        // WINDOW ENDS OF THE TWO CANDIDATES
        // The target lies between the mid frequencies of code and code + 1, so code is judged
        // at vpre_hi and code + 1 at vpre_lo, the ends nearer the target.
        HIGH_SETTLE:
          if (timer == 0) begin
            code         <= bank;
            window_start <= 1'b1;
            window_k     <= 8'(EDGE_K);
            state        <= HIGH_COUNT;
          end
        HIGH_COUNT:
          if (window_done) begin
            high_margin <= edge_count - (COUNT_WIDTH+2)'(EDGE_TARGET);
            if (code == 3'd7) begin
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              bank   <= code + 3'd1;
              preset <= PRESET_LO;
              timer  <= 6'(SETTLE_CYCLES);
              state  <= LOW_SETTLE;
            end
          end
        LOW_SETTLE:
          if (timer == 0) begin
            window_start <= 1'b1;
            window_k     <= 8'(EDGE_K);
            state        <= LOW_COUNT;
          end
        LOW_COUNT:
          if (window_done) begin
            state <= IDLE;
            done  <= 1'b1;
            if ((COUNT_WIDTH+2)'(EDGE_TARGET) - edge_count <= high_margin) bank <= code;
          end
        default: state <= IDLE;
      endcase
    end

endmodule
