# ----------------------------------------------------------------------------
# arolla_sar.sdc  SAR logic constraints, 28 MHz clock
# ----------------------------------------------------------------------------
current_design arolla_sar

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set period 35.714

create_clock -name clk -period $period [get_ports clk]

# Every path counts from the clk pin's own edge, tree latency included, because
# the drivers and the comparator see the same pin.

# ----------------------------------------------------------------------------
# Boundary cells
# ----------------------------------------------------------------------------
set data_inputs  [get_ports {rst_n cmp_p cmp_n}]
set loop_outputs [get_ports {samp dp[*] dn[*]}]
set code_outputs [get_ports {dout[*] valid}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X $data_inputs
set_load 0.005 [all_outputs]                  ;# kit buffer input and a short wire

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Comparator clock
# ----------------------------------------------------------------------------
# clkc is clk through one gate, so its budget is a pin-to-pin delay on both
# edges: 3 ns clock path to the comparator less 1 ns for the kit buffer.
set clkc_delay 2.0
set_max_delay $clkc_delay -from [get_ports clk] -to [get_ports clkc]

# The compare register changes only while clk is high, where the gate masks it,
# so its path to clkc is held to the falling edge.
set_output_delay -clock clk -clock_fall -max 0.0 [get_ports clkc]

# ----------------------------------------------------------------------------
# Comparator inputs
# ----------------------------------------------------------------------------
# Counted on clk, because a generated clock on the clkc port would time a clock as
# data, and clkc's edges follow clk's within the budget above.
# Latest decision: 3 ns clock path, 8 ns decision and 1 ns back, from clk falling.
# Earliest change: the latch holds 10 ns after clkc rises with clk.
set cmp_latest   12.0
set cmp_earliest 10.0
set_input_delay -clock clk -clock_fall -max $cmp_latest   [get_ports {cmp_p cmp_n}]
set_input_delay -clock clk -add_delay  -min $cmp_earliest [get_ports {cmp_p cmp_n}]

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
set reset_latest   10.0                       ;# the user's register and wire
set reset_earliest 0.0
set_input_delay -clock clk -max $reset_latest   [get_ports rst_n]
set_input_delay -clock clk -min $reset_earliest [get_ports rst_n]

# ----------------------------------------------------------------------------
# Bottom-plate drivers and sampling switch
# ----------------------------------------------------------------------------
# Valid within 3 ns of clk rising, 1 ns of the 4 ns high-half budget being the kit
# buffers outside. An output delay counts back from the next rising edge.
set loop_valid 3.0
set_output_delay -clock clk -max [expr {$period - $loop_valid}] $loop_outputs
set_output_delay -clock clk -min 0.0                            $loop_outputs

# ----------------------------------------------------------------------------
# Output code
# ----------------------------------------------------------------------------
set code_valid 10.0
set_output_delay -clock clk -max [expr {$period - $code_valid}] $code_outputs
set_output_delay -clock clk -min 0.0                            $code_outputs
