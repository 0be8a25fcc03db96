.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

========================
arolla-sar design notes
========================

Each note below records a failure met while building the macro, its cause and its fix. Figures name the bench
and corner that gave them, and say whether the array was the schematic or the extracted layout. Every other
cell is simulated from its schematic.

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

1.4 Integration ringing on the supply currents
----------------------------------------------

In the first convert run at tt, i(vvdda) alternated between about -38 and +38 uA at every 0.1 ns step through
whole high half cycles, the ringing of trapezoidal integration on capacitive nodes. The convert deck, which
dc_levels reuses, now runs with gear integration, a 0.5 ns maximum step and the KLU solver. The same netlist
(schematic array, tt) was run three ways, with the following results.

============================  =============  ================  ==================  ===========
Run                           max_error_lsb  analog_uw         dac_settling_lsb    Codes moved
============================  =============  ================  ==================  ===========
trapezoidal, 0.1 ns           0.6667         15.65             0.0100              reference
gear and KLU, 0.5 ns          0.6667         15.60             0.0104              two, by one
gear and KLU, 0.25 ns         0.6667         15.46             0.0095              one, by one
============================  =============  ================  ==================  ===========

Halving the maximum step moved one code of sixteen by one count (930 to 931, a level close to a transition),
the power by 0.9% and the settling figure by 0.001 LSB, so 0.5 ns was kept. The gear run wrote 48,000 time
points against 99,000 for trapezoidal integration.

1.5 Run time of the benches
---------------------------

CI took 31 to 39 minutes on 8 cores with the first cut, of which about 10,800 core-seconds were the
specification's benches. The offset bench started twelve ngspice processes a sample, each loading the circuit
and settling an operating point again, and dc_levels started eight a corner, each from reset with a discarded
first conversion. Both now drive one ngspice session over its pipes (arolla/session.py). The offset bench sends
each measurement to the open session and destroys its plots after, so that no value outlives its run.
dc_levels runs one transient in which the trim search takes one zero-input conversion a trial and pauses after
it, the trim pins are changed with alter while the next conversion tracks, and the 16 levels follow. With the
gear settings of 1.4, the wall times compare as below.

==========================  ==========================  ==========================================
Bench                       first cut                   now
==========================  ==========================  ==========================================
convert, tt                 296 s alone, 421 s in CI    208 s alone, 365 s in CI (extracted)
dc_levels, one corner       549 s alone, 690 s in CI    261 s at tt (schematic), 529 s worst in CI
offset, one sample          40 s alone, 64 s in CI      33 s alone, 39 s mean in CI
==========================  ==========================  ==========================================

On the same netlist the old offset bench and the new one printed the same nominal offsets, and over 30 samples
at tt the same untrimmed sigma (3.46 mV). One sample's trimmed residual differed by one step of its bisection
(1.8594 and 1.8906 mV). The likely cause is the operating point that starts each run, now found from the
previous run's state, which was not examined further. The 30 samples took 183 s with the old bench and 161 s with the new one, on 8 cores. In .ci/run on a
clean clone at commit 7f4d3b8 (extracted array), the benches took about 6,300 core-seconds: offset 3,660 (93 runs,
39 s mean), dc_levels 2,030 (529 s at the slowest corner), convert 365, comparator, dac and tracking 220. The
faults check added 237 s, the array's own configuration 15 s, and .ci/run printed a wall time of 1,071 s.

With the model, the logic and the flow added, .ci/run on a clean clone at commit 0ab8cb6 printed a wall time of
968 s. The benches took about 5,800 core-seconds: offset 3,540, dc_levels 1,555 (407 s at the slowest corner,
its search now taking trims 0 and 63 and its model runs included), convert 247, model 125 (32 s at the slowest
corner), flow 97, comparator, dac and tracking 221, logic 3. The faults check took 191 s for its three planted
faults of the macro and 5 s for the array's.

Before the run that followed the 5 V sampling switch, the comparator's tail bias and the trim rows, the CI time was
projected from single-corner runs of the changed benches: the offset bench's nominal run from 52 to 105 s a
corner and each sample about 9% longer (offset about 3,970 core-seconds against 3,540), the tracking bench 14 s
against 11 s a corner, and a fourth planted fault on the tracking bench at one corner (about 15 s). With convert
and dc_levels about 10% slower for the larger switch, the benches come to about 6,500 core-seconds, and the wall
time to about 1,100 s.

