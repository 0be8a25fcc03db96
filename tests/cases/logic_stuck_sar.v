// ----------------------------------------------------------------------------
// logic_stuck_sar.v  SAR logic stand-in that never samples
// ----------------------------------------------------------------------------
module arolla_sar (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       cmp_p,
    input  wire       cmp_n,
    output wire       samp,
    output wire       clkc,
    output wire [9:0] dp,
    output wire [9:0] dn,
    output wire [9:0] dout,
    output wire       valid
);
  assign samp  = 1'b0;
  assign clkc  = 1'b1;
  assign dp    = 10'd0;
  assign dn    = 10'd0;
  assign dout  = 10'd0;
  assign valid = 1'b0;
endmodule
