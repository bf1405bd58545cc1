# pigeon-gray

pigeon-gray is a 6-bit, 400 MS/s folding and interpolating ADC for the acquisition channel of a digital oscilloscope, on IHP SG13G2.
The input (0.8 Vpp differential, 1 LSB = 12.5 mV) drives five npn13G2 folders directly, with no track-and-hold.
A resistive ring interpolates eight phases from the Q and I folds, 16 fine and 5 coarse comparators fire on one clock edge, and a SystemVerilog stage encodes the fine bits and corrects the delay between the coarse and fine paths in real time with the case table of Kobayashi et al., "Error Correction Algorithm for Folding/Interpolation ADC" (sections III to V).
The folders, ladder, bias and preamplifiers run from AVDD = 1.8 V, the latches and logic from DVDD = 1.2 V.

```
 VINP/VINN ─┬─> folder_g5 ──┐
 (50 ohm)   ├─> folder_g4 ──┼──────────────────────────────> 5 coarse comparators ──┐
 ladder ────├─> folder_oor ─┘                                (G5R G4R INR QF IF)     ├─> correction ─> CODE[5:0]
 taps       ├─> folder_q ──┬─────────────────────────────────────────────────────────┤    (RTL)          FLAG
            └─> folder_i ──┴─> interpolator ─ 8 phases ─> 16 fine preamplifiers ─────┘
                core (drawn): folder_q, folder_i,         averaging ring, StrongARM latches
                interpolator and delay resistors
 bias: PTAT cell with start-up ─> NBIAS, PBIAS, VCM ─> every tail, folder source and load
```

## Results

The core is drawn, and every bench that simulates it takes its extracted netlist (capacitance only); the other blocks are schematics with estimated wire loads.
The correction stage is co-simulated in Icarus, and the real-number model takes its parameters from block runs on the extracted core at each corner.
Rows that are not met yet stand in `signoff/pending` with their reasons.