The projection was short. On a clean clone at commit 8072b17 .ci/run printed a wall time of 1,626 s, of which the
macro's spec group took 1,249 s and its faults check 341 s. The benches took about 9,400 core-seconds: offset 5,550
(93 runs, 138 s for the longest nominal run), dc_levels 2,430 (647 s at the slowest corner), convert 430, model 400
(104 s at the slowest corner, of which the integration-time run's 16 comparisons of warm-up, 4.10, take about a
minute), comparator 280, dac 160, flow 120, tracking 40. Each run took longer in CI than alone, because all eight
cores were busy (the offset bench's nominal run 138 s against about 105 s three at a time). CI now stands at 90% of
its 30 minutes, and the offset and dc_levels benches are where time must be found before anything is added.

Before the run that followed the logic's restructuring, the CI time was projected from single runs. The flow no
longer runs inside the flow bench, which now reads build/flow and its gate-level run in about 2 s; `make flow`
takes 100 to 140 s of wall time on two threads alone and 150 s when `make test` runs it beside the logic's
build, the array's GDS and pytest (about 15 s), so the sign-off starts about 80 s later than before, while the
macro's spec group loses the flow bench's 120 s from its pool. The convert bench's post script adds a gate-level
run of about 2 s at tt, and the new unit tests (logic power, cell energy, behavioural view) about 8 s. The
projection is 1,626 s plus about 80 s, some 1,710 s, or 95% of the 30 minutes.

The first clean-clone run of that change stopped after 16 s: `make test` ran the flow under -j 4, and
flow/run.sh's own make of the stock flow took the -j from MAKEFLAGS and ran the stock Makefile's steps in
parallel, which it does not support (no rule for 2_1_floorplan.sdc). flow/run.sh now clears MAKEFLAGS, and the
same four targets then built in 150 s.

On a clean clone at commit 54c7833 .ci/run printed a wall time of 1,567 s, below the projection and below the
1,626 s before, and its processes took about 151 core-minutes (user and system time). The macro's spec group took
1,080 s against 1,249 s, with the flow out of its pool, and its faults check 324 s.

2 Bottom-plate drivers
======================

2.1 Held-plate kick at ss_cold
------------------------------

With the first pull-up widths (bit 9 at 6 um) the dac bench settled in 6.07 ns at ss_cold. The fast NMOS step
pulls the floating top plate down, which kicks the other bottom plates of that side down by up to 0.72 V, and
their PMOS recovery set the tail. Pull-ups 1.5 times wider brought it to 4.06 ns (dac bench, ss_cold).

2.2 Drivers for the 1.2 um unit
-------------------------------

Growing the unit from 1.0 to 1.2 um (5.1) raised the 210-unit bit's load by 40%, and the dac bench, now loaded
by the comparator itself, settled in 5.28 ns at ss_cold against 4.06 ns before. Bits 9 to 5 were widened by a
factor of 1.4 (bit 9: NMOS 2.8 um, PMOS 12.6 um), which brought it back to 4.04 ns (schematic array) and
4.62 ns on the extracted array, whose straps couple each bit's bottom plate to its top plate.

3 Sampling switch
=================

3.1 Gate overstress while the bottom plate followed vin
-------------------------------------------------------

With the boost capacitor's bottom plate on vin, the top plate lagged vin through the switch resistance and the
gate-to-plate voltage reached vdda + 0.41 V (2.39 V at ff_hot) for 3.8 ns at each track start. The bottom
plate now follows vout (xmfollow), which holds the gate within vdda of vout. That does not hold it within vdda of
vin: on a falling input vin lies below vout behind the source resistance, and the gate reached 2.27 V above vin
at ff_hot (3.4).

3.2 Charge pulled off the held plate at the sampling edge
---------------------------------------------------------

The first cut sampled with 0.65 LSB of error at tt. The gate pull-up PMOS was still on when the pull-down
started, and the recharge PMOS spilled the boosted node into vdda, so the boost capacitor's bottom plate pulled
charge from vout. A 20 fF kick capacitor now lifts the pull-up's gate ahead of the pull-down, that gate is
released on samp, an L = 1 keeper holds the lift, and the recharge path is two PMOS in series, the second
enabled only once the bottom plate is grounded. The error fell to 0.02 LSB (tracking bench, tt).

3.3 Short overstress of helper devices (met at the fourth attempt)
------------------------------------------------------------------

At the sampling edge the gate is pulled to ground while the top plate is still boosted, because the bottom
plate may only be grounded once xmfollow, whose gate is the switch gate, has turned off. Until the plate reaches
ground, the devices between the boosted side (top, pgate) and the gate or samp carry up to vin + 0.87 vdda. The
tracking bench prints the largest terminal voltage of every device of both switches (arolla/stress.py): 2.48 V at
ff_hot (xmstart gate to drain), 2.43 V at tt, 2.37 V at ss_cold and 2.40 V at ss_hot, extracted array. The
attempts are recorded below. The first three kept every device in the 1.8 V family and missed the row.

1. The first cut moved the boost capacitor's bottom plate from vin to vout (3.1), which took the main switch
   within vdda but left the helpers at 2.53 V.
2. xmfollow on a gate of its own, switched from pgate inside the boosted domain, with the switch gate tied to the
   bottom plate: 0.04 to 0.06 LSB of sampled error, but 2.0 V at ss_cold and 2.19 V at ff_hot on helper devices,
   and the pgate latch started in the tracking state only through the operating point.
3. The gate dropped to the bottom plate by an NMOS turned on by the kicked pgate, never to ground, a cascoded
   hold-state pull-down enabled by a nor of samp and pull, and the release device cascoded at vdda: 2.10 V at
   ff_hot (the plate dips to -0.12 V at the start of tracking under a gate at vdda) and 1.85 V at ss_cold. The
   kick that turns the drop device on also lifts gate and plate by about 0.2 V while xmfollow still conducts, so
   the sampled error rose to 0.31 LSB at ff_hot and 0.42 LSB at ss_cold. A 13 fF capacitor from track to the
   plate cancelled it (0.12 and 0.008 LSB), but a 25 fF one gave 0.8 LSB, and it pushed track 0.28 V below
   ground, so it was not kept.
4. Every device but the main switch and xmfollow is a 5 V device (nfet_g5v0d10v5 and pfet_g5v0d10v5, L of
   0.5 um or more), the phase chain included, and tracking starts through a plain switch before the boost (3.4).
   The gate pull-down is one 5 V NMOS without a cascode, and the gate carries a 5 fF capacitor (3.6). The
   row is judged per family: switch_stress over the 1.8 V devices at most 1.98 V, switch_stress_thick over the
   5 V devices at most 5.0 V. Kept.

The fourth attempt gave the figures below, from the tracking bench started from the previous sample (3.5),
schematic switch and extracted array. The worst 1.8 V pair is in every case the main switch's gate to vin, at the
sampling edge of the conversion before the measured one, where the kick lifts the gate before it falls (3.6).
The worst 5 V pair is xmcasc's drain to source, the boosted gate over ground. The chain time runs from samp
falling through half supply to recharge_b doing so, against the high half cycle of 17.85 ns. The boost column
gives the time from the start of tracking to the end of the plain phase (3.4).

=========  ===============  ================  =========  ==========  =============  ==================
Corner     1.8 V pair (V)   5 V pair (V)      error LSB  droop LSB   chain (ns)     boost after (ns)
=========  ===============  ================  =========  ==========  =============  ==================
tt         1.687            2.813             0.088      0.0030      1.66           25.9
ss_cold    1.538            2.665             0.330      0.0014      2.73           41.1
ss_hot     1.521            2.645             0.234      0.0030      2.64           37.0
ff_hot     1.808            2.921             0.150      0.070       1.23           18.2
=========  ===============  ================  =========  ==========  =============  ==================

At the six crossings of the supply, temperature and process ranges the same bench met all four rows. The
largest 1.8 V pair was 1.866 V (ss, 1.98 V, 0 C), the largest 5 V pair 2.993 V at the same crossing, and the
largest sampled error 0.238 LSB (ss, 1.62 V, 0 C, passives low).

In the first three attempts the chain's 1.8 V inverters overshot their rails at fast edges by 0.09 V at ss_cold
and up to 0.1 V at ff_hot (drain to source of the NMOS, 1.71 V at ss_cold), so a row bounded by vdda with the
edges included could not close with them. The fourth attempt moved the chain to 5 V devices for that reason.
The main switch and xmfollow are the only 1.8 V devices left, and neither is driven from an inverter.

The body junctions reached 3.09 V at ff_hot in the first three attempts, the boosted gate on xmcasc's drain over
the p-substrate. That is far below the junction breakdown of the kit's diodes, at least 10.7 V for N+ and 10.2 V
for P+ (SkyWater SKY130 PDK documentation, Device Details, Diodes), but beyond the 1.95 V body-to-source range
over which the kit's 1.8 V transistor models are stated to hold (same document, 1.8V NMOS FET and 1.8V PMOS
FET). In the fourth attempt the largest junction voltage, 2.92 V at ff_hot, is again xmcasc's drain, now a 5 V
device, and the junctions of the two 1.8 V devices stay under 1.24 V (xmfollow's source, tracking bench, ff_hot).

3.4 Gate overstress on a falling input
--------------------------------------

Started from the previous sample at the opposite full scale (3.5), the landed switch's gate reached 2.27 V above
vin at ff_hot and stayed over 1.98 V for 3.6 ns at each conversion whose input falls. The boost follows vout
(3.1), while vin lay well below vout behind the 1 kohm source. Tracking now starts through a plain 5 V NMOS
(xmplain, W 4 um) whose gate is at vdda, which pulls the plate towards a falling input, and the boost is applied
only after a delay of a poly resistor (res_high_po, about 400 kohm) into a 76 fF MIM capacitor, charged from
vdda by an inverter of the chain. The delay tracks the corners with the plain switch: the boost starts 18.2 ns
into tracking at ff_hot and 41.1 ns at ss_cold. A falling plate is then within 20 mV of vin, and the gate stays
within 1.73 V of vin over the measured tracking (ff_hot). A rising plate may still lie 0.63 V below vin at the
boost (ss_cold), which is harmless, since the gate then sits within vdda of both terminals. The boost phase keeps
70 ns at ss_hot, 16 time constants. The pair's own supply draws 2.59 uW at tt on the tracking bench, against
1.34 uW with the delay charged from samp, so the delay costs about 0.6 uW a switch. On the convert bench at tt
the analog and reference power rose from 16.49 uW to 18.38 uW.

3.5 Tracking bench started from a state that never occurs
---------------------------------------------------------

The first tracking bench set both top plates to 0.04 V with every bottom plate at vref. In a conversion the
bottom plates return to vref on the edge that starts tracking, so each top plate starts from the previous sample
and a full-scale step swings each plate by 1.2 V. The bench now simulates the previous conversion at the opposite
full scale rather than setting its end state by .ic, which would have to guess the array's share of the
top-plate capacitance at each corner. That conversion's decisions raise one side's bits, one a cycle, through the
kit buffers and arolla_cdac_driver, which leave that side's top plate at 1.2(1 - alpha) V (0.051 V at ff_hot,
0.036 V at ss_cold), and they return low on the edge that starts the measured tracking. On this bench the landed
switch read 0.065 LSB at ff_hot against 0.085 LSB on the old one, but overstressed its gate (3.4). Gear
integration with a 0.5 ns maximum step keeps the longer run at 14.0 s at ff_hot, against 11.1 s for the old bench.

