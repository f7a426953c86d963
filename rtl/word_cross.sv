// Carries a whole word from one clock domain to another under a toggle handshake.
module word_cross #(
    parameter int          WIDTH       = 8,
    parameter logic [WIDTH-1:0] RESET_WORD = '0
) (
    input  logic             src_clk,       // may be gated, open while src_active
    input  logic             src_rst_n,
    input  logic             send,
    input  logic [WIDTH-1:0] word,
    output logic             busy,
    output logic [WIDTH-1:0] held,
    output logic             src_active,

    input  logic             dst_clk,
    input  logic             dst_gated_clk, // open while dst_active
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_word,
    output logic             loaded,
    output logic             dst_active
);

  logic request, acknowledge, acknowledge_src;
  logic request_dst, request_seen;

  // SOURCE
  // held must not change until the acknowledge returns, because the destination loads it
  // without a synchroniser of its own
  assign busy       = request != acknowledge_src;
  assign src_active = send || busy;

  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      request <= 1'b0;
      held    <= RESET_WORD;
    end else if (send && !busy) begin
      request <= ~request;
      held    <= word;
    end

  // The acknowledge only moves while busy, so its synchroniser can share the gated clock.
  sync2 u_acknowledge_sync (.clk(src_clk), .rst_n(src_rst_n), .d(acknowledge), .q(acknowledge_src));

  // DESTINATION
  // The request arrives at any time, so its synchroniser runs on the free clock.
  sync2 u_request_sync (.clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_dst));

  assign dst_active = request_dst != request_seen || loaded;

  always_ff @(posedge dst_gated_clk or negedge dst_rst_n)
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