| Figure | Limit | Value | View | Corner | Run |
|---|---|---|---|---|---|
| SNDR, 400 MS/s, fin = 13/128 fs, 0.396 V differential peak (-0.09 dBFS), no mismatch | at least 33 dB; the plan's budget is 35 dB | 34.84 / 33.97 / 36.43 dB | extracted | tt / slow_cold / fast_hot | C11 |
| The same on mismatch seeds 1 and 2 (own row) | at least 33 dB | 31.19 and 33.08 / 30.82 and 32.85 / 30.18 and 32.85 dB, unmet | extracted | tt / slow_cold / fast_hot | C11 |
| Largest code error, no mismatch | at most 1 LSB | 1 / 1 / 1 LSB | extracted | tt / slow_cold / fast_hot | C11 |
| Aperture delay (fitted, printed) | | -721 / -767 / -669.5 ps | extracted | tt / slow_cold / fast_hot | C11 |
| Fold delay, slowest crossing (own row) | at most 610 ps; the plan's budget is 450 to 540 ps | 553 / 596 / 511 ps | extracted | tt / slow_cold / fast_hot | C11 |
| Fold delay spread with input slope (printed) | | 107 / 131 / 86 ps | extracted | tt / slow_cold / fast_hot | C11 |
| Power, AVDD, DVDD and references | at most 32 mW; the plan's budget is 31 mW with 1 mW of it for the track-and-hold | 30.81 mW | extracted | tt | C11 |
| SNDR drop, 20 mVpp on AVDD and 100 mV steps on DVDD, 0.396 V differential peak input, no mismatch | at most 1.5 dB | 0.02 / 0.15 / -0.20 dB | extracted | tt / slow_cold / fast_hot | C11 |
| SNDR at 600 MS/s, fin = 61/128 fs (stretch) | at least 31 dB | 7.54 dB, unmet | extracted | tt | C11 |
| Largest DNL, 16 seeds | at most 0.5 LSB | 0.297 / 0.280 / 0.377 LSB | extracted | tt / slow_cold / fast_hot | C8 |
| Midscale transition, 16 seeds | within 1 LSB | -0.454 to 0.388 / -0.296 to 0.260 / -0.660 to 0.585 LSB | extracted | tt / slow_cold / fast_hot | C8 |
| Missing codes, 16 seeds | none | none | extracted | tt / slow_cold / fast_hot | C8 |
| Largest DNL, core's schematic (own rows) | at most 0.5 LSB | 0.331 (16 seeds, tt and slow_cold) / 0.454 LSB (48 seeds, fast_hot) | schematic | tt and slow_cold / fast_hot | C8 |
| Midscale transition, core's schematic (own rows) | within 1 LSB | -0.373 to 0.236 (16 seeds, tt and slow_cold) / -0.685 to 0.709 LSB (48 seeds, fast_hot) | schematic | tt and slow_cold / fast_hot | C8 |
| Midscale sample sigma, 48 seeds, core's schematic (own row) | at most 0.27 LSB | 0.306 LSB, unmet | schematic | fast_hot | C8 |
| Missing codes, core's schematic (own rows) | none | none | schematic | every corner | C8 |
| Largest DNL, no mismatch (own row) | at most 0.5 LSB | 0.097 / 0.134 / 0.084 LSB | extracted | tt / slow_cold / fast_hot | C8 |
| Comparator noise, an estimate from .noise | | 0.019 LSB rms | extracted | tt | C8 |
| Largest VCE, -40 and 85 C | at most 1.5 V | 1.11 / 1.08 / 1.23 V | extracted | tt / slow_cold / fast_hot | C8 |
| Smallest VCE of a conducting HBT, -40 and 85 C (own row) | at least 0.4 V, the kit's model range | 0.411 / 0.418 / 0.406 V at 85 C; 0.53 V or more at -40 C | extracted | tt / slow_cold / fast_hot | C8 |
| Largest folder base-collector forward bias, -40 and 85 C (own row) | at most 0.4 V | 0.281 / 0.278 / 0.283 V | extracted | tt / slow_cold / fast_hot | C8 |
| Largest preamplifier base-collector forward bias, -40 and 85 C (own row) | at most 0.4 V | 0.262 / 0.254 / 0.271 V | extracted | tt / slow_cold / fast_hot | C8 |
| The same with AVDD 1.89 V and DVDD 1.14 V (own rows) | at most 0.4 V | folders 0.283 V, preamplifiers 0.271 V | extracted | fast_hot | C8 |
| The same with AVDD 1.71 V and DVDD 1.26 V (own rows) | at most 0.4 V | folders 0.278 V, preamplifiers 0.254 V | extracted | slow_cold | C8 |
| Smallest tail margin over VDSAT, -40 and 85 C (own row) | at least 0.1 V | 0.166 / 0.166 / 0.165 V | extracted | tt / slow_cold / fast_hot | C8 |
| Smallest folder source margin over VDSAT, -40 and 85 C (own row) | at least 0.05 V | 0.146 / 0.0685 / 0.226 V | extracted | tt / slow_cold / fast_hot | C8 |
| Peaking of the fold-level loop, -40 and 85 C (own row) | at most 1 dB | 0 / 0 / 0 dB | extracted | tt / slow_cold / fast_hot | C8 |
| Peaking of the VCM loop, -40 and 85 C (own row) | at most 1 dB | 0 / 0 / 0 dB | extracted | tt / slow_cold / fast_hot | C8 |
| Peaking of the preamplifier load loop, -40 and 85 C (own row) | at most 1 dB | 0 / 0 / 0.14 dB | schematic (no core in the loop) | tt / slow_cold / fast_hot | C8 |
| Start-up after a 1 us and a 100 us ramp | at most 10 us | 0.05 / 0.32 / 0 us | schematic (bias only) | tt / slow_cold / fast_hot | C8 |
| Logic bench: failures, codes walked, unknown outputs after reset | 0, 16, 0 | 0, 16, 0 | RTL | | C8 |
| Core: DRC, LVS, Q and I fold swing with the fold loop (own row, at least 60 mV) | clean, matched | clean, matched, 86.96 to 108.74 mV | extracted | tt / slow_cold / fast_hot | C8 |
| Largest change of the corrected SNDR up to 2.3 periods, 17/1024 fs, 1024 points | at most 0.5 dB | 0 / 0 / 0 dB | model | tt / slow_cold / fast_hot | C11 |
| Loss of the uncorrected SNDR at 2.3 periods | at least 10 dB | 21.85 / 21.51 / 21.95 dB | model | tt / slow_cold / fast_hot | C11 |
| First delay at which the corrected SNDR falls 0.5 dB (bound 2.40 periods) | | 2.4 / 2.5 / 2.5 periods | model | tt / slow_cold / fast_hot | C11 |
| SNDR at 13/128 fs, model against transistors | at most 1.5 dB apart | 35.32 dB against 34.84 dB, 0.48 dB apart | model, extracted | tt | C11 |
| Model known-answer checks (own row) | none failed | none failed | model | tt / slow_cold / fast_hot | C11 |
| Correction stage in the stock flow: route and antenna violations | none | none | routed | | C8 |
| Correction stage: worst of setup and hold slack, 400 MHz, 5% derate | at least 0 ns | 0.327 ns (slow), 0.094 ns (fast) | routed | slow and fast Liberty | C8 |