3.6 Kick coupling into the gate at ss_cold
------------------------------------------

With the slower 5 V chain, the kick lifted pgate, and through xmgate's overlap the gate, by 0.13 V about 0.8 ns
before the cascoded pull-down started at ss_cold. The plates rose with the gate and the switch opened before
they had settled back, so the sampled error was 0.27 LSB at ss_cold (0.31 LSB with xmgate at W 1). The pull-down
is now a single 5 V NMOS gated by kick itself, which needs no cascode because it holds the boosted gate (3.0 V at
ff_hot) within its rating, and xmgate is W 1: 0.24 LSB at ss_cold. Starting the pull-down two stages ahead of the
kick instead made the gate fight xmgate and gave 0.80 LSB at ff_hot. A 20 fF capacitor on the bottom plate
changed the error by under 0.02 LSB and was not kept.

At ss, 1.98 V and 0 C (a crossing of the supply and temperature ranges) the same lift took the gate 1.95 V above
vin just before it fell, 30 mV inside the 1.8 V limit. A 5 fF capacitor from the gate to vssa dilutes the lift and
lowers the boost by about 2%: 1.87 V there, and 0.15 LSB at ff_hot, but 0.33 LSB at ss_cold against 0.26 LSB
without it. A 9 fF kick capacitor in place of the 20 fF one gave 0.22 LSB at ss_cold but 0.40 LSB at ff_hot,
where the weaker kick let the pull-down fight xmgate, so the 20 fF kick was kept.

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

4.7 Wire loads slowed the decision
----------------------------------

The comparator and trim bank had no wire loads in the first cut. With 0.1 fF per um of route on every routed
net (2.5 fF on xp and xn, 1.5 fF on the regeneration nodes, 3 fF on the outputs), the decision at 0.6 V and
ss_cold went from 6.5 to 7.43 ns against 8 ns, and 6.87 ns at the slowest crossing. The wire loads did not move
the untrimmed offset (3.46 mV sigma over 30 samples at tt either way).

4.8 Untrimmed offset on the extracted array
-------------------------------------------

Over 30 samples at tt the untrimmed offset's sigma printed 3.46 mV with the extracted array and 2.18 mV with the
schematic array, the comparator unchanged (offset bench, `signoff sim ... offset --corner tt` with and without
--schematic). The extracted netlist lists its 1,156 capacitors in another order, so the comparator's devices take
other draws from the same seed, and the two sets of offsets share no sample. Tying the extraction's floating
substrate node to vssa left all six samples tried unchanged to the printed digit. The extracted set holds the
figure of record, 3.46 mV, above the 3.1 mV that the review's S4 aimed at; the trimmed residual stays at
2.55 mV worst against 3.5 mV.

4.9 Trim strength over supply and temperature
---------------------------------------------

A capacitive trim on xp and xn refers to the input as (Id/gm)(dC/C), so its strength follows the pair's
overdrive while threshold mismatch does not. With the tail a switch whose gate went to vssa, the tail current
rose with vdda and with temperature, and the trim's swing (trip point at code 0 less that at code 63, mismatch-free
comparator) moved by up to 25% from its value at 1.8 V and 27 C. The offset bench's nominal run now prints
trim_range_mv, trim_step_mv and trim_drift from trip points bisected to 8 uV, at the common mode 0.6(1 - alpha) V.
The attempts are listed below. Every figure comes from the schematic comparator and trim bank with the extracted
array. Attempt 0 is the landed design and attempt 3 is kept.

1. A low-threshold switch tail (pfet_01v8_lvt, W 0.5, L 0.35, or W 1.25, L 1). Its larger overdrive halves the
   current's change with supply. The drift was 0.15 at tt and 0.20 at ss_cold, and the range stayed under 14 mV.
   Not kept.
2. The tail as a current source (pfet_01v8_lvt, L 1) mirrored from a threshold-over-resistor bias (nfet_01v8
   W 16, L 1 across res_high_po, about 2 uA), which runs while clkc is low, and a trim unit of 0.075 um. The
   drift was 0.10 at tt and 0.12 at ss_cold. After an operating point, though, the first comparisons ran with
   25% less tail current than later ones, and at ff_hot the bisections' first decision fell on the wrong
   side, so the range read 14.17 mV there. Not kept.
