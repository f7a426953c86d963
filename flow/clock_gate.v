// Clock gate for synthesis, the kit's latch-based gating cell in place of the behavioural one.
module clock_gate (
    input  clk,
    input  enable,
    output gated_clk
);

  sg13g2_lgcp_1 u_cell (.CLK(clk), .GATE(enable), .GCLK(gated_clk));

endmodule
