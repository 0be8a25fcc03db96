<!-- ---------------------------------------------------------------------------
     README.md  arolla-sar overview, results and commands
     --------------------------------------------------------------------------- -->
# arolla-sar

arolla-sar is a trimmed, fully differential 10-bit SAR ADC hard macro in SKY130 (sky130A, 1.8 V devices). It
converts at 2 MS/s from a 28 MHz clock within 60 uW of analog and reference power, and serves the on-die
supply-droop and thermal telemetry of a power manager. Ten bits are resolved in eleven comparisons by the
generalized non-binary search on a monotonic-switching capacitive DAC of 512 cap_mim_m3_1 units per side, with
weights J = (210, 147, 76, 40, 20, 8, 6, 3, 1, 1). The redundancy E = (93, 9, 4, 0, 0, 4, 0, 0, 1, 0) absorbs
early decision errors, and dout = clip(sum D(i) W(i), 0, 1023) with W(i) = 2 J(i+1) and W(10) = 1.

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
Verilator build of rtl/. The capacitor array netlist is typed out by design/gen_cdac_array.py.

## 2 Results

RESULTS_TABLE

## 3 Commands

The sign-off command `signoff` is a tool that this project needs on the machine, with ngspice 45 (with
d_cosim and vlnggen), Verilator, g++, make, Python 3 and the sky130A kit under $PDK_ROOT. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | builds the logic and runs the 16 DC levels of the convert bench at the typical corner, printing the codes |
| `make test` | runs the unit tests (pytest) and `signoff run` on every configuration in signoff/ |

.ci/run installs the packages that it uses, runs `make test`, prints signoff/pending and its wall time.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells and the macro's top level (SPICE) |
| rtl/ | SAR sequencer and its d_cosim wrapper (SystemVerilog) |
| benches/ | ngspice decks and command benches |
| arolla/ | measurements that the benches print (Python) |
| model/ | production trim search (Python) |
| design/ | sizing tables, their generators, and the array netlist generator |
| signoff/ | configuration, the copy of the locked limits, and the pending list |
| tests/ | unit tests and planted faults |
| doc/ | design review and design notes |