3. Tail and mirror at L 0.5 (tail W 12) with a 0.3 pF hold capacitor on pbias, a start-up device that is off
   once the bias runs, and a trim unit of 0.08 um. The same sizes at L 0.35 gave a drift of 0.16, and with a
   0.03 pF hold capacitor 0.22 at ff_hot, so L 0.5 and 0.3 pF were kept. Kept.

The figures of each attempt are given below. Attempts 0 and 3 are the offset bench's nominal runs
(`signoff sim signoff/arolla.toml offset --corner C --samples 0`). Attempts 1 and 2 come from a design deck
that drove the same bench's bisection with 9 steps (31 uV), and give no step.

=======  =======  ===============  ==============  ==========
Attempt  Corner   trim_range (mV)  trim_step (mV)  trim_drift
=======  =======  ===============  ==============  ==========
0        tt       13.54            0.430           0.208
0        ss_cold  13.83            0.439           0.251
0        ff_hot   12.84            0.408           0.168
1        tt       13.54                            0.157
1        ss_cold  13.17                            0.202
2        tt       15.79                            0.103
2        ss_cold  16.17                            0.124
2        ff_hot   14.17                            0.141
3        tt       16.35            0.519           0.082
3        ss_cold  17.37            0.551           0.118
3        ff_hot   15.11            0.480           0.084
=======  =======  ===============  ==============  ==========

The limits are a range of at least 14 mV, a step of at most 0.6 mV and a drift of at most 0.20. In attempt 3
the swing at the four extremes is 28.75 to 32.75 mV at ff_hot against 30.22 mV, 30.64 to 38.64 mV at ss_cold
against 34.73 mV, and 30.41 to 35.38 mV at tt against 32.70 mV. The largest change at ss_cold is at 1.62 V and
0 C, -12%.

The bias is self-biased, so its start-up is shown. A second comparator in the comparator bench starts with pbias
at vdda and +0.5 LSB on its inputs. Its comparisons read 0 until the bias runs, and bias_start_cycles counts
them: 3 at tt, 8 at ss_cold, 4 at ss_hot and 0 at ff_hot. The first conversion after reset is discarded, so a
start within the 11 comparisons of one conversion is enough. In reset both ends of the bias are open, so it
draws no current. Once its clock stops high, the second comparator draws standby_na from 120 ns after the stop:
33 nA at tt and 441 nA at ff_hot, against 271 nA for the landed comparator at ff_hot. The rest is leakage and
the hold capacitor still settling. A run of 2 us at tt read 3 nA at its end.

The rows that held before hold with the kept design. The worst trimmed offset, 2.83 mV at ss_cold, compares with
2.55 mV for the landed design, on other samples. The table below gives the sampled and comparator figures
(schematic comparator and trim bank, extracted array). offset_trimmed and the untrimmed sigma come from 30
samples at each corner (`signoff sim signoff/arolla.toml offset --corner C -j 3`).

=========================  ========  ========  ========  ========  ============
Figure                     tt        ss_cold   ss_hot    ff_hot    Limit
=========================  ========  ========  ========  ========  ============
offset_trimmed (mV)        1.45      2.83                1.80      at most 3.5
untrimmed sigma (mV)       2.85      2.90                2.85      printed
decision_060 (ns)          4.46      5.58      6.00      3.75      at most 8
decision_004 (ns)          4.47      4.98      6.08      4.32      at most 8
comparator power (uW)      20.9      17.7      18.7      26.2
=========================  ========  ========  ========  ========  ============

The decision at ss_cold went from 7.43 to 5.58 ns, because the bias gives the tail more current at 1.62 V than
a switch did. Hold, stale reads and wrong decisions are unchanged (18.1 to 18.3 ns, 0 and 0). The new devices
come before the input pair in the netlist, so the pair takes other mismatch draws from the same seed, as in 4.8,
and the untrimmed sigma of 2.85 mV against 3.46 mV is a different set of samples, not a better pair. The analog
power at tt is 22.26 uW against 16.5 uW (convert bench), with convert_typ at 0.8 LSB. The model gives an SNDR of
60.11 dB at ss_cold (model bench). Its trim step there, taken at 1.62 V and 0 C, is 0.486 mV against
0.346 mV, because the trim now loses 12% of its strength at that condition instead of 21%.

Over the 30 samples at tt the trimmed residual fits +0.06 times the untrimmed offset at 1.62 V and 0 C and
-0.05 at 1.98 V and 105 C, with 0.48 mV of scatter, where the landed design gave +-0.24 at ss_cold. At ss_cold
the fit is still +0.24 at 1.62 V and 0 C (0.87 mV of scatter) and -0.11 at 1.98 V and 105 C, although the
mismatch-free swing there moves by only -12%. The worst sample, 2.83 mV, lies at that condition. The bias
starts slowest at ss_cold, so the settling after each operating point (below) is the likely cause, and it is
not proven.

The nominal run of the offset bench took 52 s with the landed bench and circuit, 96 s with the trim figures
added and 105 s with the kept circuit (tt, three runs side by side on this machine). The trim figures add 64
comparisons at 1.8 V and 27 C and 7 more at each extreme. A sampled run took 47 to 48 s a sample (three at a
time beside other work) and runs the same comparisons as before, so only the circuit's 9% applies to it. At
the CI means given in 1.5 (35 s alone, 39 s a sample) that adds about 105 core-s for the three nominal runs and 320
core-s for the 90 samples, and the offset bench's 3,540 core-s become about 3,970 core-s. This is an estimate
from the runs above, not a CI run.

The design failures met on the way are listed below.

- A bias mirror of regular-threshold PMOS (|Vt| near 1 V) left the resistor's follower in triode at 1.62 V, and
  the tail current again rose with vdda (35 to 78 uA). The mirror is pfet_01v8_lvt and the follower
  nfet_01v8_lvt.
- An open-loop bias, two stacked NMOS diodes fed from vdda with a follower onto the resistor, tracked vdda
  because the diodes ran in strong inversion, and its node took 2 to 3 ns to rise each cycle. The loop of the
  threshold-over-resistor bias replaced it.
- With the bias enabled only while the tail ran, a start-up inverter on the mirror's drain fired at every
  evaluation, and the tail current climbed over 13 cycles to 100 to 260 uA. The bias now runs for the whole low
  half.
- A start-up NMOS from pbias to the resistor's top (W 0.42, L 4, gate on pbias) took more than the ten
  comparisons of the comparator bench to start the bias at ss_cold, and at 1.98 V its gate-source voltage of
  about 1 V let it carry more than the 2 uA of the bias, so that it, not the loop, set pbias. It now runs from
  pbias to biasd (L 1). The bias starts in 8 comparisons at ss_cold, and the device is off once the bias runs.
  With this device and the bench's later start of the ends (below), the drift went from 0.111 to 0.082 at tt,
  from 0.131 to 0.118 at ss_cold and from 0.115 to 0.084 at ff_hot.
