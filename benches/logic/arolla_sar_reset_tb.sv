// ----------------------------------------------------------------------------
// arolla_sar_reset_tb.sv  unknown outputs after power-up reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module arolla_sar_reset_tb;

  localparam real        CYCLE     = 1000.0 / 28.0;   // 28 MHz
  localparam real        DECISION  = 8.0;
  localparam int         WATCHED   = 16;              // cycles after release
  localparam logic [10:0] DECISIONS = 11'b10110010110;

  // Every register starts unknown, and the comparator is unknown until release.
  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp_p = 1'bx;
  logic        cmp_n = 1'bx;
  wire  [21:0] ctl_vec;
  wire  [10:0] code_vec;

  arolla_sar_top dut (
      .in_vec   ({rst_n, clk, cmp_p, cmp_n}),
      .ctl_vec  (ctl_vec),
      .code_vec (code_vec)
  );

  always #(CYCLE / 2) clk = ~clk;

  // known comparator after release
  int comparisons = 0;

  always @(negedge ctl_vec[20]) begin
    if (rst_n === 1'b1) begin
      cmp_p = 1'b0;
      cmp_n = 1'b0;
      #(DECISION);
      cmp_p = DECISIONS[comparisons % 11];
      cmp_n = !DECISIONS[comparisons % 11];
      comparisons++;
    end
  end

  // unknown output bits
  int unknown = 0;
  int checks  = 0;

  task automatic sample(input string where);
    logic [32:0] outputs;
    outputs = {ctl_vec, code_vec};
    for (int index = 0; index < 33; index++) begin
      checks++;
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown++;
        $display("unknown: bit %0d of {samp, clkc, dp, dn, dout, valid} is %b %s", 32 - index,
                 outputs[index], where);
      end
    end
  endtask

  initial begin
    // two reset edges from power-up
    repeat (2) @(posedge clk);
    #(CYCLE / 4) sample("in reset, high half");
    @(negedge clk);
    #(CYCLE / 4) sample("in reset, low half");

    // release ahead of the third edge; the first conversion and the start of the next
    rst_n = 1'b1;
    cmp_p = 1'b0;
    cmp_n = 1'b0;
    for (int cycle = 0; cycle < WATCHED; cycle++) begin
      @(posedge clk);
      #(CYCLE / 4) sample($sformatf("after release, cycle %0d, high half", cycle));
      @(negedge clk);
      #(CYCLE / 4) sample($sformatf("after release, cycle %0d, low half", cycle));
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
