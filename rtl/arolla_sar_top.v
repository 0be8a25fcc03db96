// ----------------------------------------------------------------------------
// arolla_sar_top.v  vector wrapper of the SAR logic for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// vlnggen reorders ports and its shim handles 32 bits a port at most, so the
// logic sees one input vector and two output vectors. The Makefile checks the
// order that the shim's port tables give against the deck's.
//   in_vec   = {rst_n, clk, cmp_p, cmp_n}
//   ctl_vec  = {samp, clkc, dp[9:0], dn[9:0]}
//   code_vec = {dout[9:0], valid}
module arolla_sar_top (
    input  wire [3:0]  in_vec,
    output wire [21:0] ctl_vec,
    output wire [10:0] code_vec
);

  arolla_sar core (
      .rst_n (in_vec[3]),
      .clk   (in_vec[2]),
      .cmp_p (in_vec[1]),
      .cmp_n (in_vec[0]),
      .samp  (ctl_vec[21]),
      .clkc  (ctl_vec[20]),
      .dp    (ctl_vec[19:10]),
      .dn    (ctl_vec[9:0]),
      .dout  (code_vec[10:1]),
      .valid (code_vec[0])
  );

endmodule
