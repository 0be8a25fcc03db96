// ----------------------------------------------------------------------------
// ideal_converter.svh  ideal array of the logic's testbenches
// ----------------------------------------------------------------------------
// Included inside a testbench module that declares dp and dn. The residue, in
// nominal LSB, follows the logic's own dp and dn, so a wrong bit shows up in the
// code; the testbench sets it to the input when the input is sampled.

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

  function automatic int ideal_code(input real lsb);
    real code;
    code = $ceil(lsb) + 512.0;
    if (code < 0.0)
      return 0;
    if (code > 1023.0)
      return 1023;
    return int'(code);
  endfunction

  real        input_lsb = 0.0;
  real        residue   = 0.0;
  logic [9:0] dp_last   = '0;
  logic [9:0] dn_last   = '0;

  always @(dp or dn) begin
    for (int index = 0; index < 10; index++) begin
      if (dp[index] === 1'b1 && dp_last[index] !== 1'b1)
        residue = residue - units(index);
      if (dn[index] === 1'b1 && dn_last[index] !== 1'b1)
        residue = residue + units(index);
    end
    dp_last = dp;
    dn_last = dn;
  end
