Design notes
============

Each design failure met on the way, with its cause and fix, in the order it was met.
Block-level decks that showed a failure were plain ngspice runs at the corner named.

Blocks
------

Degenerated Q and I quads cancel the fold
   The plan degenerated the Q and I quads by about 2 VT to steady the fold shape.
   A DC sweep of the I folder without the ring (1.2 kohm loads, tt) gave a peak fold of 3.3 mV at 27 C and 15 mV at 85 C with I*RE = 50 mV, against 154 mV and 122 mV with plain pairs.
   The alternating sum of nearly linear cells cancels.
   The quads are plain pairs, and PTAT tails hold the swing (96 mV at 27 C, 78 mV at 85 C with the ring).

Standing current saturates the folders
   With the standing current of the I folder returned through its loads to a 1.30 V node, the outputs sat at 0.62 to 0.66 V at +400 mV input, the base-collector junctions reached +0.99 V and the Q fold fell from 94 mV to 4 mV.
   Each folder output now has a PMOS source from AVDD that carries slightly more than the mean collector current, so the loads to VCM carry only the fold and a small excess.
   The outputs sit at 1.32 to 1.42 V and the base-collector bias stays below +0.36 V at every corner.

PMOS source count on nominal currents left no excess
   At the sources' VSD of about 0.4 V each PU unit carries 1 to 4% less than its diode reference, and the NU tails carry about 6% more than nominal at their drain voltage.
   A 7% count margin on nominal currents would have left almost no current for VCM to sink.
   The counts were set on the simulated currents (58 and 66 PU against 49 and 56 NU in Q and I).

NU tails follow their drain voltage
   NU carries 22.7 uA at 0.2 V and 26.8 uA at 0.6 V, so the constant currents of the even folders, tied straight to an output, did not match the quad tails, and the I folder's end crossings moved by up to 0.35 LSB.
   The constant currents now run through an HBT on a ladder tap, so their tails see the same emitter voltage as the quads, and the I folder has a compensation pair.
   Every folder crossing is now within 0.1 LSB of ideal without mismatch.

Slow folder output pole
   Single-finger PU drains put about 409 fF on each Q and I output.
   Two-finger units with a shared drain give 288 fF and about 50 ps less delay.

Latch repeated its previous decision
   The first SR latch took the StrongARM output on the top NMOS of each NAND, whose gate capacitance depends on the stored state.
   With a 1 mV input the latch repeated its last decision, and with the input moved to the bottom NMOS the threshold still moved 2.4 mV with the previous decision.
   Two inverters per side now buffer the StrongARM outputs, and the effect is gone (offset and hysteresis below 0.1 mV on a slow ramp).

Slow regeneration at slow_cold
   At 1.14 V and -40 C the latch nodes stalled near 0.57 V, where both cross-coupled pairs are barely on, and the decision took 743 ps.
   The cross-coupled NMOS went from 2u/0.13u to 4u/0.2u, which gave 656 ps and halved their share of the offset.

PU replica in the bias 18% high
   The NU copies that feed the PBIAS diodes sat at 0.66 V of drain voltage against 0.41 V for the NBIAS diodes.
   A longer series rppd puts them at about 0.43 V, and PU is now within 1% of NU at tt.

VCM follower
   An hv follower of 400 um at 100 uA moved VCM from 1.14 to 1.42 V over 0 to 1.5 mA.
   An lv follower had more gm but drifted +2.2 mV/K, because its source-gate voltage hardly falls with temperature.
   The follower is an 800 um hv PMOS at 200 uA, whose falling source-gate voltage offsets most of the PTAT gate voltage.

Fine comparators late on Q and I, and averaged crossings pulled toward them
   A transient of the core at tt showed Q and I reaching their comparators about 60 ps before the ring taps, which moves the fine thresholds by up to 0.58 LSB at full scale and 40 MHz.
   Q and I then passed through about 750 ohm into the fine comparators that use them; on the extracted eight-instance core that was too little, and they now pass through 1.9 kohm ("SNDR on the extracted core at slow_cold", below).
   The odd comparators next to Q and I averaged signals of unequal swing (Q and I about 1.3 times the taps), which pulled their crossings 0.14 to 0.18 LSB toward Q or I; their Q or I pair now has 4 NU against 5.
   The converter bench at tt went from 33.4 dB to 35.8 dB with both changes, and the DC DNL without mismatch fell to 0.10 LSB.

No operating point once mismatch is drawn
   With the kit's mismatch sections, the operating point of the whole core failed at tt ("the temperature limiting function received NaN" from the HBT self-heating network) and fell back to a transient operating point of over 10 minutes.
   Every npn13G2 now has selft=0. A device dissipates 0.3 mW at most, and the kit's 11 K/mW for a single emitter gives 3 K, shared by both sides of a pair at its crossing.
   At slow_cold the operating point with mismatch still failed on the g5 folder, with self-heating off. Shunts of 1 Tohm on every node (rshunt) let it converge, and they draw 1 pA at 1 V.

Latches on a metastable point in DC sweeps
   With mismatch, the operating point of the thresholds bench failed gmin and source stepping and fell back to a transient one at tt (samples 1 and 5 of the resized core) and at fast_hot (13 of 16 samples in the first whole CI run).
   A nodeset of every node from the nominal run did not help, and neither did one on the latch outputs alone.
   The same decks without the latches converged at every seed tried (tt 1, 2, 5 and fast_hot 1 to 6).
   With CLK low the set-reset stages hold, and the nominal operating point put them on their metastable point (D0 at 0.57 V), which is no longer a solution once the devices are mismatched.
   The latches take no part in a DC threshold, so the converter is split into the front end (``cells/frontend.spice``: ladder, bias, folders, core, preamplifiers and averaging ring) and the 21 latches, and the thresholds bench sweeps the front end alone.
   The thresholds measurement fails a run whose log shows a transient operating point.

Rppd bulk warnings
   The rppd loads of the preamplifiers sit at DVDD with their bulk on VSS, and every run warns that V(i1,c) exceeds the model's vmax.
   The kit's rppd card sets no vmax, so the limit is the default of the r3_cmc model, 9.9e9 V.
   A single rppd at 0.5 to 2 V against its bulk gives no warning, and in the loop bench every warning comes between the start of an analysis and its first point (run L6), so they come from the first Newton iterations of each operating point, before gmin stepping, and no converged solution is near any limit.
   The warnings are left as they are; no resistor is overstressed.

In-range comparator narrowed the end codes
   With 16 tt samples the largest DNL was 0.89 LSB, on code 1 (sample 16), and code 1 had a DNL sigma of 0.24 LSB against 0.09 for the other codes.
   The in-range comparator of that sample crossed at -377.9 mV instead of -400 mV, so codes 0 and 1 met at its crossing and not at the fine one.
   Its folder has single-instance quads and a gain of about 0.6 into an undivided preamplifier, and it cannot be made good to a fraction of an LSB at any reasonable size.
   Near either end (qf = 0 and g4 = 0) the correction stage now takes the fine sample's side of the end from ii, as it already aligned g5 and g4 to the I fold.
   The in-range comparator then only has to be right within 8 codes of its threshold.
   Recomputed from the same sweeps, the largest DNL of those 16 samples fell to 0.36 LSB.

