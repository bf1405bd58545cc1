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
     - Not built yet: the flow applies the shortest decision delay as the minimum input delay with the propagated clock, and 0.8 ns as the maximum. The shortest delay seen at block level is 167 ps (fast_hot, 150 mV input).
     - pending row ``hold_min_delay``, with the flow
   * - 4
     - A bias cell that never starts reads as settled, because its tails are within 5% of a final value of zero.
     - serious
     - Handled in the startup measurement from the start: the final value comes from a copy powered from time zero, which must carry the design current within 25%, and each ramped copy must reach it within 5%.
       With the start-up kick removed and the core held at zero, the core stays at zero current at tt and slow_cold and the measurement fails.
     - ``startup`` bench; own rows ``bias_current_n`` and ``bias_current_p``
