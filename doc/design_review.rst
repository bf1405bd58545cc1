Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it.
They had the specification, the plan and the correction paper, worked concrete cases by hand and ran no simulation.
Nine faults were found, six of them serious, and the plan was corrected before the first circuit was drawn.
A second reading of the corrected plan found four more cases, listed after the first table.
No limit was eased for either.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - End-of-range wrap: a sample at +399.5 mV whose I comparator decides 1.5 mV inside the fine one gives (qf, if, qi, ii) = (0, 1, 0, 0), case 4, which flips g5 and reads code 63 as 0.
     - serious
     - Cases 4 and 8 flip g5 only when the aligned g4 is 1. Out of range forces 63 or 0 from the aligned g5 before the case table.
     - ``logic`` bench (end straddles, cases 4 and 8 with g4 = 0), ``converter`` bench at 0.99 of full scale
   * - 2
     - Folders with an even number of cells (g4, oor, Q) swing between 0 and 2I and never cross zero, so g4r reads 1 everywhere and oor never flags.
     - serious
     - One constant current equal to a cell tail, from the same NU units, into the output the cells leave low.
     - ``thresholds`` bench prints every coarse crossing over -460 to +460 mV; ``missing_codes`` row
   * - 3
     - Threshold budget below the kit's mismatch: a pair of single npn13G2 instances has 3.7 mV sigma against a 1.5 mV budget.
     - serious
     - Budget 0.9 mV for the part independent between neighbours. Q and I devices are four separate instances, the fine preamplifier outputs are joined by a circular averaging ring.
     - ``thresholds`` bench, 16 seeds at three corners (rows ``dnl``, ``missing_codes``, ``midscale``)
   * - 4
     - The fold shape follows temperature, so fixed tap ratios put the 22.5 degree crossings 0.64 LSB off at -40 C.
     - serious
     - The plan's emitter degeneration was withdrawn by the second review (case 1 below). Tap ratios come from the simulated fold at typical, and PTAT tails hold the swing. The residual shape error is measured, not assumed.
     - ``thresholds`` bench at slow_cold and fast_hot, without mismatch (own rows ``dnl_nominal``) and with it
   * - 5
     - With no track-and-hold the decisions lag the clock edge, so a perfect converter judged at the edge reads two codes off.
     - serious
     - The converter bench fits the aperture delay from the record, takes each ideal code at the edge plus that delay, and prints the delay.
     - measurement test with a known delayed sine; ``converter`` bench (rows ``function_typical``, ``function``)
   * - 6
     - Tap delay spread at 600 MS/s leaves about 28 dB SNDR.
     - serious (stretch row)
     - Series resistors at the early taps to equalise delays; coarse comparators behind a matching RC.
     - ``fast`` bench (row ``sndr_600``)
   * - 7
     - Tail headroom at full scale: the end quads' emitters sit near 0.2 V at slow_cold.
     - minor
     - Tails sized for a small saturation voltage.
     - ``headroom`` bench prints every tail's margin and every HBT's VCE, overrange included
   * - 8
     - Preamplifier base-collector forward bias when AVDD and DVDD sit at opposite ends.
     - minor
     - Folder loads return to a common-mode node near 1.3 V that does not follow AVDD.
     - ``headroom`` bench runs a second copy on split rails and prints the preamplifier base-collector voltage
   * - 9
     - CI time: about 200 CPU minutes against a 30 minute aim.
     - minor
     - The supply bench runs its two transients in parallel, and faults aim at short benches.
     - whole CI time recorded in the README

Second review
-------------