- The tail's channel charge moves each time its drain switch opens or closes, which kicks pbias. The bias
  corrects the kick only while clkc is low, so in a run of conversions the tail current settles about 25%
  above the value of a DC operating point (tt, comparator bench). The offset bench starts each bisection from an
  operating point, so its first two or three decisions see the weaker tail, and a bisection that started near
  the trip point at ff_hot ended on its start value. The nominal run now starts the trim's ends 10 mV out, inside
  the range. The trim search's single decisions in the sampled runs still see the weaker tail. This stays open: a
  smaller hold capacitor removed the difference but raised the drift to 0.22.

From an operating point, pbias settles within six comparisons, 18 mV lower at tt and 20 mV lower at ss_cold
(a deck of the comparator and trim bank clocked for 40 cycles). Six comparisons of warm-up before every
bisection were tried on a copy of the offset bench for the worst ss_cold sample (sample 20, untrimmed 7.46 mV,
trimmed 2.83 mV at 1.62 V and 0 C). It found the same trim code and a trimmed offset of 2.80 mV, so the weaker
first decisions do not set that sample's residual, which is its own offset moving with supply and temperature.
The warm-up doubled the sample's run time (55 to 104 s) and was not kept.

The figures above were taken before the bias nets (pbias, biastop, biasd, biass, biasbot, tailsrc) had wire
loads. They now carry 0.1 fF per um of an estimated route like the comparator's other nets, and the figures of
record are those of the CI run in the datasheet.

4.10 Integration time with the bias dead
----------------------------------------

In the first CI run with the tail bias, the model bench stopped at ss_hot: its integration-time run (arolla/blocks.py)
let clkc fall once, 5 ns after an operating point taken in reset, where the bias is open and pbias rests near
vdda, so the tail carried nothing and xp never reached the latch's onset. The run now clocks the comparator for
16 comparisons, as in a conversion, and times the 17th. The model bench then gave 2.07 ns at 0.6 V at tt (2.0 ns
before the bias) and 2.81 ns at ss_hot, with an SNDR of 60.0 dB at tt and 60.1 dB at ss_hot (signoff sim, model
bench, schematic cells, extracted array).

5 Top-plate parasitic
=====================

5.1 Array share under 0.93 at ff_hot (attempt 1)
------------------------------------------------

The offset bench works out alpha, the array's share of the top-plate capacitance, from the array and the
comparator on each top plate. It gave 0.943 at tt, 0.955 at ss_cold and 0.926 at ff_hot (run .ci/run,
schematic), against 0.93 for a parasitic under 7%. The input pair (pfet_01v8_lvt, W 30, L 1, sized for an
untrimmed sigma under 3.5 mV) adds 42 fF at tt and 58 fF at ff_hot to each top plate, on top of the 40 fF wire
estimate and 1.35 pF of array.

5.2 A larger unit and the drawn array (attempt 2, met)
------------------------------------------------------

A smaller pair would raise the trimmed residual, so the unit grew to 1.2 by 1.2 um (3.65 fF at tt, 1.87 pF a
side) and the pair kept W 30, L 1. On the extracted array the offset bench gives alpha = 0.975 at ss_cold, 0.969
at tt and 0.961 at ff_hot (run `signoff run signoff/arolla.toml -j 6`). Of the drawn top plate's 206 fF of wiring,
180 fF couple to the plate's own bottom plates and switch with them, so only 26 fF a side attenuate the steps,
against the 40 fF that was estimated.

6 Drawn array
=============

6.1 Top-plate straps beside the other side's straps
---------------------------------------------------

The first drawing interleaved P and N rows (P N N P), so that both sides shared the array's centre, and joined
each side's met4 row straps on a spine at its own edge. Magic's extraction gave 58 fF between top_p and top_n and
about 104 fF from each top plate to nodes that do not switch (5.6% of the array), because every P strap ran
1.9 um from an N strap over the whole row. P now holds the upper half and N its mirror image, each bit symmetric
about the centre of its half, so that straps of the two sides meet only at the centre line. A linear gradient
then scales each half as a whole and leaves the weight ratios within a side unchanged. The ring was then drawn
with the half and mirrored, after a ring drawn once had shorted top_n to vssa through the dummies' pads. The
fixed top-plate capacitance is 25.7 fF a side, 3.6 fF of it to the other top plate, and the largest weight error
is 0.10 LSB at ff_hot (cdac_weights, extracted array).

6.2 Extraction time
-------------------

Magic extracts the 1,156 units with their dummies in about 1.2 s. Each metal piece is one polygon, each unit
one capm rectangle, and the 2 by 2 via3 of a unit merge into one contact.

6.3 Substrate under the array on no net
---------------------------------------

The extracted array put all its substrate capacitance on a node that Magic calls untied_substrate, which is no
port: 18.5 fF from each top plate, 31 fF from the dummy ring and 0.9 to 28 fF from each bottom plate. The array
had no substrate contact, so on silicon the substrate under it would reach ground only through taps elsewhere.
The simulation netlist grounds that node, so the weights never showed it. A p+ tap ring 0.34 um wide, 0.2 um
outside the array's metal, on li1 and met1, with one via stack a half to the dummies' met3, makes the substrate
vssa. Each top plate now has 22.0 fF to vssa, the fixed top-plate capacitance went from 25.73 to 25.84 fF, the
weights did not change to the printed digit, and the area grew from 9,710 to 9,975 um2 (cdac_weights, extracted
array).

7 Crossings
===========

7.1 Crossings of supply, temperature and passives
-------------------------------------------------

The shortest bench of each block (comparator, dac and tracking) was run once outside CI at six crossings of the
specification's ranges that the sign-off corners do not reach: slow and cold at the highest supply, fast and hot
at the lowest supply, each process with the opposite passives, and the two skewed processes at 1.8 V and 27 C,
all with vref at 1.2 V. The run is `make crossings` at commit 5a5c666, which calls signoff sim for each bench at
each crossing. Every figure comes from the extracted array with the other cells' schematics. Every row of the
three benches held at every crossing except switch_stress, which is open at every corner (3.3). The crossings
are listed in the table below.

============  =======  =======  ========  ========
Crossing      Process  VDD (V)  Temp (C)  Passives
============  =======  =======  ========  ========
ss_cold_1v98  ss       1.98     0         high
ss_rc_low     ss       1.62     0         low
ff_hot_1v62   ff       1.62     105       low
ff_rc_high    ff       1.98     105       high
sf            sf       1.8      27        typical
fs            fs       1.8      27        typical
============  =======  =======  ========  ========

