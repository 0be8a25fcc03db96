// ----------------------------------------------------------------------------
// arolla_adc.sv  behavioural view of the arolla-sar macro
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module arolla_adc #(
    parameter real ALPHA          = 1.0,       // array's share of the top-plate capacitance
    parameter real TRIM_STEP      = 0.52e-3,   // volts of trip point a trim code
    parameter real DECISION_DELAY = 5.0        // ns after clkc falls, 8 ns budget
) (
    input  real        vinp,
    input  real        vinn,
    input  real        vref,
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] trim,
    output wire  [9:0] dout,
    output wire        valid,
    input  real        vdda,
    input  real        vssa,
    input  real        vddd,
    input  real        vssd
);

  localparam int  TRIM_CENTRE   = 32;
  localparam int  ARRAY_UNITS   = 512;
  localparam real SUPPLY_MIN    = 1.62;
  localparam real SUPPLY_MAX    = 1.98;
  localparam real REFERENCE_MIN = 1.1;
  localparam real REFERENCE_MAX = 1.3;

  // ==========================================================================
  // Operating conditions
  // ==========================================================================
  // A behavioural check of the supplies, not a power model: the view draws no
  // current, and outside these ranges its outputs are unknown.
  wire analog_on = vdda - vssa >= SUPPLY_MIN && vdda - vssa <= SUPPLY_MAX
                && vref - vssa >= REFERENCE_MIN && vref - vssa <= REFERENCE_MAX;
  wire logic_on  = vddd - vssd >= SUPPLY_MIN && vddd - vssd <= SUPPLY_MAX;

  // logic state
  // The registers lose their state with vddd, so the outputs stay unknown until
  // rst_n has been low for two rising edges of clk under a good vddd.
  int   reset_edges = 0;
  logic state_known = 1'b0;

  always @(posedge clk or negedge logic_on) begin
    if (logic_on !== 1'b1) begin
      reset_edges <= 0;
      state_known <= 1'b0;
    end else if (rst_n === 1'b0) begin
      if (reset_edges < 2)
        reset_edges <= reset_edges + 1;
      if (reset_edges >= 1)
        state_known <= 1'b1;
    end else begin
      reset_edges <= 0;
    end
  end

  // ==========================================================================
  // SAR logic
  // ==========================================================================
  logic       cmp_p;
  logic       cmp_n;
  wire        samp;
  wire        clkc;
  wire  [9:0] dp;
  wire  [9:0] dn;
  wire  [9:0] code;
  wire        code_valid;

  arolla_sar sar (
      .clk   (clk),
      .rst_n (rst_n),
      .cmp_p (cmp_p),
      .cmp_n (cmp_n),
      .samp  (samp),
      .clkc  (clkc),
      .dp    (dp),
      .dn    (dn),
      .dout  (code),
      .valid (code_valid)
  );

  wire ready = analog_on && logic_on && state_known;

  assign dout  = ready ? code : 10'bx;
  assign valid = ready ? code_valid : 1'bx;

  // ==========================================================================
  // Top plates
  // ==========================================================================
  // units switched by dp[index] or dn[index]; index 9 is J(1)
  function automatic int units(input int index);
    case (index)
      9:       units = 210;
      8:       units = 147;
      7:       units = 76;
      6:       units = 40;
      5:       units = 20;
      4:       units = 8;
      3:       units = 6;
      2:       units = 3;
      default: units = 1;
    endcase
  endfunction

  // difference moved by one bit, alpha vref J / 512
  function automatic real bit_step(input int index);
    return units(index) * ALPHA * (vref - vssa) / ARRAY_UNITS;
  endfunction

  // held difference
  // Taken at samp's fall. dp moves its side's bottom plates from vref to vssa and
  // lowers the difference, dn raises it, and a bit that returns undoes its step.
  real        residue       = 0.0;
  logic       residue_known = 1'b0;
  logic [9:0] dp_last       = '0;
  logic [9:0] dn_last       = '0;

  always @(negedge samp) begin
    residue       = vinp - vinn;
    residue_known = samp === 1'b0 && analog_on;
  end

  // bit 9 first, the order of the search
  always @(dp or dn) begin
    for (int index = 9; index >= 0; index--) begin
      if (dp[index] === 1'b1 && dp_last[index] === 1'b0)
        residue = residue - bit_step(index);
      else if (dp[index] === 1'b0 && dp_last[index] === 1'b1)
        residue = residue + bit_step(index);
      else if (dp[index] !== dp_last[index])
        residue_known = 1'b0;

      if (dn[index] === 1'b1 && dn_last[index] === 1'b0)
        residue = residue + bit_step(index);
      else if (dn[index] === 1'b0 && dn_last[index] === 1'b1)
        residue = residue - bit_step(index);
      else if (dn[index] !== dn_last[index])
        residue_known = 1'b0;
    end
    dp_last = dp;
    dn_last = dn;
  end

  // ==========================================================================
  // Comparator and SR latch
  // ==========================================================================
  // The latch clears when clkc falls and sets DECISION_DELAY later from the
  // residue at the fall, then holds through clkc's rise until the next fall. A
  // decision that clkc's rise overtakes is lost, so the latch reads undecided.
  int   evaluation = 0;
  logic latch_p    = 1'b0;
  logic latch_n    = 1'b0;

  function automatic logic decision();
    real trip;
    if (!residue_known || !analog_on || ^trim === 1'bx)
      return 1'bx;
    trip = 0.0 - (int'(trim) - TRIM_CENTRE) * TRIM_STEP;
    return residue > trip;
  endfunction

  task automatic decide(input int token, input logic answer);
    #(DECISION_DELAY);
    if (token == evaluation && clkc === 1'b0) begin
      latch_p = answer;
      latch_n = !answer;
    end
  endtask

  // A clkc edge to or from unknown, as before reset, starts no evaluation.
  always @(negedge clkc) begin
    if (clkc === 1'b0) begin
      evaluation++;
      latch_p = 1'b0;
      latch_n = 1'b0;
      fork
        decide(evaluation, decision());
      join_none
    end
  end

  // power-up
  // The latch comes up cleared with vdda and cancels a decision in flight.
  always @(analog_on) begin
    evaluation++;
    latch_p = 1'b0;
    latch_n = 1'b0;
  end

  assign cmp_p = analog_on ? latch_p : 1'bx;
  assign cmp_n = analog_on ? latch_n : 1'bx;

endmodule