Mismatch budget
   The worst tt samples of the first cut (DNL 0.755 LSB at seed 12, midscale -1.19 LSB at seed 10) came from several classes at once.
   Each class of devices was simulated alone with mismatch (mm_ok=0 on every other device) over 16 seeds, on the core with eight instances on the I quad at 0 mV.
   Switching one class off changes the draws of the others, so the table gives the spread of each class alone rather than shares of one sample.

   .. list-table:: Thresholds bench, 16 seeds, one class with mismatch (the nominal DNL is 0.11 LSB)
      :header-rows: 1

      * - Class
        - Largest DNL, tt
        - Midscale sigma, tt
        - Midscale sigma, fast_hot
      * - folder HBTs
        - 0.41 LSB
        - 0.229 LSB
        - 0.262 LSB
      * - folder tails and constant currents
        - 0.15 LSB
        - 0.141 LSB
        - 0.155 LSB
      * - PMOS sources
        - 0.17 LSB
        - 0.141 LSB
        - 0.213 LSB
      * - folder loads
        - 0.12 LSB
        - 0.018 LSB
        - not run
      * - preamplifier HBTs
        - 0.29 LSB
        - 0.065 LSB
        - 0.090 LSB
      * - preamplifier tails and loads
        - 0.12 LSB
        - 0.005 LSB
        - not run
      * - ladder
        - 0.11 LSB
        - below 0.001 LSB
        - not run
      * - ring, delay resistors and averaging ring
        - 0.12 LSB
        - 0.003 LSB
        - not run
      * - bias cell
        - 0.11 LSB
        - below 0.001 LSB
        - not run
      * - every class
        - 0.89 LSB
        - 0.335 LSB
        - 0.434 LSB

   The fast_hot column is from the core with eight instances on the Q quads at +-100 mV as well.
   The DNL outliers were the end codes of the previous note, and halving the averaging ring resistors changed nothing (largest DNL 0.33 against 0.36 LSB, midscale sigma 0.32 against 0.32 LSB, tt).
   The midscale error has three similar parts, so all three were resized:

   .. list-table:: Resizing steps, 16 seeds each, DNL with the end logic above
      :header-rows: 1

      * - Core
        - Corner
        - Largest DNL
        - Midscale
      * - I quad at 0 mV with eight instances, idle HBTs as a matching load on Q
        - tt
        - 0.36 LSB
        - -0.44 to 0.81 LSB, sigma 0.32
      * - also the Q quads at +-100 mV with eight, no idle load
        - tt
        - 0.33 LSB
        - -0.37 to 0.61 LSB, sigma 0.29
      * - the same
        - fast_hot
        - 0.44 LSB
        - -0.51 to 0.97 LSB, sigma 0.43
      * - every Q and I quad with eight
        - tt
        - 0.33 LSB
        - -0.41 to 0.33 LSB, sigma 0.23
      * - also NU at 10u/2u and PU at 10u/1u
        - fast_hot
        - 0.33 LSB
        - -0.53 to 0.40 LSB, sigma 0.23
      * - the same
        - slow_cold (11 of 16 seeds had finished)
        - 0.26 LSB
        - -0.24 to 0.19 LSB, sigma 0.13

   NU went from 5u/1u to 10u/2u and PU from 10u/0.5u to 10u/1u everywhere, bias diodes included, so every mirror keeps its ratio.
   The longer PU keeps its width, so the drain capacitance on the folder outputs is unchanged, but its larger saturation voltage took the sources out of saturation at slow_cold 85 C, where the outputs fell at overrange and the dummy I quad's base-collector bias reached 0.54 V (own row folder_saturation, 0.39 V with the 0.5 um PU and 0.45 V with 0.75 um).
   PU therefore went back to 10u/0.5u, and the sources keep their share of the midscale error (last row of the table).
   These runs were made in scratch copies of the project with ``signoff sim ... thresholds --samples 16``.

Fold delay against midscale
   The plan cut the fold delay to 370 ps with shorter PMOS sources (10u/0.25u in two fingers).
   In a 30 ns transient of the front end alone at tt, that gave 398 ps at the slowest slope against 489 ps, and 54 ps of spread with slope against 74 ps.
   At a quarter of the gate area the sources' mismatch doubles, and the sources were already the second part of the midscale error (0.21 LSB sigma at fast_hot), so the change would have broken the midscale row.
   The resizing for matching went the other way: eight instances on every quad gave 525 ps, and with the longer NU and PU 557 ps (69 ps of spread).
   The specification's rows come first, so the fold delay stays over the plan's 370 ps, and the own row fold_delay holds the figure reached on the extracted core.
   The converter bench on the extracted core of the previous sizes gave 576 ps and 100 ps of spread at tt, with 35.2 dB SNDR against 35.5 dB on the schematic.

SNDR on the extracted core at slow_cold
   In run C1 the SNDR on the extracted core was 33.62, 32.996 and 34.69 dB (tt, slow_cold, fast_hot), so the row missed by 0.004 dB at slow_cold.
   The same core on its schematic gave 34.30 dB at slow_cold (PU at 1 um, fold delay 603 ps), and the four-instance core lost only 0.3 dB to its extraction at tt.

   Attempts 1 and 2 changed the Q and I delay resistors to 2.0 um and 3.6 um (``signoff sim ... converter --corner slow_cold`` in scratch copies): 32.996 dB and 33.04 dB, against 32.996 dB at the 2.8 um drawn.
   A gain of 0.04 dB is within what one 128-point record can tell, and the previous note proposed folding the eight-column rows in two.

   The third attempt began with the cause.
   The collector tracks are not the main load.
   An AC current into QP of the front end at tt 85 C (ring attached, input balanced, run P1) saw 1.09 pF at 100 MHz with the extracted core and 0.93 pF with the core's schematic.
   The extraction adds 249 fF of wiring to QP (63 fF to AVDD, 56 fF to VSS, 44 fF to QN); the rest is device capacitance: 104 HBT collectors, 58 PU drains and, through the ring, the preamplifier inputs.
   Halving the rows would shorten the collector tracks by about 300 um, some 15 to 20 fF an output, or 2% of the node.

   A sine fit to the 128 codes of the slow_cold record (run T1) left 0.49 LSB rms, against 0.29 LSB for quantisation alone.
   The residual repeated every 8 codes with opposite signs on rising and falling slopes, up to 0.45 LSB: a delay that changes from tap to tap.
   The same deck with every preamplifier output saved gave the delay from each input threshold crossing to the preamplifier's zero crossing, at the steepest slopes.
   At slow_cold it was 775 ps for the Q and I comparators (D0, D8), 811 to 820 ps one ring tap in (D2, D6) and 868 ps at the middle taps (D4, D12); at tt 733, 766 and 818 ps.
   The ring's RC adds up to 95 ps toward its middle, and the 750 ohm delay resistors made up only part of it.
   At 1e8 V/s, 95 ps is 0.76 LSB from the earliest to the latest comparator.

   .. list-table:: SNDR on the extracted core against the Q and I delay resistor (run T1), dB
      :header-rows: 1

      * - Q and I delay resistors
        - tt
        - slow_cold
        - fast_hot
        - Tap delay, earliest to latest, slow_cold
      * - 2.8 um, 790 ohm (run C1)
        - 33.62
        - 33.00
        - 34.69
        - 775 to 868 ps
      * - 5.6 um, 1.51 kohm
        - 33.84
        - 34.09
        - 34.34
        - 821 to 867 ps
      * - 7.1 um, 1.9 kohm
        - 34.05
        - 34.53
        - 34.11
        - 825 to 872 ps
      * - 8.6 um, 2.3 kohm
        - 34.02
        - 34.01
        - 34.47
        -
      * - 7.1 um, and 690 ohm from each odd ring tap to its preamplifiers
        - 34.24
        - 33.83
        - 33.93
        - 882 to 893 ps

   Every length from 5.6 to 8.6 um clears the row at every corner by at least 0.8 dB, and the spread between neighbouring lengths (0.3 to 0.5 dB) is what one 128-point record can tell.
   The resistors are now 7.1 um, the middle of that range, which had the best worst corner (34.05 dB).
   Levelling the odd ring taps as well brought every comparator within 11 ps of the others but no more SNDR, so those resistors were left out.
   What remains is common to all taps: the fold's delay still changes with slope (117 ps), and near the peaks of the sine, where the fine path lags most, the end codes 0 and 63 do not appear (the fitted amplitude is 31.2 LSB against 31.7 LSB at the input).
   Both come from the fold's time constant, which the PU drains set (fold delay budget, below).

