Row sndr_mismatch, attempt 3: a fine encoder that counts the thermometer's ones
===============================================================================

Tried: a fine encoder that counts the ones of the circular thermometer and takes the half of the fold period from whether they sit among the lower or the upper eight comparators, so that a comparator that errs past its neighbour moves the code by one, where the XOR encoder mirrors it about that comparator's threshold. It was built in the RTL, the Python model and the self-checking bench.

Runs: E1 (converter transients at tt, slow_cold and fast_hot, without mismatch and on seeds 1 and 2, with the 21 decisions recorded and decoded offline by both encoders) and G1 (the correction stage with this encoder through the flow), both outside CI.

Figures:

* the XOR encoder reproduced each bench's SNDR to the hundredth of a dB, and the count encoder gave the same SNDR on all nine records, because none of them held a bubble (run E1);
* the correction stage missed setup by 1.919 ns at the slow corner (run G1).

Outcome: not kept. The design notes, "SNDR with mismatch", hold the whole account.
