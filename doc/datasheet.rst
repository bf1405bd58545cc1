pigeon-gray datasheet
=====================

pigeon-gray converts a differential input of 0.8 Vpp into a 6-bit code at 400 MS/s.
It is a folding and interpolating converter in IHP SG13G2: npn13G2 folders and preamplifiers on AVDD = 1.8 V, sg13_lv StrongARM latches on DVDD = 1.2 V, and a SystemVerilog correction stage that removes the effect of the delay between the coarse and the fine path.
The folder-and-interpolator core (the Q and I folders, the interpolation ring and the Q and I delay resistors) is drawn, and every bench that simulates it takes its extracted netlist.
The other blocks are schematics with estimated wire loads.
Each figure names its view (schematic or extracted) and the run that made it, and the README's results table holds the specification's rows.
The README's table and the operating-range figures here are from runs C8 and V4, on the design with VCM at TAP6 and the preamplifier loads on their own loop; the tables and curves that name run C7, F3 or an earlier run were made on the design before that change and were not made again.

Operation
---------

The input drives five folders directly, with no track-and-hold.
Each folding cell is a quad of two npn13G2 pairs, one comparing VINP with a ladder tap and one comparing a tap with VINN, so a threshold does not move with the input common mode.
The cells of a folder alternate their collectors between its two outputs, so the differential output crosses zero at every cell threshold.

* folder_g5 crosses at 0 and gives the MSB.
* folder_g4 crosses at +-200 mV, folder_oor at +-400 mV (the in-range flag).
* folder_q crosses at +-100 and +-300 mV, folder_i at 0, +-200 and +-400 mV. Both have a period of 32 LSB and sit 90 degrees apart.

