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
   Q and I now pass through about 750 ohm into the fine comparators that use them.
   The odd comparators next to Q and I averaged signals of unequal swing (Q and I about 1.3 times the taps), which pulled their crossings 0.14 to 0.18 LSB toward Q or I; their Q or I pair now has 4 NU against 5.
   The converter bench at tt went from 33.4 dB to 35.8 dB with both changes, and the DC DNL without mismatch fell to 0.10 LSB.

No operating point once mismatch is drawn
   With the kit's mismatch sections, the operating point of the whole core failed at tt ("the temperature limiting function received NaN" from the HBT self-heating network) and fell back to a transient operating point of over 10 minutes.
   Every npn13G2 now has selft=0. A device dissipates 0.3 mW at most, and the kit's 11 K/mW for a single emitter gives 3 K, shared by both sides of a pair at its crossing.
   At slow_cold the operating point with mismatch still failed on the g5 folder, with self-heating off. Shunts of 1 Tohm on every node (rshunt) let it converge, and they draw 1 pA at 1 V.

Operating points at fast_hot with mismatch
   With mismatch at fast_hot the operating point of the thresholds bench still fails its gmin and source stepping and falls back to a transient one, which takes about 9 minutes a sample.
   In the whole CI run 13 of the 16 fast_hot samples were void, because even the transient fallback failed (on the bias core in the noise run of seed 1).
   This is open: a starting point for the bias core (a nodeset from the nominal run) is the first thing to try.

Rppd bulk warnings
   The rppd loads of the preamplifiers sit at DVDD with their bulk on VSS, and every run warns that V(i1,c) exceeds the model's vmax.
   The kit's rppd card sets no vmax, so the limit is the default of the r3_cmc model, and the warning is left as it is.
   The kit's documentation on the rppd's voltage rating was not read here, so this stays to be checked when the core is drawn.

Logic
-----

End straddles wider than one code
   With the case table alone, a fine sample e codes past an end while the coarse sample is in range read 64 - e at the top, an error of e - 1.
   The logic bench drives straddles up to seven codes and caught it.
   In cases 4 and 8 with the aligned g4 at 0 the I crossing at the end lies between the two samples, so the fine sample is on the other side of the end from the coarse one.
   The in-range decision is inverted there, so the code saturates when the fine sample has left the range and follows the table, without a flip, when it has not.
   Every straddle of up to seven codes is now exact.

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