The comparator comes closest to a limit at ss_rc_low, with a decision of 6.87 ns against 8 ns, which is still
below the 7.43 ns of ss_cold. The tracking error is largest at ss_rc_low (0.089 LSB against 0.067 LSB at ss_cold).
The plates settle within 0.001 LSB before the sampling edge, so the extra error is the main switch's charge at
the edge landing on the smaller array and boost capacitor of cap low. The bootstrap's stress is largest at the
highest supply with cap high, 2.58 V at ss_cold_1v98 and ff_rc_high, above the 2.48 V of ff_hot. The figures of
each row at each crossing are given below.

============  =======================  =========  ============  ====  ======
Crossing      Row                      Figure     Limit         Unit  Status
============  =======================  =========  ============  ====  ======
ss_cold_1v98  comparator_decision_060  3.815      at most 8     ns    met
ss_cold_1v98  comparator_decision_004  3.587      at most 8     ns    met
ss_cold_1v98  comparator_hold          18.23      at least 10   ns    met
ss_cold_1v98  comparator_stale         0          at most 0           met
ss_cold_1v98  comparator_wrong         0          at most 0           met
ss_rc_low     comparator_decision_060  6.866      at most 8     ns    met
ss_rc_low     comparator_decision_004  5.861      at most 8     ns    met
ss_rc_low     comparator_hold          18.35      at least 10   ns    met
ss_rc_low     comparator_stale         0          at most 0           met
ss_rc_low     comparator_wrong         0          at most 0           met
ff_hot_1v62   comparator_decision_060  4.276      at most 8     ns    met
ff_hot_1v62   comparator_decision_004  4.978      at most 8     ns    met
ff_hot_1v62   comparator_hold          18.14      at least 10   ns    met
ff_hot_1v62   comparator_stale         0          at most 0           met
ff_hot_1v62   comparator_wrong         0          at most 0           met
ff_rc_high    comparator_decision_060  2.964      at most 8     ns    met
ff_rc_high    comparator_decision_004  3.359      at most 8     ns    met
ff_rc_high    comparator_hold          18.11      at least 10   ns    met
ff_rc_high    comparator_stale         0          at most 0           met
ff_rc_high    comparator_wrong         0          at most 0           met
sf            comparator_decision_060  4.753      at most 8     ns    met
sf            comparator_decision_004  4.189      at most 8     ns    met
sf            comparator_hold          18.28      at least 10   ns    met
sf            comparator_stale         0          at most 0           met
sf            comparator_wrong         0          at most 0           met
fs            comparator_decision_060  3.785      at most 8     ns    met
fs            comparator_decision_004  4.545      at most 8     ns    met
fs            comparator_hold          18.13      at least 10   ns    met
fs            comparator_stale         0          at most 0           met
fs            comparator_wrong         0          at most 0           met
ss_cold_1v98  dac_settle               4.26       at most 8     ns    met
ss_rc_low     dac_settle               3.42       at most 8     ns    met
ff_hot_1v62   dac_settle               4.08       at most 8     ns    met
ff_rc_high    dac_settle               4.58       at most 8     ns    met
sf            dac_settle               3.6        at most 8     ns    met
fs            dac_settle               4.28       at most 8     ns    met
ss_cold_1v98  tracking                 0.01782    at most 0.5   LSB   met
ss_cold_1v98  tracking_droop           0.0004735  at most 0.25  LSB   met
ss_cold_1v98  switch_stress            2.579      at most 1.98  V     missed
ss_rc_low     tracking                 0.08909    at most 0.5   LSB   met
ss_rc_low     tracking_droop           0.000355   at most 0.25  LSB   met
ss_rc_low     switch_stress            2.301      at most 1.98  V     missed
ff_hot_1v62   tracking                 0.01173    at most 0.5   LSB   met
ff_hot_1v62   tracking_droop           0.0112     at most 0.25  LSB   met
ff_hot_1v62   switch_stress            2.295      at most 1.98  V     missed
ff_rc_high    tracking                 0.02798    at most 0.5   LSB   met
ff_rc_high    tracking_droop           0.007567   at most 0.25  LSB   met
ff_rc_high    switch_stress            2.58       at most 1.98  V     missed
sf            tracking                 0.04207    at most 0.5   LSB   met
sf            tracking_droop           0.0004035  at most 0.25  LSB   met
sf            switch_stress            2.372      at most 1.98  V     missed
fs            tracking                 0.004779   at most 0.5   LSB   met
fs            tracking_droop           0.0001404  at most 0.25  LSB   met
fs            switch_stress            2.472      at most 1.98  V     missed
============  =======================  =========  ============  ====  ======

54 row figures, 6 missed, 0 failed.

8 Model
=======

8.1 Parameters from block runs
------------------------------

The model (model/converter.py) takes every parameter from block runs at the corner that it models, made by
arolla/blocks.py through the corner's header and netlist. The bit steps are top-plate steps driven through
arolla_cdac_driver and the kit buffers onto the extracted array, in two conversions that switch opposite sides
of every bit, so that the common mode falls as in a conversion and never takes a plate below ground. alpha is
the sum of a side's steps over vref. The top-plate capacitance comes from an AC run with the plates driven in
opposite phase and gives kT/C. The tracking error is the part of a -1.2 V sample left after tracking to +1.2 V.
The comparator's trip points at 0.6 V and at 0.6(1 - alpha) V, and at trim codes 0 and 63, come from the offset
bench's bisection at the corner's own supply and temperature. At tt the model bench printed alpha 0.9637, a
top plate of 2.12 pF, a trim step of 0.43 mV and an SNDR of 60.1 dB, and at the other corners 59.8 to 60.3 dB
(signoff sim, model bench, extracted array and schematic cells).

8.2 Comparator noise estimate
-----------------------------

ngspice has no periodic noise analysis, so the comparator's noise is an estimate. The comparator is biased with
clkc low and xp and xn held at 0.2 V, halfway to the 0.4 V where the low-threshold latch PMOS starts to
conduct, and .noise refers the pair's drain-current difference to the input. The density is integrated from
2 kHz, the resolution of a 4096-sample record, to 1/(2 T_int), the noise bandwidth of an integrator over the
integration time, which a transient gives as the time from clkc falling to xp reaching 0.4 V. At tt this gave
2.0 ns and 0.064 LSB rms at 0.6 V, 1.8 ns and 0.065 LSB at 0.022 V, well under the plan's 0.25 LSB. The estimate
leaves out the latch's own noise during regeneration, which the pair's gain divides down.

8.3 Tracking error at the measurement floor
-------------------------------------------

The first tracking run clamped the fraction of the previous sample at zero. At tt the plates came within 50 uV
of a 2.4 V step, slightly past the input, which is charge injection and the solver's tolerance rather than
memory, and the clamp would have hidden a sign error in the run. The fraction is now kept with its sign
(-2e-5 at tt) and bounded by -0.01 and 0.5.

8.4 Model against transistors
-----------------------------

