// ----------------------------------------------------------------------------
// arolla_sar.sv  SAR sequencer, decision register and output code
// ----------------------------------------------------------------------------
module arolla_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_p,
    input  logic       cmp_n,
    output logic       samp,
    output logic       clkc,
    output logic [9:0] dp,
    output logic [9:0] dn,
    output logic [9:0] dout,
    output logic       valid
);

  localparam logic [3:0] LAST_CYCLE    = 4'd13;
  localparam logic [3:0] SAMPLE_CYCLE  = 4'd2;   // samp falls at the end of this cycle
  localparam logic [3:0] FIRST_COMPARE = 4'd3;

  // code weights W(i) = 2 J(i+1), W(10) = 1
  // A function, because Icarus and Yosys's read_verilog refuse an unpacked array parameter.
  function automatic logic [10:0] weight(input int index);
    case (index)
      0:       weight = 11'd420;
      1:       weight = 11'd294;
      2:       weight = 11'd152;
      3:       weight = 11'd80;
      4:       weight = 11'd40;
      5:       weight = 11'd16;
      6:       weight = 11'd12;
      7:       weight = 11'd6;
      8:       weight = 11'd2;
      9:       weight = 11'd2;
      10:      weight = 11'd1;
      default: weight = 11'd0;
    endcase
  endfunction

  logic [3:0]  cycle;
  logic [3:0]  next_cycle;
  logic        compare;      // comparator clock enabled
  logic        armed;        // a sample is held and being converted
  logic        seen;         // one conversion has completed since reset
  logic [9:0]  decisions;    // D(0)..D(9)
  logic        decision;
  logic [3:0]  step;         // comparison k - 1 registered at this edge
  logic [10:0] raw_code;

  // A half-set latch reads 0, as an undecided comparison must.
  assign decision   = cmp_p & ~cmp_n;
  assign next_cycle = (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;
  assign step       = cycle - FIRST_COMPARE;

  // comparator clock
  // clk is already high when compare changes, so the gate cannot glitch.
  assign clkc = clk | ~compare;

  // output code
  always_comb begin
    raw_code = decision ? weight(10) : 11'd0;
    for (int i = 0; i < 10; i++)
      if (decisions[i]) raw_code = raw_code + weight(i);
  end

  // sequencer
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      cycle     <= LAST_CYCLE;
      samp      <= 1'b0;
      compare   <= 1'b0;
      armed     <= 1'b0;
      seen      <= 1'b0;
      decisions <= '0;
      dp        <= '0;
      dn        <= '0;
      dout      <= '0;
      valid     <= 1'b0;
    end else begin
      cycle   <= next_cycle;
      samp    <= next_cycle <= SAMPLE_CYCLE;
      compare <= next_cycle >= FIRST_COMPARE;
      valid   <= 1'b0;

      if (cycle == SAMPLE_CYCLE) begin
        armed     <= 1'b1;
        decisions <= '0;
      end

      // register D(k-1); comparisons 1 to 10 switch bit 10-k
      if (armed && cycle >= FIRST_COMPARE && cycle < LAST_CYCLE) begin
        decisions[step] <= decision;
        dp[4'd9 - step] <= decision;
        dn[4'd9 - step] <= ~decision;
      end

      // D(10), code and valid; every bottom plate back to vref
      if (armed && cycle == LAST_CYCLE) begin
        dout  <= (raw_code > 11'd1023) ? 10'd1023 : raw_code[9:0];
        valid <= seen;
        seen  <= 1'b1;
        armed <= 1'b0;
        dp    <= '0;
        dn    <= '0;
      end
    end
  end

endmodule
