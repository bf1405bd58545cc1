Row sndr_mismatch, attempt 1: source followers ahead of the latch
=================================================================

Tried: NMOS source followers on DVDD ahead of the latch's input pair (16u/0.5u, sinks 1u/6u from DVDD, 26 uA each), so that the input pair sees a lower common mode, with a 16u/0.3u input pair, an 8u tail and larger regenerative pairs.

Runs: O1 (latch offset deck) and Q1 (converter transients at tt, slow_cold and fast_hot, without mismatch and on seeds 1 and 2), both outside CI.

Figures:

* latch offset about 6 mV one sigma at tt (run O1); with 8 uA sinks the kickback passed the followers and the offset rose to 24 mV;
* without mismatch 33.40 dB at tt and 34.91 dB at fast_hot, and 32.82 mW at tt, over the 32 mW limit (run Q1);
* seed 1: 30.85 dB at tt, 29.89 dB at slow_cold and 31.34 dB at fast_hot (run Q1), against 33 dB.

Outcome: not kept. The design notes, "SNDR with mismatch", hold the whole account.
