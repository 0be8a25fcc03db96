.. ---------------------------------------------------------------------------
.. datasheet.rst  arolla-sar 10-bit SAR ADC macro datasheet
.. ---------------------------------------------------------------------------

=====================================================
arolla-sar: 10-bit, 2 MS/s trimmed SAR ADC for SKY130
=====================================================

1 Description
=============

arolla-sar is a fully differential 10-bit successive-approximation ADC hard macro in SKY130 (sky130A, 1.8 V
devices, and 5 V devices in the sampling switch). It converts at 2 MS/s from a 28 MHz clock and serves the on-die
supply-droop and thermal telemetry of a power manager. A conversion takes 14 clock cycles: three of tracking and
eleven comparisons.

The converter uses a generalized non-binary search on a monotonic-switching capacitive DAC. Each side has 512
cap_mim_m3_1 units of 1.2 by 1.2 um, grouped into ten bits of J = (210, 147, 76, 40, 20, 8, 6, 3, 1, 1) units.
Every unit is switched, so eleven comparisons resolve ten bits, and the redundancy E = (93, 9, 4, 0, 0, 4, 0,
0, 1, 0) LSB absorbs decision errors in the early steps. The output code is

    dout = clip(sum of D(i) W(i) for i = 0 to 10, 0, 1023),  W(i) = 2 J(i+1) for i < 10,  W(10) = 1.

The blocks are a bootstrapped sampling switch on each side, the capacitor array with one inverter driver per
bit and side between vref and vssa, a StrongARM comparator with a low-threshold PMOS input pair and a NOR SR
latch, a 6-bit capacitive offset trim on the comparator's integration nodes, 20 pF of reference decoupling,
and the SAR logic. The block diagram is shown below.

::

   vinp --[bootstrap]--+-- top_p --+                                 trim[5:0]
                       |  CDAC     |                                     |
   vinn --[bootstrap]--+-- top_n --+--> StrongARM comparator <-- trim bank (xp, xn)
                       |  2 x 512  |            | cmp_p, cmp_n
               bp[9:0], bn[9:0]    |            v
                       ^             SAR logic (arolla_sar) <-- clk, rst_n
             bottom-plate drivers          |-- samp, clkc, dp[9:0], dn[9:0]
             (vref, vssa)                  '-- dout[9:0], valid
   vref 1.2 V --- 20 pF decoupling --- driver supply

The design has no amplifier in a feedback loop. Its one self-biased block is the comparator's tail bias, a
threshold voltage across a poly resistor that runs only while clkc is low and draws nothing in reset. Its
start-up is shown by the comparator bench, in which a second comparator starts with its bias dead and counts the
comparisons lost before its first correct decision (row comparator_bias_start, at most the 11 comparisons of the
first conversion after reset, which is discarded). The drivers are inverters and the reference is supplied from
outside, so no stability figure applies.

2 Pins
======

The macro's pins are listed in the table below.

=============  =========  =======================================================================================
Pin            Direction  Function
=============  =========  =======================================================================================
vinp, vinn     input      differential input, 0 to 1.2 V each about 0.6 V; full scale +-1.2 alpha V
vref           input      1.2 V reference, decoupled inside the macro
clk            input      28 MHz clock, 14 cycles a conversion
rst_n          input      synchronous reset, active low, at least two cycles; changes within 10 ns of clk rising
trim[5:0]      input      static comparator offset trim, offset binary, 32 at the centre
dout[9:0]      output     output code, 0 to 1023
valid          output     high for one cycle at the end of every conversion
vdda, vssa     supply     analog supply, 1.62 to 1.98 V: switches, comparator, trim bank
vddd, vssd     supply     logic supply, as vdda: SAR logic and the kit buffers at its boundary
=============  =========  =======================================================================================

3 Operating conditions
======================

The macro is specified over the conditions below. Every figure of section 4 was simulated at the corners named
in it.

======================  ================================  =====================================
Parameter               Range                             Corners simulated
======================  ================================  =====================================
Supply vdda, vddd       1.62 to 1.98 V                    1.62 V (ss), 1.8 V (tt), 1.98 V (ff)
Temperature             0 to 105 C                        0 and 105 C (ss), 27 C (tt), 105 C (ff)
Process                 ss, tt, ff                        ss with high passives, ff with low
Reference vref          1.2 V through 50 ohm              1.2 V at every corner
Clock                   28 MHz, 1 ns edges                28 MHz
Source impedance        1 kohm a side                     1 kohm
======================  ================================  =====================================

