Row sndr_mismatch, attempt 4: a wider latch input pair
======================================================

Tried: the latch's input pair at 12u/0.18u, after the latch offset had been split by device group (regenerative pairs 9.9 mV, the NMOS pair alone 8.2 mV, input pair 5.3 mV, reset switches 1.1 mV, buffers and set-reset latch 1.4 mV, against 12.0 mV in all, run O3).

Runs: O3 (latch offset deck at tt, seeds 1 and 2), Q3 (decision delay at slow_cold) and Q4 (converter transients at tt, slow_cold and fast_hot, without mismatch and on seeds 1 and 2), all outside CI.

Figures:

* latch offset 9.5 mV one sigma at tt (run O3), and a decision with 1 mV at the latch input in 788 ps at slow_cold (run Q3);
* without mismatch 34.78, 34.48 and 36.63 dB at tt, slow_cold and fast_hot, and 31.21 mW at tt (run Q4);
* seeds 1 and 2: 30.86 and 33.16 dB at tt, 29.59 and 32.48 dB at slow_cold, 30.26 and 32.67 dB at fast_hot (run Q4), against 33 dB; seed 1 lost 1.2 dB at slow_cold, where one sample erred by 3 LSB.

Outcome: not kept. The design notes, "SNDR with mismatch", hold the whole account, with the analysis of run N1 that shows the row out of reach for this design.
