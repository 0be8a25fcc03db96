<!-- ---------------------------------------------------------------------------
     README.md  arolla-sar overview, results and commands
     --------------------------------------------------------------------------- -->
# arolla-sar

arolla-sar is a trimmed, fully differential 10-bit SAR ADC hard macro in SKY130 (sky130A, 1.8 V devices, and 5 V
devices in the sampling switch). It converts at 2 MS/s from a 28 MHz clock within 60 uW for the whole macro
(analog and reference, the kit buffers at the logic boundary, and the SAR logic), and serves the on-die supply-droop and thermal telemetry of a power manager. Ten bits are resolved in eleven
comparisons by the generalized non-binary search on a monotonic-switching capacitive DAC of 512 cap_mim_m3_1 units
per side, with weights J = (210, 147, 76, 40, 20, 8, 6, 3, 1, 1). The redundancy E = (93, 9, 4, 0, 0, 4, 0, 0, 1,
0) absorbs early decision errors, and dout = clip(sum D(i) W(i), 0, 1023) with W(i) = 2 J(i+1) and W(10) = 1.

## 1 Block diagram

```
 vinp --[arolla_bootstrap]--+-- top_p --+                               trim[5:0]
                            | arolla_   |                                   |
 vinn --[arolla_bootstrap]--+-- top_n --+--> arolla_comparator <-- arolla_trim_bank (xp, xn)
                            | cdac_array|    StrongARM, lvt PMOS pair,
                   bp[9:0], bn[9:0]     |    NOR SR latch
                            ^                      | cmp_p, cmp_n
        arolla_cdac_driver (vref, vssa)     kit buffers
                            ^                      |
                       kit buffers <-- rtl/arolla_sar.sv <-- clk 28 MHz, rst_n
                                            |-- samp, clkc, dp[9:0], dn[9:0]
                                            '-- dout[9:0], valid
 vref 1.2 V --- arolla_ref_decap (20 pF) --- driver supply
```

