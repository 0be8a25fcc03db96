.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

========================
arolla-sar design notes
========================

Each note below records a failure met while building the first cut, its cause and its fix. Figures name
the bench and corner that gave them, and all come from the schematic.

1 Logic and simulation
======================

1.1 d_cosim ports wider than 32 bits
------------------------------------

The first wrapper packed every output into one 33-bit vector. In a co-simulation samp followed valid exactly.
The Verilator shim of ngspice shifts an int by the bit index, so bit 32 of a 64-bit port reads bit 0. The
outputs were split into ctl_vec (22 bits) and code_vec (11 bits), and the Makefile checks the port order that
the shim's tables give against the bridge list in cells/arolla_adc.spice.

1.2 Analysis run twice
----------------------

The convert deck first held a .tran line and a control block that called run. In batch mode ngspice executes
the control block and then the deck's own analysis, so the 8.6 us transient ran twice (about 6 minutes at tt
instead of 3), and the second run's parameter measures failed. The deck now runs its transient only from the
control block, ends it with quit, and the power figures are computed from the written waveforms by
arolla.convert_report.

1.3 Kit buffers missing from the dc_levels netlist
--------------------------------------------------

The first dc_levels run stopped with "unknown subckt" on the clock buffer. A command bench gets in
SIGNOFF_NETLIST only the cells that its entry lists, so the sky130_fd_sc_hd buffers of the top level were
absent. The bench's cell list in signoff/arolla.toml now names the three kit buffers that the top level uses.

2 Bottom-plate drivers
======================

2.1 Held-plate kick at ss_cold
------------------------------

With the first pull-up widths (bit 9 at 6 um) the dac bench settled in 6.07 ns at ss_cold. The fast NMOS step
pulls the floating top plate down, which kicks the other bottom plates of that side down by up to 0.72 V, and
their PMOS recovery set the tail. Pull-ups 1.5 times wider brought it to 4.06 ns (dac bench, ss_cold).

3 Sampling switch
=================

3.1 Gate overstress while the bottom plate followed vin
-------------------------------------------------------

With the boost capacitor's bottom plate on vin, the top plate lagged vin through the switch resistance and the
gate-to-plate voltage reached vdda + 0.41 V (2.39 V at ff_hot) for 3.8 ns at each track start. The bottom
plate now follows vout (xmfollow), so the main switch never sees more than vdda.

3.2 Charge pulled off the held plate at the sampling edge
---------------------------------------------------------

The first cut sampled with 0.65 LSB of error at tt. The gate pull-up PMOS was still on when the pull-down
started, and the recharge PMOS spilled the boosted node into vdda, so the boost capacitor's bottom plate pulled
charge from vout. A 20 fF kick capacitor now lifts the pull-up's gate ahead of the pull-down, that gate is
released on samp, an L = 1 keeper holds the lift, and the recharge path is two PMOS in series, the second
enabled only once the bottom plate is grounded. The error fell to 0.02 LSB (tracking bench, tt).

3.3 Short overstress of helper devices (open)
---------------------------------------------

For 0.15 to 0.8 ns after the gate falls, before the boosted node returns to vdda, some helper devices see up to
vin + vdda: xmstart gate to drain 2.53 V at ff_hot, xmgate, xmpoff and xmpon 2.2 to 2.26 V. The main switch and
xmfollow stay within vdda. This is listed in signoff/pending.

4 Comparator and trim bank
==========================

4.1 Shared clock for tail and reset switches
--------------------------------------------

With one clock on the tail and the reset switches, about 150 fC a cycle flowed straight through tail, pair and
reset switches at each edge. The tail and the reset switches now get non-overlapping gates from a
three-inverter chain.

4.2 Clear pulse kicked the regeneration nodes
---------------------------------------------

Clearing the NOR latch at the start of evaluation coupled about 0.1 V into the regeneration nodes, and every
decision went one way, even at -50 mV. A buffer stage now sits between the regeneration nodes and the latch.

4.3 Regular-threshold latch PMOS at 0.04 V
------------------------------------------

At a common mode of 0.04 V the input pair left saturation before the cross-coupled PMOS turned on, and offsets
of mismatch samples exceeded +-32 mV. The latch PMOS are now pfet_01v8_lvt with the pair's well at vdda. A
latch PMOS of W 4, L 1, or with its well on x, reversed decisions by gate coupling, so it is W 8, L 0.35, well
at vdda.

4.4 Static current after the tail shuts off
-------------------------------------------

The tail turns off once either side decides, and the winning regeneration node then rests near 1 V, where a
plain inverter drew up to 28 uA at ff_hot. Precharged buffer stages replaced the inverters. Without the tail
shut-off the comparator took 36 uW at tt instead of 14 uW (comparator bench).

4.5 MOS trim capacitors
-----------------------

Trim capacitors made from MOS gates of widths that span several model bins gave uneven steps (0.06 mV against
0.25 mV). Each bit is now a pair of MIM capacitors that differ in length.

4.6 Offset measurement and time step
------------------------------------

At the default reltol a change of time step moved a measured offset by up to 0.6 mV. The offset bench now
runs at reltol 3e-5 with a 1 ns step, which converged within 20 uV.

5 Top-plate parasitic
=====================

5.1 Array share under 0.93 at ff_hot (open, attempt 1)
------------------------------------------------------

The offset bench works out alpha, the array's share of the top-plate capacitance, from the array and the
comparator on each top plate. It gave 0.943 at tt, 0.955 at ss_cold and 0.926 at ff_hot (run .ci/run,
schematic), against 0.93 for a parasitic under 7%. The input pair (pfet_01v8_lvt, W 30, L 1, sized for an
untrimmed sigma under 3.5 mV) adds 42 fF at tt and 58 fF at ff_hot to each top plate, on top of the 40 fF wire
estimate and 1.35 pF of array. A unit of 1.1 by 1.1 um (3.1 fF) or a smaller pair are the candidates for the
next attempt. The row array_share stays in signoff/pending until then.