PU width against the fold delay
   At a fixed current and length, a narrower PU keeps its current matching, because its threshold spread grows as fast as its overdrive, and it halves the drain capacitance with the width.
   Its saturation voltage grows with the overdrive, though, and the I folder's PU sources sit 0.157 V (fast_hot 85 C) to 0.246 V (fast_hot -40 C) above their saturation voltage at the balanced output (run P1, schematic front end at tt -40 C, slow_cold -40 and 85 C and fast_hot -40 and 85 C), and about 60 mV less at the fold's peak.
   Half the width would take about 0.1 V of that, so the sources would leave saturation at the fold's peak at fast_hot and slow_cold 85 C, as the 1 um PU did.
   It was not tried on the converter.

Folder saturation at the outer corners
   The own row folder_saturation allows at most 0.4 V of base-collector forward bias on any folder HBT over the input range.
   In run C1 it read 0.388, 0.395 and 0.409 V (tt, slow_cold, fast_hot).
   The earlier notes put every miss on the I folder's dummy quad, whose reference base sits at VREFP = 1.65 V.
   That device is the worst only at slow_cold 85 C (0.395 V).
   A device-by-device reading of the headroom sweeps showed that at fast_hot -40 C and at every crossed corner with a miss, the worst is folder_g5's input device on VINP at full overrange (VINP = 1.575 V at +450 mV).
   There both g5 pairs steer into one output, which fell 77 mV below its balanced level through the 200 ohm load, so the collector sat 0.409 V below its base.
   Three PU lengths on the core were tried earlier (1 um: 0.537 V, 0.75 um: 0.447 V, 0.5 um: 0.395 V at slow_cold 85 C), and three g5 changes now, each with ``signoff sim ... headroom --corner fast_hot`` (run H1):

   * 26 PU a side into 160 ohm: 0.351 V. The extra 0.38 mA into VCM lifted it by about 25 mV, so every folder output and every preamplifier base rose with it, and the preamplifiers' base-collector bias reached 0.758 V at 85 C against 0.731 V. Not kept.
   * 19 PU into 110 ohm: 0.385 V, preamplifier bias back to 0.723 V.
   * 19 PU into 90 ohm: 0.380 V, with the low output 37 mV below its balanced level. Kept.

   g5 only has to be right away from its threshold, because near it the correction takes g5 from the fine path, so the smaller swing costs no accuracy, and the smaller load makes g5 faster.
   The row is now met at every locked corner, with the I folder's dummy quad at slow_cold 85 C (0.395 V) as the tightest device.

Crossed corners
   Each block's shortest bench (thresholds without mismatch for the ladder, folders, core and preamplifiers, startup for the bias cell, headroom for every HBT and tail) was run once outside CI at four corners that the locked three do not cover (``benches/crossed.toml``, ``make crossed``): ss at 1.71 V and 1.14 V hot (slow_hot), ff at the same low rails and -40 C (fast_cold_low), ss transistors with bcs passives and wcs HBTs (slow_passives_fast), and ff transistors with wcs passives and bcs HBTs at the high rails (fast_passives_slow).
   The headroom bench runs each at -40 C and 85 C.

   .. list-table:: Crossed corners on the extracted core (run X2, after the g5 load and delay resistor changes)
      :header-rows: 1

      * - Figure
        - slow_hot
        - fast_cold_low
        - slow_passives_fast
        - fast_passives_slow
      * - DNL without mismatch
        - 0.092 LSB
        - 0.132 LSB
        - 0.100 LSB
        - 0.096 LSB
      * - Peak Q and I fold
        - 78.1 and 76.7 mV
        - 109.8 and 106.9 mV
        - 92.0 and 89.8 mV
        - 101.6 and 99.0 mV
      * - Start-up
        - 0.11 us
        - 0.10 us
        - 0.13 us
        - 0 us
      * - NU and PU against design
        - 0.95 and 0.83
        - 1.24 and 1.19
        - 1.17 and 1.05
        - 1.01 and 1.00
      * - Largest VCE
        - 1.09 V
        - 1.07 V
        - 1.11 V
        - 1.26 V
      * - Largest folder base-collector bias
        - 0.394 V
        - 0.423 V
        - 0.398 V
        - 0.395 V
      * - Smallest tail margin
        - 0.164 V
        - 0.163 V
        - 0.151 V
        - 0.175 V

   Two things failed.
   The first run of the headroom bench at fast_cold_low -40 C (run X1) never found its operating point in 60 minutes, because the bench still held the latches, whose set-reset stages stall the operating point as in the thresholds bench.
   The headroom bench now sweeps the front ends alone (the latches hold no HBT and no tail), and the case converged.
   In run X1 the own row folder_saturation missed at three crossed cases (0.456 V at fast_cold_low -40 C, 0.425 V at fast_passives_slow -40 C, 0.424 V at fast_cold_low 85 C).
   Those were folder_g5's and folder_g4's input devices at full overrange, not the I folder's dummy quad as first written; the smaller g5 load (above) brought the last two under 0.4 V.
   At fast_cold_low -40 C it still reads 0.423 V on g5 and 0.420 V on g4, because VCM falls to about 1.19 V there and the g5 and g4 outputs sit 43 to 54 mV lower than at fast_hot -40 C.
   Mending it would mean a VCM that holds up at low AVDD and -40 C, so the case is listed (crossed_corners in the pending list).
   The NU unit reaches 1.24 of its design current at fast_cold_low, close to the own row's 1.25.