At tt the model, noise off, gave the transistor codes of the 16 levels except three, each one code apart
(dc_levels, extracted array, model_gap_lsb = 1). Two disagree by opposite signs, at the ends of the range, which
fits an error of about 0.1 LSB in gain and offset together. With 16 levels spread over the codes, a model within
0.15 LSB of the transistors still differs by one code where a level falls that close to a transition, so a gap
of one is expected and a gap of two would show a real difference.

8.5 Planted fault for the model
-------------------------------

The fault first suggested for the sndr row, a bit's pull-up source on vdda, cannot be drawn as a slip inside
arolla_cdac_driver, whose only positive supply is vref, which also biases its n-well. The planted slip is the
P-side inverter of bus bit 5 (20 units, E = 0) taking its gate from dp6, a copied line. The weights run then
shows 60 units on bit 6 and none on bit 5 of the P side, and the model's SNDR falls from 60.1 to 27.3 dB at tt
(tests/faults/driver_bit5_gate_on_bit6.patch, model bench).

8.6 A refused part stopped the model bench
------------------------------------------

Once the production trim refused a part whose offset lies beyond the trim's range, the planted driver fault
(8.5) no longer failed the sndr row in the faults check of CI: its converter reads code 525 at trim 0 with a
zero input, the procedure refused it, and the model bench stopped without an SNDR, which the check counts as a
run that gave no value rather than a failed row. The model bench now leaves a refused part at the end of the range
that it reads from, prints its SNDR there, and counts the refusals of its 31 parts (the mismatch-free part and the
30 seeded offsets) as trim_refused, which the row trim_refused holds at zero at every corner.

8.7 Tracking run of the model from a state that never occurs (open)
-------------------------------------------------------------------

The model's tracking fraction (arolla/blocks.py) is still taken from both top plates set by .ic to the opposite
full scale with every bottom plate at vref, the state that the tracking bench no longer uses (3.5). It gave
8.7e-5 at tt and 1.5e-4 at ss_hot with the 5 V switch (model bench), against a sampled error of up to 0.33 LSB on
the tracking bench, most of which is charge injected at the sampling edge rather than memory of the previous
sample. The run has not yet been moved to the previous conversion's end state, and the model's tracking error
may read low by the part of that memory which the bottom plates' return adds.

9 Logic
=======

9.1 Unpacked weight parameter
-----------------------------

The SAR logic declared its code weights as an unpacked array parameter. Icarus 13 stops with "unpacked array
parameters are not supported yet" and Yosys's read_verilog gives a syntax error, so neither the reset test nor
the flow could read the RTL. The weights are now a case function, which Icarus, Yosys (read_slang and
read_verilog -sv) and Verilator all read. A Yosys equivalence check of the old file against the new one passed,
and every code of the self-checking bench was identical before and after.

9.2 What the self-checking bench does not see
---------------------------------------------

The bench's comparator never drives cmp_p and cmp_n high together, which the NOR latch cannot produce, so a
decision formed from cmp_p alone passes it. Twelve other slips tried on a copy of the RTL (a wrong weight, dp and
dn swapped, the bit order reversed, samp two cycles long, valid on the first conversion after reset, no clip at
1023, comparisons one cycle late and others) each failed between 4 and 269,831 checks.

9.3 Corner reports, clock tree and the comparator clock gate
------------------------------------------------------------

The first corner report called report_worst_slack -corner, which the OpenROAD build here refuses (STA-0562),
because its timer works in scenes. flow/report.tcl now runs report_checks -scenes for each corner. The stock
clock tree used clkbuf_16 buffers for 49 registers, and the logic drew 144 uW at tt. With CTS_BUF_LIST limited to
clkbuf_4 and clkbuf_8 it draws 122 uW, and slack improved slightly. With clkc held only by a pin-to-pin delay
from clk, the compare register's path into the clkc gate went unchecked and the timer warned of an output with no
output delay. A falling-edge output delay of zero on clkc now holds that path to the high half cycle.

9.4 Slow-corner conversion with the routed logic's delay
--------------------------------------------------------

The routed logic's worst clock-to-output delay at the slow corner is 2.064 ns (dn[0], flow bench), against
the 0.4 ns that cells/arolla_adc.spice gives the d_cosim outputs. The convert bench was run at ss_hot twice
outside CI, once as committed and once on a copy whose d_cosim delay was 2.064 ns on every output, clkc
included (signoff sim, schematic cells, extracted array). Both gave the same 16 codes, 38 to 987, and 0.6 LSB of
endpoint error. The residue still moving before each comparison grew from 0.019 to 0.030 LSB against 0.25 LSB,
because the bottom plates start later in the high half cycle.

The restructured logic's slowest loop output is dp[6] at 1.786 ns (flow bench at the sources of this text), below
the 2.064 ns run above.

9.5 Logic power from a gate-level run
-------------------------------------

The flow first reported the logic's power at a default activity of 0.1 on every net: 122.4 uW for the logic of
one free-running clock. The flow bench now takes it from a gate-level run instead (arolla/logic_power.py): the
routed netlist in Icarus with the kit's functional cell models, reset and then 40 conversions dumped whole, with
a comparator that answers each comparison from a seeded code sequence
(benches/logic/arolla_sar_gate_tb.sv), read by OpenSTA (read_vcd, report_power at the typical Liberty with the
routed SPEF). On that logic it read 132.8 uW: clock tree 44.6, registers 60.7, the rest 27.5. Four faults of the
reading were met and mended on the way.

- report_power gives each instance the switching power of the net that it drives, so a net driven by an input
  port counts nowhere. The clk net, 63 fF on the final logic, is worth C V2 f = 5.7 uW. The script adds
  the port nets from their routed and pin capacitance and the dump's toggle rate, clk's to the clock tree and
  the others to the rest.
- OpenSTA gives every clock pin the clock's rate whatever the dump says, which over-counts a gated register.
  The script reads back every pin's activity as the power used it and fails unless it matches the dump within
  0.1%. A copy whose counter registers had an asynchronous clear failed this check on one gated clock, which
  OpenSTA took for the clock itself; the final logic passes it on every pin.
- OpenSTA misread a vector value shorter than its width, which Icarus writes with leading zeros left out; the
  script writes a copy of the dump with every value at full width.
- Icarus's UNIT_DELAY delays only the kit's flip-flops and latches, so a gated clock could race its data; the
  bench checks every code against the ideal converter and fails on a wrong or unknown one.

The dump's clock period must equal the SDC's, and its window must hold whole conversions after reset; the
script checks both.

9.6 Kit cell energies against the extracted cells
-------------------------------------------------

