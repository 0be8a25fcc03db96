// ----------------------------------------------------------------------------
// arolla_adc_tb.sv  codes of the behavioural view from a level file
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Each row of the level file holds vinp, vinn, vdda, vddd and vref as the hex
// bits of a double, and a reset flag. Only the last view takes the row's
// supplies. A row ends at the first valid of the reference view, and the next
// row is applied a quarter cycle after the falling edge that follows.
module arolla_adc_tb #(
    parameter real ALPHA = 0.966
);

  localparam real CYCLE     = 1000.0 / 28.0;   // 28 MHz
  localparam real LAUNCH    = 2.0;             // rst_n after clk rises, 0 to 10 ns in the SDC
  localparam int  VIEWS     = 5;
  localparam int  TIMEOUT   = 64;              // rising edges a row may take
  localparam real NOMINAL   = 1.8;
  localparam real REFERENCE = 1.2;
  localparam real GROUND    = 0.0;

  // ==========================================================================
  // Views
  // ==========================================================================
  // 0 defaults, 1 alpha, 2 trim 0, 3 trim 63, 4 supplies from the file
  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  real  vinp  = 0.6;
  real  vinn  = 0.6;
  real  vdda  = 0.0;
  real  vddd  = 0.0;
  real  vref  = 0.0;

  wire [VIEWS-1:0][10:0] outputs;   // {dout, valid}

  arolla_adc reference (
      .vinp (vinp), .vinn (vinn), .vref (REFERENCE), .clk (clk), .rst_n (rst_n), .trim (6'd32),
      .dout (outputs[0][10:1]), .valid (outputs[0][0]),
      .vdda (NOMINAL), .vssa (GROUND), .vddd (NOMINAL), .vssd (GROUND)
  );

  arolla_adc #(.ALPHA(ALPHA)) attenuated (
      .vinp (vinp), .vinn (vinn), .vref (REFERENCE), .clk (clk), .rst_n (rst_n), .trim (6'd32),
      .dout (outputs[1][10:1]), .valid (outputs[1][0]),
      .vdda (NOMINAL), .vssa (GROUND), .vddd (NOMINAL), .vssd (GROUND)
  );

  arolla_adc trimmed_low (
      .vinp (vinp), .vinn (vinn), .vref (REFERENCE), .clk (clk), .rst_n (rst_n), .trim (6'd0),
      .dout (outputs[2][10:1]), .valid (outputs[2][0]),
      .vdda (NOMINAL), .vssa (GROUND), .vddd (NOMINAL), .vssd (GROUND)
  );

  arolla_adc trimmed_high (
      .vinp (vinp), .vinn (vinn), .vref (REFERENCE), .clk (clk), .rst_n (rst_n), .trim (6'd63),
      .dout (outputs[3][10:1]), .valid (outputs[3][0]),
      .vdda (NOMINAL), .vssa (GROUND), .vddd (NOMINAL), .vssd (GROUND)
  );

  arolla_adc supplied (
      .vinp (vinp), .vinn (vinn), .vref (vref), .clk (clk), .rst_n (rst_n), .trim (6'd32),
      .dout (outputs[4][10:1]), .valid (outputs[4][0]),
      .vdda (vdda), .vssa (GROUND), .vddd (vddd), .vssd (GROUND)
  );

  always #(CYCLE / 2) clk = ~clk;

  // ==========================================================================
  // Comparator timing of the reference view
  // ==========================================================================
  bit  counting      = 1'b0;   // after the second edge of the first reset
  real fell          = 0.0;
  real decision_min  = 1.0e9;
  real decision_max  = 0.0;
  int  not_cleared   = 0;      // a latch output high just after clkc falls
  int  not_held      = 0;      // no decision just after clkc rises
  int  comparisons   = 0;

  always @(negedge reference.clkc) begin
    fell = $realtime;
    #0.001;
    if (counting && (reference.cmp_p !== 1'b0 || reference.cmp_n !== 1'b0))
      not_cleared++;
  end

  always @(posedge reference.cmp_p or posedge reference.cmp_n) begin
    if (counting) begin
      comparisons++;
      if ($realtime - fell < decision_min) decision_min = $realtime - fell;
      if ($realtime - fell > decision_max) decision_max = $realtime - fell;
    end
  end

  always @(posedge reference.clkc) begin
    #1.0;
    if (counting && (reference.cmp_p ^ reference.cmp_n) !== 1'b1)
      not_held++;
  end

  // ==========================================================================
  // Output checks
  // ==========================================================================
  int checks;
  int unknown [VIEWS];
  int highs   [VIEWS];

  task automatic check(input bit low_half);
    logic [10:0] sampled;
    if (!counting)
      return;
    checks++;
    for (int view = 0; view < VIEWS; view++) begin
      sampled = outputs[view];
      for (int index = 0; index < 11; index++)
        if (sampled[index] !== 1'b0 && sampled[index] !== 1'b1)
          unknown[view]++;
      if (low_half && sampled[0] === 1'b1)
        highs[view]++;
    end
  endtask

  // ==========================================================================
  // Rows
  // ==========================================================================
  initial begin
    string       path;
    int          file;
    int          fields;
    int          rows;
    int          reset;
    int          edges;
    logic [63:0] bits [5];

    if (!$value$plusargs("levels=%s", path)) begin
      $display("error: no +levels=FILE");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end

    rows = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%h %h %h %h %h %d\n", bits[0], bits[1], bits[2], bits[3], bits[4], reset);
      if (fields <= 0 && $feof(file))
        break;
      if (fields != 6) begin
        $display("error: row %0d has %0d fields", rows, fields);
        $finish;
      end

      vinp = $bitstoreal(bits[0]);
      vinn = $bitstoreal(bits[1]);
      vdda = $bitstoreal(bits[2]);
      vddd = $bitstoreal(bits[3]);
      vref = $bitstoreal(bits[4]);
      checks = 0;
      for (int view = 0; view < VIEWS; view++) begin
        unknown[view] = 0;
        highs[view]   = 0;
      end

      // reset for two rising edges, then counted from release
      if (reset != 0) begin
        @(posedge clk);
        #(LAUNCH) rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(LAUNCH) rst_n = 1'b1;
        counting = 1'b1;
        #(CYCLE / 4 - LAUNCH) check(1'b0);
        @(negedge clk);
        #(CYCLE / 4) check(1'b1);
      end

      edges = 0;
      forever begin
        @(posedge clk);
        edges++;
        #(CYCLE / 4) check(1'b0);
        @(negedge clk);
        #(CYCLE / 4) check(1'b1);
        if (outputs[0][0] === 1'b1)
          break;
        if (edges > TIMEOUT) begin
          $display("error: row %0d had no valid in %0d edges", rows, TIMEOUT);
          $finish;
        end
      end

      $display("row %0d reset %0d edges %0d checks %0d unknown %0d %0d %0d %0d %0d highs %0d %0d %0d %0d %0d valid %b %b %b %b %b code %0d %0d %0d %0d %0d",
               rows, reset, edges, checks,
               unknown[0], unknown[1], unknown[2], unknown[3], unknown[4],
               highs[0], highs[1], highs[2], highs[3], highs[4],
               outputs[0][0], outputs[1][0], outputs[2][0], outputs[3][0], outputs[4][0],
               outputs[0][10:1], outputs[1][10:1], outputs[2][10:1], outputs[3][10:1], outputs[4][10:1]);
      rows++;
    end

    $display("comparisons = %0d", comparisons);
    $display("decision_min_ns = %0.3f", decision_min);
    $display("decision_max_ns = %0.3f", decision_max);
    $display("not_cleared = %0d", not_cleared);
    $display("not_held = %0d", not_held);
    $display("rows = %0d", rows);
    $finish;
  end

endmodule
