Row sndr_mismatch, attempt 2: larger regenerative pairs in the latch
====================================================================

Tried: the latch's regenerative NMOS at 8u/0.3u and PMOS at 4u/0.2u, the input pair and tail as before.

Runs: O2 (latch offset over 64 latches), Q2 (decision delay), C10 and C11 (CI runs), X5 (crossed slow_hot).

Figures:

* latch offset 12.0, 12.8 and 13.4 mV one sigma at tt, slow_cold and fast_hot (run O2), against about 14 mV before;
* a decision with 1 mV at the latch input takes 769 ps at slow_cold, against 656 ps before (run Q2);
* power at tt 30.81 mW, 0.47 mW more than before (run C10);
* seeds 1 and 2: 31.19 and 33.08 dB at tt, 30.82 and 32.85 dB at slow_cold, 30.18 and 32.85 dB at fast_hot (runs C10 and C11), and 27.37 and 31.06 dB at ss, AVDD 1.71 V, DVDD 1.14 V and 85 C (run X5), against 33 dB.

Outcome: kept, as the design's latch; the row's best figure, 30.18 dB on seed 1 at fast_hot, is this design's. The design notes, "SNDR with mismatch", hold the whole account.