Outside CI, the converter bench at AVDD 1.89 V, DVDD 1.14 V, 85 C on the fast_hot process (the command of ``make split``, run F4) gave 36.63 dB with a largest code error of 1 LSB, and the SNDR against input frequency (``make frequency``, run F3) is in the datasheet; the frequency sweep ran on the design of run C7, before VCM moved to TAP6, and was not run again on this design.
Every mismatch sample ran, with no transient operating point.
The SNDR misses 33 dB on mismatch seed 1 at every corner. The latch offset (12 to 13 mV one sigma, run O2) and the front end's own mismatch add to the dynamic error that the design carries without mismatch, which comes from the fold's delay spread, and with the latches matched seed 1 still misses at every corner (run N1; design notes, "SNDR with mismatch").
After four attempts, recorded there, the row is out of reach for this design: it stands in the pending list, printed and unmet.
On mismatch seeds 1 and 2 at tt the same bench read 32.02 and 31.44 mW with the latches matched (run N1), against 30.81 mW without mismatch; the power row is judged without mismatch, and the pending row power_mismatch holds this.
The mismatch rows now hold on the extracted core, which keeps every quad instance as its own device with its own area draw (design notes, "Extraction keeps the quads' instances").
The own rows on the core's schematic hold the same limits, with 48 seeds at fast_hot, and the midscale sigma there is 0.306 LSB against the 0.27 LSB that keeps three sigma inside 1 LSB.
That sigma and the SNDR on mismatch seeds are the own rows that are unmet, and they stand in the pending list.
Every conducting HBT now keeps the kit's 0.4 V from collector to emitter at the locked corners and split pairings, with VCM at TAP6 and the preamplifier loads on their own loop (design notes, "Preamplifier loads on their own loop"); at the crossed corners of ``make crossed`` (run X4) one case reads 0.397 V.
The design notes give the error budget behind the sizes, the fold levels over the operating range, the faster fold and the attempts on the midscale spread.

Run C12, the whole of `.ci/run` on a clean clone with an empty HOME on this design, took 2728 s (45 minutes) of wall time and 280 CPU-minutes on this 8-core machine (`/usr/bin/time` around `.ci/run`), and ended with exit 0 (SIGNOFF PASS on core, SIGNOFF OPEN on pigeon_gray) with every figure of run C11.
Its spec check took 2154 s and the planted faults 471 s.
The plan's budget is 60 minutes and 240 CPU-minutes, so that a 2-core machine lands within 120 minutes; run C12 meets the wall time and misses the CPU time by 40 CPU-minutes.
Run C14, the same on a slower 8-core machine (2.0 GHz Xeon) with every converter figure unchanged, took 5673 s (95 minutes) and 581 CPU-minutes, and misses both.
Run C8, on the design before the larger regenerative pairs and with the supply bench still apart, took 79 minutes and 490 CPU-minutes.
Benches whose decks are identical share one run, so the converter and agreement benches make three clean transients between them, and the agreement bench takes the correction bench's block runs at tt.
Each converter run at a corner without mismatch also makes the disturbed-supply transient beside the clean one, and each mismatch sample makes the clean one alone.