Four more cases came from a second reading of the corrected plan.
Each was run in the shortest simulation that shows it, one block at one corner where that served.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Emitter degeneration of about 2 VT cancels the alternating sum of the Q and I cells.
       Held: a DC sweep of the I folder without the ring gave a peak fold of 3.3 mV at 27 C and 15 mV at 85 C with I*RE = 50 mV, against 154 mV and 122 mV with plain pairs.
     - serious
     - Plain pairs in the Q and I quads, PTAT tails, ring ratios refitted on the simulated fold.
     - own rows ``fold_swing_q`` and ``fold_swing_i`` (``thresholds`` bench, every corner)
   * - 2
     - The standing current of the folder outputs, returned through the loads to a 1.3 V node, saturates the folders.
       Held: at +400 mV the outputs sat at 0.62 to 0.66 V and the base-collector junctions reached +0.99 V (tt).
     - serious
     - A PMOS source from AVDD on each folder output carries the standing current and a small excess, so the loads to VCM carry only the fold.
     - own row ``folder_saturation`` (``headroom`` bench, both temperature ends, split rails included)
   * - 3
     - No minimum decision delay is budgeted, so a hold failure between the latches and the correction stage can pass sign-off.
     - serious
     - The flow's SDC sets the shortest decision delay, 167 ps (fast_hot, 150 mV input, comparator block deck), as the minimum input delay on d and 0.8 ns as the maximum, with the propagated clock. The flow's repair after the clock tree found hold misses on all 21 inputs (-0.084 ns at worst, with the flow's hold margin of 0.05 ns) and added 21 hold buffers.
     - ``flow`` bench, rows ``slack_slow`` and ``slack_fast`` (worst of setup and hold at each corner)
   * - 4
     - A bias cell that never starts reads as settled, because its tails are within 5% of a final value of zero.
     - serious
     - Handled in the startup measurement from the start: the final value comes from a copy powered from time zero, which must carry the design current within 25%, and each ramped copy must reach it within 5%.
       A copy still off at the end of the record reads that end as its settle time, and a reference that never started reads a ratio near zero, so both fail their rows rather than the bench.
       The planted fault that removes the kick (tests/faults/bias_no_kick.patch) leaves the copy under the 100 us ramp off at slow_cold, and the one under the 1 us ramp starts after about 70 us, so the startup row fails there. At tt and fast_hot leakage starts the cell anyway.
     - ``startup`` bench; own rows ``bias_current_n`` and ``bias_current_p``

Review of the first cut
-----------------------

The first cut was read block by block beside runs of the converter, thresholds and core, and the updated plan was given to one more reviewer who had no part in it.
Findings R1 to R17 and what became of them (R16 and R17 came while planning the model):

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Mismatch over budget: DNL 0.755 LSB at tt seed 12, midscale -1.19 LSB at tt seed 10.
     - serious
     - Budget by device class (design notes, "Mismatch budget"). Every Q and I quad has eight instances a device and NU is 10u/2u. The DNL outliers were the end codes, mended in the logic (R15).
     - rows ``dnl``, ``midscale``, ``missing_codes`` and their ``_schematic_core`` stand-ins, 16 seeds at three corners
   * - R2
     - Void samples: the operating point with mismatch fell back to a transient one, 13 of 16 fast_hot samples void.
     - serious
     - The cause was the latches' set-reset stages on a metastable point. The thresholds bench sweeps the front end without the latches, and a transient operating point fails the run.
     - measurement test on a log with the fallback; every sample of the thresholds benches runs
   * - R3
     - Slow fold: 403 to 473 ps from the input to the Q and I zero crossings, 70 ps more at 66 mV/ns than at 98 mV/ns.
     - serious
     - Not met. Shorter sources would have cut the delay to about 400 ps but doubled their share of the midscale error, so the matching work kept the sources' width and added collectors (design notes, "Fold delay against midscale"). On the extracted core the ring taps lagged Q and I by up to 95 ps at the steepest slope; longer Q and I delay resistors level them and gained 1.1 to 1.5 dB at slow_cold in the trials (design notes, "SNDR on the extracted core at slow_cold").
     - ``converter`` bench prints ``fold_delay_ps`` and ``fold_delay_spread_ps`` at every corner; own row ``fold_delay`` holds the figure reached
   * - R4
     - Kickback: a ring tap kicked by up to 29 mV 38 ps after the edge, which the DC thresholds cannot see.
     - serious
     - Measured: the dynamic thresholds of D0, D1, D7, D8, D9 and D15 lie within 0.025 LSB of the DC ones at tt, so no cancellation was added.
     - ``make kickback``, recorded in the datasheet
   * - R5
     - CI time of 74 minutes.
     - serious
     - R2 mended, ``set xtrtol=7`` in every transient deck, the measurements' own time limits removed.
     - whole CI time in the README
   * - R6
     - Command benches read the schematics of other cells, so they would not take the extracted core.
     - serious
     - Every command bench lists its leaf cells in ``cell``, and measure/spice.py no longer reads cells/.
     - the run folders of supply, fast and headroom hold the extracted core
   * - R7
     - Folder saturation at the outer corners: 0.44 V forward base-collector bias at slow_cold 85 C.
     - minor
     - Met at the locked corners. The worst device at fast_hot -40 C turned out to be folder_g5's input device at full overrange, not the I dummy quad; its load went from 200 to 90 ohm (design notes, "Folder saturation at the outer corners"). One crossed corner still misses and is listed.
     - own row ``folder_saturation``
   * - R8
     - The Python encoder is a second copy of the case table with no test tying it to the RTL.
     - minor
     - A test runs both on every fine position against every coarse position from 8 codes below to 8 above the range, and on every single bubble.
     - tests/test_encoder_rtl.py
   * - R9
     - The DC thresholds leave out the latch offset.
     - minor
     - Stated in the datasheet as an estimate with its basis.
     - datasheet
   * - R10
     - The core's ports left out the undelayed Q and I that the coarse qf and if comparators take.
     - serious
     - The core exports QP, QN, IP and IN beside QPD to IND and the six phase pairs.
     - core LVS; ``converter`` bench on the extracted core
   * - R11
     - No affordable lever for a 300 ps fold: at a fixed swing the PMOS drains' time constant does not depend on current.
     - serious
     - As R3. Neutralisation was not needed (R4), and no powered isolation stage was added.
     - own row ``fold_delay``; row ``power``
   * - R12
     - The midscale budget sat below the HBT floor at fast_hot.
     - serious
     - Eight instances on every quad, not only the one at 0 mV, and a larger NU, because the tails were as large as the HBT part at fast_hot. A longer PU would have halved the sources' part too, but cost the headroom of the sources at slow_cold 85 C.
     - ``thresholds_schematic`` bench at fast_hot, 16 seeds
   * - R13
     - The model's agreement row would fail by construction with DC tables alone.
     - serious
     - Each comparator's DC transfer passes through its own pole and delay, fitted on two ramp slopes, with the latches' sampling instant and an extra delay for each threshold and direction (design notes, "Model agreement"). The first form, without the last two, was 1.6 dB apart.
     - ``agreement`` bench at tt, row ``model_agreement``
   * - R14
     - The nets from the core to the comparators are not drawn and would lose their estimates.
     - minor
     - The front end keeps estimated wire loads on QP to IN, QPD to IND and the phases.
     - ``converter`` bench
   * - R15
     - Found while closing R1: the in-range comparator of tt seed 16 crossed at -377.9 mV, 1.8 LSB inside the range, and narrowed code 1 (DNL 0.89 LSB).
     - serious
     - Near either end (qf = 0, g4 = 0) the correction stage takes the fine sample's side of the end from ii, so the in-range comparator only has to be right within 8 codes.
     - ``logic`` bench walks in-range offsets of up to 7 codes; tests/test_encoder_rtl.py
   * - R16
     - Found while planning the model: a block run that fails, or a fit that finds nothing, could leave the model on default parameters and still print figures.
     - serious
     - The correction and agreement benches exit non-zero when a block run fails, a record can't be read, a fit needs a pole beyond 2 ns or the latch decisions do not change once. A comparator that never crosses zero keeps its transfer and has no pole, because its decision can't change.
     - tests/test_model.py (fits, latch instant, garbled code records); the planted g4 fault, whose block run passes a g4 transfer that never crosses into the model
   * - R17
     - Found while planning the model: a delay sweep that stops at 2.3 periods can't show where the correction fails, so the bound fin x delay <= 1/(8 pi) would go untested.
     - minor
     - The sweep runs from 0 to 3.5 periods and prints bound_periods (2.397 at 17/1024 fs) beside first_fall_periods, the first delay at which the corrected SNDR falls by 0.5 dB. The known-answer testbench checks that ideal transfers hold at 2.3 periods and fail at 3.5.
     - ``correction`` bench at every corner; tests/test_model.py

Review of the landed design
---------------------------

With every row built, the landed design was read as a designer would, beside runs of its own: the converter on a fresh clone, the headroom bench at fast_hot, the thresholds benches with and without selft=0 restored in the extracted core, the fast bench with every decision saved, converter runs at 600 MS/s and at 61/128 fs, the model on inputs it never saw, and the schematic stand-in over 16 seeds that CI does not use.
The updated plan then went with the specification and the cells to one more reviewer who had no part in it.
Findings T1 to T9 come from the reading and the runs, T10 to T14 from that reviewer.
No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - T1
     - Preamplifier saturation: 0.44 V of base-collector forward bias at fast_hot 85 C, and 0.72 V at AVDD 1.89 V, DVDD 1.14 V, 85 C; no row judged it and no transient ran split rails.
     - serious
     - Half the preamplifier tail bleeds in from AVDD, a loop holds the fold level and another holds VCM at TAP4 (design notes, "Operating range"). Every preamplifier HBT now stays at or below 0.356 V at every process, rail pairing and temperature (run L8).
     - own rows ``preamp_saturation``, ``preamp_saturation_split_high`` and ``_split_low``; ``make split``
   * - T2
     - The fold is too slow for what an oscilloscope sees: 11.5 dB at 400 MS/s and 61/128 fs, 3.0 dB at 600 MS/s, where Q never crosses zero.
     - serious
     - In part. 9 NU Q and I tails on 750 ohm loads make the slowest fold crossing 557, 602 and 512 ps on the extracted core against 613, 659 and 566 ps (run R4, design notes, "Faster fold"). The compact core and the track-and-hold mode are not built, so the stretch row still fails.
     - ``make frequency`` (datasheet curve); ``fast`` bench (stretch row)
   * - T3
     - Midscale spread: sample sigma 0.48 LSB at fast_hot over 16 seeds CI does not use, so about 4% of parts would miss the row.
     - serious
     - The stand-in runs 48 seeds at fast_hot with a sigma row. 1 um Q and I sources brought the sigma from 0.360 to 0.301 LSB, and two more sizings gave less (design notes, "Midscale spread at fast_hot"), so the row stays pending at 0.301 LSB.
     - own rows ``midscale_sigma_fast_hot``, ``midscale_schematic_core_fast_hot``, ``dnl_schematic_core_fast_hot``
   * - T4
     - XQC in folder_q was one npn13G2 with Nx=16, where the model holds Nx 1 to 10.
     - minor
     - Two Nx=8 halves, each with its own tail and emitter.
     - core LVS
   * - T5
     - The merged extraction also understates each Q and I output's collector-substrate capacitance by about 40 fF and drops selft=0.
     - minor
     - With the offset and compensation HBTs at Nx=10, the extraction keeps every quad instance as its own device, so the shortfall is left on the six joined devices only (about 8 fF on QN, IP and IN, an estimate in the datasheet). selft=0 is still dropped; restoring it moved every DC transition by at most 0.003 LSB.
     - pending list; datasheet
   * - T6
     - rppd vmax warnings in every run.
     - minor
     - They come from the first Newton iterations of each DC analysis against r3_cmc's default vmax of 9.9e9 V; no resistor is overstressed. The pending row is closed.
     - none needed
   * - T7
     - SNDR margin inside the scatter of one 128-point record: 1.05 dB at tt.
     - serious
     - Budget 35 dB at every corner; not reached yet, because it rests on the faster fold.
     - ``converter`` bench (README)
   * - T8
     - A new user meets ``make converter`` failing without ``make layout``, ``make unit`` missing from the README, ``make setup`` needing root unannounced, and a latency of two edges where the bench prints three.
     - minor
     - Each mended; the runs moved to a list of their own.
     - README commands
   * - T9
     - The model's per-threshold extra delays come from one ramp slope and gave no gain on inputs it never saw.
     - minor
     - Not changed yet: the agreement row holds with them, and the faster fold will change every delay again.
     - ``agreement`` bench
   * - T10
     - The fold-node window was empty at DVDD 1.14 V and 85 C: end-dummy bases at VREFP and TAP11, a full-steer drop of 0.38 V, and a node 0.12 to 0.21 V above VCM.
     - serious
     - The circuit changes of T1, and the end dummies copy their inner pairs, with the tail slope this adds cancelled by the XQS pair and the offset halves (design notes, "End dummies on VREFP and TAP11"). The window then still held no node at which the folder HBTs kept the kit's 0.4 V of VCE at 85 C, so VCM now sits at TAP6 and the preamplifier loads meet on a node that a third loop holds at VCM rather than on DVDD (design notes, "Preamplifier loads on their own loop"): the smallest conducting VCE is 0.406 V, the largest forward bias 0.283 V (folders) and 0.271 V (preamplifiers), and the tail headroom 0.165 V or more at -40 C (run V4).
     - own rows at the split pairings; ``tail_headroom``, ``source_headroom`` and ``hbt_model_range``; ``fold_loop_stability``, ``vcm_loop_stability`` and ``preamp_loop_stability``
   * - T11
     - Fold speed and midscale share the instance count: 450 ps needs an offset lever other than instance count.
     - serious
     - One joint budget, midscale first: the faster fold leaves the midscale spread as it was (run R2) and the 1 um sources cut it, with no capacitance added to the fold node. An offset lever other than instance count is not built.
     - own rows ``fold_delay`` and ``midscale_sigma_fast_hot``
   * - T12
     - 3-sigma rows over 16 seeds are decided by the seeds.
     - serious
     - 48 seeds at fast_hot and a sigma row at 0.27 LSB; the every-sample rows stay.
     - ``thresholds_schematic`` at fast_hot (run M1)
   * - T13
     - The planned rows of the comparator banks could not judge them: with capacitance-only extraction the clock skew reads zero, and the merged preamplifier instances overstate the offsets.
     - serious
     - For the banks' own configurations, when they are drawn: "rc" extraction for the latches' skew, and a nominal gain or time constant for the preamplifiers.
     - preamps and latches configurations (not built yet)
   * - T14
     - CI time: twelve 12-minute transients in two waves, the fault rerun after them, and more to come with the drawn banks.
     - minor
     - The thresholds benches sweep in 4 mV steps (run K4), the headroom bench runs one front end and takes the split pairings from its rows, and a few wide fingers, which would have cut the extracted core's MOS tenfold, broke the kit's mirrors (run W1). Benches with the same deck now share one transient, which removes 4 of the 11 converter transients, and one transient of this design costs about a quarter more than one of the design of run C5 (run P3). The CI time stands in the README.
     - whole CI run in the README
   * - T15
     - Transients never drew mismatch; on two seeds SNDR misses 33 dB, offsets adding to delay spread.
     - serious
     - Own row sndr_mismatch; regenerative pairs kept; front end alone misses (run N1); out of reach.
     - converter, two seeds (runs C11, X5)
