# pigeon-gray

pigeon-gray is a 6-bit, 400 MS/s folding and interpolating ADC for the acquisition channel of a digital oscilloscope, on IHP SG13G2.
The input (0.8 Vpp differential, 1 LSB = 12.5 mV) drives five npn13G2 folders directly, with no track-and-hold.
A resistive ring interpolates eight phases from the Q and I folds, 16 fine and 5 coarse comparators fire on one clock edge, and a SystemVerilog stage encodes the fine bits and corrects the delay between the coarse and fine paths in real time with the case table of Kobayashi et al., "Error Correction Algorithm for Folding/Interpolation ADC" (sections III to V).
The folders, ladder and bias run from AVDD = 1.8 V, the preamplifier loads, latches and logic from DVDD = 1.2 V.

```
 VINP/VINN ─┬─> folder_g5 ──┐
 (50 ohm)   ├─> folder_g4 ──┼──────────────────────────────> 5 coarse comparators ──┐
 ladder ────├─> folder_oor ─┘                                (G5R G4R INR QF IF)     ├─> correction ─> CODE[5:0]
 taps       ├─> folder_q ──┬─────────────────────────────────────────────────────────┤    (RTL)          FLAG
            └─> folder_i ──┴─> interpolator ─ 8 phases ─> 16 fine preamplifiers ─────┘
                                                          averaging ring, StrongARM latches
 bias: PTAT cell with start-up ─> NBIAS, PBIAS, VCM ─> every tail, folder source and load
```

## Results

All figures are from the schematic on transistors (no block is drawn yet), with the correction stage co-simulated in Icarus.
The runs are listed below the table. Rows that are not met yet stand in `signoff/pending` with their reasons.

| Figure | Limit | Value | Corner | Run |
|---|---|---|---|---|
| SNDR, 400 MS/s, fin = 13/128 fs | at least 33 dB | 35.98 / 35.39 / 36.12 dB | tt / slow_cold / fast_hot | S1 |
| Largest code error | at most 1 LSB | 1 / 1 / 1 LSB | tt / slow_cold / fast_hot | S1 |
| Aperture delay (fitted, printed) | | -590 / -606 / -548 ps | tt / slow_cold / fast_hot | S1 |
| Power, AVDD, DVDD and references | at most 32 mW | 25.3 mW | tt | S1 |
| SNDR drop, 20 mVpp on AVDD and 100 mV steps on DVDD | at most 1.5 dB | 0.21 / -0.002 / 0 dB | tt / slow_cold / fast_hot | S1 |
| SNDR at 600 MS/s, fin = 61/128 fs (stretch) | at least 31 dB | 10.8 dB, unmet | tt | S1 |
| Largest DNL, 16 seeds | at most 0.5 LSB | 0.755 LSB (15 of 16 met) / 0.35 LSB | tt / slow_cold | S1 |
| Largest DNL, no mismatch (own row) | at most 0.5 LSB | 0.099 / 0.097 LSB | tt / fast_hot | B2, B3 |
| Missing codes, 16 seeds | none | none in any sample that ran | tt / slow_cold | S1 |
| Midscale transition, 16 seeds | within 1 LSB | -1.19 LSB (15 of 16 met) / within 0.89 LSB | tt / slow_cold | S1 |
| Comparator noise, an estimate from .noise | | 0.024 LSB rms | tt | B2 |
| Largest VCE, -40 and 85 C | at most 1.5 V | 1.16 / 1.10 / 1.23 V | tt / slow_cold / fast_hot | B4, B5, B6 |
| Largest folder base-collector forward bias (own row) | at most 0.4 V | 0.39 / 0.44 / 0.41 V | tt / slow_cold / fast_hot | B4, B5, B6 |
| Largest preamplifier base-collector forward bias, split rails | printed | 0.72 V | fast_hot, 85 C | B6 |
| Smallest tail VDS - VDSAT | printed | 0.15 V | fast_hot, -40 C | B6 |
| Start-up after a 1 us and a 100 us ramp | at most 10 us | 0.04 / 0.36 / 0 us | tt / slow_cold / fast_hot | B1, B7, B8 |
| Logic bench: failures, codes walked | 0, 16 | 0, 16 | | L1 |

| Run | What was run | Design |
|---|---|---|
| S1 | `signoff run signoff/pigeon_gray.toml` on a clean clone; stopped once the transients and the tt and slow_cold threshold samples had finished, with 3 of 16 fast_hot samples run | commit "Turn off HBT self-heating" |
| B1 | `signoff sim ... startup --corner tt` | first commit; the bias cell has not changed since but for selft |
| B2, B3 | `signoff sim ... thresholds --samples 0`, at tt and at fast_hot | commit "Turn off HBT self-heating" |
| B4 | `signoff sim ... headroom --corner tt` | commit "Delay-match Q and I", before selft=0 |
| B5 | `signoff sim ... headroom --corner slow_cold` | the same, with the sweeps out from midscale |
| B6, B7, B8 | `signoff sim ... headroom --corner fast_hot`, `startup` at slow_cold and at fast_hot | commit "Turn off HBT self-heating" |
| L1 | `make logic` (Icarus 13) | commit "Turn off HBT self-heating" |