| Bench | Runs | Sum of the runs' wall times (run C12) | Run C8 |
|---|---|---|---|
| converter (three runs of two transients, six of one) | 9 | 122 minutes | 168 minutes, with the supply bench |
| thresholds | 51 | 65 minutes | 112 minutes |
| thresholds_schematic | 80 | 27 minutes | 74 minutes |
| fast | 1 | 15 minutes | 25 minutes |
| correction | 3 | 13 minutes | 32 minutes |
| headroom | 10 | 11 minutes | 25 minutes |
| agreement (waiting for the shared runs included) | 1 | 5 minutes | 11 minutes |
| flow, logic, loops, startup | 11 | 4 minutes | 9 minutes |

A converter run took 15 to 17 minutes with its two transients and 10 to 13 minutes on a mismatch sample, with the others beside it.
The sums come from each run folder's first and last file times.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. The core is drawn by `layout/core.tcl`.

| Block | Contents | Current at tt |
|---|---|---|
| `ladder` | 12 rppd segments of 50 ohm between VREFP = 1.65 V and VREFN = 1.05 V | 1.0 mA from the references |
| `folder_g5`, `folder_g4`, `folder_oor` | cross-coupled quads at 0, +-200 and +-400 mV, single-instance devices, constant current on the even ones; g5 load 180 ohm, g4 and oor 420 ohm | 0.4 to 0.45 mA each |
| `core` (drawn) | `folder_q` and `folder_i` (6 and 7 quads with a dummy at each end that copies its inner pair, eight separate instances a device, constant current on Q in two halves that follow VINP and VINN, slope compensation pairs on I), the `interpolator` ring from Q to -I to -Q to I, and the four Q and I delay resistors; 9 NU tails, 10u/1u sources, 750 ohm loads | 3.6 and 4.5 mA |
| `fold_cm` | common-mode loop: senses the mean of QP, QN, IP and IN and sets PQ, the gate of the Q and I sources, so that their loads carry no mean current | 0.33 mA |
| `preamp` | two npn13G2 pairs on rppd loads to VPL, tails weighted for the comparators next to Q and I, half the tail bled in from AVDD on the gate PB | 0.25 mA each, 21 in all |
| `preamp_cm` | common-mode loop of the preamplifiers: VPL tied to VCM through 200 ohm, and PB set so that the resistor carries no mean current | 0.08 mA |
| `latch` | sg13_lv StrongARM, buffers and NAND SR latch | about 0.08 mW each at 400 MHz (DVDD over 21, tt converter record of run C11) |
| `bias` | delta-VBE PTAT cell with start-up, NBIAS and PBIAS mirrors, VCM follower regulated to REF (TAP6, 1.35 V) | 0.42 mA |
| `frontend` | ladder, bias, folders, core and its common-mode loop, the 21 preamplifiers with their loop and the averaging ring over the 16 fine preamplifier outputs | |
| `converter` | the analog top: front end and the 21 latches | |

Every folder output has a PMOS source from AVDD and an rppd load to VCM, which a loop in the bias cell holds at TAP6 (1.35 V).
The coarse folders' sources carry a little more than their mean collector current, and a second loop sets the Q and I sources so that their loads carry no mean current, so the fold nodes sit at VCM at every corner and rail pairing.
That level keeps every conducting HBT at 0.4 V or more from collector to emitter at 85 C, inside the kit's model range, with the folder sources still saturated at AVDD 1.71 V.
The preamplifier loads meet on VPL, which a third loop holds at VCM by setting the bleeds that give each output half its tail, so the preamplifier collectors follow the fold level rather than DVDD and the rails can sit apart (AVDD 1.89 V with DVDD 1.14 V, and 1.71 V with 1.26 V) with every HBT within 0.4 V of forward base-collector bias.
Tails are whole multiples of the unit NU (sg13_lv_nmos 10u/2u, 25 uA at 27 C, PTAT), sources of the unit PU (sg13_lv_pmos 10u/0.5u), except the Q and I sources, whose 10u/1u fingers match better and take their gate from a diode of the same length in the fold loop.
The DC thresholds are taken on the front end, because the latches take no part in them.

