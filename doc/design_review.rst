.. ---------------------------------------------------------------------------
.. design_review.rst  faults found in the plan, with their fixes
.. ---------------------------------------------------------------------------

=============================
arolla-sar design review
=============================

1 Scope
=======

The plan was read against the specification by reviewers who had no part in it. Each finding was worked as a
concrete case by hand calculation and from the kit's model files, and the plan was fixed before any circuit was
drawn. No limit of the specification was eased. A second reading of the plan added the cases X1 and X2. A
reading of the first cut as built, its netlists, benches and waveforms, added C1 to C6, and a review of the
orders for the drawn array, the model and the logic's views added S1 to S5. A reading of the landed macro, its
netlists, CI waveforms and single benches, and of the orders for device ratings and power that followed, added
T1 to T8. A reading of the logic's power, its measurement and the set-up of a fresh machine added U1 to U3. The last column names the test or run that covers each case, or says that it is not built yet.

2 Findings
==========

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - First comparison at ss, 1.62 V, 0 C, input common mode 0.6 V. A regular PMOS pair has at most 0.15 V of
       overdrive, decides in 15 to 40 ns, misses the next edge, and a stale latch gives about 6 LSB of error at
       +0.18 FS.
     - Low-threshold PMOS pair (pfet_01v8_lvt, L of 0.35 um or more). The latch is cleared at the start of each
       evaluation, so an undecided comparison reads 0.
     - comparator bench rows comparator_decision_060, comparator_decision_004 and comparator_stale at every
       corner; dc_levels at ss_cold
   * - R2
     - serious
     - Capacitive trim found at 27 C and 1.8 V and checked at 1.98 V and 105 C. Its input-referred strength
       moves by up to 39% with the pair's overdrive, so a large untrimmed offset leaves 3.7 to 5.4 mV.
     - Untrimmed sigma at most 3.5 mV, trim range at least +-14 mV, step at most 0.45 mV, transmission-gate
       switches, search ending on the nearer code, drift budget of 20%.
     - offset_trimmed over 30 samples at tt, ss_cold and ff_hot
   * - R3
     - serious
     - A top-plate parasitic of 7% shrinks the real full scale to +-1.12 V, so a tone at -0.5 dB of the nominal
       full scale clips and the model gives about 49 dB.
     - The full scale is +-1.2 alpha V per corner, the SNDR tone sits at -1 dB of it, and the parasitic stays
       under 7% at every corner.
     - sndr at every corner (model bench, tone at -1 dB of 1.2 alpha V); dc_levels, whose end levels clip first
   * - R4
     - serious
     - The DAC owns only the high half cycle. Logic at 5 ns and settling at 12 ns left 0.85 ns at ss_hot, and
       the steps with E = 0 turn settling error into code error.
     - Budgets a half cycle. High half: logic and buffers 4 ns, settling to 0.25 LSB in 8 ns. Low half: clock
       path, decision and return 14 ns.
     - dac bench row dac_settle at every corner; convert.dac_settling_lsb (row convert_settling); dc_levels at
       ss_hot
   * - R5
     - minor
     - With the bus order unstated, an input of +300 LSB read 1023 against 812 when the smallest bit switched
       first.
     - Index 9 is the 210-unit bit and comparison k drives index 10-k.
     - convert_typ; unit test of the search at +300 LSB
   * - R6
     - minor
     - With every unit switched the code is ceil(x) + 512, so a trim aimed at a mean of 512 is 0.5 LSB off.
     - The ideal transfer is stated and the trim aims at a mean zero-input code of 512.5.
     - unit tests of the transfer and of the trim search
   * - R7
     - minor
     - A model that subtracts the step's weight whatever the decision runs to code 0 at -100 LSB.
     - D = 1 subtracts the P side's weight and D = 0 adds the N side's.
     - model_agreement at every corner; tests/test_model.py
   * - R8
     - minor
     - A PMOS-input StrongARM resets both outputs low, which is the forbidden input of a NAND SR latch.
     - NOR SR latch, reset explicitly at the start of a run.
     - convert_typ
   * - R9
     - minor
     - At a common mode near 0 V the pair's gm/Id is about 2, so low noise costs about 9 uW against a 5 uW
       comparator budget.
     - Power budget re-split to 25 uW in all, comparator 10 uW.
     - power at tt
   * - R10
     - minor
     - The CI budget counted only offset and one conversion run.
     - Full CI core-time budget, faults aimed at short benches, offset rows at tt, ss_cold and ff_hot.
     - wall time printed by .ci/run
   * - R11
     - minor
     - After reset the boost capacitors are empty, so the first code converts whatever the plates held, with
       valid high.
     - Reset holds samp low and the bottom plates at vref, and valid stays low for the first conversion.
     - convert_typ (two reset cycles, first conversion discarded); logic_reset
   * - R12
     - minor
     - valid was "on change" in one place and "every conversion" in another, so a held DC level gave one code.
     - valid pulses at the end of every conversion.
     - convert_typ counts 16 valid pulses for 16 conversions; logic_bench
   * - X1
     - serious
     - The flow's slack rows would not time the loop through the comparator. If the latch cleared at the rising
       edge that registers D, a cleared cmp returning 1 ns after a gated clkc, against a clock tree that reaches
       the D flop after 1.5 ns, reads every D as 0 while a stock input delay reports positive hold slack.
     - The latch is cleared at the falling edge that starts each evaluation, never at the register edge, so cmp
       holds its decision for the whole high half. The flow will constrain samp, clkc, dp and dn to the
       half-cycle budgets and cmp by its latest decision and earliest change relative to clkc.
     - comparator bench row comparator_hold at every corner; flow/arolla_sar.sdc with flow_setup_slack and
       flow_hold_slack; a conversion at ss_hot with the routed clock-to-output delay (design notes, 9.4)
   * - X2
     - serious
     - The trim direction was undefined. A chip reading 515 at trim 32 searched in the wrong direction on the
       tester ends at trim 0, with about 8 LSB of offset instead of less than 1.5 LSB.
     - A higher trim code raises dout. The dc_levels bench makes its trim decisions with the production
       search's own decision function, so a reversed bank fails on transistors.
     - unit test of the search direction; dc_levels at every corner
   * - C1
     - minor
     - The comparator and trim bank carried no wire loads, though every other cell did, so their decision time
       and trim strength were those of a layout with no routing.
     - Wire loads of 0.1 fF per um of route on every routed net of both cells, from a stated floorplan and
       equal on both sides. The decision at 0.6 V and ss_cold went from 6.5 to 7.4 ns.
     - comparator bench rows at every corner, run at ss_cold first; crossings
   * - C2
     - minor
     - The dac bench loaded each top plate with a 4/0.5 um device of about 17 fF, while the comparator's pair
       adds 42 to 58 fF.
     - The dac bench loads the plates with the comparator and trim bank themselves, held in reset as while the
       plates settle.
     - dac_settle at every corner
   * - C3
     - minor
     - In the convert run the vdda current alternated between about -38 and +38 uA at every 0.1 ns step, the
       ringing of trapezoidal integration on capacitive nodes.
     - Gear integration with a 0.5 ns maximum step and the KLU solver in the convert deck, which dc_levels
       reuses. Halving the step moved one code of sixteen by one count and the power by 1%.
     - convert at tt with the step halved, recorded in the design notes
   * - C4
     - serious
     - CI took 31 to 39 minutes on 8 cores with half of the specification still to add. The offset bench started
       12 ngspice processes a sample, and dc_levels started 8 a corner, each from reset.
     - One ngspice session a sample and a corner, driven over its pipes. dc_levels runs its trim search and
       its 16 levels in one transient, pausing after each trial conversion.
     - wall time printed by .ci/run
   * - C5
     - serious
     - For 0.15 to 0.8 ns at each sampling edge, helper devices of the bootstrap switch see up to vin + vdda,
       2.48 V at ff_hot, because the gate is grounded while the bottom plate still holds vin.
     - Not fixed. Two redesigns were simulated and neither kept (design notes, sampling switch). The row
       switch_stress prints the figure and stays open.
     - switch_stress at ff_hot (pending)
   * - C6
     - serious
     - The array's share of the top-plate capacitance was 0.926 at ff_hot against 0.93.
     - A 1.2 um unit (3.65 fF) and a drawn array whose top plates see 26 fF of fixed capacitance a side, with
       the comparator pair unchanged.
     - array_share at tt, ss_cold and ff_hot on the extracted array
   * - S1
     - serious
     - A trim procedure that refused a converter stuck at one code on each histogram would refuse dc_levels' own
       search, which takes one noiseless conversion a step, so that every histogram has one bin.
     - A stuck converter is judged across the search: the same mean code at trims 0 and 63, or a mean at code 0
       or 1023. Trims 0 and 63 are measured first, and a one-bin histogram passes.
     - tests/test_trim.py (one-bin search passes, three stuck converters refused); dc_levels at every corner
   * - S2
     - serious
     - Neither planted circuit fault first suggested could fail a model row. A trim capacitor only shifts the
       offset, which the -1 dB tone's headroom absorbs, and a patch to the array netlist only changes the LVS
       reference once the layout is simulated.
     - The model's weights are top-plate steps driven through arolla_cdac_driver, where the fault is planted (the
       P-side inverter of the 20-unit bit, where E = 0, on the 40-unit bit's gate line). The trim step is a
       model parameter from the same corner. The driver has no vdda, so the pull-up on vdda first suggested
       could not be drawn as a slip inside it.
     - fault tests/faults/driver_bit5_gate_on_bit6.patch failing sndr (27.3 dB at tt)
   * - S3
     - serious
     - rtl/arolla_sar.sv declared its weights as an unpacked array parameter, which Icarus 13 and Yosys's
       read_verilog refuse, so neither the reset test nor the flow could read it.
     - The weights are a function. make logic compiles the RTL and its testbenches with iverilog, and the flow
       reads the RTL with the slang front end.
     - make logic; logic_bench; logic_reset; the flow rows
   * - S4
     - serious
     - Shrinking the comparator pair to raise alpha would raise the trimmed residual, which goes as about
       0.52 mV plus 0.135 times the untrimmed offset, against a margin of 36%.
     - alpha is raised by the larger unit alone; the pair keeps W 30, L 1. The untrimmed sigma printed 3.46 mV
       on the extracted array's sample set, above the 3.1 mV aimed at (design notes, 4.8).
     - offset_trimmed at tt, ss_cold and ff_hot (2.55 mV worst); array_share on the extracted array
   * - S5
     - serious
     - A stress row bounding every pair of terminals by vdda can't pass, because the boosted gate sits at
       vin + vdda above the p-substrate, the body of several devices, by design.
     - The row bounds gate-source, gate-drain and drain-source by vdda. Body junctions are printed apart as
       tracking.junction_v and compared with the kit's rating in the design notes.
     - switch_stress at ff_hot; tracking.junction_v
   * - T1
     - serious
     - The tracking bench started both top plates at 0.04 V with every bottom plate at vref, a state that never
       occurs. In a conversion the bottom plates return to vref on the edge that starts tracking, so each plate
       starts from the previous sample and a full-scale step swings the difference by 2.4 V, not 1.2 V.
     - The bench simulates the previous conversion at the opposite full scale, in both polarities, its bits
       raised one a cycle through the kit buffers and arolla_cdac_driver and returned low on the edge that
       starts tracking (design notes, 3.5).
     - tracking at ss_cold and ss_hot; tracking_droop at ff_hot
   * - T2
     - serious
     - Started from the previous sample, the main switch's gate reached 2.27 V above vin at ff_hot on every
       falling input, because the boost follows vout while vin lies below it behind 1 kohm. The phase chain's
       1.8 V inverters overshot their rails at fast edges and the helpers on the boosted nodes carried 2.1 to
       2.48 V, so switch_stress could not close inside the 1.8 V family.
     - Tracking starts through a plain 5 V NMOS, and the boost follows after an RC delay in the cell. Every
       device but the main switch and its follower is a 5 V device. The row is judged per family, 1.98 V over
       the 1.8 V devices and 5.0 V over the 5 V devices (design notes, 3.3, 3.4 and 3.6).
     - switch_stress and switch_stress_thick at ff_hot; tracking at ss_cold and ss_hot; the tracking bench at
       the six crossings
   * - T3
     - serious
     - The trim's strength moved by -22% to +17% over supply and temperature, because a capacitive trim refers
       to the input as the pair's Id/gm, which followed the switch tail's current. The trimmed residual went as
       +-0.24 times the untrimmed offset, which put 3.5 mV near 3.4 sigma of the residual.
     - The tail is a current source mirrored from a threshold-over-resistor bias, which runs only while clkc is
       low and holds with supply and falls with temperature, and the trim unit grew from 0.06 to 0.08 um.
       Rows trim_range, trim_step and trim_drift on the offset bench's nominal run (design notes, 4.9).
     - trim_range, trim_step and trim_drift at tt, ss_cold and ff_hot; offset_trimmed over 30 samples; the
       bias's start-up in the comparator bench
   * - T4
     - serious
     - Logic power from simulated activity is 129.5 uW (the flow's default activity gave 122 uW), three
       quarters of it clock, so the whole macro draws about 150 uW against the 60 uW of the product's headline.
     - Power from a gate-level simulation's activity, the logic restructured and a whole-macro power row.
     - U1 and U2 below; power_logic and power_macro on the flow and convert benches at tt
   * - T5
     - serious
     - The production trim returned code 0 or 63 without a word for a part whose offset lies beyond the trim's
       range. A rule of "within one code of 512.5" would still pass a +15.5 mV part that then misses 3.5 mV at
       1.62 V and 0 C.
     - The procedure refuses a part when the mean code at trim 0 is above 512.5 or that at trim 63 below it.
     - tests/test_trim.py, parts half a code beyond each end of the range and half a code inside it; row
       trim_refused on the model bench at every corner
   * - T6
     - serious
     - A range of 14 mV and a step of 0.45 mV over 63 steps leave a window of 1.25% that the passive corners
       alone (+-20%) cannot hold.
     - The range is held at the trim condition and the step at most 0.6 mV, the main carries included.
     - trim_range and trim_step at tt, ss_cold and ff_hot
   * - T7
     - serious
     - A 64-code step scan in each of the 93 offset runs would add 27 to 37 minutes to CI.
     - The trim rows run on the nominal run of each corner alone; the 90 sampled runs do no more than before.
     - the wall time that .ci/run prints
   * - T8
     - minor
     - A source straight on the bottom plates of the tracking bench would be an ideal source standing in for the
       drivers.
     - The bottom plates are driven through arolla_cdac_driver and the kit buffers, as the logic drives them.
     - tracking
   * - U1
     - serious
     - flow.logic_power_uw came from a default activity of 0.1 on every net (122 uW). Read from a gate-level run
       it was 132.8 uW, and OpenSTA's own propagation through a clock gate over-counts a gated design, so no
       figure of a gated logic could be trusted.
     - The flow bench reads the logic's power from the routed netlist's gate-level run (40 conversions after
       reset, seeded comparator) through read_vcd and report_power at the typical Liberty and SPEF, adds the
       nets that input ports drive, and fails unless every pin's activity matches the dump (design notes, 9.5
       and 9.6). The logic was restructured to 30.68 uW (9.7).
     - flow (power_logic, power_logic_stretch); tests/test_logic_power.py on recorded reports and dumps
   * - U2
     - serious
     - The macro's own total was nowhere: analog and reference power (22.3 uW), the kit buffers at the logic
       boundary (3.9 uW) and the logic were reported apart, so the product's 60 uW was not checked.
     - Row power_macro at tt, at most 60 uW: the convert bench's post script adds its deck's analog, reference
       and boundary power over the 16 conversions to the routed logic's power from its own gate-level run.
     - convert (power_macro) at tt; tests/test_waveform.py for the sum
   * - U3
     - minor
     - On a fresh machine `make sim` failed: it builds the array with gdstk and reads waveforms with numpy, and
       only .ci/run installed them.
     - `make setup` installs requirements.txt once for each change of the list; sim, pytest, layout, results and
       plots depend on it, and .ci/run reaches it through `make test`. The flow is a file target that `make sim`
       and `make signoff` depend on, run beside pytest by `make test`.
     - the README's two commands in a clean clone with an empty HOME, and .ci/run
