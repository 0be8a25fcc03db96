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
drawn. No limit of the specification was eased. A second reading of the plan added the cases X1 and X2. The
last column names the test or run that covers each case, or says that it is not built yet.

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
     - sndr at every corner (model not built yet); dc_levels, whose end levels clip first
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
     - model_agreement (model not built yet)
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
     - convert_typ (two reset cycles, first conversion discarded); logic reset test not built yet
   * - R12
     - minor
     - valid was "on change" in one place and "every conversion" in another, so a held DC level gave one code.
     - valid pulses at the end of every conversion.
     - convert_typ counts 16 valid pulses for 16 conversions; logic bench not built yet
   * - X1
     - serious
     - The flow's slack rows would not time the loop through the comparator. If the latch cleared at the rising
       edge that registers D, a cleared cmp returning 1 ns after a gated clkc, against a clock tree that reaches
       the D flop after 1.5 ns, reads every D as 0 while a stock input delay reports positive hold slack.
     - The latch is cleared at the falling edge that starts each evaluation, never at the register edge, so cmp
       holds its decision for the whole high half. The flow will constrain samp, clkc, dp and dn to the
       half-cycle budgets and cmp by its latest decision and earliest change relative to clkc.
     - comparator bench row comparator_hold at every corner; flow constraints not built yet (pending)
   * - X2
     - serious
     - The trim direction was undefined. A chip reading 515 at trim 32 searched in the wrong direction on the
       tester ends at trim 0, with about 8 LSB of offset instead of less than 1.5 LSB.
     - A higher trim code raises dout. The dc_levels bench makes its trim decisions with the production
       search's own decision function, so a reversed bank fails on transistors.
     - unit test of the search direction; dc_levels at every corner
