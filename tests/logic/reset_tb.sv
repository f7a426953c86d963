// Power-up reset test of enklo_logic that counts output bits left unknown after reset.
`timescale 1ps / 1ps
module reset_tb;

  localparam int OUTPUT_BITS = 32 + 2 + 20;
  localparam time REF_HALF   = 2500;
  localparam time FB_HALF    = 2551;
  localparam time PCLK_HALF  = 10000;
  localparam time ASSERT_AT  = 40000;
  localparam time CLOCKS_AT  = 45000;
  localparam time RELEASE_AT = 140000;
  localparam time END_AT     = 30_000_000;

  logic ref_clk, fb_clk, pclk, ph_err, rst_n;
  logic psel, penable, pwrite;
  logic [7:0] paddr;
  logic [31:0] pwdata, prdata;
  logic pready, pslverr;
  logic en, loop_en, pre_lo, pre_mid, pre_hi, en1, en2, en4, div2_en, div4_en, lock, cal_fail;
  logic [2:0] bank;
  logic [5:0] trim;

  enklo_logic dut (.*);

  // CLOCKS
  // The clocks start only once reset is asserted, so that a flop left out of the reset keeps
  // its power-up X instead of being cleared by the clock with rst_n still unknown.
  initial begin
    ref_clk = 1'b0;
    #(CLOCKS_AT);
    forever #(REF_HALF) ref_clk = ~ref_clk;
  end

  initial begin
    fb_clk = 1'b0;
    #(CLOCKS_AT);
    forever #(FB_HALF) fb_clk = ~fb_clk;
  end

  initial begin
    pclk = 1'b0;
    #(CLOCKS_AT);
    forever #(PCLK_HALF) pclk = ~pclk;
  end

  // RESET AND APB READS
  initial begin
    rst_n   = 1'bx;
    ph_err  = 1'b0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = 8'h00;
    pwdata  = 32'h0;
    #(ASSERT_AT) rst_n = 1'b0;
    #(RELEASE_AT - ASSERT_AT) rst_n = 1'b1;
    for (int round = 0; round < 50; round++)
      for (int address = 0; address < 24; address += 4) begin
        @(posedge pclk) begin psel <= 1'b1; paddr <= 8'(address); end
        @(posedge pclk) penable <= 1'b1;
        @(posedge pclk) begin psel <= 1'b0; penable <= 1'b0; end
        repeat (20) @(posedge pclk);
      end
  end

  // SAMPLING EVERY NANOSECOND AFTER RESET IS ASSERTED
  logic [OUTPUT_BITS-1:0] outputs, ever_unknown;
  int samples;

  assign outputs = {prdata, pready, pslverr, en, bank, trim, loop_en, pre_lo, pre_mid, pre_hi,
                    en1, en2, en4, div2_en, div4_en, lock, cal_fail};

  initial begin
    int unknown;
    ever_unknown = '0;
    samples = 0;
    #(ASSERT_AT + 1000);
    while ($time < END_AT) begin
      for (int i = 0; i < OUTPUT_BITS; i++)
        if ($isunknown(outputs[i])) ever_unknown[i] = 1'b1;
      samples++;
      #1000;
    end
    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) if (ever_unknown[i]) unknown++;
    $display("samples = %0d", samples);
    $display("unknown_bits = %b", ever_unknown);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