With an input of x nominal LSB (1 LSB = 2.4 V / 1024 = 2.34 mV differential), the ideal code is
ceil(x / alpha) + 512, where alpha is the array's share of the top-plate capacitance (0.96 to 0.975). A zero
input therefore sits on the transition from 512 to 513, and the real full scale is +-1.2 alpha V. Endpoint
gain correction removes alpha from the static figures.

4 Electrical characteristics
============================

.. include:: characteristics.rst

The figures come from three kinds of run. Transistor figures come from ngspice on the schematic cells with
estimated wire loads and the extracted capacitor array. Model figures come from model/converter.py with its
parameters taken from block runs at the same corner. Logic figures come from the RTL in Icarus and from the
routed netlist of the stock OpenROAD flow. The comparator noise inside the model is an estimate from .noise on
the comparator held in its integration phase, integrated over the bandwidth 1/(2 T_int) that the integration
time sets, because ngspice has no periodic noise analysis and its devices are silent in transient.

The transfer error of the 16 DC levels after the trim search is plotted below for every corner (dc_levels
bench, extracted array, schematic cells).

.. image:: transfer_error.png
   :width: 80%

The model's output spectrum at the corner with the lowest SNDR is plotted below (model bench, 4096 samples,
no window).

.. image:: model_spectrum.png
   :width: 80%

5 Conversion timing
===================

A conversion takes 14 cycles of 35.7 ns. samp is high for cycles 0 to 2, and its fall at the rising edge that
starts cycle 3 is the sampling instant. Comparison k fires on the falling edge of cycle 2 + k, and the rising
edge after it registers D(k - 1) and switches bit 10 - k on the side that was higher. At the rising edge that
ends cycle 13, D(10) is registered, dout is updated, valid pulses for one cycle and samp rises for the next
conversion. The sequence is drawn below.

::

   cycle    |  0  |  1  |  2  |  3  |  4  | ... | 12  | 13  |  0  |
   clk      _/~~\__/~~\__/~~\__/~~\__/~~\__ ... _/~~\__/~~\__/~~\__
   samp     _/~~~~~~~~~~~~~~~~~\________________________________/~~~
   clkc     ~~~~~~~~~~~~~~~~~~~~~~~~\__/~~\__ ... __/~~\__/~~~~~~~~~
   dp, dn   0000000000000000000000000000| bit 9 | ... | bit 0 |0000
   valid    ____________________________________________________/~~\_
   dout     ====================== previous code =============X new

Each half cycle has a budget. In the high half the logic and kit buffers take at most 4 ns and the bottom
plates settle to 0.25 LSB within 8 ns (rows dac_settle and convert_settling). In the low half the comparator's
clock path, its decision (at most 8 ns for 0.5 LSB) and the path back to the logic take at most 14 ns. The
comparator clears its latch when clkc falls, so an undecided comparison reads 0, and it holds its decision for
at least 10 ns after clkc rises (row comparator_hold). After reset, valid stays low for the first conversion.
The outputs reach their reset values by the second rising edge with rst_n low. rst_n must change within 10 ns
after clk rises (its input delay in the SDC), because it also opens the sequencer's clock gates, which may
change only while clk is high.

6 Sampling switch
=================

Each input is sampled on its top plate by a bootstrapped NMOS switch. The main switch is a 1.8 V nfet_01v8 of
W 1 um, whose gate is lifted to about vout + 0.85 vdda by a 206 fF MIM capacitor whose bottom plate follows the
output. Every other device of the cell, the phase chain included, is a 5 V device (nfet_g5v0d10v5 and
pfet_g5v0d10v5, gate rated 5.0 V), because the boosted nodes reach vin + vdda and a 1.8 V inverter overshoots
its rail at fast edges.