The leaf cells are hand-written SPICE in cells/, one block a file. cells/arolla_adc.spice wires them to the
sky130_fd_sc_hd buffers at the logic boundary and to the SAR logic, which ngspice runs through d_cosim from a
Verilator build of rtl/. The capacitor array netlist is typed out by design/gen_cdac_array.py, and the array is
drawn by layout/arolla_cdac_array.py, a gdstk script: 2 x 512 units of 1.2 by 1.2 um in a ring of dummies, each
side's bits arranged about the centre of its half and the N half mirroring the P half. signoff/cdac_array.toml
checks the drawn array (DRC in KLayout and Magic, LVS in netgen, each bit's extracted weight), and every bench of
the macro simulates the extracted array. The other cells are simulated from their schematics with estimated wire
loads.

![CDAC array](doc/arolla_cdac_array.png)

The macro's pins are listed in the table below. Analog power is vdda times its current plus vref times the
reference source's current.

| Pin | Direction | Use |
|---|---|---|
| vinp, vinn | input | differential input, 0 to 1.2 V each around 0.6 V; full scale +-1.2 alpha V differential, 1 LSB = 2.34 mV |
| vref | input | 1.2 V reference through 50 ohm, decoupled inside the macro |
| clk | input | 28 MHz, 14 cycles a conversion: 3 tracking, 11 comparisons |
| rst_n | input | synchronous reset, low for at least two cycles, changing within 10 ns after clk rises |
| trim[5:0] | input | static comparator offset trim, offset binary, 32 at the centre; a higher code raises dout |
| dout[9:0] | output | code 0 to 1023, ideally ceil(x / alpha) + 512 for an input of x nominal LSB |
| valid | output | high for one cycle at the end of every conversion, low for the first conversion after reset |
| vdda, vssa | supply | 1.62 to 1.98 V; switches, comparator, trim bank |
| vddd, vssd | supply | as vdda; logic and the kit buffers at its boundary |

The macro's views and their state are listed in the table below.

| View | Where | State |
|---|---|---|
| SPICE schematics | cells/ | every leaf cell, hand-written, with estimated wire loads; simulated at every corner |
| extracted array | build/, from signoff/cdac_array.toml | capacitance-only extraction of the drawn array, simulated in every transistor bench |
| GDS script | layout/arolla_cdac_array.py | the capacitor array only, DRC clean and LVS matched; the other cells are not drawn |
| SystemVerilog | rtl/ | SAR logic, run in ngspice through d_cosim, in Icarus by its testbenches, and read by Yosys |
| flow | flow/ | the logic placed and routed alone by the stock OpenROAD flow on sky130hd, not yet in a macro layout |
| behavioural view | views/arolla_adc.sv | the whole macro for system simulation: the SAR logic of rtl/ around an ideal array and comparator with trim, real-valued analog pins and supply checks; matched to the model in Icarus by tests/test_behavioural_view.py |
| model | model/ | conversion model with parameters from block runs at each corner, and the production trim procedure |
| datasheet | doc/datasheet.rst | characteristics written from the CI run by doc/tables.py, plots by doc/plots.py |

## 2 Results

<!-- results table: written by doc/tables.py -->
The table below gives the worst figure of each row in the clean-clone CI run at commit 54c7833, in which
`signoff run` judged signoff/arolla.toml (SIGNOFF PASS) and signoff/cdac_array.toml (SIGNOFF PASS). The capacitor
array is its extracted layout (capacitance only) in every transistor bench, and every other cell is its schematic
with estimated wire loads. The model, logic and flow rows come from their own benches. Conditions, the spread over
the corners and the reasons for open rows are in the datasheet's electrical characteristics
(doc/characteristics.rst).

| Parameter | Limit | Result | Where | Status |
|---|---|---|---|---|
| 16 DC levels at trim 32, endpoint error | at most 2 | 0.8 LSB | tt | met |
| 16 DC levels after trim, endpoint error | at most 2 | 0.8 LSB | tt | met |
| SNDR | at least 56 | 59.61 dB | ff_hot | met |
| SNDR, stretch | at least 58 (stretch) | 59.61 dB | ff_hot | met (stretch) |
| Model against transistors, 16 DC levels | at most 1 | 1 LSB | tt | met |
| Comparator offset after trim | at most 3.5 | 2.828 mV | ss_cold sample 20 | met |
| Comparator offset before trim, sigma | no limit (stretch) | 2.906 mV | ss_cold, sigma of 30 samples | measured (stretch) |
| Sampled error of a full-scale step | at most 0.5 | 0.3295 LSB | ss_cold | met |
| Held-plate droop over 11 cycles | at most 0.25 | 0.07647 LSB | ff_hot | met |
| Bootstrap 1.8 V device terminal voltage | at most 1.98 | 1.807 V | ff_hot | met |
| Bootstrap 5 V device terminal voltage | at most 5 | 2.921 V | ff_hot | met |
| Trim range, half of codes 0 to 63 | at least 14 | 15.13 mV | ff_hot | met |
| Trim step, mean and main carries | at most 0.6 | 0.5528 mV | ss_cold | met |
| Trim swing drift, supply and temperature | at most 0.2 | 0.1184 | ss_cold | met |
| Parts refused by the production trim | at most 0 | 0 | tt | met |
| Comparator decision, 0.5 LSB at 0.6 V | at most 8 | 5.982 ns | ss_hot | met |
| Comparator decision, 0.5 LSB at 0.04 V | at most 8 | 6.065 ns | ss_hot | met |
| Comparator output hold after clkc rises | at least 10 | 18.11 ns | ff_hot | met |
| Undecided comparisons read as last decision | at most 0 | 0 | tt | met |
| Wrong 0.5 LSB decisions | at most 0 | 0 | tt | met |
| Comparisons lost at bias start-up | at most 11 | 8 | ss_cold | met |
| Bottom-plate settling to 0.25 LSB | at most 8 | 5.06 ns | ss_hot | met |
| Top-plate residue before each comparison | at most 0.25 | 0.009986 LSB | tt | met |
| Array share of top-plate capacitance | at least 0.93 | 0.9613 | ff_hot | met |
| Bit weight error of the drawn array | at most 0.5 | 0.1045 LSB | ff_hot | met |
| Drawn array, DRC (KLayout, Magic) and LVS (netgen) | zero errors, match | DRC clean, LVS match, 9,975 um2 |  | met |
| Analog and reference power | at most 60 | 22.3 uW | tt | met |
| Analog and reference power, stretch | at most 40 (stretch) | 22.3 uW | tt | met (stretch) |
| Whole-macro power | at most 60 | 56.88 uW | tt | met |
| Logic power | no limit (stretch) | 30.68 uW | tt | measured (stretch) |
| Logic power, stretch | at most 30 (stretch) | 30.68 uW | tt | missed (stretch) |
| Logic self-checking bench, failed checks | at most 0 | 0 | tt | met |
| Unknown outputs after reset | at most 0 | 0 | tt | met |
| Routing violations | at most 0 | 0 | tt | met |
| Setup slack | at least 0 | 1.214 ns | tt | met |
| Hold slack | at least 0 | 0.263 ns | tt | met |
<!-- end of results table -->

In the same run the convert bench printed the codes 34, 98, 162, 226, 289, 353, 417, 481, 545, 609, 672, 736, 800,
863, 927 and 991 for the 16 levels at tt, the same as before the logic was restructured, and a whole-macro power of
56.88 uW: 22.3 uW analog and reference, 3.90 uW in the kit buffers at the logic boundary and 30.68 uW in the routed
logic from its gate-level run. The faults check caught all five planted faults (the swapped driver bits, the
driver's bit 5 on bit 6's gate line, the sampling switch's boost enabled without its delay, the logic's weight W(9)
and the array's shorted strap). .ci/run printed a wall time of 1,567 s on 8 cores, and its processes took about
151 core-minutes. No gating row is open. signoff/pending lists the logic's stretch row (30.68 against 30 uW),
which gates nothing, and the standby power row, which is not built yet.

## 3 Commands

The sign-off command `signoff` is a tool that this project needs on the machine, with ngspice 45 (with
d_cosim and vlnggen), Verilator, Icarus Verilog, g++, make, Magic, netgen, KLayout, OpenROAD-flow-scripts under
$FLOW_HOME (with OpenROAD and Yosys), Python 3 with the packages of requirements.txt (numpy, scipy, pytest,
gdstk, matplotlib) and the sky130A kit under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages, builds the logic, the array's GDS and the routed logic, and runs the 16 DC levels of the convert bench at the typical corner, printing the codes and the whole macro's power |
| `make test` | installs the Python packages, builds the logic and the array's GDS and runs the unit tests (pytest) and the flow side by side, then `signoff run` on every configuration in signoff/ |
| `make setup` | installs the packages of requirements.txt with pip, once for each change of that file (both commands above depend on it) |
| `make layout` | writes build/layout/arolla_cdac_array.gds from layout/arolla_cdac_array.py |
| `make layout_plot` | redraws doc/arolla_cdac_array.png from that GDS |
| `make logic` | builds the d_cosim library of the SAR logic with Verilator and compiles its testbenches with Icarus |
| `make flow` | takes the SAR logic through the stock OpenROAD flow into build/flow, again only when its sources changed; the flow bench and the convert bench read its routed netlist |
| `make cell_energy` | compares the switching energy of a few kit cells from Liberty, from the cell's schematic SPICE and from its extracted layout, outside CI, into build/cell_energy |
| `make results LABEL="..."` | writes the results table of this README and doc/characteristics.rst from the `signoff run` folders in $(RUNS) (default build/signoff), naming the run as LABEL |
| `make plots` | redraws doc/transfer_error.png and doc/model_spectrum.png from the same run |
| `make crossings` | runs the comparator, dac and tracking benches once at the six crossings of signoff/crossings/arolla_crossings.toml, outside CI, and writes build/crossings/table.rst |

.ci/run installs the system packages that it uses, runs `make test`, prints signoff/pending and its wall time.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells and the macro's top level (SPICE) |
| layout/ | the array's gdstk script and its plot |
| rtl/ | SAR sequencer and its d_cosim wrapper (SystemVerilog) |
| flow/ | OpenROAD flow configuration, SDC and scripts of the SAR logic |
| benches/ | ngspice decks, command benches, and the logic's testbenches (benches/logic/) |
| arolla/ | measurements that the benches print and the model's block runs (Python) |
| model/ | conversion model, tone analysis and production trim procedure (Python) |
| design/ | sizing tables, their generators, and the array netlist generator |
| views/ | behavioural view of the whole macro and its Icarus testbench (SystemVerilog) |
| signoff/ | configurations (the macro, the drawn array, and the crossings outside CI), the copy of the locked limits, and the pending list |
| tests/ | unit tests and planted faults |
| doc/ | datasheet, design review, design notes, the generated characteristics table and plots, and their scripts (tables.py, plots.py) |