Folders with an even number of cells get one constant current, equal to a cell tail, into the output that the cells leave low, so that they cross zero at all.
The standing current of each output comes from a PMOS source on AVDD, and the rppd loads return to VCM, which a loop in the bias cell holds at TAP6 (1.35 V, the input's common mode).
A second loop (``fold_cm``) senses the mean of QP, QN, IP and IN through four 20 kohm resistors and sets the gate of the Q and I sources, so their loads carry no mean current and the fold nodes sit at VCM at every corner and rail pairing.
That level sits inside a narrow window: a folder HBT whose base is at the top of the input range must keep 0.4 V from collector to emitter at 85 C, where VBE is smallest, and the PMOS sources above the node must stay saturated at AVDD 1.71 V.
For the same reason the end dummies compare VINP with VREFN (or TAP1) in both pairs rather than holding a base at VREFP or TAP11, and the tail slope that this adds is cancelled by the XQS pair in the I folder and by the two halves of the Q folder's offset current, which follow VINP and VINN.

A closed rppd ring from Q through -I, -Q and I makes eight phases 22.5 degrees apart.
Sixteen fine comparators decide them: the even ones decide a phase, and the odd ones average two neighbouring phases in a preamplifier with two input pairs, so the fine crossings lie 1 LSB apart.
Q and I swing about 1.3 times the ring taps, so an odd comparator next to Q or I weights that pair 4 to 5.
Q and I reach their comparators ahead of the ring taps, whose RC adds up to 95 ps toward the middle of the ring at the steepest input slope, so they pass through 1.9 kohm into the comparator inputs to line up with the middle taps (design notes, "SNDR on the extracted core at slow_cold").
A circular resistive ring joins the 16 fine preamplifier outputs and averages their offsets.

All 21 comparators decide on the rising CLK edge.
Each is an npn13G2 preamplifier (gain about 6) into a StrongARM latch, two inverters and a NAND SR latch that holds the decision until the next edge.
Each preamplifier output takes half the tail from a PMOS bleed on AVDD, so its loads carry only the signal and the output that takes the whole tail drops half as far at the same gain.
The loads of all 21 preamplifiers meet on a node VPL, tied to VCM through 200 ohm, and a third loop (``preamp_cm``) sets the bleeds' gate so that this resistor carries no mean current.
The preamplifier collectors therefore follow the fold level rather than DVDD, the latches see an input common mode near 1.33 V at any DVDD, and DVDD feeds nothing but the latches and the logic.
This departs from the specification's block list, which puts the preamplifier loads on the 1.2 V rail.
Once VCM followed TAP6, the preamplifier bases rose with the fold nodes, and loads on a fixed 1.25 V already let the preamplifier HBTs reach 0.413 V of base-collector forward bias at slow_cold 85 C (run V3), so loads on DVDD at 1.14 V would sit lower still (design notes, "Preamplifier loads on their own loop").

The correction stage registers the 21 decisions on the next edge and the corrected code on the edge after, so CODE[5:0] changes on the second rising edge after the sample and is read before the third, a latency of 3 clock periods as the converter bench measures it.
It reads the fine thermometer into g3 to g0, aligns the coarse bits to the Q and I decisions, and applies Algorithm 2 of Kobayashi et al., "Error Correction Algorithm for Folding/Interpolation ADC" (section III), to (qf, if, qi, ii).
The correction holds while the input moves less than 8 LSB between the coarse and fine instants.

Special cases
-------------

Out of range forces 63 or 0 by the aligned g5.
Within 8 codes of either end (qf = 0 and g4 = 0) the range decision is the fine I decision ii, which crosses exactly at +-400 mV, so the code saturates exactly where the fine sample leaves the range and 63 never wraps to 0.
Elsewhere the in-range comparator decides, so it only has to be right within 8 codes (100 mV) of its threshold, like G4R and G5R.
The four codes that no correction can explain (cases 9 to 12) assert FLAG and repeat the previous code.

Pins
----

.. list-table:: Analog top (``converter``)
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VINP, VINN
     - input
     - differential input, 0.8 Vpp full scale around 1.35 V, driven through 50 ohm
   * - VREFP, VREFN
     - input
     - ladder ends, 1.65 V and 1.05 V
   * - CLK
     - input
     - sample clock on DVDD levels, all comparators decide on the rising edge; the figures hold for a source with 30 ps edges through 50 ohm
   * - AVDD
     - supply
     - 1.8 V (1.71 to 1.89 V), folders, ladder and bias
   * - DVDD
     - supply
     - 1.2 V (1.14 to 1.26 V), latches
   * - VSS
     - supply
     - ground
   * - D0 to D15
     - output
     - fine decisions
   * - D16, D17, D18, D19, D20
     - output
     - coarse decisions QF, IF, G4R, G5R and in range

.. list-table:: Correction stage (``rtl/correction.sv``)
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - the converter's CLK
   * - rst_n
     - input
     - asynchronous reset, active low; clears the decision and output registers
   * - d[20:0]
     - input
     - D0 to D20, timed as arriving 0.167 to 0.8 ns after the rising edge; a decision with 1 mV at its latch input arrives by 0.77 ns at slow_cold, and a smaller input decides later
   * - code[5:0]
     - output
     - corrected binary code, two rising edges after the sample
   * - flag
     - output
     - asserted for a sample that no case of the table explains, while code repeats the previous value

Timing
------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Decision delay, CLK to SR latch output, 1 mV at the latch input
     - 769 ps at slow_cold; a smaller input decides later, with no bound
     - comparator slice of ``make kickback``, run Q2
   * - Decision delay, 153 mV at the latch input
     - 210 ps at fast_hot
     - the same deck with a 25 mV preamplifier input, run Q2
   * - Latency
     - two rising edges from sample to CODE
     - RTL
   * - Aperture delay
     - -773 ps at tt, -813 ps at slow_cold, -727 ps at fast_hot
     - run C3, extracted core

The aperture delay is negative, because the comparators see the input as it was one folder and ring delay before the edge.
The converter bench fits it from the record and compares every code with the input at the edge plus that delay.

Results
-------

The figures of every row of the specification and of the project's own rows, with their view and the run that made them, are in the README's results table, which is the one place for them.

Operating range
~~~~~~~~~~~~~~~

The rails move independently, so the headroom bench sweeps the front end over the input range (+-450 mV) at both temperatures at the three locked corners and at the two split pairings, on the extracted core (rows preamp_saturation, folder_saturation and their split versions, run V4).

.. list-table:: Largest base-collector forward bias over the input range, V (run V4)
   :header-rows: 1

   * - Process, AVDD / DVDD
     - Folders, -40 C
     - Folders, 85 C
     - Preamplifiers, -40 C
     - Preamplifiers, 85 C
   * - tt, 1.8 / 1.2 V
     - 0.281
     - 0.275
     - 0.205
     - 0.262
   * - ss, 1.71 / 1.14 V
     - 0.278
     - 0.276
     - 0.198
     - 0.254
   * - ff, 1.89 / 1.26 V
     - 0.283
     - 0.277
     - 0.210
     - 0.271
   * - ff, 1.89 / 1.14 V
     - 0.283
     - 0.277
     - 0.210
     - 0.271
   * - ss, 1.71 / 1.26 V
     - 0.278
     - 0.276
     - 0.198
     - 0.254

Every NU tail keeps at least 0.165 V of VDS over its saturation voltage in the same sweeps, at -40 C, where the HBTs' VBE is largest, and no HBT sees more than 1.23 V from collector to emitter.
The folder PMOS sources keep at least 0.0685 V over their saturation voltage, at slow_cold 85 C with AVDD at 1.71 V (own row source_headroom, run V4).

The kit gives its HBT model for VCE from 0.4 V, and at 85 C the smallest VCE of any conducting HBT is 0.411, 0.418 and 0.406 V at tt, slow_cold and fast_hot (own row hbt_model_range, run V4), while at -40 C every HBT keeps 0.53 V or more.
DVDD reaches no front-end device, so the split pairings read the operating points of their corners (design notes, "Preamplifier loads on their own loop").

The whole converter at the harder split pairing, AVDD 1.89 V and DVDD 1.14 V at 85 C on the fast_hot process, reads 36.63 dB at 13/128 fs with a largest code error of 1 LSB, a fold delay of 510 ps and 41.5 mW (the command of ``make split``, run F4, extracted core); on the design of run C7 it read 36.63 dB, 514 ps and 41.2 mW (run F3).

Input frequency
~~~~~~~~~~~~~~~

The fold multiplies the input frequency about four times at full scale, and the Q and I nodes hold their state for about half a nanosecond, so the fine path loses its zero crossings as the input gets faster.

.. list-table:: SNDR against input frequency, tt, extracted core, 128 samples (``make frequency``, run F3)
   :header-rows: 1

   * - Rate
     - fin
     - SNDR
     - Largest code error
   * - 400 MS/s
     - 13/128 fs (40.6 MHz)
     - 34.80 dB
     - 1 LSB
   * - 400 MS/s
     - 21/128 fs (65.6 MHz)
     - 31.77 dB
     - 1 LSB
   * - 400 MS/s
     - 37/128 fs (115.6 MHz)
     - 23.82 dB
     - 3 LSB
   * - 400 MS/s
     - 61/128 fs (190.6 MHz)
     - 12.37 dB
     - 19 LSB
   * - 600 MS/s
     - 13/128 fs (60.9 MHz)
     - 32.14 dB
     - 1 LSB
   * - 600 MS/s
     - 61/128 fs (285.9 MHz)
     - 6.80 dB
     - 38 LSB

Without mismatch, the converter holds 33 dB at tt up to about 55 MHz at 400 MS/s (run F3), far below Nyquist.
On mismatch seeds it misses 33 dB already at 13/128 fs (40.6 MHz): seed 1 reads 31.19, 30.82 and 30.18 dB at tt, slow_cold and fast_hot (run C11; the README's row for mismatch seeds).
The faster fold gained 1.6 to 2.1 dB at 21 to 61/128 fs and 1.5 to 3.5 dB at 600 MS/s over the design before it (run F2), and the track-and-hold mode is the work that follows.

.. figure:: frequency.png

   SNDR at tt against input frequency: the converter on transistors with the extracted core at 400 and 600 MS/s (``make frequency``, run F3), and the real-number model at 400 MS/s (agreement bench, run C7).

Planted faults
~~~~~~~~~~~~~~

Each planted fault is a patch in ``tests/faults/`` that signoff applies to a copy of the project, and each was caught in run C7.
In run C8 the g4 fault was not, because the correction bench's fit stopped at tt on the in-range comparator's +400 mV threshold near the turn of the fast ramp; with the fit mended (design notes, "SNDR with mismatch") it is caught again in run C11.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - ``g4_offset_current_missing.patch``
     - folder_g4 without its offset current, so its fold never crosses zero; the correction bench's block run passes its transfer into the model
     - row correction: 1.57 to 1.58 dB at the three corners
   * - ``bias_no_kick.patch``
     - the bias cell's start-up device left out
     - row startup: 69.86 us at slow_cold
   * - ``core_wrong_net.patch`` (configuration core)
     - a quad base joined to the wrong tap in the layout script
     - LVS
   * - ``flip5_without_g4.patch``
     - cases 4 and 8 flip g5 without the g4 condition
     - row logic_bench: 10,562 failures

Figures
-------

The figures of the specification's rows, with the runs that made them, are in the README's results table.
The ones below describe the blocks of the first cut (four instances on the Q and I quads, NU 5u/1u, PU 10u/0.5u, schematic) and come from the block decks and the runs named, except the latch offset, which is measured on this design.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Peak Q fold with the ring
     - 94 mV
     - 107 mV (seed 1)
     - 80 mV
     - runs B2, S1, B3
   * - Supply current, AVDD plus DVDD and references
     - 25.3 mW
     - 17.1 mW
     - 35.1 mW
     - run S1 (power is specified at tt only)
   * - Preamplifier gain
     - 6.4
     - 6.8
     - 5.9
     - comparator block deck
   * - Comparator offset, one sigma at the preamplifier input
     - about 2.7 mV
     -
     -
     - comparator block deck, 2 and 3 seeds (an estimate)
   * - Latch offset at the latch input, one sigma over 64 latches (seeds 1 and 2), left out of the DC thresholds
     - 12.0 mV
     - 12.8 mV
     - 13.4 mV
     - ``make latch_offset``, run O2
   * - The same referred to the preamplifier input, over the gain above
     - 1.9 mV
     - 1.9 mV
     - 2.3 mV
     - run O2
   * - VCM at 0.75 mA sink
     - 1.297 V
     - 1.287 V
     - 1.294 V
     - bias block deck
   * - NU unit current (design 25 uA x T/300 K)
     - 1.08 of design
     - 0.98 of design
     - 1.19 of design
     - runs B1, B7, B8, replica at 0.6 V drain


Curves
------

The curves are made by ``doc/plots.py`` from the run folders of run C7 (``python3 doc/plots.py build/signoff/pigeon_gray`` in the CI clone, with ``--sweep`` naming the table of ``make frequency`` from run F3).
The correction and frequency curves sit with the model's sections below.

.. figure:: spectrum.png

   Output spectrum at 400 MS/s, fin = 13/128 fs, 128 samples, tt, extracted core (run C7).

.. figure:: dnl.png

   DNL from the comparator thresholds over mismatch seeds 1 to 16 at tt, slow_cold and fast_hot, front end with the core's schematic (bench thresholds_schematic, run C7).

.. figure:: inl.png

   INL from the same thresholds against the end-point line (run C7).

.. figure:: fold.png

   Q and I folds with the interpolator ring attached, tt, extracted core, no mismatch (run C7).

Dynamic thresholds
------------------

When a StrongARM latch fires, its input pair draws charge from the averaging ring, and through the preamplifiers' base-collector capacitance from the interpolator taps as well.
A transient of the converter at tt showed a ring tap kicked by up to 29 mV differential 38 ps after the rising edge, while the neighbouring latches were still deciding.
The thresholds bench holds the latches in reset and cannot see this, so ``make kickback`` compares the decisions of a clocked converter with the DC thresholds of the same circuit.

The dynamic threshold of a comparator is the input at which its latched decision (D0 to D15, read before the next edge) changes.
The whole converter on transistors is clocked at 400 MS/s with 30 ps edges through 50 ohm, and a differential ramp through 50 ohm each side (common mode 1.35 V) crosses the comparator's transition at 0.01 LSB a period, once rising and once falling.
The input is the source's differential voltage at the rising CLK edge plus -590 ps, the aperture delay fitted at tt on the first cut.
At that ramp rate, moving the instant by 0.2 ns moves a threshold by less than 0.001 LSB.
The DC threshold is the zero crossing of the same comparator's preamplifier output difference (PRE_Pk - PRE_Nk) in a DC sweep of the same deck with CLK held low, against the same source voltage.

A coarse pass at 0.05 LSB a period over 0.75 LSB either side of each DC threshold finds the transition, and a fine pass at 0.01 LSB a period over 0.1 LSB either side gives the figure.
Both directions of a comparator share their fine samples, so the resolution is 0.005 LSB and a hysteresis would read as whole steps.
The ramps are split into ngspice runs of at most 72 periods, three at a time, and each run starts with three periods at its first level.
A repeat of the D8 rising ramp at 0.02 LSB a period with reltol = 1e-4 in place of 1e-3 found the same transition.
To see that the bench finds a kick that does not cancel, the coarse pass of D8 rising was run on the first cut with 1 fF added from INP to DP in a copy of every latch (a check outside the make target, with the same measurement code).
D8 moved by -0.22 LSB (to within the coarse step), and with 5 fF it left the +-0.75 LSB window, while the DC threshold cannot move.
The drawn latch must therefore match the capacitance from each input to its own drain node on the two sides to within about 0.4 fF.

.. list-table:: Fine comparator thresholds at tt without mismatch, in LSB from midscale (run K2, extracted core)
   :header-rows: 1

   * - Comparator
     - Transition
     - DC
     - Dynamic, rising
     - Dynamic, falling
     - Largest shift
   * - D0 (Q)
     - -8
     - -7.979
     - -7.973
     - -7.974
     - +0.005
   * - D1
     - -7
     - -7.073
     - -7.038
     - -7.049
     - +0.035
   * - D7
     - -1
     - -0.925
     - -0.945
     - -0.945
     - -0.020
   * - D8 (I)
     - 0
     - -0.001
     - -0.005
     - -0.005
     - -0.004
   * - D9
     - +1
     - +0.918
     - +0.945
     - +0.935
     - +0.027
   * - D15
     - +7
     - +7.069
     - +7.039
     - +7.039
     - -0.030

The table was made by ``make kickback`` (``signoff sim build/kickback.toml kickback --corner tt``) on the extracted core of this release's design (run K2), and took 28 minutes of wall time with two other corners running.
The same code ran at the other two corners with ``signoff sim build/kickback.toml kickback --corner slow_cold --out build/signoff/kickback.slow_cold``, and likewise for fast_hot.
The table below gives the larger shift of the two directions at each corner.

.. list-table:: Shift of the dynamic from the DC threshold, in LSB (run K2, extracted core)
   :header-rows: 1

   * - Comparator
     - tt
     - slow_cold
     - fast_hot
   * - D0 (Q)
     - +0.005
     - +-0.005
     - +0.005
   * - D1
     - +0.035
     - +0.032
     - +0.032
   * - D7
     - -0.020
     - -0.030
     - -0.020
   * - D8 (I)
     - -0.004
     - -0.006
     - +0.001
   * - D9
     - +0.027
     - +0.027
     - +0.015
   * - D15
     - -0.030
     - -0.040
     - -0.030

Every shift is within 0.040 LSB, against a budget of 0.1 LSB, so the latch has no neutralisation and there is no table after a fix.
Rising and falling thresholds agree to within 0.011 LSB, two steps of the fine pass: at tt on D1 and D9, at slow_cold on D0, D7, D8 and D15.
The odd comparators move 0.02 to 0.04 LSB toward their ideal transitions, while D0 and D8, which decide Q and I alone, move by 0.006 LSB at most.
The input is read at the edge plus -590 ps, the aperture delay of the first cut at tt; the extracted core's is -773 ps (run C3), and at 0.01 LSB a period the 0.18 ns between them moves a threshold by less than 0.001 LSB.
The first cut's front end (schematic, run in the same way) gave shifts within 0.030 LSB and no hysteresis.
The same target runs the latch deck at slow_cold, which gave a decision delay of 658 ps with 1.0 mV at the latch input.

Real-number model
-----------------

The model (``model/converter_model.sv``) is SystemVerilog with real-valued signals, run in Icarus around the RTL correction stage itself.
Records too long for a transistor run, such as the 1024-point delay sweep and SNDR against frequency, come from it.
It takes every parameter from block runs at the corner that the correction and agreement benches make through signoff, on the extracted core:

* the DC transfer of each of the 21 comparators, the preamplifier output difference against the input, from the thresholds deck (``benches/thresholds.sp``);
* a pole and a delay for each comparator, fitted to the delays of its preamplifier output behind the input's threshold crossings on ramps of 25 and 100 mV/ns (``benches/model_slopes.sp``, latches loading the preamplifiers with CLK low);
* an extra delay for each threshold and direction of a comparator, what the fast ramp's delay leaves after the pole and delay;
* the instant at which the latches sample, from 21 latches on the converter's clock whose inputs cross zero 8 ps apart (``benches/model_latch.sp``);
* the comparator noise, an estimate from ``.noise`` at the midscale comparator, drawn from a seeded generator.

Comparator k sees its transfer T_k evaluated on the input u(t - D_k - E_k) at the latches' sampling instant, where D_k is its delay and E_k the extra delay of the threshold nearest the input in the input's direction.
That signal passes through the pole tau_k, which the model steps exactly for an input that is linear over each sixteenth of a period.
The decision is the sign of the result plus the noise draw times the transfer's slope.
The coarse comparators QF, IF, G4R, G5R and in range are shifted in time by the coarse-to-fine delay under test, less the one the blocks already have.
The agreement bench shifts nothing, so there the model runs at the delays that the blocks have.
The 21 decisions go through ``rtl/correction.sv``; an uncorrected code takes g5, g4 and g3 straight from G5R, G4R and QF beside it.

A self-checking testbench (``model/tb_converter_model.sv``) gives the model ideal transfers with no pole, delay or noise and checks known answers: its SNDR equals that of an ideal 6-bit quantizer on the same record within 0.2 dB at 17/1024 fs and 13/128 fs, the correction still holds at 2.3 periods while the uncorrected code loses at least 10 dB, and the correction fails at 3.5 periods.
The correction and agreement benches run it first and print model_check_failures.

A block run that fails, or a transfer, ramp or latch record that can't be read, fails the bench; the model never runs on default parameters.
A comparator that never crosses zero inside the full scale keeps its transfer and gets no pole or delay, because its decision can't change.

Fitting one pole and one delay to each comparator left a model 1.6 dB above the transistors at 13/128 fs, so the latch sampling instant and the extra delays were added (design notes, "Model agreement").
The kickback measured in run K2 moves a threshold by 0.040 LSB at most and is left out.

Delay correction
----------------

The correction bench runs the model at each corner over a coarse-to-fine delay from 0 to 3.5 sample periods, with a 0.396 V sine at 17/1024 fs and 1024 samples.
Zero delay is where QF and IF see the input at the same instant as the fine comparators.
The blocks themselves put the fine path 149 to 174 ps (0.06 to 0.07 periods) behind QF and IF (the mean delay of the fine comparators on the slow ramp less that of QF and IF), so the design sits near the start of the sweep.

.. list-table:: Correction bench, real-number model (run C7)
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Corrected SNDR at zero delay
     - 37.67 dB
     - 37.32 dB
     - 37.78 dB
     - 
   * - Largest change of the corrected SNDR up to 2.3 periods (row correction)
     - 0 dB
     - 0 dB
     - 0 dB
     - at most 0.5 dB
   * - Uncorrected SNDR at 2.3 periods
     - 15.83 dB
     - 15.80 dB
     - 15.86 dB
     - 
   * - Loss of the uncorrected SNDR at 2.3 periods (row uncorrected)
     - 21.84 dB
     - 21.52 dB
     - 21.92 dB
     - at least 10 dB
   * - First delay at which the corrected SNDR falls by 0.5 dB
     - 2.4 periods
     - 2.5 periods
     - 2.5 periods
     - bound 2.40 periods
   * - Coarse-to-fine delay of the blocks
     - 163 ps
     - 174 ps
     - 149 ps
     - 
   * - Comparator poles, fine
     - 641 to 734 ps
     - 679 to 823 ps
     - 600 to 663 ps
     - 
   * - Comparator poles, coarse (longest on QF and IF)
     - 0 to 737 ps
     - 111 to 845 ps
     - 0 to 657 ps
     - 
   * - Comparator delays
     - -8 to 250 ps
     - 7 to 284 ps
     - 38 to 209 ps
     - 
   * - Largest extra delay of a threshold and direction
     - 43 ps
     - 54 ps
     - 36 ps
     - 
   * - Latch sampling instant after the clock source's edge starts
     - 69 ps
     - 77 ps
     - 62 ps
     - 
   * - Known-answer failures of the model
     - 0
     - 0
     - 0
     - none (own row)

The corrected SNDR does not move at all up to 2.3 periods, because every sample whose coarse and fine decisions straddle a quadrant is put right.
It first falls by more than 0.5 dB at 2.4 periods at tt and at 2.5 periods at slow_cold and fast_hot, beside the bound fin x delay <= 1/(8 pi) of 2.40 periods from Kobayashi et al., "Error Correction Algorithm for Folding/Interpolation ADC" (section VI), whose simulations in section VII show the same.
The uncorrected code takes g5, g4 and g3 straight from G5R, G4R and QF and loses more than 21 dB at 2.3 periods.
The model gives a comparator a pole only where its delay changes with the input's slope: at tt and fast_hot at least one coarse comparator gets none, and at slow_cold every coarse comparator gets one.

.. figure:: correction.png

   Corrected (solid) and uncorrected (dotted) SNDR against the coarse-to-fine delay from the model at each corner (run C7).

The agreement bench runs the transistor converter (extracted core, correction co-simulated) and the model on the same 13/128 fs record at tt.

.. list-table:: Agreement at tt, 400 MS/s, fin = 13/128 fs, 128 samples (run C7)
   :header-rows: 1

   * - View
     - SNDR
   * - Transistors, extracted core, correction co-simulated
     - 34.80 dB
   * - Real-number model
     - 35.06 dB
   * - Difference (row model_agreement, at most 1.5 dB)
     - 0.27 dB

The same bench sweeps the model from 13/128 fs to just below Nyquist, 1024 samples for each frequency.
In the model the loss comes from the comparators' poles and delays, which differ from comparator to comparator and with the input's slope, so their timing errors cost more of an LSB as the slope grows.
It falls 3 dB below its value at 105/1024 fs (35.3 dB) near 0.145 fs (58 MHz at 400 MS/s), which an oscilloscope user can take as the resolution bandwidth, and reads 10.7 dB just below Nyquist (run C7).
The transistors at 21, 37 and 61/128 fs read 31.8, 23.8 and 12.4 dB (run F3), against the model's 31.4, 25.3 and 12.6 dB at the nearest points of its sweep.

The curve is drawn with the transistor sweep under Results.

Correction stage implementation
-------------------------------

``flow/run.py`` takes ``rtl/correction.sv`` through the kit's stock OpenROAD flow (OpenROAD-flow-scripts under ``$FLOW_HOME``, platform ihp-sg13g2) at 2.5 ns, then times the routed block with each corner's Liberty loaded on its own.
The SDC (``flow/constraint.sdc``) derates every cell and net by 5% early and late and propagates the clock once the tree is built.
The minimum and maximum input delays on d are 0.167 ns, below the fastest decision (210 ps), and 0.8 ns, which covers a decision with 1 mV at its latch input at slow_cold (769 ps).
A comparator whose input lies closer to its threshold decides later, with no bound, and its decision is still registered while it arrives within the 0.8 ns and the setup slack below.
The outputs leave the acquisition memory 0.5 ns for its setup time and hold 0.2 ns past the edge.
rst_n is asynchronous: its path is bounded to one period and its removal check is dropped, because a release that the registers see on different edges only spoils the first codes.

.. list-table:: Routed correction stage (run C7)
   :header-rows: 1

   * - Figure
     - Slow (1.08 V, 125 C)
     - Fast (1.32 V, -40 C)
   * - Worst setup slack
     - 0.327 ns
     - 1.448 ns
   * - Worst hold slack
     - 0.473 ns
     - 0.094 ns
   * - Slack, worst of the two (rows slack_slow and slack_fast, at least 0)
     - 0.327 ns
     - 0.094 ns

Detailed routing and antenna checks found no violation (row routing), and the block has 166 cells in 2,919 um^2 of cell area.
The flow took 3.8 minutes in run C4.
The repair after the clock tree found hold misses on all 21 decision inputs against the 0.167 ns minimum (-0.084 ns at worst, with the flow's hold margin of 0.05 ns) and added 21 hold buffers.
The flow's own ``make lvs`` fails as installed, so no LVS of the routed block was run; signoff's configuration of kind models has no layout check of the logic either.

The reset test (``benches/logic/tb_reset.sv``) starts with the clock and every input unknown, asserts rst_n, and clocks the stage through two resets with random decisions that are known at each edge after release.
It counts every output bit that is X or Z at any falling edge, reset included, and read 0.

Layout
------

The core (folder_q, folder_i, the interpolation ring and the four delay resistors) is drawn by one Magic script, ``layout/core.tcl``, which ``make layout`` runs to write ``build/layout/core.gds``.
The HBTs are the kit's npn13G2 cell from ``sg13g2_pr.gds``, read after ``gds readonly true``, and the MOS and rppd devices come from the kit's Magic generators.
Every wire is a straight rectangle placed by the script, without a router.
Device sizes and instance counts sit in tables at the top of the script, so a schematic change is an edit of one row.

.. figure:: layout.png

   The core, 755 um x 174 um, with the I folder above the ring band and the Q folder below it.
   Made by ``make layout`` and ``$PYTHON_EXE doc/layout_image.py``.

Floorplan
~~~~~~~~~

A band across the middle holds the resistors, and the I folder lies above it with the Q folder mirrored below.
Each folder is built outward from the band in the same order, so the two are mirror images about the ring:

.. list-table::
   :header-rows: 1

   * - Strip, from the band outward
     - Contents
   * - Inner base channel
     - M3 tracks VINP, tap, VINN
   * - Inner HBT row
     - bases toward the band, collectors outward
   * - Collector channel
     - OUTP and OUTN on M3, 2.8 um apart
   * - Outer HBT row
     - collectors toward the channel, bases outward
   * - Outer base channel
     - VINN, tap, VINP
   * - Tails
     - two rows of NU units under their quads, NBIAS between the rows, substrate ties either side
   * - Sources
     - one row of PU units in one n-well, with its n-well tie
   * - Tap buses
     - one M3 track for each ladder tap that the folder uses

Horizontal wires are on M3 and vertical ones on M2 inside a strip.
M4 straps cross the strips: each pair's emitter line goes out to its tail tracks, each tap track to its bus, and each folder output to its sources and to the band.
The band holds, from left to right, the four loads, the ring and the four delay resistors, each array with a dummy at each end.
Its Q and I buses and the phase tracks end at the right edge.

.. list-table::
   :header-rows: 1

   * - Ports
     - Where
     - Layer
   * - AVDD, VSS, PBIAS, NBIAS, VCM, VINP, VINN
     - vertical trunks at the left edge, labelled at their lower ends
     - M4
   * - TAP1 to TAP10, VREFN
     - left ends of the tap buses, Q taps at the bottom and I taps at the top
     - M3
   * - QP, QN, IP, IN, QPD, QND, IPD, IND, PH1P to PH7N
     - right edge of the band
     - M3

Matching
~~~~~~~~

Every quad has eight instances a device, so each of its pairs occupies eight columns of the two HBT rows, with its two devices in a common centroid, ABBAABBA above and BAABBAAB below.
The quads of a folder sit in one row in threshold order, with the dummy quads (+-500 mV for Q, +-600 mV for I) at the ends, for example in Q (thresholds in mV):

    -500 (dummy), -300, -100, offset half, offset half, +100, +300, +500 (dummy)

The centre of the Q row holds the two halves of the offset current, XQC1 on VINP and XQC2 on VINN (Nx = 10 each, five columns), each with its own 9-finger tail.
The centre of the I row holds the quad at 0 mV, with the tail compensation HBTs XQK1 to its left and XQK2 to its right, and the dummy slope pair XQS1 and XQS2 outside them (Nx = 10 each, five columns), so the I row reads m6 m4 m2 s1 k1 z0 k2 s2 p2 p4 p6.
These groups are not interleaved, because their emitters differ.

The tails of a group are multi-finger NMOS of 10 um fingers (9 fingers of 10u/2u for a 9 NU tail) just outside it, on the side away from the ring.
The PU sources of a folder form one multi-finger PMOS row in the middle of the folder, 10 um fingers of 1 um, with OUTP and OUTN drains alternating (58 fingers a side for Q, 74 for I).
Fingers stay 10 um wide because the kit's MOS model changes the current per micron with finger width (design notes, "Wide fingers break the mirrors").

The ring resistors are one array of the sixteen segments in ring order, with a dummy at each end.
Adjacent segments share a node at alternate ends, so every ring node is a short jumper.
The segments have equal width and pitch but different lengths (4.16 to 6.25 um), so each segment is drawn at its own length and centred on a common axis, with the same heads.
The dummies take the longest length, and all dummies in the band have both heads on VCM, so LVS drops them as shorted devices.
Splitting the segments into equal units was not done, because the head resistance of each unit would change the fitted ratios.

Results
~~~~~~~

``signoff run signoff/core.toml`` ended with SIGNOFF PASS (run C7):

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout decks on one thread
     - clean (antenna and density rules not run)
   * - LVS, Magic extraction against ``cells/core.spice``
     - matched
   * - Area
     - 131,034 um^2
   * - Wiring capacitance, all nets
     - 4.73 pF
   * - Planted fault (tests/faults/core_wrong_net.patch)
     - caught by LVS

The row on the core alone is the smaller of the peak Q and I folds, from a DC sweep of the extracted core over +-400 mV with the project's bias, ladder and fold loop cells and 20 fF on every comparator input (``benches/core_fold.sp``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Q peak
     - I peak
     - Limit
   * - tt
     - 104.7 mV
     - 101.7 mV
     - at least 60 mV
   * - slow_cold
     - 113.0 mV
     - 108.7 mV
     - at least 60 mV
   * - fast_hot
     - 88.6 mV
     - 86.9 mV
     - at least 60 mV

These are from run C7. The bench closes the fold loop as the front end does, because the Q and I sources carry more than the bias cell's PBIAS would give them.

The folder outputs carry the wiring that sets the fold delay:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance
   * - QP, QN
     - 250 fF, 261 fF
   * - IP, IN
     - 295 fF, 296 fF
   * - VINP, VINN
     - 412 fF, 410 fF

These are the sums of the capacitors on each net in ``build/signoff/core/netlists/core.spice`` after ``signoff run signoff/core.toml``, whose figure core.wiring_fF gives 4.73 pF for all nets (run C7).
The I outputs carry more than the Q outputs because the I row holds the XQS pair and 74 source fingers a side against 58.
In an earlier draw, also with 1 um sources, about 50 fF of each output's share was to AVDD, 30 to 40 fF to PBIAS (most of it between the drain of each PU unit and its own source columns and gates) and 57 to 65 fF to VSS. That split was not recomputed for the present draw.

Note that signoff's extraction joins parallel HBT instances into one npn13g2 only at an nx that the core's schematic uses somewhere.
The schematic's only multi-emitter devices are the six offset and compensation HBTs at Nx = 10, so every quad instance is extracted as its own device with nx = 1, and a mismatch run on the extracted core draws one area error an instance, as drawn.
The six Nx = 10 devices are joined, as in the schematic, and a joined device has less collector capacitance than the instances it replaces (19.4 fF against 22.5 fF for eight, run K5).
QN carries two of them and IP and IN two each, so as an estimate, not a simulation, the extracted core lacks about 8 fF on each of those outputs, under 1% of the node, or a few picoseconds of fold delay.
The extracted HBTs carry no selft=0, so the self-heating network is active.
Restoring selft=0 in the extracted netlist moved every DC transition by at most 0.003 LSB in the review of the landed design.