One converter transient at tt took 22.8 minutes of wall time on this 8-core machine with six other simulations running (`signoff sim ... converter --corner tt`, commit "Delay-match Q and I"), and 28 minutes inside run S1, where ten transients ran side by side.
A whole CI run (`.ci/run`, so `make test`, on a clean clone of the commit "Pending list, README results") took 4464 s (74 minutes) on this 8-core machine and ended SIGNOFF OPEN.
Its ten transients were done after 33 minutes; the rest went to the fast_hot mismatch samples of the thresholds bench, which take 7 to 18 minutes each because their operating points fall back to transient ones.
That is well over the 30-minute aim, and the fast_hot operating points are the first thing to shorten.

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. The core is drawn by `layout/core.tcl`.

| Block | Contents | Current at tt |
|---|---|---|
| `ladder` | 12 rppd segments of 50 ohm between VREFP = 1.65 V and VREFN = 1.05 V | 1.0 mA from the references |
| `folder_g5`, `folder_g4`, `folder_oor` | cross-coupled quads at 0, +-200 and +-400 mV, single-instance devices, constant current on the even ones | 0.75 to 0.8 mA each |
| `core` (drawn) | `folder_q` and `folder_i` (6 and 7 quads with a dummy at each end, eight separate instances a device, constant current on Q), the `interpolator` ring from Q to -I to -Q to I, and the four Q and I delay resistors | 2.45 and 2.8 mA |
| `preamp` | two npn13G2 pairs on rppd loads to DVDD, tails weighted for the comparators next to Q and I | 0.27 mA each, 21 in all |
| `latch` | sg13_lv StrongARM, buffers and NAND SR latch | about 0.07 mW each at 400 MHz |
| `bias` | delta-VBE PTAT cell with start-up, NBIAS and PBIAS mirrors, VCM follower | 0.38 mA |
| `frontend` | ladder, bias, folders, core, the 21 preamplifiers and the averaging ring over the 16 fine preamplifier outputs | |
| `converter` | the analog top: front end and the 21 latches | |

Every folder output has a PMOS source from AVDD that carries a little more than its mean collector current, and an rppd load to VCM (about 1.30 V), so the loads carry only the fold signal.
Tails are whole multiples of the unit NU (sg13_lv_nmos 10u/2u, 25 uA at 27 C, PTAT), sources of the unit PU (sg13_lv_pmos 10u/0.5u).
The DC thresholds are taken on the front end, because the latches take no part in them.

## Pins

| Pin | Direction | Level |
|---|---|---|
| VINP, VINN | analog in | common mode 1.35 V, +-400 mV differential full scale |
| VREFP, VREFN | reference in | 1.65 V and 1.05 V, 1.0 mA |
| CLK | in | DVDD swing, rising edge samples |
| D0 to D20 | out | comparator decisions, valid 0.66 ns after the edge at worst, held until the next decision |
| AVDD, DVDD, VSS | supply | 1.71 to 1.89 V, 1.14 to 1.26 V |
| CODE[5:0], FLAG | out of the correction stage | straight binary, two clock edges after the sample |

Decision bits: D0 to D15 are the fine comparators, D16 QF, D17 IF, D18 G4R, D19 G5R and D20 the in-range flag.

## Use

The project needs these tools on the PATH: `signoff` (the sign-off command of this machine), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Magic 8.3, Icarus Verilog 13, make, and Python 3 with numpy, scipy, pytest and matplotlib (`/usr/bin/python3`).
`make setup` installs the Python packages from Debian's archive.
`signoff run` is the project's sign-off, and only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that all that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make setup` | installs the Debian packages that the measurements, tests and plots import |
| `make layout` | draws the core into `build/layout/core.gds` |
| `make converter` | builds the correction stage for co-simulation and runs the converter bench at tt, printing its figures |
| `make test` | the measurement tests, the layout, then `signoff run` whole on `signoff/core.toml` and `signoff/pigeon_gray.toml`; fails unless each verdict is SIGNOFF PASS or SIGNOFF OPEN |
| `make logic` | the self-checking RTL bench alone |
| `make kickback` | dynamic against DC thresholds of six fine comparators at tt (about 30 minutes, not in CI) |
| `make crossed` | the thresholds, startup and headroom benches at four crossed corners (not in CI) |

`.ci/run` calls `make setup` and then `make test`.

## Documents

- `doc/datasheet.rst`: operation, figures and curves.
- `doc/design_review.rst`: the plan's reviews, their failing cases and the tests that cover them.
- `doc/design_notes.rst`: design failures met on the way, with cause and fix.