Extracted HBT instances joined
   signoff's extraction joins the separate npn13G2 instances of a device into one device with nx = 4 or 8, and drops selft=0.
   The kit draws one area error a device whatever its nx, so a mismatch sample of the extracted core draws two to 2.8 times the HBT spread of the drawn layout, whose instances are separate devices.
   On 16 tt seeds the extracted core of the previous sizes read midscale sigma 0.51 LSB against 0.32 on its schematic.
   The mismatch rows therefore also run on the core's schematic (bench thresholds_schematic, rows dnl_schematic_core, missing_codes_schematic_core and midscale_schematic_core), and the locked rows on the extracted core stay open with a reason that starts with 'tool:' wherever they fail.

Model
-----

Model agreement
   The model's first form gave each comparator its DC transfer, one pole and one delay, fitted to its preamplifier output's delays on ramps of 25 and 100 mV/ns.
   At tt it read 35.65 dB at 13/128 fs against 34.05 dB on the transistors (run C3), 1.6 dB apart against a limit of 1.5 dB (first attempt, run Y1).
   A converter transient at tt with every preamplifier output and decision saved (run D1) showed where the difference came from.
   The latches decide on the sign of their preamplifier output 30 ps after CLK reaches half of DVDD (7 disagreements in 2,730 decisions at that instant, 36 at the edge), and CLK itself reaches half of DVDD 35 ps after the clock source's edge starts, while the model sampled at the start of the source's edge.
   The model predicted each preamplifier output's zero crossings within 11 ps on average, but with a spread of 8 to 26 ps from crossing to crossing, and the spread was not noise.
   The residual of each threshold and direction on the sine matched that on the fast ramp, for example +25 and -2 ps rising and falling through +5 LSB on the sine against +20 and -7 ps on the ramp, alternating in sign every 8 LSB as the mix of Q and I in the comparator changes.
   A second form gave Q and I each a pole and a delay before the ring and mixed them into each fine comparator with weights fitted to its DC transfer (second attempt, in Python on the records of runs M1 and D1, with the Q and I poles fitted on the sine of run C3 because the ramp run did not save the folds).
   It read 33.31 dB, but its crossings were off by 75 ps rms on the sine and by about 100 ps on the ramps, so the SNDR agreed by chance, and it was dropped.
   The third form kept one pole and one delay per comparator, and added the latches' sampling instant from a latch block run (69 ps after the source's edge starts at tt) and an extra delay for each threshold and direction from the fast ramp.
   It reads 33.83 dB against 34.05 dB, 0.22 dB apart (run A1).

Model fit on a comparator that does not lag with slope
   With the g4 and oor loads at 250 ohm, those comparators lagged the input by the same 135 ps on both ramps.
   The fit then looked for a pole that explains no spread at all: with none, the DC transfer crossed with the input and rounding put some crossings a hair early, and with a tiny spread the search ran to the end of its window, so the agreement bench stopped on "no crossing within 1.5 ns" (a run of the agreement bench at tt outside CI).
   A comparator whose delays differ by 1 ps or less between the slopes now gets no pole, and its delay is its mean lag.

