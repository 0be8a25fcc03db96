// ----------------------------------------------------------------------------
// arolla_sar_tb.sv  self-checking bench of the SAR logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module arolla_sar_tb;

  localparam real CYCLE    = 1000.0 / 28.0;   // 28 MHz
  localparam real DECISION = 8.0;             // comparator decision budget after clkc falls
  localparam real HOLD     = 10.0;            // latch hold after clkc rises, comparator_hold row
  localparam int  LAST     = 13;
  localparam int  REPORTED = 20;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp_p = 1'b0;
  logic        cmp_n = 1'b0;
  wire  [21:0] ctl_vec;
  wire  [10:0] code_vec;
  wire         samp, clkc, valid;
  wire  [9:0]  dp, dn, dout;

  // The d_cosim top is the unit under test, so its vector order is checked too.
  arolla_sar_top dut (
      .in_vec   ({rst_n, clk, cmp_p, cmp_n}),
      .ctl_vec  (ctl_vec),
      .code_vec (code_vec)
  );
  assign {samp, clkc, dp, dn} = ctl_vec;
  assign {dout, valid}        = code_vec;

  always #(CYCLE / 2) clk = ~clk;

  // ==========================================================================
  // Ideal converter
  // ==========================================================================
`include "ideal_converter.svh"

  always @(negedge samp)
    residue = input_lsb;

  // comparator and SR latch
  // The outputs drop to the reset state HOLD after clkc rises, the shortest hold the
  // comparator guarantees, so a register edge out of place reads 0.
  int   comparisons = 0;
  logic answers [0:15];

  always begin
    logic answer;
    @(negedge clkc);
    cmp_p  = 1'b0;
    cmp_n  = 1'b0;
    answer = residue > 0.0;
    if (comparisons < 16)
      answers[comparisons] = answer;
    comparisons++;
    #(DECISION);
    cmp_p = answer;
    cmp_n = !answer;
    @(posedge clkc);
    #(HOLD);
    cmp_p = 1'b0;
    cmp_n = 1'b0;
  end

  // ==========================================================================
  // Reference sequence and checks
  // ==========================================================================
  int   cycle       = LAST;   // the logic's cycle after the last rising edge
  bit   started     = 1'b0;   // first reset edge seen
  int   reset_edges = 0;      // rising edges with rst_n low, in a row
  bit   idle        = 1'b1;   // in reset, no conversion started yet
  bit   armed       = 1'b0;   // a sample is being converted
  int   completed   = 0;      // conversions completed since reset
  real  held_lsb    = 0.0;
  bit   valid_due   = 1'b0;
  int   dout_due    = 0;      // -1 where dout is not checked
  int   failures    = 0;
  int   checks      = 0;
  int   conversions = 0;      // codes checked
  event conversion_start;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= REPORTED)
        $display("failed: %s at %0.3f ns, cycle %0d: samp %b clkc %b dp %b dn %b dout %0d valid %b",
                 what, $realtime, cycle, samp, clkc, dp, dn, dout, valid);
    end
  endfunction

  task automatic check_outputs(input bit low_half);
    logic [9:0] dp_due = '0;
    logic [9:0] dn_due = '0;
    if (armed)
      for (int step = 0; step < cycle - 3; step++) begin
        dp_due[9 - step] = answers[step];
        dn_due[9 - step] = !answers[step];
      end
    check(samp === (!idle && cycle <= 2), "samp");
    check(clkc === !(low_half && !idle && cycle >= 3), "clkc");
    check(valid === valid_due, "valid");
    check((dp & dn) === 10'd0, "dp and dn both high");
    check(dp === dp_due, "dp");
    check(dn === dn_due, "dn");
    if (dout_due >= 0)
      check(dout === 10'(dout_due), $sformatf("dout, expected %0d", dout_due));
  endtask

  always @(posedge clk) begin
    if (rst_n === 1'b0) begin
      started     = 1'b1;
      reset_edges++;
      idle        = 1'b1;
      armed       = 1'b0;
      cycle       = LAST;
      completed   = 0;
      comparisons = 0;
      valid_due   = 1'b0;
      dout_due    = 0;
    end else if (started) begin
      reset_edges = 0;
      valid_due = 1'b0;
      if (cycle == LAST) begin
        if (armed) begin
          check(comparisons == 11, $sformatf("%0d comparisons in the conversion", comparisons));
          // The first conversion after reset ends with valid low, and its code is not checked.
          valid_due = completed > 0;
          dout_due  = completed > 0 ? ideal_code(held_lsb) : -1;
          conversions += completed > 0;
          completed++;
        end
        idle        = 1'b0;
        armed       = 1'b0;
        cycle       = 0;
        comparisons = 0;
        -> conversion_start;
      end else begin
        cycle++;
        if (cycle == 3) begin
          check(comparisons == 0, "clkc fell while tracking");
          armed       = 1'b1;
          held_lsb    = input_lsb;
          comparisons = 0;
        end
      end
    end
  end

  // A reset sets every output by its second edge; the first moves the sequencer.
  always @(posedge clk) begin
    #(CYCLE / 4);
    if (started && reset_edges != 1)
      check_outputs(1'b0);
  end

  always @(negedge clk) begin
    #(CYCLE / 4);
    if (started && reset_edges != 1)
      check_outputs(1'b1);
  end

  // ==========================================================================
  // Stimulus
  // ==========================================================================
  task automatic convert(input real lsb);
    @(conversion_start);
    input_lsb = lsb;
  endtask

  task automatic reset(input int cycles);
    @(negedge clk) rst_n = 1'b0;
    repeat (cycles) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
  endtask

  initial begin
    // power-up reset; the first conversion after it has no valid code
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    convert(0.0);

    // every transition, either side and on it
    for (int level = -512; level <= 511; level++) begin
      convert(level - 0.25);
      convert(level);
      convert(level + 0.25);
    end

    // full scale and beyond
    convert(-600.0);
    convert(-512.0);
    convert(-511.75);
    convert(511.25);
    convert(512.0);
    convert(600.0);

    // reset in mid-conversion, then a conversion with valid low
    convert(100.5);
    repeat (7) @(posedge clk);
    reset(2);
    convert(-37.0);

    // codes right again
    convert(-200.25);
    convert(0.25);
    convert(-0.25);
    convert(511.0);

    // last code
    @(conversion_start);
    #(CYCLE);
    $display("conversions = %0d", conversions);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