## Pins

| Pin | Direction | Level |
|---|---|---|
| VINP, VINN | analog in | common mode 1.35 V, +-400 mV differential full scale |
| VREFP, VREFN | reference in | 1.65 V and 1.05 V, 1.0 mA |
| CLK | in | DVDD swing, rising edge samples |
| D0 to D20 | out | comparator decisions, held until the next decision; with 1 mV at the latch input a decision is valid 0.77 ns after the edge at slow_cold (run Q2), and a smaller input decides later |
| AVDD, DVDD, VSS | supply | 1.71 to 1.89 V, 1.14 to 1.26 V |
| CODE[5:0], FLAG | out of the correction stage | straight binary, latency 3 clock periods from the sampling edge (updated on the second rising edge, captured on the third) |

Decision bits: D0 to D15 are the fine comparators, D16 QF, D17 IF, D18 G4R, D19 G5R and D20 the in-range flag.

## Use

The project needs these tools on the PATH: `signoff` (the sign-off command of this machine), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Magic 8.3, Icarus Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, make, and Python 3 with numpy, scipy, pytest and matplotlib (`/usr/bin/python3`).
`make setup` installs the Python packages from Debian's archive with apt-get, so it must run as root.
`signoff run` is the project's sign-off, and only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that all that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make setup` | installs the Debian packages that the measurements, tests and plots import, with apt-get as root |
| `make layout` | draws the core into `build/layout/core.gds` |
| `make converter` | draws the core, builds the correction stage for co-simulation and runs the converter bench at tt, printing its figures |
| `make unit` | the measurement tests (`pytest -q tests`) |
| `make test` | the measurement tests, the layout, then `signoff run` whole on `signoff/core.toml` and `signoff/pigeon_gray.toml`; fails unless each verdict is SIGNOFF PASS or SIGNOFF OPEN |
| `make logic` | the self-checking RTL bench and the reset test in Icarus |
| `make model` | the real-number model's known-answer testbench in Icarus |
| `make flow` | the correction stage through the stock OpenROAD flow into `build/flow`, timed at the slow and fast corners |
| `make kickback` | dynamic against DC thresholds of six fine comparators at tt (about 30 minutes, not in CI) |
| `make crossed` | the thresholds, startup and headroom benches at four crossed corners, and the converter bench on seeds 1 and 2 at slow_hot (not in CI) |
| `make latch_offset` | the input offset of 32 latches, each driven through the preamplifier load, on seeds 1 and 2 at tt, slow_cold and fast_hot (not in CI) |
| `make frequency` | the converter bench at tt at 400 MS/s with fin = 13, 21, 37 and 61/128 fs and at 600 MS/s with fin = 13 and 61/128 fs, six transients side by side, into `build/frequency.csv` (about half an hour on 8 cores, not in CI) |
| `make split` | the converter bench at AVDD = 1.89 V and DVDD = 1.14 V on the fast_hot process at 85 C, printing its figures; signoff sim reports the power row, which holds at tt only, as missed there, and the target checks the printed figures instead (not in CI) |

`.ci/run` calls `make setup` and then `make test`.

## Documents

- `doc/datasheet.rst`: operation, pins, figures, the real-number model, the correction stage's implementation and curves.
- `doc/design_review.rst`: the plan's reviews, their failing cases and the tests that cover them.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
- `doc/runs.rst`: what each run named in the Run column and in the documents was, and on which design, with the time of the CI runs.