Delay sweep at zero delay
   The correction bench's delay under test is the whole coarse-to-fine delay, so its zero is where QF and IF see the input at the same instant as the fine comparators.
   The blocks themselves have about 0.08 periods of it (190 ps at tt, the fine comparators' mean delay on the slow ramp less that of QF and IF), so the coarse comparators are shifted by the delay under test less that.
   The first sweep fitted poles from every crossing of the ramps, and G5R, which crosses once, got a pole of 1.6 ns and a delay of -1.1 ns from a crossing 0.2 ns after the ramp started.
   Crossings within 1 ns of the start or a turn of the ramps are now left out of the fits.

Logic
-----

End straddles wider than one code
   With the case table alone, a fine sample e codes past an end while the coarse sample is in range read 64 - e at the top, an error of e - 1.
   The logic bench drives straddles up to seven codes and caught it.
   In cases 4 and 8 with the aligned g4 at 0 the I crossing at the end lies between the two samples, so the fine sample is on the other side of the end from the coarse one.
   The in-range decision is inverted there, so the code saturates when the fine sample has left the range and follows the table, without a flip, when it has not.
   Every straddle of up to seven codes is now exact.
   The end logic of the note on the in-range comparator later replaced the inversion, and covers these straddles too.

Benches
-------

Operating point at -40 C with a large input
   The HBT self-heating model reports a NaN temperature and the operating point fails at -40 C with a large differential input.
   Transient benches start with a balanced input (the sine starts at its zero crossing), and block decks start their sweeps from zero.

Clock bridge into Icarus
   An adc_bridge with two thresholds on the clock makes 0, then X, then 1, which Icarus counts as two rising edges, and the pipeline looked one edge short.
   The clock has its own bridge with a single threshold.

d_cosim vectors
   d_cosim maps the listed nodes to a vector most significant bit first, and the code read 0 with the list reversed.

Aperture fit on a plateau
   Fitting the aperture delay by the code error alone found a plateau of delays that all gave the same error, and the first one was 15 to 20 ps off on a record with a known delay.
   The fit now minimises the quantisation residual against the unquantised input, which has a sharp minimum, and refines on a 0.5 ps grid.
   The first converter run also sat on the edge of the search range (-505 ps): the decisions see the input as it was before the edge, by the delay of the folders and the ring, so the range now spans -1.5 to +1.5 ns.

Converter transient time
   The converter transient at tt ran past 26 CPU minutes with reltol = 1e-4 and a 20 ps step limit.
   It runs with reltol = 1e-3 and a 50 ps limit, which took 64% and 50% of the time on a 25 ns test; the thresholds bench keeps 1e-4, because it reads small differences.
   KLU with ``set xtrtol=20`` gave the same 138 codes at slow_cold but changed 2 of 138 at fast_hot (34.11 against 34.20 dB) on the extracted core (run K3), so the converter benches keep ``xtrtol=7`` without KLU.

Thresholds sweep step
   The thresholds benches swept the input in 2 mV steps, 462 points a sample, and their 128 samples were the largest share of CI's CPU time.
   In 4 mV steps three fast_hot samples gave every DNL and midscale figure within 0.0003 LSB of the 2 mV sweep (run K4), because the comparator inputs are smooth over a few millivolts and their crossings are interpolated, so the benches now sweep in 4 mV steps.

One converter transient served three benches
   The converter, supply and agreement benches each ran the same converter deck at tt, and the converter and supply benches at slow_cold and fast_hot, so 4 of the 11 converter transients in CI repeated another one, and the agreement bench repeated the correction bench's three block runs at tt.
   A run that ``measure.spice`` starts as shared is now keyed by its deck and the contents of the files it includes, without comment lines, because signoff writes each bench's cell netlist with its own title.
   The first bench to start a key simulates it and publishes the run folder once ngspice succeeds, and a bench that finds the key locked waits and copies the record, or simulates the deck itself if the first run failed.
   The store sits in signoff's folder for the run and is emptied with it, so a record never stands in for another design or another signoff run, and a planted fault's netlist gives a key of its own.
   The converter bench became a command bench for this, and it appends ``fs`` and ``cycles`` from the header when ``--at`` gives them, as signoff did for the deck.

Converter transient cost
   In run C6 each converter transient took 20 to 24 minutes, against 8 minutes 21 s that the review of the landed design measured for the tt deck of the design of run C5, which looked like a doubling.
   Side by side on this machine, the tt deck of run C6 and the one written for the design of run C5, both cut to 30 clock periods, took 275 s and 219 s (run P3).
   The new design takes 6% more timepoints (3005 against 2833) and 18% more time for each, and 78% of the time is device evaluation in both, so the design added about a quarter, and the rest of the difference is the machine.

A bias copy that never starts broke the startup bench
   The planted fault that removes the bias cell's start-up device left the copy under the 100 us ramp off at slow_cold, and the startup measurement exited with an error, which signoff takes for a broken run and not for a failing row.
   The measurement gave up in the same way when the powered copy was more than 25% off its design current, so the rows bias_current_n and bias_current_p could error but never fail.
   A copy that is still off at the end of the record now reads the record's end as its settle time, a lower bound (20 us after the slow ramp), and the powered copy's ratio is printed whatever it is.
   With the fault, the startup row reads 69.83 us at slow_cold, from the copy under the 1 us ramp.

Layout
------

rppd without EXTBlock
   Magic writes its rppd cells without EXTBlock (111/0), and a trial layout showed LVS no resistor at all.
   After ``gds write`` the script copies the pSD box of each rppd cell onto 111/0 with KLayout, which is how the kit's own rppd PCell draws it.

Label positions all read as zero
   ``findlabel`` in Magic without a display reported "The box is not in the same coordinate system as the window", so every device pin position read as 0 and LVS found shorts between unrelated ports.
   Setting the box inside the freshly loaded device cell before ``findlabel`` fixed it.

Vias with no cut
   Magic makes no via cut in a region narrower than 0.2 um, and the via regions on the 0.2 um MOS columns came out 0.195 um wide where both edges were rounded to the grid separately.
   The tails and sources were open.
   Device positions are now snapped before the vias are placed, and via regions on columns are 0.22 um wide.

M2.b inside the generated MOS cells
   With the diffusion vias over the whole finger, the generator's M2 on source and drain ends 0.105 um from its own M2 gate pad, which gave 792 M2.b errors.
   The diffusion vias now cover 80% of the finger.

Q matching load bases floating
   The VCM strap of the Q matching load stopped at the outer HBT row and missed the outer base channel, so the bases of eight idle HBTs floated.
   The strap now reaches the outer channel.

Ring Q taps open
   The track that joins the Q ends of the ring stopped short of its M4 strap to the QP and QN buses, and LVS showed QP and QN each missing two rppd ends.
   The track now runs past the strap.

Heavy folder outputs
   The first clean layout put 331 to 375 fF of wiring on QP, QN, IP and IN (96 fF of it between QP and QN), from full-width tracks 0.4 to 0.8 um apart and full-length M2 on every PU source column.
   The collector tracks are now 0.6 um wide and 2.8 um apart, AVDD and VCM run between the P and N tracks, the source and band tracks span only their devices, and the PU source columns reach AVDD through via stacks.
   The outputs now carry 204 to 225 fF.

Tail drains open at the longer NU
   With NU at 10u/2u the drain of a tail unit lies 1.19 um from its centre, but its emitter track still ended 1.0 um past the outermost unit.
   Where no emitter strap carried the track further, the drain via of the first unit stopped 0.08 um short of the track, which left 19 units open in LVS and gave 19 M3.b errors.
   The tracks now run 0.3 um past the outermost drain vias, whatever the gate length.

Sources disconnected in the compact source row
   With XSP and XSN interleaved in one multi-finger row about 103 um wide, no quad output strap landed on the row, whose nearest straps sat 60 um away.
   The source row now has its own OUTP and OUTN straps at both ends.

Strap spacing check
   A check that stops the script when two M4 straps come closer than 1.2 um failed on straps placed exactly 1.2 um apart, which measured 1.19999 um in floating point.
   The limit is now the strap width plus 0.4 um.

Operating range
---------------

The rails move independently, so the fold levels were checked at both split pairings (AVDD 1.89 V with DVDD 1.14 V, AVDD 1.71 V with DVDD 1.26 V) as well as at the corners, at -40 and 85 C, and with the tt, ss and ff process at every pairing (runs L1 to L7 in the list of runs, all on the core's schematic).

Preamplifier saturation at DVDD 1.14 V
   A preamplifier that takes its whole tail drops about 0.33 V at 85 C, and its HBT bases sit on the fold node, which rode 0.12 to 0.25 V above VCM on the folders' excess PMOS current.
   At AVDD 1.89 V, DVDD 1.14 V and 85 C the base-collector forward bias reached 0.72 V (run L1), far outside the HBT model's VCE range.
   The node can go no lower than the inputs allow, because a folder HBT with VINP at the top of the range must stay within 0.4 V of its collector, so the window for the node was empty.
   Each preamplifier output now has a PMOS bleed from AVDD that carries half the tail, so its loads carry only the signal and the full-steer drop halves at the same gain.
   The bleed costs 0.6 V times the tail current, about 3.2 mW for the 21 preamplifiers, and takes DVDD's mean current to nearly zero.

Fold level set by the excess current
   The Q and I outputs sat at VCM plus their load times the excess of the PMOS sources over the collector current, and that excess moved by a tenth of the current between ss at AVDD 1.71 V and ff at AVDD 1.89 V, because the 0.5 um sources follow their drain voltage.
   A common-mode loop (``cells/fold_cm.spice``) now senses the mean of QP, QN, IP and IN through four 20 kohm resistors and sets the gate of the Q and I sources so that the loads carry no mean current.
   Its first form compared the mean with TAP4 and drove a 1.5 PU diode through an undegenerated PMOS, and the diode's range was too small: the loop sat at its rail at 85 C and left the level 0.15 V high (run L2).
   With a degenerated PMOS of twice the range, the mean held within 2 mV of its reference at every case.

VCM drifted with temperature
   VCM came from a PTAT gate voltage and an hv PMOS follower, and moved from 1.17 V at ff -40 C to 1.28 V at 85 C.
   With the fold loop in place the coarse folders still followed VCM, and folder_g5's input device reached 0.426 V of forward bias at ff -40 C while the oor preamplifier reached 0.49 V at 85 C (run L2).
   A second loop in the bias cell now adds a trim current to the PTAT gate resistor so that VCM equals REF, and the converter ties REF to TAP4 (1.25 V, from the bench's references).
   VCM then held 1.247 to 1.254 V at every case (run L3).

Coarse preamplifiers at 85 C
   With VCM level, the oor and g4 preamplifiers still read 0.438 V and 0.435 V at 85 C with DVDD at 1.14 V, because their folders swing about 140 mV on 500 ohm (runs L3 and L4).
   Both loads are now 250 ohm. The correction takes g4 from the fine path near its thresholds, and the flag only has to be right a few codes away from its own, so the smaller swing costs no accuracy.
   Every preamplifier then stayed at or below 0.358 V (run L5).

Loop peaking
   The first loops peaked by 19 dB (fold) and 15 dB (VCM) near 11 MHz in an AC run of the front end (run L6).
   Both error amplifiers now carry four MIM units (about 10 pF) on their outputs, the fold loop's input pair is degenerated by 20 kohm and its PQ diode runs at twice the current it needs, which keeps the pole of the 10 pF PQ line high.
   The fold loop also compares its mean with VCM rather than with TAP4, so the two loops no longer fight over the same node: VCM's own moves reach both inputs of the fold loop's amplifier.
   The loop bench (``benches/loops.sp``) now reads 0.11 to 0.68 dB of peaking on the fold loop and none on VCM at six process, temperature and rail cases (run L6), with bandwidths of 4 to 6.5 MHz and 0.8 to 1.8 MHz.

End dummies on VREFP and TAP11
   Each end dummy quad had one HBT with its base on VREFP (I) or TAP11 (Q) that carried its whole tail into an output, and with the node at 1.25 V that junction would sit 0.4 V forward.
   Both pairs of each dummy are now copies of its inner pair (VINP against VREFN or TAP1, and VREFN or TAP1 against VINN), which switch exactly like the pairs they replace over any input.
   Their tails no longer sit at a fixed emitter, though, and the NU tails follow their drain voltage.
   Without mismatch the largest DNL at tt went from 0.097 LSB to 0.195 LSB and the gain error from 0.22 to 1.41 LSB (run L7).
   In the I folder the two dummies now add a term in VINP to IP and one in VINN to IN, so a pair XQS1 and XQS2 with the inputs on their bases adds the opposite terms.
   In the Q folder both dummies put their input-following current into QP, so the two halves of the offset current into QN now follow VINP and VINN in the same way instead of sitting on TAP9.
   The offset halves then needed 6.9 NU rather than 7 (largest DNL at tt 0.143 LSB at 7 NU, 0.108 at 6.9, 0.120 at 6.8 and 0.178 at 7.1), because the input-following tails sit lower than the fixed ones did.
   The XQS pair added 7 NU to each I output, so under the one loop the Q outputs rose and the I outputs fell by about 40 mV, and the folder forward bias crept up to 0.398 V.
   Eight more PU on each I output balance them again: the largest DNL without mismatch is 0.098 LSB at tt, and every folder and preamplifier HBT stays at or below 0.369 V and 0.356 V at every case (run L8).

Wide fingers break the mirrors
   The core's tails and sources were redrawn as a few wide fingers to cut the MOS devices of the extracted core from 458 to 46 (run W1), which would have shortened every converter transient.
   The kit's MOS model changes the current per micron with finger width: at the same gate voltage a 10 um PMOS finger carried 25 uA and a 145 um one 1.3 uA, and a 70 um NMOS finger carried 58% more than seven 10 um ones.
   The fold fell to under 1 mV, so the units stay 10 um fingers and the extracted core keeps its 458 MOS, one per finger, since the extraction writes no ng.

HBT model range at 85 C
   The kit gives its npn13G2 model for VCE from 0.4 V and VBE from 0.65 V, and the saturation rows only bound the base-collector forward bias at 0.4 V, which at 85 C and a VBE near 0.68 V still allows a VCE of 0.28 V.
   Read for VCE wherever VBE is 0.65 V or more, the headroom sweeps of run C6 put the Q and I folder HBTs at 0.322 to 0.336 V at 85 C at every corner, and the preamplifiers at 0.362 V with DVDD at 1.14 V and 85 C (run V1).
   At -40 C every HBT keeps 0.40 V or more, because VBE is about 0.13 V higher.
   The folder bases reach 1.575 V at full overrange while the fold node sits at VCM (1.25 V), so the node would have to rise by about 80 mV.
   The same node carries the preamplifier bases, and at DVDD 1.14 V and 85 C their forward bias (0.356 V) would then pass 0.4 V, so the two windows do not overlap without a level shift between the folders and the preamplifiers.
   The own row hbt_model_range now reads the smallest such VCE, and it stays in the pending list until that level shift is designed.

Faster fold
   The fold's time constant is its load times the node capacitance, and most of the node (HBT collectors, source drains and wiring) does not depend on the load.
   The Q and I tails went from 7 to 9 NU and the loads from 1.1 kohm to 750 ohm, which keeps the fold swing within 2% (98.6 against 96.8 mV at tt, run R1), and the sources keep their 58 and 74 fingers at about 31 uA each, so their drain capacitance stays.
   The offset, slope and compensation HBTs went from Nx=8 to Nx=10, so that their drawn groups are as wide as a 9 NU tail.
   On the schematic at tt the slowest fold crossing moved from 508 to 426 ps with the SNDR at 36.8 dB either way, and the converter drew 29.56 mW (run R1).
   The coarse folders pay for the Q and I current: they run at about half their current on twice their loads, at the same swing (g5 on 8 NU tails and 180 ohm, g4 and oor on 3 NU and 420 ohm), because the correction takes the fine path near every coarse threshold.
   With the sources carrying more than the bias cell's PBIAS gives them, the core alone on PBIAS folded by under 2 mV, so the core_fold bench now closes the fold loop as the front end does.
   On the extracted core the slowest crossing is 557, 602 and 512 ps at tt, slow_cold and fast_hot, against 613, 659 and 566 ps, the SNDR 34.80, 34.02 and 36.63 dB, and the power 30.01 mW at tt (run R4), so the own row fold_delay is now bound at 610 ps.
   More current in more source fingers would have added drain capacitance, and more current in the same fingers would leave no power for the track-and-hold, so the plan's 450 to 540 ps needs the compact core layout, which is not drawn yet.

Midscale spread at fast_hot
   Against the 0.360 LSB sigma of run M1, three sizings were tried on the core's schematic, each over the 48 fast_hot seeds.
   With 10u/1u sources the sigma fell to 0.313 LSB (run M3), and now that the fold loop holds the outputs at VCM the sources stay 0.155 V above saturation at slow_cold 85 C.
   The doubled gate capacitance on PQ made the fold loop peak by 1.8 dB, so its diode, feed, PMOS and resistor are three times larger, and the peaking went to 0 dB (run M7).
   Tails of 10u/4u gave only 0.351 LSB (run M4), and the 4 um NU carried 8 to 31% more than the 2 um bias diodes set over the corners, so they were not kept.
   Sixteen instances on the I quad at 0 mV gave 0.350 LSB alone and 0.319 LSB with the longer sources (runs M5 and M6), no better than the sources alone, and they put about 44 fF on IP and IN, so that quad keeps eight.
   The 9 NU tails of the faster fold alone left the sigma at 0.362 LSB (run R2), and with the 1 um sources it is 0.301 LSB, with every sample's DNL at 0.475 LSB or less (run R3), so the midscale sigma row is still missed after three attempts.
   Adding or removing devices changes every other device's draws, which is why the same sizes read 0.313 and 0.301 LSB in runs M3 and M7.

Extraction keeps the quads' instances
   signoff's extraction joins parallel emitters into devices of an nx that the core's schematic uses somewhere, and the schematic used Nx=8 for the offset and compensation HBTs, so the eight instances of every quad device came out as one npn13g2 with nx=8 and one area draw.
   With those six HBTs at Nx=10 for the width of their 9 NU tails, no Nx=8 is left, so the extracted core now holds every quad instance as its own nx=1 device (416 of them) and only the six Nx=10 devices are joined, as the schematic has them.
   A mismatch sample of the extracted core then draws one area error an instance, as the layout has, and the collector capacitance that the merged devices lacked is back except on those six devices (about 8 fF on QN, IP and IN, none on QP, from the 3.0 fF a device of run K5).
   Over CI's 16 seeds the extracted core now reads a largest DNL of 0.306, 0.279 and 0.396 LSB and a midscale transition of -0.375 to 0.302, -0.247 to 0.167 and -0.554 to 0.525 LSB at tt, slow_cold and fast_hot (run R4), so the rows dnl and midscale are met and their 'tool:' rows left the pending list.
   The extracted HBTs still carry no selft=0, so the extracted core runs with self-heating, which moved every DC transition by at most 0.003 LSB in the review of the landed design.

Crossed corners again
   ``make crossed`` on the design of run C7 (run F3) met every row it runs at the four crossed corners but hbt_model_range, which reads 0.310 to 0.338 V at 85 C, as at the locked corners.
   The largest folder forward bias is 0.379 V at fast_cold_low -40 C, where run X2 read 0.423 V, because VCM now follows TAP4 instead of falling to about 1.19 V.
   The largest preamplifier forward bias is 0.361 V (slow_passives_fast, 85 C, DVDD 1.14 V), the smallest tail margin 0.154 V, the largest VCE 1.26 V, the largest DNL without mismatch 0.135 LSB and the smallest fold 77.2 mV (slow_hot).
   The NU unit reaches 1.237 of its design current at fast_cold_low, still close to the own row's 1.25.

Preamplifier loads on their own loop
   To give the folders their 0.4 V at 85 C, VCM now follows TAP6 (1.35 V, the input's own common mode) instead of TAP4, which raises the fold nodes by 0.1 V, and the preamplifier loads had to leave DVDD, whose 1.14 V would otherwise put their collectors 0.19 V under 1.14 V while their bases rose.
   First attempt: the loads on VCM itself (run V2). The tails and the bleeds, both mirrors of the bias cell, differ by -14% to +6% of the tails over the corners, because the tails' drains follow the preamplifier emitters and the bleeds' drains follow AVDD (0.73 mA drawn at slow_cold 85 C, 0.30 mA returned at fast_hot -40 C, on an ideal 1.25 V). VCM's follower sources only its 8 PU of standing current, so VCM fell to 1.12 V at slow_cold 85 C and the coarse folders' forward bias reached 0.502 V.
   Second attempt: VCM at TAP6 and the loads on an ideal 1.25 V (run V3). Every folder HBT kept 0.4 V, but the preamplifier bases had risen with the fold nodes, and their forward bias reached 0.413 V at slow_cold 85 C, a VCE of 0.313 V.
   Fix: the loads of all 21 preamplifiers meet on a node VPL, tied to VCM through 200 ohm and held by 20 pF, and a loop (``cells/preamp_cm.spice``, the fold loop's amplifier) sets the bleeds' gate PB so that the 200 ohm carries no mean current. VPL sits 8 to 24 mV below VCM (run V4), the preamplifier collectors follow the fold level rather than DVDD, and DVDD now feeds no front-end device, so the split pairings read the same operating points as the tied corners.
   The bleeds were on PBIAS; PB is a line of its own with a 2 NU diode, 103 times smaller than the bleeds, and the loop peaks by at most 0.14 dB (own row preamp_loop_stability, run V4). With 400 ohm or a stiffer PB feed it peaked by 0.88 to 1.21 dB at fast_hot -40 C.
   VCM's own regulation amplifier lost its gain at REF 1.35 V with AVDD at 1.71 V: its 5 um pair sat at VDS 0.17 V under the 5 um mirror, the closed-loop gain fell to -3.4 dB at slow_cold 85 C and the loop bench's bandwidth measure found no crossing. The pair is now 2 um and the mirror 20 um wide, and the PTAT gate resistor 61 um long, so the trim has 0.1 V less to add. VCM sits 7 to 12 mV under TAP6 (run V4).
   The window is narrow at both ends of AVDD: the smallest VCE of a conducting HBT is 0.411, 0.418 and 0.406 V at 85 C at tt, slow_cold and fast_hot, and the folder PMOS sources keep 0.0685 V over saturation at slow_cold 85 C (own row source_headroom, at least 0.05 V). Every folder HBT stays at or below 0.283 V of forward bias and every preamplifier at or below 0.271 V, at -40 and 85 C and at every rail pairing (run V4).
   The latches now see an input common mode near VCM, 1.33 V, whatever DVDD is, which is 0.19 V above DVDD at 1.14 V; the largest gate voltage on an input pair is VPL plus a full-steer rise of about 0.19 V, under the kit's 1.6 V for lv devices.
   At the four crossed corners (``make crossed``, run X4) every row it runs holds but hbt_model_range, which reads 0.3969 V at fast_cold_low at 85 C (ff process and HBTs, AVDD 1.71 V), where the sources keep 0.0598 V; the sources' smallest margin is 0.0524 V at slow_passives_fast. A VCM 3 mV higher would meet the first and, at 2.4 mV, leave the second at its 0.05 V, so at the crossed corners the window between the folders' VCE and the sources' saturation is closed by under 1 mV, and only lower-VDSAT sources or a smaller overrange would open it. Every folder and preamplifier HBT stays at or below 0.287 V and 0.271 V of forward bias there, the smallest tail margin is 0.154 V, the largest DNL without mismatch 0.133 LSB and the smallest fold 72.1 mV (slow_hot).
   In CI (run C8) every row held as before but the midscale sigma (0.306 LSB), and the planted g4 fault was no longer seen: with the g4 offset current left out, the correction bench stopped at tt because the in-range comparator's crossing at +400 mV followed the fast ramp of the block run 1.50 ns late, against 0.16 ns without the fault, past the 1.5 ns bound of the delay measurement. Why the g4 fault slows that comparator is not known yet, and the fault stands in the pending list as a listed miss. The DC benches also got dearer (the README's table of CI times, run P4), and that cause is not found yet either.

SNDR with mismatch
   Every converter transient had run without mismatch. Drawn over every device on seeds 1 and 2 (own row sndr_mismatch), the design of run C8 read 29.63 and 33.01 dB at tt and 27.21 and 31.76 dB at slow_cold, with code errors up to 3 LSB.
   Most of it was the latch. Its inputs sit near 1.33 V, above DVDD, so at the clock edge the input pair drops DP and DN within about 80 ps, the regenerative pairs decide on little gain, and their mismatch sets the offset. On a deck of 20 latches, each driven through 1.33 kohm from a slow ramp, the offset was 14.9 and 13.4 mV one sigma on seeds 1 and 2 at tt, and with mismatch on the regenerative pairs alone it kept about half of that (run O1). At speed the fine comparators' latch inputs lie only about 50 to 65 mV apart per LSB, against 75 to 95 mV in DC (run I1), so such an offset leaves bubbles in the fine thermometer, which the XOR fine encoder turns into errors of several LSB.
   First attempt: NMOS source followers on DVDD ahead of the input pair (16u/0.5u, sinks 1u/6u from DVDD, 26 uA each), a 16u/0.3u pair, an 8u tail and larger regenerative pairs. The offset fell to about 6 mV at tt (run O1), but without mismatch the SNDR fell to 33.40 dB at tt and 34.91 dB at fast_hot, the power rose to 32.82 mW at tt, over the 32 mW limit, and seed 1 still read 30.85 dB at tt, 29.89 dB at slow_cold and 31.34 dB at fast_hot (run Q1). With 8 uA sinks the kickback passed the followers and the offset rose to 24 mV. Not kept.
   Second attempt, kept: the regenerative NMOS at 8u/0.3u and PMOS at 4u/0.2u, the input pair and tail as before. The offset is 12.0, 12.8 and 13.4 mV one sigma over 64 latches at tt, slow_cold and fast_hot (run O2), a decision with 1 mV at the latch input takes 769 ps at slow_cold against 656 ps before (run Q2), and the power at tt rose by 0.47 mW to 30.81 mW (run C10).
   Seeds 1 and 2 now read 31.19 and 33.08 dB at tt, 30.82 and 32.85 dB at slow_cold and 30.18 and 32.85 dB at fast_hot (run C10), and 27.37 and 31.06 dB at ss, AVDD 1.71 V, DVDD 1.14 V and 85 C (run X5), so the row stays unmet and stands in the pending list.
   The front end's own mismatch is a second share that is not mended here: with each decision of seed 1 taken as the sign of its preamplifier output, the records read 32 to 33 dB at tt and 32.8 dB at slow_cold (run I1), so a latch without offset would not meet the row alone.
   Third attempt, not kept: a fine encoder that counts the ones of the circular thermometer and takes the half of the fold period from whether they sit among the lower or the upper eight comparators. A comparator that errs past its neighbour then moves the code by one, where the XOR encoder mirrors it about that comparator's threshold. The converter transients of this design at tt, slow_cold and fast_hot, without mismatch and on seeds 1 and 2, were made again with the 21 decisions recorded and decoded offline by both encoders (run E1). The XOR encoder gave each bench's SNDR to the hundredth of a dB, and the count encoder gave the same on all nine records, because none of them held a bubble. The count encoder also left the correction stage 1.919 ns short of setup at the slow corner (run G1).
   The latch offset was then split by device group on the offset deck at tt, seeds 1 and 2, with the kit's mismatch on one group at a time (run O3). The regenerative pairs give 9.9 mV (the NMOS pair alone 8.2 mV), the input pair 5.3 mV, the reset switches 1.1 mV and the buffers with the set-reset latch 1.4 mV, against 12.0 mV with every device drawn. A weaker clocked tail (2u, 1u and 1u/0.25u against 4u/0.13u) read 12.0 to 12.7 mV and slowed a decision with 1 mV at slow_cold to 847 to 1051 ps (run Q3). Longer input pairs (6u/0.3u and 8u/0.36u) read 13.0 and 11.9 mV, and longer regenerative pairs (8u/0.6u and 4u/0.4u) read 14.2 mV and took 1381 ps to decide.
   Fourth attempt, not kept: the input pair at 12u/0.18u, which took the offset to 9.5 mV at tt (run O3) with a decision in 788 ps at slow_cold (run Q3). In the converter it read 34.78, 34.48 and 36.63 dB without mismatch and 31.21 mW at tt, and 30.86 and 33.16 dB at tt, 29.59 and 32.48 dB at slow_cold and 30.26 and 32.67 dB at fast_hot on seeds 1 and 2 (run Q4). Seed 1 lost 1.2 dB at slow_cold, where one sample erred by 3 LSB, so the smaller offset did not carry over to the converter.
   Without mismatch the design carries an error of its own. An ideal 6-bit quantizer gives 37.8 dB at this amplitude, so the design without mismatch (34.84 dB at tt) carries as much error power again as its quantization. Fitted one comparator and one input direction at a time to the decisions of that record, the fine comparators' sampling instants lie between 620 and 865 ps before the clock edge, with some decisions that no single instant explains (run E1), and the fold delays of the same record spread by 107 ps over the thresholds. At the input's fastest slope, about 8 LSB per ns, 100 ps is worth 0.8 LSB.
   The shares were then taken apart on this design. The converter transients of seeds 1 and 2 at tt, slow_cold and fast_hot, with the latch's 27 MOS matched (``mm_ok=0``) and every other device drawn as before, read 31.96 and 33.58 dB at tt, 32.53 and 33.24 dB at slow_cold and 31.93 and 33.06 dB at fast_hot (run N1). The front end's mismatch alone takes seed 1 below 33 dB at every corner, so no repair of the latch or of the fine encoder can meet the row. Counted as error powers that add (an approximation), in units of the quantization's, seed 1 carries 4.6 at tt (1 of quantization, 1.0 that the design carries without mismatch, 1.9 from the front end's mismatch and 0.7 from the latches'), 5.0 at slow_cold (1, 1.4, 1.0 and 1.6) and 5.8 at fast_hot (1, 0.4, 2.5 and 1.9), where 33 dB allows 3.0 in all. At fast_hot the design without mismatch carries little, so the front end's share there comes from its offsets, which a faster fold would not shrink, and by the same count the latches' share alone would leave 3.3 there.
   The row is therefore recorded as out of reach for this design, with a record of each of the four attempts above named by the row's ``out_of_reach``, and it stays printed and unmet in the pending list with its best figure, 30.18 dB on seed 1 at fast_hot (run C11). Meeting it needs both shares to shrink. The front end's offsets are those that set the midscale spread, mostly from the folder HBTs and PMOS sources ("Mismatch budget"), where three sizings by instance count and device area were tried (pending row midscale_sigma_fast_hot); the plan's other lever, the midscale transition on an interpolated crossing or averaging between folder outputs, is not built, and 30.81 mW at tt leaves no current to spend inside the plan's 31 mW.
   On this design the correction bench first stopped at tt (run C10). The in-range comparator's slow-ramp delays scattered by 15 ps and their mean stood 1.3 ps above the fast-ramp ones, just over the 1 ps below which the fit takes no pole, and no pole can explain that spread at its +400 mV threshold, which the fast ramp passes 0.36 ns before it stops, so the search ran to the longest pole whose crossing still lay within 1.5 ns and the fit's last evaluation fell outside. A spread within the standard error of the delays now counts as no slope dependence, and thresholds within 1 ns of the slow ramp from the ramps' peak are left out before the search, as their crossings were afterwards.

Power on mismatch seeds
   The power row is judged without mismatch, 30.81 mW at tt (run C11). On mismatch seeds 1 and 2 at tt, with the latches matched, the converter bench read 32.02 and 31.44 mW (run N1), so a part can pass the 32 mW limit.
   The cause is the PTAT core of the bias cell, whose 1 to 8 ratio rests on one unit HBT instance, and the kit draws each instance's device area with 10% sigma. On a deck of the bias cell alone, a matched NU copy reads 28.85 uA without mismatch and spreads 4.07% one sigma over seeds 1 to 24 at tt, 3.73% with mismatch on the unit HBT alone, 0.43% on the core's PMOS pair alone, 0.20% on its resistor alone and 0.69% on the NBIAS copies alone (run N2). Every NU current follows NBIAS, so the front end's power moves with it.
   Not mended: 4 unit and 32 big instances read 2.12% on the same deck, with the nominal current 1.0% lower, but more instances in the bias cell change every mismatch sample of the converter, so the change needs its own CI run and its resistor trimmed again. It stands in the pending list as the row power_mismatch.
