// ----------------------------------------------------------------------------
// arolla_sar.sv  SAR sequencer, bit registers and output code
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

  // Sequencer states: a conversion is 14 cycles, 3 of tracking and 11 comparisons.
  // State j = cycle + 1 for cycles 0 to 12; state 0 is cycle 13, the last
  // comparison, and also the reset state, told apart by idle.
  localparam int STATES     = 14;
  localparam int SAMPLE_END = 3;    // cycle 2: samp falls at its end
  localparam int FIRST_BIT  = 4;    // cycle 3: first comparison, loads dp[9] and dn[9]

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

  logic [6:0]        johnson;     // sequencer registers
  logic [6:0]        shift_in;    // their next value
  logic [STATES-1:0] state;       // one-hot decode of johnson
  logic              idle;        // reset seen at the last code-group edge
  logic              last;        // the edge that ends a conversion
  logic              compare;     // comparator clock enabled
  logic              seen;        // one conversion has completed since reset
  logic              decision;
  logic [9:0]        bit_clock;
  logic              phase_clock;
  logic              code_clock;
  logic              valid_clock;
  logic [9:0]        decided;     // dp, in the last cycle only
  logic [10:0]       bits_code;   // sum of D(k) W(k) for k up to 9, even

  // A half-set latch reads 0, as an undecided comparison must.
  assign decision = cmp_p & ~cmp_n;

  // ==========================================================================
  // Sequencer
  // ==========================================================================
  // A Johnson counter of 7 registers walks 14 states: it fills with ones from
  // johnson[0] up, then with zeros. Each state decodes from two neighbouring
  // registers, and each register changes on two edges of a conversion, so its
  // clock gate opens only on those (and on every edge in reset).
  assign shift_in = {johnson[5:0], ~johnson[6]};

  assign state[0] = ~johnson[0] & ~johnson[6];
  assign state[7] = johnson[0] & johnson[6];

  for (genvar j = 1; j < 7; j++) begin : decode
    assign state[j]     = johnson[j - 1] & ~johnson[j];
    assign state[j + 7] = ~johnson[j - 1] & johnson[j];
  end

  assign last = state[0] & ~idle;

  // A register whose shift input equals its value is clocked only in reset, where
  // it loads zero. rst_n changes while clk is high (its input delay in the SDC), so
  // the enables do too. Were it to fall in the low half, the gates would open, which
  // makes no edge before clk rises; were it to rise there, after two edges of reset
  // with every register at zero, the gates of registers 1 to 6 would close with an
  // edge that loads the zero they hold, and register 0's gate stays open.
  for (genvar i = 0; i < 7; i++) begin : counter
    logic clock, q;

    arolla_sar_clock_gate gate (.clk, .enable(shift_in[i] != johnson[i] || !rst_n), .gated(clock));

    always_ff @(posedge clock)
      q <= rst_n & shift_in[i];

    assign johnson[i] = q;
  end

  // ==========================================================================
  // Gated registers
  // ==========================================================================
  // Each group's clock rises with clk after a cycle in which its enable was high.
  // The enables are decoded from the sequencer registers alone, which change a
  // clock-to-output delay after clk rises on the same net, while the gates are
  // closed. rst_n reaches the groups as data, so a reset has set every output by
  // its second rising edge, the first having cleared the sequencer.

  // samp falls as the first comparison begins and rises with cycle 0, also the
  // first after reset; compare the other way
  arolla_sar_clock_gate phase_gate (
      .clk, .enable(state[SAMPLE_END] || state[0]), .gated(phase_clock));

  always_ff @(posedge phase_clock) begin
    samp    <= rst_n & ~state[SAMPLE_END];
    compare <= rst_n & state[SAMPLE_END];
  end

  // comparator clock
  // compare changes just after clk rises, where the gate is closed.
  assign clkc = clk | ~compare;

  // Comparison k + 1 loads bit 9 - k. The bit registers are cleared while compare is
  // low, from the end of a conversion and in reset, which puts every bottom plate
  // back to vref; compare is a register, so the clear cannot glitch, and it changes
  // a cycle away from every load.
  // The decision toggles with nearly every comparison. It reaches the bit registers
  // in four groups (bits 9 to 7, 6 and 5, 4 to 2, 1 and 0), each passed only during
  // its own comparisons, so that a toggle loads a few data pins and not twenty.
  // The routed logic drew 0.8 uW less so (design notes, the logic restructured for power).
  localparam int GROUPS = 4;

  logic [GROUPS-1:0] group_enable;

  always_comb begin
    group_enable = '0;
    for (int k = 0; k < 10; k++)
      if (state[FIRST_BIT + k]) group_enable[k * GROUPS / 10] = 1'b1;
  end

  for (genvar k = 0; k < 10; k++) begin : bits
    arolla_sar_clock_gate gate (.clk, .enable(state[FIRST_BIT + k]), .gated(bit_clock[k]));

    // one register pair a bit, each on its own clock; the group's enable is high
    // whenever the bit's clock rises
    logic p, n;

    always_ff @(posedge bit_clock[k] or negedge compare) begin
      if (!compare) begin
        p <= 1'b0;
        n <= 1'b0;
      end else begin
        p <= decision & group_enable[k * GROUPS / 10];
        n <= ~decision & group_enable[k * GROUPS / 10];
      end
    end

    assign dp[9 - k] = p;
    assign dn[9 - k] = n;
  end

  // D(k) is dp[9 - k] until the end of the conversion, and D(10) is the last decision.
  // The adder sees dp only in the last cycle, so that it switches twice a conversion
  // and not with every bit. W(0) to W(9) are even and sum to 1024, so D(10) only
  // sets bit 0 below the clip, and is kept out of the adder too.
  assign decided = last ? dp : 10'd0;

  always_comb begin
    bits_code = '0;
    for (int i = 0; i < 10; i++)
      if (decided[9 - i]) bits_code = bits_code + weight(i);
  end

  // state 0: the end of a conversion, or reset
  arolla_sar_clock_gate code_gate (.clk, .enable(state[0]), .gated(code_clock));

  always_ff @(posedge code_clock) begin
    idle <= ~rst_n;
    if (rst_n && last) begin
      dout <= bits_code[10] ? 10'd1023 : {bits_code[9:1], decision};
      seen <= 1'b1;
    end else begin
      dout <= '0;
      seen <= 1'b0;
    end
  end

  // valid is high for the cycle after the end of a conversion
  arolla_sar_clock_gate valid_gate (.clk, .enable(state[0] || state[1]), .gated(valid_clock));

  always_ff @(posedge valid_clock)
    valid <= rst_n & last & seen;

endmodule

// ----------------------------------------------------------------------------
// Clock gate: clk passes after a low half with enable high
// ----------------------------------------------------------------------------
// enable must change only while clk is high.
// The kit's cell is named so that synthesis cannot merge the gate into its enable logic.
module arolla_sar_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__or2b_1 gate (.A(clk), .B_N(enable), .X(gated));
`else
  assign gated = clk | ~enable;
`endif

endmodule