The power rests on the kit's Liberty energies. design/cell_energy.py (`make cell_energy`, 26 s, outside CI)
compares three cells clocked at 28 MHz with their data held, as a gated register sees it, in three views: the
Liberty's internal energies and pin capacitances, ngspice on the kit's schematic cell SPICE, and ngspice on the
cell's layout extracted by Magic from the kit's GDS. Energies are a clock cycle, input drive included.

==================  =======  =========  ======
Cell                Liberty  schematic  layout
==================  =======  =========  ======
dfxtp_1, D low      46.0     22.2       49.6
and2_1, B low       5.3      2.7        4.3
and2_1, B high      35.0     27.4       36.9
dlclkp_1, GATE low  39.5     21.7       41.3
==================  =======  =========  ======

The Liberty reads within 7% of the extracted layout for the register and the clock gate, low by 4 to 7%, while
the schematic SPICE, which has no junction areas or wiring, reads 45 to 74% of it. So the Liberty energies stand
for the logic's power, and a transistor run of the routed netlist from the schematic cells would read about half.
The small and2_1 with its clock blocked reads 5.3 fJ by Liberty against 4.3 fJ extracted.

9.7 The logic restructured for power
------------------------------------

At 28 MHz each register on the free-running clock cost about 1.2 uW at its clock pin whether or not it changed,
and the stock clock tree as much again. The logic now clocks only what changes.

- Sequencer: a Johnson counter of seven registers in place of four binary ones. Each of its 14 states decodes
  from two neighbouring registers, and each register changes on two edges of a conversion, so each has its own
  clock gate that opens only on those edges (and on every edge in reset).
- Bit registers: one gate a bit, opened for the one edge that loads it; the registers are cleared
  asynchronously from compare. samp and compare share one gate, dout, seen and idle one, valid one. The comparator
  clock keeps its own gate.
- Decision: passed to the bit registers in four groups, each only during its own comparisons, so that a toggle
  loads a few data pins rather than twenty.
- Code: the adder sees dp only in the last cycle, so that it switches twice a conversion.
- Flow: no clock tree (flow/cts_post.tcl takes out the buffers that clock-tree synthesis places; the clk port's
  driver drives the 20 gates and the comparator clock's gate), and no port buffers (DONT_BUFFER_PORTS, since the
  macro's kit buffers sit at every port). The Gray counter of the earlier copies needed SYNTH_ARGS = -nordff,
  without which synthesis read its successor table as a ROM and kept a second set of its registers; the
  Johnson counter has no table, and routed to the same 30.68 uW with and without it, so the option is gone.

Every gate is an OR of clk and the inverted enable (sky130_fd_sc_hd__or2b_1, named in rtl/ so that synthesis
keeps it): its output rises with clk after a low half in which the enable was high. The enables come from
registers on the same unbuffered clk net, which change a clock-to-output delay after clk rises, while every gate
is masked; so the gated clocks are free of glitches by construction. The counter's enables also take rst_n,
which the SDC allows to change only in the first 10 ns after clk rises. Should it fall in the low half instead,
the counter's gates open, which makes no edge before clk rises. Should it rise there, the counter is at zero
after at least two edges of reset, so the gates of registers 1 to 6 close with an edge that loads the zero they
hold, and register 0's gate, whose shift input is one, stays open. dp, dn
and samp come straight from registers and clkc from the comparator clock's gate, so no signal that reaches a
bottom-plate driver passes through decoding logic. OpenSTA's gating check on the OR gates pairs the enable with
the wrong clock edge (slack about 36 ns), so the construction above, not that check, is the argument.

The attempts below were measured with `python3 -m arolla.logic_power` on copies routed by flow/run.sh, each
with the same gate-level bench, in the order tried. All are routed netlists read at the typical Liberty.

=================================================================  ==========  =====  =====  =====  =====
Logic                                                              Total (uW)  Clock  Regs   Rest   clk
=================================================================  ==========  =====  =====  =====  =====
one free-running clock, stock clock tree of clkbuf_4 and clkbuf_8  132.8       44.6   60.7   27.5   --
Gray counter of 4 registers, 13 gates, no tree                     34.32       7.36   12.85  14.11  4.82
the same, placement density 0.75 (0.55 above)                      34.39       7.19   12.94  14.26  4.75
the same, placement density 0.90                                   35.10       7.61   13.03  14.46  4.93
decision in 2 groups                                               34.33       7.58   12.32  14.43  4.96
decision in 4 groups                                               33.60       7.38   11.81  14.41  4.84
decision in 4 groups, gates of or2_1 with inverted enables         33.76       7.29   11.93  14.54  4.67
4 groups, counter registers gated by their change, rst_n in gate   33.29       8.88   8.25   16.17  5.21
Johnson counter of 7 registers, each gated by its change           31.51       9.36   9.17   12.98  5.82
Johnson counter, decision in 4 groups (final)                      30.68       9.19   8.61   12.88  5.67
Johnson counter, decision in 5 groups                              31.02       9.73   8.20   13.09  6.23
=================================================================  ==========  =====  =====  =====  =====

The clk column is the clk port's net, included in the clock column. Placement density moved the total by less
than a microwatt, the spread to be expected of any one route. Gating the Gray counter's registers by their change
cut the registers by 3.6 uW but added 3.2 uW of decoding, because each register's change depends on all four;
the Johnson counter's change and state decode take two registers each. Two earlier Gray copies whose counter gates
opened on a register's ones as well as its changes, one without rst_n in the enable and one with it only where a
register held a one, never left the unknown state in the gate-level run: with the registers unknown so were
their gates' enables, and the kit's register models keep an unknown when clocked from an unknown edge. Opening
every counter gate while rst_n is low mends that, and rst_n then clears the counter on the first edge.

The final logic draws 30.68 uW: the clk net 5.67, the 20 clock gates 2.50, the 7 counter registers 3.03 (about
0.25 uW each at their clock pins, two edges a conversion), the other 35 registers 5.58, the decision's two gates
and its eight group gates 3.06, the comparator clock's gate 1.01, and the decoding, the adder, the buffers that
placement added and the port nets the rest (per-instance report_power on the final run). The stretch row's 30 uW
is missed by 0.68 uW. The clk net and the registers' clock pins, the largest parts left, grow with every gate
and register; fewer gated groups for the code registers, or a clk net drawn shorter in the macro's layout, are
the next levers, not tried. Reset behaviour is that of the earlier logic: outputs reach their reset values by
the second rising edge with rst_n low, and the first conversion after reset is not flagged valid.

9.8 A vector driven from several gated always blocks
----------------------------------------------------

The first gated logic wrote dp[9 - k] and dn[9 - k] from one always_ff a bit, each on its own gated clock.
Icarus and Yosys read it, but vlnggen's Verilator stopped on MULTIDRIVEN (a signal driven from blocks with
different clocks), so `make logic` failed. Each bit now keeps its pair of registers in its own generate scope,
and dp and dn are assigned from them.
