// ----------------------------------------------------------------------------
// arolla_sar_gate_tb.sv  switching activity of the routed SAR logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module arolla_sar_gate_tb;

  // period in the SDC, checked against the dump by the power script
  localparam real CYCLE        = 35.714;
  localparam real DECISION     = 8.0;    // comparator decision budget after clkc falls
  localparam real HOLD         = 10.0;   // latch hold after clkc rises, comparator_hold row
  localparam real RESET_DELAY  = 2.0;    // within the SDC's rst_n input delay after clk rises
  localparam int  RESET_CYCLES = 4;
  localparam int  SETTLING     = 2;      // conversions ahead of the dump
  localparam int  LONGEST      = 64;     // cycles a conversion, before the run is called stalled
  localparam int  REPORTED     = 20;

  parameter int CONVERSIONS = 40;        // dumped
  parameter int SEED        = 28;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp_p = 1'b0;
  logic       cmp_n = 1'b0;
  wire        samp, clkc, valid;
  wire  [9:0] dp, dn, dout;

  arolla_sar dut (
      .clk   (clk),
      .rst_n (rst_n),
      .cmp_p (cmp_p),
      .cmp_n (cmp_n),
      .samp  (samp),
      .clkc  (clkc),
      .dp    (dp),
      .dn    (dn),
      .dout  (dout),
      .valid (valid)
  );

  always #(CYCLE / 2) clk = ~clk;

  // ==========================================================================
  // Ideal converter
  // ==========================================================================
`include "ideal_converter.svh"

  // comparator and SR latch
  always begin
    logic answer;
    @(negedge clkc);
    cmp_p  = 1'b0;
    cmp_n  = 1'b0;
    answer = residue > 0.0;
    #(DECISION);
    cmp_p = answer;
    cmp_n = !answer;
    @(posedge clkc);
    #(HOLD);
    cmp_p = 1'b0;
    cmp_n = 1'b0;
  end

  // ==========================================================================
  // Input levels and code checks
  // ==========================================================================
  // Levels in eighths of an LSB over the full scale, one a conversion, drawn at
  // samp rising and held at samp falling.
  bit   released = 1'b0;
  int   samples  = 0;
  real  held [$];
  int   codes    = 0;
  int   wrong    = 0;
  int   unknown  = 0;

  int seed = SEED;

  always @(posedge samp)
    if (released)
      input_lsb = (int'($unsigned($random(seed)) % 8192) - 4096) / 8.0;

  // The first conversion after reset has no valid code.
  always @(negedge samp)
    if (released) begin
      residue = input_lsb;
      if (samples > 0)
        held.push_back(input_lsb);
      samples++;
    end

  // code and valid, launched in the cycle before
  always @(posedge clk)
    if (released) begin
      if (valid !== 1'b0 && valid !== 1'b1) begin
        unknown++;
      end else if (valid) begin
        codes++;
        if (held.size() == 0) begin
          wrong++;
          if (wrong <= REPORTED)
            $display("wrong: valid at %0.3f ns with no conversion held", $realtime);
        end else begin
          int due;
          due = ideal_code(held.pop_front());
          if (dout !== 10'(due)) begin
            wrong++;
            if (wrong <= REPORTED)
              $display("wrong: dout %b at %0.3f ns, expected %0d", dout, $realtime, due);
          end
        end
      end
    end

  // every output bit, a quarter cycle after each edge
  task automatic sample(input string half);
    logic [32:0] outputs;
    outputs = {samp, clkc, dp, dn, dout, valid};
    for (int index = 0; index < 33; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown++;
        if (unknown <= REPORTED)
          $display("unknown: bit %0d of {samp, clkc, dp, dn, dout, valid} is %b at %0.3f ns, %s",
                   32 - index, outputs[index], $realtime, half);
      end
  endtask

  always @(posedge clk) begin
    #(CYCLE / 4);
    if (released)
      sample("high half");
  end

  always @(negedge clk) begin
    #(CYCLE / 4);
    if (released)
      sample("low half");
  end

  // ==========================================================================
  // Reset, conversions and dump
  // ==========================================================================
  real vcd_start, vcd_stop, rise_0, rise_1;
  int  length, dumped;
  string vcd;

  always @(posedge samp)
    if (released && $realtime >= vcd_start && $realtime < vcd_stop)
      dumped++;

  initial begin
    vcd_start = 1.0e30;
    vcd_stop  = 1.0e30;
    dumped    = 0;
    if (!$value$plusargs("vcd=%s", vcd))
      vcd = "arolla_sar_gate.vcd";
    $dumpfile(vcd);

    // rst_n changes only shortly after clk rises, so a register that reads it on
    // either edge sees it settled
    repeat (RESET_CYCLES) @(posedge clk);
    #(RESET_DELAY) rst_n = 1'b1;
    released = 1'b1;

    // conversion length, in clk cycles between samp rising edges
    repeat (SETTLING - 1) @(posedge samp);
    rise_0 = $realtime;
    @(posedge samp);
    rise_1 = $realtime;
    length = int'((rise_1 - rise_0) / CYCLE);

    // from the clk edge that starts the next conversion, whole conversions
    repeat (length) @(posedge clk);
    vcd_start = $realtime;
    vcd_stop  = vcd_start + CONVERSIONS * length * CYCLE;
    $dumpvars(0, dut);
    repeat (CONVERSIONS * length) @(posedge clk);
    $dumpflush;

    // The last conversion's code comes after the dump.
    if (held.size() > 1) begin
      wrong += held.size() - 1;
      $display("wrong: %0d conversions ended without a valid code", held.size() - 1);
    end
    $display("cycles_per_conversion = %0d", length);
    $display("dump_start_ps = %0d", longint'(vcd_start * 1000.0));
    $display("dump_stop_ps = %0d", longint'($realtime * 1000.0));
    $display("conversions = %0d", dumped);
    $display("codes = %0d", codes);
    $display("wrong_codes = %0d", wrong);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  // stall limit
  // A logic that never samples would hold the run forever, so it ends without its counts.
  initial begin
    repeat (RESET_CYCLES + (SETTLING + CONVERSIONS + 1) * LONGEST) @(posedge clk);
    $display("stalled: the dump did not end within %0d cycles a conversion", LONGEST);
    $finish;
  end

endmodule
