// Carries a whole word from one clock domain to another under a toggle handshake.
module word_cross #(
    parameter int          WIDTH       = 8,
    parameter logic [WIDTH-1:0] RESET_WORD = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic             send,
    input  logic [WIDTH-1:0] word,
    output logic             busy,
    output logic [WIDTH-1:0] held,

    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_word,
    output logic             loaded
);

  logic request, acknowledge, acknowledge_src;
  logic request_dst, request_seen;

  // SOURCE
  // held must not change until the acknowledge returns, because the destination loads it
  // without a synchroniser of its own
  assign busy = request != acknowledge_src;

  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      request <= 1'b0;
      held    <= RESET_WORD;
    end else if (send && !busy) begin
      request <= ~request;
      held    <= word;
    end

  sync2 u_acknowledge_sync (.clk(src_clk), .rst_n(src_rst_n), .d(acknowledge), .q(acknowledge_src));

  // DESTINATION
  sync2 u_request_sync (.clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_dst));

  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      request_seen <= 1'b0;
      dst_word     <= RESET_WORD;
      loaded       <= 1'b0;
    end else begin
      loaded <= 1'b0;
      if (request_dst != request_seen) begin
        request_seen <= request_dst;
        dst_word     <= held;
        loaded       <= 1'b1;
      end
    end

  assign acknowledge = request_seen;

endmodule
