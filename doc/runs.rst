Runs
====

The README and the documents name the run behind each figure, and the table below says what each run was and on which design.

.. list-table::
   :header-rows: 1
   :widths: 6 60 34

   * - Run
     - What was run
     - Design
   * - S1
     - ``signoff run signoff/pigeon_gray.toml`` on a clean clone; stopped once the transients and the tt and slow_cold threshold samples had finished, with 3 of 16 fast_hot samples run
     - first cut, commit "Turn off HBT self-heating"
   * - B1
     - ``signoff sim ... startup --corner tt``
     - first cut, first commit; the bias cell has not changed since but for selft
   * - B2, B3
     - ``signoff sim ... thresholds --samples 0``, at tt and at fast_hot
     - first cut, commit "Turn off HBT self-heating"
   * - B7, B8
     - ``signoff sim ... startup`` at slow_cold and at fast_hot
     - first cut, commit "Turn off HBT self-heating"
   * - X1
     - ``signoff sim benches/crossed.toml thresholds startup headroom --corner slow_hot,fast_cold_low,slow_passives_fast,fast_passives_slow --samples 0``, the command of ``make crossed`` (outside CI, results in the design notes)
     - commit "Fold delay row at 750 ps until the extracted figures are in"
   * - C1
     - ``.ci/run`` on a clean clone beside the shared lock, so ``make test`` with ``signoff run`` on ``signoff/core.toml`` and ``signoff/pigeon_gray.toml``; verdicts SIGNOFF PASS (core) and SIGNOFF FAIL (pigeon_gray, only because the sndr row was not yet in the pending list)
     - commit "Fold delay row at 750 ps until the extracted figures are in"
   * - C2
     - the same on a clean clone of the commit "Results of run C1 on the extracted core"; verdicts SIGNOFF PASS (core) and SIGNOFF OPEN (pigeon_gray), exit 0, every figure equal to C1's
     - that commit
   * - T1
     - the converter deck that ``signoff sim signoff/pigeon_gray.toml converter --corner slow_cold`` wrote on commit "One sweep join for the kickback DC thresholds" (extracted core, 2.8 um delay resistors), copied with every preamplifier output and decision saved, with the model lines and rails of tt and fast_hot in further copies, and with the Q and I delay resistors changed in the extracted netlist (and, in one variant, a resistor from each odd ring tap to its preamplifiers); ngspice 45 on each copy, outside CI
     - that commit, with the changes named in the design notes
   * - P1
     - hand-written ngspice decks outside CI on the headroom bench's corner headers: an operating point of the schematic front end printing the PU sources' VDS and saturation voltage at tt -40 C, slow_cold -40 and 85 C and fast_hot -40 and 85 C, and an AC current into QP at tt 85 C with the core's schematic and with its extracted netlist
     - commit "One sweep join for the kickback DC thresholds", with a trial folder_g5 of 24 PU a side in the working tree, which sends more current into VCM than the design and so reads the PU margins somewhat low
   * - H1
     - ``signoff sim signoff/pigeon_gray.toml headroom --corner fast_hot`` with each of three folder_g5 variants
     - that commit, with the g5 variants
   * - X2
     - ``make crossed`` (outside CI)
     - commit "Level the ring taps with 7.1 um Q and I delay resistors"
   * - K2
     - ``make kickback``, then ``signoff sim build/kickback.toml kickback --corner slow_cold`` and ``--corner fast_hot`` with their own ``--out`` (outside CI)
     - the same commit
   * - C3
     - ``.ci/run`` with an empty HOME on a clean clone of that commit beside the shared lock; verdicts SIGNOFF PASS (core) and SIGNOFF OPEN (pigeon_gray, 20 of 29 spec items passed, every failing item in the pending list), exit 0
     - the same commit; later commits change only documents, the layout picture and the pending list's reasons
   * - K5
     - an AC run at 100 MHz of one npn13G2 with Nx=8 against eight with Nx=1, base at 0 V and collector at 1.25 V, tt (outside CI)
     - the kit's models
   * - Y1
     - ``signoff sim signoff/pigeon_gray.toml correction --corner tt``, and at fast_hot, with the model's first form (one pole and one delay a comparator), and that model on the agreement record in Icarus (outside CI)
     - the working tree of the model's first form, on commit "Name the run behind the PU margin and QP capacitance figures"
   * - D1
     - the converter deck of run C3 at tt, copied with every preamplifier output and decision saved, ngspice 45, and the model's equations in Python on that record (outside CI)
     - the same commit
   * - A1
     - ``signoff sim signoff/pigeon_gray.toml agreement --corner tt``, and ``correction`` at tt and slow_cold, with the model's third form (outside CI)
     - the working tree of the model as committed
   * - F1
     - ``signoff sim signoff/pigeon_gray.toml flow --corner tt`` and ``logic --corner tt``
     - the working tree of the flow as committed
   * - C4
     - ``.ci/run`` with an empty HOME on a clean clone beside the shared lock; verdicts SIGNOFF PASS (core) and SIGNOFF OPEN (pigeon_gray, 28 of 30 spec items passed, the two failing ones in the pending list, and 3 of 3 planted faults caught), exit 0
     - commit "Real-number model with its correction and agreement benches"; the commit after it changes the startup measurement for a reference that never starts (which no passing run meets) and documents only
   * - C5
     - the same on a clean clone of commit "Startup measurement reads a reference that never starts as a zero ratio"; verdicts SIGNOFF PASS (core) and SIGNOFF OPEN (pigeon_gray, 28 of 30 spec items, 3 of 3 faults caught), exit 0, every spec figure equal to C4's
     - that commit; later commits change only documents and the pending list's reasons
   * - L1
     - the headroom measurement (``measure.headroom``) on hand-written corner headers and the cells' schematics, one front end, at tt, ss and ff with AVDD and DVDD at 1.8/1.2, 1.71/1.14, 1.89/1.26, 1.89/1.14 and 1.71/1.26 V, -40 and 85 C (outside CI)
     - commit "Mend a comment that a rename had garbled", the design of runs C4 and C5
   * - L2
     - the same sweeps, with the bench as then committed, whose second front end ran at DVDD = 2.4 V less the case's DVDD, and DC operating points of the front end, with the bleed and the fold loop in its first forms and with the degenerated PMOS (outside CI)
     - working tree of commit "Fold-node levels: preamplifier bleed from AVDD, common-mode loop on Q and I, VCM regulated to TAP4"
   * - L3, L4, L5
     - the same with the VCM loop added (L3), then the oor load at 250 ohm (L4), then the g4 load at 250 ohm (L5)
     - the same commit
   * - L6
     - AC runs of the loops: the front end with its references moved together, then ``benches/loops.sp`` on the cells' schematics at tt for each compensation trial and at six process, temperature and rail cases for the one kept (outside CI)
     - commits "Fold-node levels ..." and "Common-mode loops compensated ..."
   * - L7
     - ``signoff sim signoff/pigeon_gray.toml thresholds --schematic --samples 0`` at tt for each end-dummy variant, and at slow_cold and fast_hot for the one kept
     - commits "End dummies without bases on VREFP or TAP11 ..." and "End dummies' slope cancelled ...", with the variants named in the design notes
   * - L8
     - the L1 sweeps on the final cells
     - commit "I folder sources 74 PU a side for the XQS pair"
   * - K3
     - the converter deck that ``signoff sim signoff/pigeon_gray.toml converter`` wrote at slow_cold and fast_hot, run as written and with ``.options klu`` and ``set xtrtol=20``, codes compared (outside CI)
     - the design of run C5
   * - K4
     - ``signoff sim signoff/pigeon_gray.toml thresholds_schematic --corner fast_hot --samples 3 --seed 3`` with the sweep in 2 mV and in 4 mV steps
     - commit "End dummies' slope cancelled ..." with the offset halves at 7 NU
   * - W1
     - ``signoff run signoff/core.toml`` on a trial layout with every tail as one 70 um finger and every source side as four to eight wide fingers (outside the project's history)
     - commit "Fold-node levels ..." with the trial layout
   * - M1
     - ``signoff sim signoff/pigeon_gray.toml thresholds_schematic --corner fast_hot --samples 48``, the seeds of CI
     - commit "Q and I loads 1.1 kohm"
   * - M2
     - ``signoff sim signoff/pigeon_gray.toml thresholds_schematic --corner tt,slow_cold --samples 16``, the seeds of CI
     - the same commit
   * - F2
     - ``make frequency`` and ``make split``, run side by side (outside CI)
     - the same commit
   * - C6
     - ``.ci/run`` with an empty HOME on a clean clone beside the shared lock; verdicts SIGNOFF PASS (core) and SIGNOFF OPEN (pigeon_gray, 38 of 42 spec items passed, the four failing ones in the pending list, and 3 of 3 planted faults caught), exit 0, 3267 s and 330 CPU-minutes
     - commit "Pending list for the new rows, README results and datasheet sections"; the commits after it change documents, the pending list's reasons and the plot script only
   * - P3
     - the tt converter deck of run C6 and the one that ``signoff sim ... converter --corner tt`` writes for the design of run C5, both cut to 30 clock periods, with ``rusage all``, side by side (outside CI)
     - the designs of runs C5 and C6
   * - V1
     - the headroom sweeps of run C6 read again for the smallest VCE of each HBT wherever its VBE is 0.65 V or more (outside CI)
     - the design of run C6
   * - R1
     - ``signoff sim signoff/pigeon_gray.toml converter --corner tt --schematic`` and ``signoff sim signoff/pigeon_gray.toml thresholds_schematic --corner tt --samples 0``, on two designs (outside CI)
     - commit "Benches with the same deck share one run", and the same with 9 NU Q and I tails on 750 ohm loads and the coarse folders at about half their current
   * - R2
     - ``signoff sim signoff/pigeon_gray.toml thresholds_schematic --corner fast_hot --samples 48``, the seeds of CI (outside CI)
     - the second design of run R1
   * - M3 to M7
     - the same as R2, and the headroom and loop benches at slow_cold and fast_hot, each on the design of commit "Benches with the same deck share one run" with one change: Q and I sources 10u/1u (M3, and M7 with the fold loop's diode three times larger), Q and I tails of 10u/4u units (M4), sixteen instances on the I quad at 0 mV (M5), both of M3 and M5 (M6); M7 also with 16 samples at tt and slow_cold (outside CI)
     - as named
   * - R3
     - the same as R2, with the headroom and loop benches (``--schematic``) at every corner and case of their rows, and the Q and I sources' margin over VDSAT read from the headroom decks (outside CI)
     - the second design of run R1 with the changes of run M7
   * - R4
     - ``signoff sim signoff/pigeon_gray.toml converter --corner tt,slow_cold,fast_hot``, ``signoff sim signoff/pigeon_gray.toml thresholds --corner tt,slow_cold,fast_hot --samples 16`` and ``thresholds_schematic --corner tt,slow_cold --samples 16``, the seeds of CI, and ``signoff run signoff/core.toml`` (outside CI)
     - the design of run R3, drawn
   * - C7
     - ``.ci/run`` with an empty HOME on a clean clone beside the shared lock; verdicts SIGNOFF PASS (core) and SIGNOFF OPEN (pigeon_gray, 41 of 43 spec items passed, the two failing ones in the pending list, and 3 of 3 planted faults caught), exit 0, 3485 s and 346 CPU-minutes
     - commit "Own row fold_delay bound at 610 ps ..."; the commits after it change documents, the pending list's reasons, a docstring, the curves and the checks of the split target only
   * - F3
     - ``make frequency``, ``make split`` and ``make crossed`` in the clone of run C7 after it, side by side (outside CI)
     - the design of run C7
   * - V2
     - ``signoff sim signoff/pigeon_gray.toml headroom --corner slow_cold --at temp=85``, and operating points of its deck with the preamplifier loads on an ideal source, read for that source's current at tt, slow_cold and fast_hot, -40 and 85 C (outside CI)
     - the design of run C7 with VCM at TAP6 and the preamplifier loads on VCM; the headroom run took its extracted core from an older layout with 0.5 um sources that the work tree still held, the operating points the core of run C7
   * - V3
     - ``signoff sim signoff/pigeon_gray.toml headroom --at temp=85 --at dvdd=1.25`` at slow_cold and fast_hot, the preamplifier loads on DVDD standing in for an ideal 1.25 V (outside CI)
     - the design of run C7 with VCM at TAP6, on the same older layout as run V2
   * - V4
     - ``signoff sim signoff/pigeon_gray.toml`` with headroom and loops at tt, slow_cold and fast_hot, thresholds with ``--samples 0`` at tt and fast_hot, startup at the three corners and converter at tt (outside CI)
     - the design of run C7 with VCM at TAP6, the preamplifier loads on VPL under the loop ``preamp_cm``, and the VCM amplifier resized, on the layout of run C7
   * - X4
     - ``make crossed`` (outside CI)
     - the design of run V4
   * - C8
     - ``.ci/run`` with an empty HOME on a clean clone beside the shared lock; verdicts SIGNOFF PASS (core) and SIGNOFF FAIL (pigeon_gray: 44 of 45 spec items passed, the failing one in the pending list, and 2 of 3 planted faults caught, the g4 fault's correction bench stopping at tt), exit 2, 4745 s and 490 CPU-minutes
     - commit "Every conducting HBT inside the kit's model range ..."
   * - C9
     - ``.ci/run`` with an empty HOME on a clean clone beside the shared lock; verdicts SIGNOFF PASS (core) and SIGNOFF OPEN (pigeon_gray: 44 of 45 spec items passed and 2 of 3 planted faults caught, the failing spec item and the g4 fault both in the pending list), exit 0, 4708 s and 493 CPU-minutes, with every figure of run C8
     - commit "Results of run C8 in the README ..."; the commit after it adds this row and the README's line on run C9 only
   * - F4
     - ``signoff sim signoff/pigeon_gray.toml converter --corner fast_hot --at dvdd=1.14 --out build/split``, the simulation of ``make split`` without its layout rebuild, whose header holds dvdd = 1.14 alone (outside CI)
     - commit "Run C9 in the list of runs ...", the design of runs C8 and C9
   * - P4
     - ``signoff sim signoff/pigeon_gray.toml thresholds --corner fast_hot --samples 2`` on the designs of runs C7 and C8 side by side, timed from each run folder's files (outside CI)
     - the designs of runs C7 and C8
   * - I1
     - instrumented converter transients of seed 1 at tt and slow_cold that also record the 42 preamplifier outputs, read for each fine comparator's spacing at its sampling instants and decoded again with each decision taken as the sign of its preamplifier output (outside CI; the scripts were not kept)
     - the design of run C8
   * - O1
     - plain ngspice decks of 20 latches, each driven through 1.33 kohm from one slow differential ramp at 1.33 V, at tt on seeds 1 and 2, with mismatch on all devices or on one group (the first form of the deck of ``make latch_offset``, outside CI)
     - the latch of run C8, the source-follower latch of run Q1, and the latch of this design
   * - Q1
     - ``signoff sim signoff/pigeon_gray.toml converter --corner tt,slow_cold,fast_hot --samples 2`` (outside CI)
     - the design of run C8 with source followers ahead of the latch (not kept)
   * - Q2
     - the comparator slice of ``make kickback`` (``kickback_latch``) at slow_cold, and the same deck with a 25 mV preamplifier input at fast_hot (outside CI)
     - commit "Own row sndr_mismatch on seeds 1 and 2 ..."
   * - O2
     - ``make latch_offset``: 32 latches on each of seeds 1 and 2 at tt, slow_cold and fast_hot (outside CI)
     - the same commit
   * - X5
     - the converter part of ``make crossed``: ``signoff sim benches/crossed.toml converter --corner slow_hot --samples 2`` (outside CI)
     - the same commit
   * - C10
     - ``.ci/run`` with an empty HOME on a clean clone beside the shared lock; SIGNOFF PASS (core) and SIGNOFF FAIL (pigeon_gray): the correction bench stopped at tt with "no crossing within 1.5 ns of the input crossing", on a threshold 3 mV inside the peak of the model's slow ramp, so rows correction, uncorrected, model_agreement and model_known_answers gave no value; every converter figure as in run C11
     - the same commit, with runs O2, Q2 and X5 beside it
   * - C11
     - ``.ci/run`` with an empty HOME on a clean clone beside the shared lock; verdicts SIGNOFF PASS (core) and SIGNOFF OPEN (pigeon_gray: 44 of 46 spec items passed, the two failing ones, midscale_sigma_fast_hot and sndr_mismatch, in the pending list, and 3 of 3 planted faults caught), exit 0, 2444 s
     - commit "Correction bench fit: a slope spread within the delays' scatter takes no pole ..."; the commit after it changes documents and the pending list's reasons only
   * - E1
     - ``signoff sim signoff/pigeon_gray.toml converter --corner tt,slow_cold,fast_hot --samples 2`` with the bench's deck also writing the 21 decisions and without the disturbed-supply transient, then the decisions decoded offline by the correction stage's Python model with the XOR fine encoder and with a count encoder (outside CI; the scripts were not kept)
     - commit "One writer of wrdata-style records for the tests", the design of run C11
   * - G1
     - ``flow/run.py`` on the correction stage with the count fine encoder (outside CI; the encoder was not kept)
     - the same commit with that encoder
   * - O3
     - the deck of ``make latch_offset`` at tt on seeds 1 and 2, on latches with other clocked tails, input pairs or regenerative pairs, and with the kit's mismatch on one device group at a time (``mm_ok=0`` on the others) (outside CI)
     - the same commit with those latches (not kept)
   * - Q3
     - the comparator slice of ``make kickback`` (``kickback_latch``) at slow_cold on the latches of run O3 that change the circuit (outside CI)
     - the same
   * - Q4
     - as run E1, with the latch's input pair at 12u/0.18u (outside CI)
     - the same commit with that input pair (not kept)
   * - C12
     - ``.ci/run`` under ``/usr/bin/time`` with an empty HOME on a clean clone beside the shared lock; verdicts SIGNOFF PASS (core) and SIGNOFF OPEN (pigeon_gray: 44 of 46 spec items passed, the two failing ones, midscale_sigma_fast_hot and sndr_mismatch, in the pending list, and 3 of 3 planted faults caught), exit 0, 2728 s and 280 CPU-minutes, with every figure of run C11
     - commit "SNDR with mismatch: a count fine encoder and a wider latch input pair tried and not kept ..."; the commit after it changes documents and the pending list's reasons only
   * - N1
     - ``signoff sim signoff/pigeon_gray.toml converter --corner tt,slow_cold,fast_hot --samples 2 -j 8`` with ``mm_ok=0`` on each of the latch's 27 MOS, so that only the other devices draw mismatch (outside CI); the three runs without mismatch, which the change does not touch, were stopped
     - commit "Datasheet: the input-frequency sentence holds without mismatch ...", the design of run C11, with that latch (not kept)
   * - N2
     - a deck of the bias cell alone, REF at 1.35 V and a matched NU copy (``mm_ok=0``) with its drain at 0.9 V, one ``op`` at tt on seeds 1 to 24 with the kit's mismatch, then with mismatch on one device group at a time (``mm_ok=0`` on the others), and with 2 and 16 or 4 and 32 HBT instances in the PTAT core (outside CI; the deck was not kept)
     - the bias cell of commit "Datasheet: the input-frequency sentence holds without mismatch ...", unchanged since
   * - C13
     - ``.ci/run`` with an empty HOME on a clean clone beside the shared lock, stopped during the planted faults: the spec check gave "there is no file attempt 1, ..." for the texts that row sndr_mismatch's out_of_reach then held, where signoff reads each entry as a file
     - commit "Power on mismatch seeds traced to the bias cell's PTAT core"
   * - C14
     - ``.ci/run`` under ``/usr/bin/time`` with an empty HOME on a clean clone beside the shared lock, on an 8-core 2.0 GHz Xeon; verdicts SIGNOFF PASS (core) and SIGNOFF OPEN (pigeon_gray: 44 of 46 spec items passed, the two failing ones, midscale_sigma_fast_hot and sndr_mismatch, in the pending list, and 3 of 3 planted faults caught), exit 0, 5673 s and 581 CPU-minutes, spec check 4523 s and faults 888 s, with every converter figure of run C11; its mismatch samples at tt read 32.02 and 31.44 mW
     - commit "Row sndr_mismatch: out_of_reach names a record file for each attempt"; the commit after it changes the list of runs and the pending list's reasons only

The whole CI run C4 took 3867 s (64 minutes) on this 8-core machine: 3030 s in the pigeon_gray spec check, whose eleven converter transients on the extracted core (the agreement bench's among them) ran side by side with the model's block runs and the flow, and 729 s in its planted faults, of which the g4 fault reruns the correction bench at every corner.
Run C5, on the final code, took 3865 s with the same figures. Run C3 took 2385 s before the model, the flow and the faults were added.
Run T1 printed the same SNDR at each corner as run C3 for the chosen 7.1 um resistors (34.05, 34.53 and 34.11 dB).
Run C6 took 3267 s and 330 CPU-minutes. Run C8 took 4745 s and 490 CPU-minutes, with 3557 s in the pigeon_gray spec check and 891 s in its planted faults. Run C7 took 3485 s and 346 CPU-minutes, with 2442 s in the pigeon_gray spec check and 802 s in its planted faults; its converter, supply and agreement benches made three clean converter transients between them instead of seven.
