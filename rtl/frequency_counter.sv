// Counts both edges of ref_clk during K cycles of fb_clk/4.
module frequency_counter
  import enklo_pkg::*;
(
    input  logic                   ref_clk,
    input  logic                   ref_rst_n,
    input  logic                   fb_clk,
    input  logic                   fb_rst_n,
    input  logic                   start,        // ignored while busy
    input  logic [7:0]             k_cycles,
    output logic                   busy,
    output logic                   done,
    output logic [COUNT_WIDTH-1:0] count
);

  localparam int HALF_WIDTH = COUNT_WIDTH;

  typedef enum logic [1:0] {IDLE, WAIT_OPEN, WAIT_CLOSE, SETTLE} state_t;

  state_t state;
  logic request, k_load;
  logic [7:0] k_held;
  logic gate, gate_pos, gate_neg_meta, gate_neg;
  logic clear, clear_neg;
  logic [HALF_WIDTH-1:0] rising_count, falling_count;
  logic [HALF_WIDTH:0] total;

  // CLOCK GATE
  // Between windows both edge counts hold, so the counter stops. The falling-edge side takes the
  // falling edge of the same gated clock, which comes half a cycle after each open rising edge
  // and so covers every falling edge of a window.
  logic count_clock;

  clock_gate u_count_gate (.clk(ref_clk), .enable(start || busy || done), .gated_clk(count_clock));

  // REQUEST
  assign k_load = start && state == IDLE;
  assign busy   = state != IDLE;

  always_ff @(posedge count_clock or negedge ref_rst_n)
    if (!ref_rst_n) begin
      request <= 1'b0;
      k_held  <= 8'd1;
    end else if (k_load) begin
      request <= ~request;
      k_held  <= k_cycles;
    end

  // WINDOW ON FB_CLK/4
  logic request_fb, request_seen, armed;
  logic [1:0] prescale;
  logic [7:0] remaining;

  sync2 u_request_sync (.clk(fb_clk), .rst_n(fb_rst_n), .d(request), .q(request_fb));

  // k_held is read without a synchroniser: it was loaded two ref_clk cycles before the
  // request toggle can reach this domain and holds until the window is over
  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      prescale     <= '0;
      request_seen <= 1'b0;
      armed        <= 1'b0;
      gate         <= 1'b0;
      remaining    <= '0;
    end else begin
      prescale <= prescale + 2'd1;
      if (request_fb != request_seen) begin
        request_seen <= request_fb;
        armed        <= 1'b1;
      end
      if (prescale == 2'd3) begin
        if (armed) begin
          armed     <= 1'b0;
          gate      <= 1'b1;
          remaining <= k_held;
        end else if (gate) begin
          if (remaining == 8'd1) gate <= 1'b0;
          remaining <= remaining - 8'd1;
        end
      end
    end

  // GATE INTO BOTH EDGES OF REF_CLK
  sync2 u_gate_sync (.clk(count_clock), .rst_n(ref_rst_n), .d(gate), .q(gate_pos));

  always_ff @(negedge count_clock or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gate_neg_meta <= 1'b0;
      gate_neg      <= 1'b0;
      clear_neg     <= 1'b0;
    end else begin
      gate_neg_meta <= gate;
      gate_neg      <= gate_neg_meta;
      clear_neg     <= clear;
    end

  // EDGE COUNTERS
  always_ff @(posedge count_clock or negedge ref_rst_n)
    if (!ref_rst_n) rising_count <= '0;
    else if (clear) rising_count <= '0;
    else if (gate_pos && !(&rising_count)) rising_count <= rising_count + 1'b1;

  always_ff @(negedge count_clock or negedge ref_rst_n)
    if (!ref_rst_n) falling_count <= '0;
    else if (clear_neg) falling_count <= '0;
    else if (gate_neg && !(&falling_count)) falling_count <= falling_count + 1'b1;

  assign total = {1'b0, rising_count} + {1'b0, falling_count};

  // SEQUENCE
  logic [1:0] settle;

  always_ff @(posedge count_clock or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state  <= IDLE;
      clear  <= 1'b0;
      done   <= 1'b0;
      count  <= '0;
      settle <= '0;
    end else begin
      done  <= 1'b0;
      clear <= 1'b0;
      case (state)
        IDLE:
          if (k_load) begin
            clear <= 1'b1;
            state <= WAIT_OPEN;
          end
        WAIT_OPEN:
          if (gate_pos) state <= WAIT_CLOSE;
        WAIT_CLOSE:
          if (!gate_pos) begin
            settle <= '0;
            state  <= SETTLE;
          end
        SETTLE: begin
          settle <= settle + 2'd1;
          if (settle == 2'd2) begin
            count <= total[HALF_WIDTH] ? '1 : total[COUNT_WIDTH-1:0];
            done  <= 1'b1;
            state <= IDLE;
          end
        end
        default: state <= IDLE;
      endcase
    end

endmodule