The bottom plates return to vref on the edge that starts tracking, so each top plate starts from the previous
sample, and a full-scale step swings it by 1.2 V. Tracking starts through a plain 5 V NMOS whose gate is at vdda,
which pulls a plate towards a falling input, and the boost is applied only after a delay in the cell of 18 ns at
ff_hot to 41 ns at ss_cold (tracking bench runs). A gate boosted above a plate that lies well above a falling
input would otherwise put more than vdda between the main switch's gate and vin. The boosted phase keeps at least
70 ns, about 16 time constants at ss_hot.

The terminal voltages are judged for each device family over full-scale steps of either polarity from the
previous sample at the opposite full scale, edges included. Every pair of terminals of a 1.8 V device stays
within 1.98 V (row switch_stress) and of a 5 V device within 5.0 V (row switch_stress_thick). Body junctions are
printed apart as tracking.junction_v. Steps that fall 0.15 to 0.5 V from the top of the input range, where the
plain NMOS is weakest, were run once outside CI at ff_hot and at ss, 1.98 V and 0 C, and kept the gate within
1.82 V of vin during tracking.

7 Production trim
=================

The comparator's offset is trimmed once on the tester, at 27 C and 1.8 V, by the procedure in model/trim.py.
A higher trim code lowers the comparator's trip point and raises dout. The tester runs it as follows.

1. Tie vinp and vinn together at 0.6 V through the source impedance.
2. At trim codes 0 and 63, collect 256 conversions each and form the histogram of 1024 code counts. A histogram
   of the wrong total, with negative or fractional counts, codes past 1023 or unreadable values is refused.
3. Refuse the part if the mean code is the same at trims 0 and 63, or if any mean is 0 or 1023, because its
   code does not follow the trim.
4. Refuse the part if the mean code at trim 0 is above 512.5 or the mean code at trim 63 is below 512.5,
   because its offset lies beyond the trim's range. Such a part would end at code 0 or 63 with part of its
   offset left, however close to 512.5 it ends, and because the trim's strength moves with supply and
   temperature (row trim_drift), the offset left at the trim condition grows at the other conditions by that
   drift times the whole offset.
5. Binary search from the MSB: set the next bit, collect 256 conversions, and keep the bit if the mean code is
   at most 512.5.
6. Compare the mean of the code found with that of the next code up, and keep the one nearer 512.5.
7. Program the code on trim[5:0].

A step of the search takes 256 conversions, 128 us at 2 MS/s, so the search takes about 1.2 ms with both ends.
The model bench runs the same procedure on the model at every corner, with noise on, over 30 seeded comparator
offsets of 3.5 mV sigma, and prints the trip point left at the common mode of the last comparisons as
model.trimmed_residual_mv, 0.27 mV at every corner in the clean-clone CI run at commit 8072b17 (model). It counts
the parts that the procedure refuses as model.trim_refused (row trim_refused), none at any corner in that run. The
offset bench holds the trimmed offset of the transistors over supply and temperature (row offset_trimmed), with its
search decisions made by the same decision function. Its nominal run holds the trim's range and step at the trim
condition and the drift of its swing over supply and temperature (rows trim_range, trim_step and trim_drift),
because the trimmed offset at another supply or temperature grows by that drift times the untrimmed offset. The
comparator's tail is biased by a threshold voltage across a poly resistor, which holds the input pair's Id/gm, and
with it the trim's strength, within 12% over 1.62 to 1.98 V and 0 to 105 C in that run (schematic comparator and
trim bank, extracted array).

8 Power
=======

The macro's power at 2 MS/s is the sum of three parts, at tt, 1.8 V and 27 C (row power_macro, at most 60 uW):

- analog and reference power, the supply current of vdda times its voltage plus vref times the reference
  source's current, averaged over the 16 DC-level conversions of the convert bench (row power; schematic cells,
  extracted array);
- the kit buffers at the logic boundary, vddd's current over the same conversions (convert.logic_boundary_uw);
- the SAR logic, from a gate-level run of the routed netlist over 40 conversions after reset, its switching
  activity read by OpenSTA at the typical Liberty with the routed parasitics, and the nets that input ports drive
  added (row power_logic; routed netlist).

The convert bench's post script forms the sum from its own deck's window and its own run of the routed logic.
In the run named below the parts were:

=================================================  ===========
Part                                               Power (uW)
=================================================  ===========
Analog and reference (vdda and vref)               22.3
Kit buffers at the logic boundary (vddd)           3.90
SAR logic (vddd): clock network, clk net included  9.19
SAR logic (vddd): registers                        8.61
SAR logic (vddd): decoding, decision, adder        12.88
Whole macro                                        56.88
=================================================  ===========

Figures from the clean-clone CI run at commit 54c7833, the convert bench at tt (schematic cells, extracted
array) and the flow bench (routed logic); `make sim` on a clean clone at commit 7c1c01d, with an empty HOME
and a Python environment that it set up itself, printed the same figures. The logic clocks only what
changes: a Johnson counter whose registers are clocked on their own two edges of a conversion, one clock gate a
bit register pair, and no clock tree, which took it from 132.8 uW to 30.68 uW (design notes, 9.7). It misses
its stretch of 30 uW. The analog and reference power rose from 16.5 uW with the 5 V sampling switch, whose boost
delay and plain phase add about 0.9 uW a switch, and the comparator's tail bias.

9 Layout
========

The capacitor array is drawn by layout/arolla_cdac_array.py, a gdstk script: 34 by 34 positions of 3.0 by
2.7 um, a ring of dummy units, and a p+ substrate tap ring tied to vssa. The P side fills the upper half and
the N side its mirror image, with each bit's units placed symmetrically about the centre of its half. Bottom
plates are routed on met2 and met1, and each side's top plates on met4 straps and a spine. The array passes
DRC in KLayout and Magic and LVS in netgen (signoff/cdac_array.toml) and occupies 9,975 um2. It is plotted
below.

.. image:: arolla_cdac_array.png
   :width: 70%

10 Behavioural view
===================

views/arolla_adc.sv is a SystemVerilog model of the whole macro for integrators' simulations. It has the macro's
pins, with vinp, vinn, vref and the four supplies as real ports (Icarus accepts them with -g2012), and instantiates
the SAR logic of rtl/arolla_sar.sv unchanged, so that the sequence, the sampling instant, valid and the first
conversion after reset are the macro's own. Around the logic it holds an ideal array, whose top-plate difference
is taken when samp falls and moved by alpha vref J / 512 for each bit that dp or dn switches, and a comparator
that clears its latch when clkc falls and sets it DECISION_DELAY later (5 ns, parameter) from the residue against
a trip point of -(trim - 32) TRIM_STEP (0.52 mV a code, parameter). ALPHA (default 1.0) is the array's share of
the top-plate capacitance. The code is then ceil(x / alpha) + 512, clipped to 0 and 1023, for an input of x
nominal LSB at trim 32.

dout and valid are unknown while vdda, vddd or vref lies outside its operating range, and after vddd returns
until rst_n has been low for two rising edges of clk. The view draws no current and has no noise, offset or
tracking error: it is for the sequence and the code, not for power or accuracy.

tests/test_behavioural_view.py runs it in Icarus with seeded inputs at alpha 1 and 0.966, at trims 0 and 63 and
with supplies out of range, and checks every code against the conversion model's ideal converter on the same
inputs, one valid pulse a conversion, no valid for the first conversion after reset, and no unknown output after
reset.

11 Not characterised
====================

The following are not characterised or not drawn.

- Only the capacitor array is drawn. The switches, drivers, comparator, trim bank and decoupling are
  simulated from their schematics with estimated wire loads, and the SAR logic is placed and routed on its own
  by the stock flow, not in a macro layout.
- The 5 V devices of the bootstrap switch are simulated with the diffusion sizes of the 1.8 V devices, an
  estimate, because the cell is not drawn.
- Comparator noise is an estimate from .noise, not a periodic noise analysis. Flicker noise below the record's
  resolution (2 kHz) is counted as offset.
- Dynamic figures other than the model's SNDR, SFDR and ENOB (for example the transistor-level spectrum,
  aperture jitter and the input bandwidth) are not simulated.
- Full linearity (INL and DNL over all 1024 codes) is not simulated at transistor level. The model covers it
  at every corner with the measured weights.
- Mismatch of the capacitor array is not sampled. The kit's MIM mismatch (0.47% over the square root of the
  area in um2) gives about 0.3% a unit.
